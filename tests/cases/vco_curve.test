# VCO tuning-curve figures with known answers
package require tcltest
namespace import ::tcltest::*

# Tables go to a scratch folder of our own, emptied at the end
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] vco_curve_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set script [file join [file dirname [info script]] .. .. scripts vco_curve.tcl]
source $script

# A curve table on the bench's grid. freq is an expression in the control
# voltage v; the grid ends at supply.
proc curve {path freq {supply 1.8}} {
    set channel [open $path w]
    puts $channel "vctrl freq_mhz vco_mw buf_mw"
    set points {}
    for {set index 0} {0.1 * $index < $supply - 0.001} {incr index} {
        lappend points [expr {0.1 * $index}]
    }
    lappend points $supply
    foreach v $points {
        set f [expr $freq]
        puts $channel [format "%.4f %.6f %.4f %.4f" $v $f [expr {$f / 500.0}] [expr {$f / 250.0}]]
    }
    close $channel
}

# Figures printed by the post script run as the bench runs it
proc figures {path} {
    set directory [file join [temporaryDirectory] vco_run]
    file delete -force $directory
    file mkdir $directory
    if {$path ne ""} {
        file copy $path [file join $directory vco_curve.txt]
    }
    set ::env(SIGNOFF_DIR) $directory
    set output [exec [info nameofexecutable] $::script]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Floor 250 MHz, 800 MHz/V above 0.55 V, ceiling 700 MHz
set linear {min(700.0, 250.0 + 800.0 * max(0.0, $v - 0.55))}

test known-curve {floor, coverage points, ceiling and slope of a known curve} -setup {
    curve [file join [temporaryDirectory] linear.txt] $linear
} -body {
    set f [figures [file join [temporaryDirectory] linear.txt]]
    list [dict get $f f_floor_mhz] [dict get $f f_low_mhz] [dict get $f f_high_mhz] \
        [dict get $f f_max_mhz] [dict get $f kvco]
} -result {250.0 250.0 690.0 700.0 800.0}

test slope-not-halved {a curve twice as steep reads twice the gain} -setup {
    curve [file join [temporaryDirectory] steep.txt] {min(700.0, 250.0 + 1600.0 * max(0.0, $v - 0.55))}
} -body {
    dict get [figures [file join [temporaryDirectory] steep.txt]] kvco
} -result 1600.0

test last-step-is-supply {f_max is read at the supply, here 1.62 V} -setup {
    curve [file join [temporaryDirectory] low_supply.txt] {250.0 + 200.0 * $v} 1.62
} -body {
    dict get [figures [file join [temporaryDirectory] low_supply.txt]] f_max_mhz
} -result 574.0

test first-rise-counts {a dip back below 500 MHz leaves the first crossing in use} -setup {
    curve [file join [temporaryDirectory] dip.txt] {$v > 1.25 && $v < 1.45 ? 480.0 : min(700.0, 250.0 + 800.0 * max(0.0, $v - 0.55))}
} -body {
    dict get [figures [file join [temporaryDirectory] dip.txt]] kvco
} -result 800.0

test never-reaches-band {a curve that stays below 500 MHz has no Kvco, and fails} -setup {
    curve [file join [temporaryDirectory] slow.txt] {250.0 + 100.0 * $v}
} -body {
    figures [file join [temporaryDirectory] slow.txt]
} -returnCodes error -match glob -result {*never rises through 500.0 MHz*}

test stalled-step {a step without oscillation fails the run} -setup {
    curve [file join [temporaryDirectory] stalled.txt] {$v > 0.25 && $v < 0.35 ? 0.0 : 250.0 + 800.0 * $v}
} -body {
    figures [file join [temporaryDirectory] stalled.txt]
} -returnCodes error -match glob -result {*no oscillation measured at vctrl = 0.3*}

test missing-table {no table written is an error} -body {
    figures ""
} -returnCodes error -match glob -result {*no waveform file*}

test garbled-table {a nan that ngspice wrote is an error} -setup {
    set path [file join [temporaryDirectory] garbled.txt]
    set channel [open $path w]
    puts $channel "vctrl freq_mhz vco_mw buf_mw"
    puts $channel "0.0 250.0 0.5 1.0"
    puts $channel "0.1 nan 0.5 1.0"
    puts $channel "0.5 400.0 0.5 1.0"
    puts $channel "1.1 600.0 0.5 1.0"
    puts $channel "1.8 700.0 0.5 1.0"
    close $channel
} -body {
    figures $path
} -returnCodes error -match glob -result {*non-numeric field*}

test missing-grid-point {a sweep without a 1.1 V step fails} -setup {
    set path [file join [temporaryDirectory] gap.txt]
    set channel [open $path w]
    puts $channel "vctrl freq_mhz vco_mw buf_mw"
    foreach v {0.0 0.5 0.9 1.3 1.8} {
        puts $channel "$v [expr {250.0 + 300.0 * $v}] 0.5 1.0"
    }
    close $channel
} -body {
    figures $path
} -returnCodes error -match glob -result {*no step at vctrl = 1.1 V*}

foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
