# Model steps of the lock and model benches on synthetic block runs
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_bench_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

source [file join $root scripts model.tcl]

testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

array set ::env {SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_TEMP 27}

proc table {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# Block runs of a known loop: 100 uA both ways, a filter of 1.8 kOhm,
# 500 pF and 40 pF, a 250 ps reset pulse and 100 + 500 v MHz, held between
# floor and ceiling MHz. The mismatch samples alternate +1% and -1%.
proc blockRuns {work {seeds 8} {ceiling 1000.0} {floor 0.0}} {
    file delete -force $work
    set sweep {}
    for {set step 0} {$step <= 60} {incr step} {
        lappend sweep [expr {0.5 + 0.01 * $step}]
    }
    proc pumpRows {sweep up down} {
        set upRows {}
        set downRows {}
        foreach level $sweep {
            lappend upRows "$level $up 0"
            lappend downRows "$level [expr {-$down}] 0"
        }
        return [list $upRows $downRows]
    }
    lassign [pumpRows $sweep 100e-6 100e-6] upRows downRows
    table $work/pump/cp_up.txt "v-sweep i(vctl) v(dum)" $upRows
    table $work/pump/cp_dn.txt "v-sweep i(vctl) v(dum)" $downRows
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set sign [expr {$seed % 2 ? 1 : -1}]
        lassign [pumpRows $sweep [expr {100e-6 + $sign * 0.5e-6}] [expr {100e-6 - $sign * 0.5e-6}]] upRows downRows
        table $work/mismatch/seed$seed/cp_up.txt "v-sweep i(vctl) v(dum)" $upRows
        table $work/mismatch/seed$seed/cp_dn.txt "v-sweep i(vctl) v(dum)" $downRows
    }

    set rows {}
    for {set f 100.0} {$f <= 1e8 * 1.0001} {set f [expr {$f * 10 ** 0.05}]} {
        lassign [model::admittance 1800.0 500e-12 40e-12 [expr {2 * acos(-1) * $f}]] yr yi
        set magnitude [expr {$yr * $yr + $yi * $yi}]
        lappend rows "$f [expr {$yr / $magnitude}] [expr {-$yi / $magnitude}]"
    }
    table $work/filter/filter_z.txt "frequency z_re z_im" $rows

    table $work/pfd/pfd_reset.txt "overlap = 2.5e-10" {"up_width = 2.7e-10"}
    table $work/divider/divider_delay.txt "delay = 5e-10" {"presc_delay = 1e-10" "logic_path = 4e-10" "cycles = 45"}

    set rows {}
    for {set step 0} {$step <= 36} {incr step} {
        set v [expr {0.05 * $step}]
        lappend rows "$v [expr {max($floor, min($ceiling, 100.0 + 500.0 * $v))}] 1.0 1.0"
    }
    table $work/vco/vco_curve.txt "vctrl freq_mhz vco_mw buf_mw" $rows

    table $work/noise/noise_cp.txt "freq_hz sdens_a2hz" {"1e3 1e-23" "1e7 1e-23"}
    table $work/noise/noise_filter.txt "freq_hz sdens_v2hz" {"1e3 1e-17" "1e7 1e-17"}
    table $work/noise/noise_vco.txt "freq_hz sdens_v2hz" {"1e3 1e-15" "1e7 1e-15"}
    table $work/noise/noise_point.txt "vlockval = 0.7" {}

    set ::env(SIGNOFF_NETLIST) $work/cells.spice
    table $work/cells.spice "* The cells of bench lock" {"* lo_cp, extracted by the project" "* lo_vco"}
}

# A transistor loop's waveform that locks at cycle first: up pulses of 2 ns
# and vctrl at 0.8 V until then, 0.3 ns and level after, the LO at 450 MHz.
# It ends after cycles, by default two past the ten locked ones.
proc loopWave {path first level {cycles {}}} {
    if {$cycles eq ""} {
        set cycles [expr {$first + 12}]
    }
    set channel [open $path w]
    puts $channel "time ref up dn vctrl lo isupply"
    set stop [expr {100e-9 + ($cycles + 0.5) * 100e-9}]
    for {set index 0} {$index * 0.1e-9 <= $stop} {incr index} {
        set time [expr {$index * 0.1e-9}]
        set phase [expr {fmod($time - 50e-9 + 1e-6, 100e-9)}]
        set cycle [expr {int(floor(($time - 50e-9) / 100e-9))}]
        set width [expr {$cycle < $first ? 2e-9 : 0.3e-9}]
        set ref [expr {$phase < 50e-9 ? 1.8 : 0.0}]
        set up [expr {$phase >= 1e-9 && $phase < 1e-9 + $width ? 1.8 : 0.0}]
        set dn [expr {$phase >= 1e-9 && $phase < 1.3e-9 ? 1.8 : 0.0}]
        set lo [expr {sin(2 * acos(-1) * 450e6 * $time)}]
        set vctrl [expr {$cycle < $first ? 0.8 : $level}]
        puts $channel "$time $ref $up $dn $vctrl $lo -3e-3"
    }
    close $channel
}

# The lock step as the bench runs it: exit status, standard output, and
# whether standard error matches pattern
proc lockStep {work pattern} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts model.tcl] lock $work 45 1.8 \
        > [file join $work stdout.txt] 2> [file join $work stderr.txt]}]
    set result [list $status]
    foreach name {stdout stderr} {
        set channel [open [file join $work $name.txt] r]
        lappend result [read $channel]
        close $channel
    }
    return [list $status [lindex $result 1] [string match $pattern [lindex $result 2]]]
}

test blocks-known {block figures of the known loop come back} -body {
    set work [file join $scratch known]
    blockRuns $work
    set blocks [model::blocks $work]
    set filter [dict get $blocks filter]
    list [format %.1f [dict get $filter r1]] [format %.4g [dict get $filter c1]] \
        [format %.4g [dict get $filter c2]] [dict get $blocks reset] \
        [format %.5f [dict get $blocks mismatch_sigma]]
} -result {1800.0 5e-10 4e-11 2.5e-10 1.06904}

test blocks-seven-seeds {seven mismatch samples in place of eight fail} -body {
    set work [file join $scratch seven]
    blockRuns $work 7
    catch {model::blocks $work} message
    string match "*7 pump mismatch samples*" $message
} -result 1

test blocks-no-divider {a missing divider delay fails} -body {
    set work [file join $scratch nodivider]
    blockRuns $work
    file delete $work/divider/divider_delay.txt
    catch {model::blocks $work} message
    string match "*no file*divider_delay.txt*" $message
} -result 1

test blocks-no-pfd {a missing reset pulse fails} -body {
    set work [file join $scratch nopfd]
    blockRuns $work
    file delete $work/pfd/pfd_reset.txt
    catch {model::blocks $work} message
    string match "*no file*pfd_reset.txt*" $message
} -result 1

test blocks-garbled-curve {a garbled VCO row fails} -body {
    set work [file join $scratch garbled]
    blockRuns $work
    set channel [open $work/vco/vco_curve.txt a]
    puts $channel "1.85 fast 1.0 1.0"
    close $channel
    catch {model::blocks $work} message
    string match "*non-numeric*" $message
} -result 1

test check-parameters {the check step writes each parameter with its unit and deck, and no VCO offset} -constraints icarus -body {
    set work [file join $scratch check]
    blockRuns $work
    set output [model::check $work 1.8]
    set channel [open $work/model.params r]
    set text [read $channel]
    close $channel
    list [regexp -line {vco_offset} $text] [regexp -line {^param r1_ohm 1800 Ohm benches/model_filter.sp$} $text] \
        [regexp -line {^param divider_delay_s 5e-10 s benches/model_divider.sp$} $text] \
        [regexp -line {^table vco V Hz benches/model_vco.sp$} $text] \
        [regexp -line {^source lo_cp extracted } $text] [file exists $work/model.vvp]
} -result {0 1 1 1 1 1} -output "blocks: R1 1800.0 Ohm, C1 500.00 pF, C2 40.000 pF, reset 250.0 ps, divider delay 500.0 ps, pump mismatch sigma 1.069%\n"

# The model, from 0.8 V with no offset, locks at N = 45 in modelCycles. A
# loop that locks twice as late and one that locks in half the time both
# give |model - loop| / loop.
test lock-error-both-ways {lock_error_pct from a loop locking after and before the model} -constraints icarus -body {
    set work [file join $scratch lock]
    blockRuns $work
    model::check $work 1.8
    set parameters [model::parameters $work [model::blocks $work] 1.8]
    set modelCycles [dict get [lock::judge [wave::load [model::run $work $parameters 45 0.8]] 45 1.8 100e-9] cycles]
    set result {}
    foreach loop [list [expr {2 * $modelCycles}] [expr {$modelCycles / 2}]] {
        loopWave $work/lock_wave.txt $loop 0.7
        lassign [lockStep $work ""] status output
        regexp -line {^lock_error_pct = (\S+)$} $output -> error
        regexp -line {^loop_lock_cycles = (\S+)$} $output -> cycles
        lappend result $status [expr {$cycles == $loop}] \
            [expr {abs($error - 100.0 * abs($modelCycles - $loop) / $loop) < 0.01}]
    }
    list $result [expr {$modelCycles >= 4}]
} -result {{0 1 1 0 1 1} 1}

test lock-loop-unlocked {a loop that does not lock ends non-zero and prints no figure} -constraints icarus -body {
    set work [file join $scratch unlocked]
    blockRuns $work
    loopWave $work/lock_wave.txt 30 0.7 20
    lockStep $work "*did not lock*"
} -result {1 {} 1}

# The bench sweeps N from 40 to 50. The cases take a few N, each a model run.
test sweep-known {the known loop locks at N = 40, 45 and 50} -constraints icarus -body {
    set work [file join $scratch sweep]
    blockRuns $work
    set parameters [model::parameters $work [model::blocks $work] 1.8]
    set model::sweepN {40 45 50}
    set locked {}
    foreach row [model::sweep $work $parameters 1.8] {
        lassign $row divide ok cycles frequency
        lappend locked $divide [expr {$ok && abs($frequency / ($divide * 10e6) - 1) < 1e-3}]
    }
    set locked
} -result {40 1 45 1 50 1}

test sweep-floor {a curve that stays at 435 MHz and above misses N = 40 and 43} -constraints icarus -body {
    set work [file join $scratch floor]
    blockRuns $work 8 1000.0 435.0
    set parameters [model::parameters $work [model::blocks $work] 1.8]
    set model::sweepN {40 43 45 50}
    set missed {}
    foreach row [model::sweep $work $parameters 1.8] {
        lassign $row divide ok
        if {!$ok} {
            lappend missed $divide
        }
    }
    set missed
} -result {40 43}

test level-known {the noise deck's level is where the curve reaches 450 MHz} -body {
    set work [file join $scratch level]
    blockRuns $work
    model::level $work
} -output "0.7000\n"

test noise-curve {the closed-loop curve spans 10 kHz to 10 MHz and agrees at 100 kHz} -body {
    set work [file join $scratch curve]
    blockRuns $work
    set rows [model::noiseCurve $work 100e-6 500e6 45 1800.0 500e-12 40e-12 250e-12 $work/noise_closed.txt]
    set at100k [lsearch -inline -exact -real -index 0 $rows 1e5]
    set direct [loop::phase_noise 100e-6 500e6 45 1800.0 500e-12 40e-12 10e6 250e-12 1e-23 1e-17 1e-15 1e5]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0] \
        [expr {abs([lindex $at100k 1] - [dict get $direct total]) < 1e-9}] \
        [expr {abs([lindex $at100k 4] - [dict get $direct vco]) < 1e-9}] [file exists $work/noise_closed.txt]
} -result {121 10000.0 10000000.0 1 1 1}

test noise-wrong-level {a noise deck run away from the lock point stops the figures} -constraints icarus -body {
    set work [file join $scratch wronglevel]
    blockRuns $work
    table $work/noise/noise_point.txt "vlockval = 0.8" {}
    catch {model::figures $work 1.8} message
    string match "*noise deck ran at 0.8000 V*N = 45 locks at 0.7000 V*" $message
} -result 1

cleanupTests
file delete -force $scratch
