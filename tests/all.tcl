# Runs every tcltest file under tests/cases in its own tclsh and exits
# non-zero on any failed case, any file error or no cases at all
set root [file dirname [file normalize [info script]]]
set scratch [file join $root .. build tests]
file mkdir $scratch

set passed 0
set failed 0
foreach path [lsort [glob -directory [file join $root cases] *.test]] {
    set status [catch {exec [info nameofexecutable] $path -tmpdir $scratch 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary, counted as failed"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$status && $fail == 0} {
        puts "[file tail $path]: exited with an error"
        incr failed
    }
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
