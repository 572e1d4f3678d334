# Up/down mismatch and pump current from the cp and cp_core benches

source [file join [file dirname [info script]] wave.tcl]

namespace eval cp {
    variable icpLevel 0.8
}

# Up and down currents on one grid of output voltages. cp_up holds the
# current into out with up steered there, cp_dn the same with dn steered
# there, so the down current is its negative.
proc cp::currents {upColumns downColumns} {
    set levels [wave::column $upColumns v-sweep]
    set downLevels [wave::column $downColumns v-sweep]
    if {[llength $levels] != [llength $downLevels]} {
        error "cp: up and down sweeps differ in length"
    }
    foreach a $levels b $downLevels {
        if {abs($a - $b) > 1e-6} {
            error "cp: up and down sweeps are on different grids ($a, $b)"
        }
    }
    set up [wave::column $upColumns i(vctl)]
    set down {}
    foreach current [wave::column $downColumns i(vctl)] {
        lappend down [expr {-$current}]
    }
    foreach a $up b $down {
        if {$a <= 0.0 || $b <= 0.0} {
            error "cp: a pump current is not flowing the right way (up $a, down $b)"
        }
    }
    return [list $levels $up $down]
}

# 100 (Iup - Idn) over their mean where its magnitude is largest, sign kept
proc cp::mismatch {up down} {
    set worst {}
    foreach a $up b $down {
        set value [expr {200.0 * ($a - $b) / ($a + $b)}]
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Mean of the up and down currents at one output voltage, in uA
proc cp::meanCurrent {levels up down at} {
    set previous {}
    foreach level $levels a $up b $down {
        set mean [expr {($a + $b) / 2.0}]
        if {$previous ne ""} {
            lassign $previous previousLevel previousMean
            if {$at >= $previousLevel && $at <= $level} {
                set fraction [expr {($at - $previousLevel) / ($level - $previousLevel)}]
                return [expr {1e6 * ($previousMean + $fraction * ($mean - $previousMean))}]
            }
        }
        set previous [list $level $mean]
    }
    error "cp: $at V lies outside the sweep"
}

proc cp::main {} {
    variable icpLevel
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "cp: SIGNOFF_DIR is not set"
    }
    set upColumns [wave::load [file join $::env(SIGNOFF_DIR) cp_up.txt]]
    set downColumns [wave::load [file join $::env(SIGNOFF_DIR) cp_dn.txt]]

    lassign [cp::currents $upColumns $downColumns] levels up down
    set mismatch [cp::mismatch $up $down]
    set icp [cp::meanCurrent $levels $up $down $icpLevel]

    puts [format "mismatch_pct = %.4f" $mismatch]
    puts [format "icp_ua = %.3f" $icp]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cp::main
}
