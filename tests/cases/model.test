# Real-number loop model in Icarus: known answers and parameter file errors
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts lock.tcl]

# Images and waveforms go to a scratch folder of our own, emptied at the end
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $work
set image [file join $work lo_pll_model.vvp]

testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
if {[testConstraint icarus]} {
    exec iverilog -g2012 -Wall -o $image \
        [file join $root model lo_pll_model_tb.sv] \
        [file join $root model lo_pll_model.sv] \
        [file join $root rtl lo_divider.sv] 2>@1
}

# Known loop: 100 MHz at 0 V rising 500 MHz/V, 100 uA both ways, the first
# landing's filter
set figures {
param vdd_v 1.8 V test
param fref_hz 10e6 Hz test
param r1_ohm 1800 Ohm test
param c1_f 500e-12 F test
param c2_f 40e-12 F test
param reset_s 250e-12 s test
table pump V A A test
pump 0.0 100e-6 100e-6
pump 1.8 100e-6 100e-6
vco 0.0 100e6
vco 1.8 1000e6
}

proc params {name text} {
    set path [file join $::work $name.params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the model and return its waveform, or its output when vvp fails
proc model {name text args} {
    set wave [file join $::work $name.txt]
    file delete $wave
    exec vvp -n $::image +params=[params $name $text] +wave=$wave {*}$args
    return $wave
}

# Exit status of a run that must fail, and whether its output matches pattern
proc failure {name text pattern} {
    set path [params $name $text]
    set status [catch {exec vvp -n $::image +params=$path +n=40 +wave=[file join $::work $name.txt] 2>@1} output]
    return [list $status [string match $pattern $output]]
}

# LO frequency and mean vctrl over the last microsecond of a run
proc settled {wave} {
    set columns [wave::load $wave]
    set time [wave::column $columns time]
    set stop [lindex $time end]
    set edges [wave::crossings $time [wave::column $columns lo] 0.0 rise]
    set frequency [lock::frequency $edges [expr {$stop - 1e-6}] $stop]
    lassign [lock::span $time [wave::column $columns vctrl] [expr {$stop - 1e-6}] $stop] ripple mean
    return [list $frequency $mean]
}

proc lock_figures {n} {
    set wave [model lock$n $::figures +n=$n]
    set result [lock::judge [wave::load $wave] $n 1.8 100e-9]
    lassign [settled $wave] frequency mean
    set expected [expr {($n * 10e6 - 100e6) / 500e6}]
    list [dict get $result locked] \
        [expr {abs($frequency / ($n * 10e6) - 1.0) < 1e-3}] \
        [expr {abs($mean - $expected) < 2e-3}]
}

test lock-40 {N = 40 locks at 400 MHz with vctrl at 0.6 V} -constraints icarus -body {
    lock_figures 40
} -result {1 1 1}

test lock-49 {N = 49 locks at 490 MHz with vctrl at 0.78 V} -constraints icarus -body {
    lock_figures 49
} -result {1 1 1}

test example-file {the example tt file locks at N = 49 through the bench's own detector} -constraints icarus -body {
    set wave [file join $work example.txt]
    exec vvp -n $image +params=[file join $root model lo_pll_model.params] +n=49 +wave=$wave
    regexp -line {^lock_cycles = \d+$} [exec tclsh [file join $root scripts lock.tcl] $wave 49 1.8 100e-9]
} -result 1

# 10 ns of 100 uA with rst_n held low. At the end of the pulse vctrl holds the
# shared charge plus the drop that R1 has built up, S (1 - exp(-w / tau)) with
# S = I R1 C1 / (C1 + C2), and once R1 has settled only Q / (C1 + C2) is left.
test filter-pulse {one pump pulse into the filter alone} -constraints icarus -body {
    set wave [model pulse $figures +n=40 +filter_pulse=10e-9 +tstop=1.2e-6]
    set columns [wave::load $wave]
    set time [wave::column $columns time]
    set vctrl [wave::column $columns vctrl]
    set total [expr {500e-12 + 40e-12}]
    set tau [expr {1800 * 500e-12 * 40e-12 / $total}]
    set shared [expr {100e-6 * 10e-9 / $total}]
    set drop [expr {500e-12 / $total * 100e-6 * 1800 * 500e-12 / $total * (1 - exp(-10e-9 / $tau))}]
    set peak [expr {[lock::sample $time $vctrl 210e-9] - 0.8}]
    set final [expr {[lock::sample $time $vctrl 1.2e-6] - 0.8}]
    list [expr {abs($peak / ($shared + $drop) - 1) < 1e-3}] [expr {abs($final / $shared - 1) < 1e-3}] \
        [format %.4f [expr {$final * 1e3}]]
} -result {1 1 1.8519}

test filter-idle {vctrl holds its start level through reset} -constraints icarus -body {
    set wave [model idle $figures +n=40 +vstart=0.55 +tstop=200e-9]
    set columns [wave::load $wave]
    lassign [lock::span [wave::column $columns time] [wave::column $columns vctrl] 0 100e-9] ripple mean low high
    format "%.6f %.6f" $low $high
} -result {0.550000 0.550000}

test no-vco-table {a file without vco rows stops the model} -constraints icarus -body {
    failure novco [regsub -all -line {^vco .*$} $figures {}] {*0 vco rows*}
} -result {1 1}

test one-pump-row {a single pump row stops the model} -constraints icarus -body {
    failure onepump [regsub -line {^pump 1.8 .*$} $figures {}] {*1 pump rows*}
} -result {1 1}

test non-number {a field that is no number stops the model} -constraints icarus -body {
    failure garbled [string map {"c2_f 40e-12" "c2_f 40e-12pF"} $figures] {*'40e-12pF' is not a number*}
} -result {1 1}

test unknown-record {an unknown record stops the model} -constraints icarus -body {
    failure record "$figures\nzero 1.0 2.0\n" {*unknown record 'zero'*}
} -result {1 1}

test missing-r1 {a file without r1_ohm stops the model} -constraints icarus -body {
    failure nor1 [regsub -line {^param r1_ohm .*$} $figures {}] {*no r1_ohm*}
} -result {1 1}

test param-no-origin {a parameter without its unit and deck stops the model} -constraints icarus -body {
    failure noorigin [string map {"r1_ohm 1800 Ohm test" "r1_ohm 1800"} $figures] {*'param' takes 4 fields, not 2*}
} -result {1 1}

test vco-offset-refused {a VCO offset is no parameter of the model} -constraints icarus -body {
    failure offset "$figures\nparam vco_offset_v 0.01 V test\n" {*unknown parameter 'vco_offset_v'*}
} -result {1 1}

# The draw is sigma times one standard normal number from the seed, so it
# scales with sigma, repeats with the seed and is zero without a sigma.
proc draw {name sigma seed} {
    set wave [file join $::work $name.txt]
    set output [exec vvp -n $::image +params=[params $name "$::figures\nparam mismatch_sigma_pct $sigma % test\n"] \
        +n=40 +tstop=1e-7 +seed=$seed +wave=$wave]
    regexp -line {mismatch draw (\S+) % \(sigma \S+ %, seed (\d+)\)} $output -> value used
    list $value $used
}

test mismatch-draw {the pump mismatch is one seeded draw from the file's sigma} -constraints icarus -body {
    lassign [draw draw1 1.0 1] first seed
    lassign [draw draw2 2.0 1] double
    lassign [draw draw_again 1.0 1] again
    lassign [draw draw_other 1.0 7] other
    lassign [draw draw_zero 0.0 1] none
    list $seed [expr {$first != 0.0}] [expr {abs($double - 2 * $first) < 1e-3}] [expr {$again == $first}] \
        [expr {$other != $first}] [expr {$none == 0.0}]
} -result {1 1 1 1 1 1}

test missing-file {a missing parameter file stops the model} -constraints icarus -body {
    set status [catch {exec vvp -n $image +params=[file join $work none.params] +n=40 \
        +wave=[file join $work none.txt] 2>@1} output]
    list $status [string match {*cannot open parameter file*} $output]
} -result {1 1}

file delete -force $work
cleanupTests
