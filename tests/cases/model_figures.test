# Model parameter extraction with known answers
package require tcltest
namespace import ::tcltest::*

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_figures_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

source [file join [file dirname [info script]] .. .. scripts model.tcl]

# A filter sweep as the model_filter deck writes it, from R1, C1 and C2
proc filterSweep {r1 c1 c2 {first 100.0} {last 1e8}} {
    set columns [dict create frequency {} z_re {} z_im {}]
    for {set f $first} {$f <= $last * 1.0001} {set f [expr {$f * 10 ** 0.05}]} {
        lassign [model::admittance $r1 $c1 $c2 [expr {2 * acos(-1) * $f}]] yr yi
        set magnitude [expr {$yr * $yr + $yi * $yi}]
        dict lappend columns frequency $f
        dict lappend columns z_re [expr {$yr / $magnitude}]
        dict lappend columns z_im [expr {-$yi / $magnitude}]
    }
    return $columns
}

proc rounded {dictionary {digits 4}} {
    set result {}
    dict for {name value} $dictionary {
        lappend result $name [format %.${digits}g $value]
    }
    return $result
}

test filter-known {R1, C1 and C2 come back from their own impedance} -body {
    rounded [model::filterFit [filterSweep 1800.0 700e-12 45e-12]]
} -result {r1 1800 c1 7e-10 c2 4.5e-11}

test filter-swapped {a large C2 and small C1 are told apart} -body {
    rounded [model::filterFit [filterSweep 1800.0 45e-12 700e-12 100.0 1e10]]
} -result {r1 1800 c1 4.5e-11 c2 7e-10}

test filter-short-sweep {a sweep of a few points fails} -body {
    set columns [filterSweep 1800.0 700e-12 45e-12 1e5 2e5]
    catch {model::filterFit $columns} message
    string match "*points*" $message
} -result 1

test filter-no-zero {a pure capacitor has no resistive peak, and fails} -body {
    set columns [filterSweep 1e-6 700e-12 45e-12]
    catch {model::filterFit $columns} message
    string match "model: *" $message
} -result 1

test sigma-known {sample deviation of 1 to 4} -body {
    format %.5f [model::sigma {1 2 3 4}]
} -result 1.29099

test sigma-one {one sample has no spread} -body {
    catch {model::sigma {3.0}} message
    string match "*two samples*" $message
} -result 1

test lock-point {450 MHz on 200 + 500 v MHz is 0.5 V at 500 MHz/V} -body {
    set volts {0.0 0.2 0.4 0.6 0.8}
    set freqs {}
    foreach v $volts {
        lappend freqs [expr {(200.0 + 500.0 * $v) * 1e6}]
    }
    lassign [model::lockPoint $volts $freqs 450e6] level slope
    list [format %.4f $level] [format %.4g $slope]
} -result {0.5000 5e+08}

test lock-point-segment {the slope is the segment's where the curve bends} -body {
    lassign [model::lockPoint {0.0 0.5 1.0} {100e6 400e6 500e6} 450e6] level slope
    list [format %.4f $level] [format %.4g $slope]
} -result {0.7500 2e+08}

test density-log {a decade a decade down is read at the midpoint on a log axis} -body {
    set columns [dict create freq_hz {1e4 1e6} sdens_v2hz {1e-20 1e-22}]
    format %.4g [model::density $columns sdens_v2hz 1e5]
} -result 1e-21

test density-negative {a negative density fails} -body {
    set columns [dict create freq_hz {1e4 1e6} sdens_v2hz {1e-20 -1e-22}]
    catch {model::density $columns sdens_v2hz 1e5} message
    string match "*negative*" $message
} -result 1

test density-outside {an offset outside the sweep fails} -body {
    set columns [dict create freq_hz {1e4 1e6} sdens_v2hz {1e-20 1e-22}]
    catch {model::density $columns sdens_v2hz 1e7} message
    string match "*outside*" $message
} -result 1

test sources-named {extracted and schematic cells are told apart} -setup {
    set path [file join [temporaryDirectory] cells.spice]
    set channel [open $path w]
    puts $channel "* The cells of bench model\n* lo_cp, extracted by the project\n* lo_cp\n.subckt lo_cp a b\n.ends\n* lo_vco\n.subckt lo_vco a b\n.ends"
    close $channel
} -body {
    model::sources $path
} -result {lo_cp extracted lo_vco schematic}

test sources-none {a netlist that names no cell fails} -setup {
    set path [file join [temporaryDirectory] empty.spice]
    set channel [open $path w]
    puts $channel ".subckt other a b\n.ends"
    close $channel
} -body {
    catch {model::sources $path} message
    string match "*no cells*" $message
} -result 1

test printed-value {a printed vector is read by name} -setup {
    set path [file join [temporaryDirectory] printed.txt]
    set channel [open $path w]
    puts $channel "overlap = 3.0303000000e-10\nup_width = 3.2965000000e-10"
    close $channel
} -body {
    model::printed $path up_width
} -result 3.2965000000e-10

test printed-missing {a name that was not printed fails} -body {
    catch {model::printed [file join [temporaryDirectory] printed.txt] dn_width} message
    string match "*no number*" $message
} -result 1

test main-empty-folder {a run folder without the block runs fails} -setup {
    set empty [file join [temporaryDirectory] empty_run]
    file mkdir $empty
} -body {
    catch {model::main [list check $empty 1.8]} message
    string match "*no waveform file*" $message
} -result 1

test main-garbled-n {an N that is not a number fails} -body {
    catch {model::main [list lock [temporaryDirectory] 4x9 1.8]} message
    string match "*not a number*" $message
} -result 1

test main-unknown-mode {an unknown mode fails with the usage} -body {
    catch {model::main [list spur [temporaryDirectory] 1.8]} message
    string match "usage:*" $message
} -result 1

test main-short {a mode with too few arguments fails with the usage} -body {
    catch {model::main [list lock [temporaryDirectory] 1.8]} message
    string match "usage:*" $message
} -result 1

cleanupTests
file delete -force $scratch
