# PFD and pump figures from the pfd_cp bench: charge per cycle, gain near
# zero, the null offset, the least step, and the switch-gate edges

source [file join [file dirname [info script]] wave.tcl]

namespace eval pfd {
    # offsets (s) that the figures read
    variable fine 50e-12
    variable outer {0.5e-9 1e-9}
    variable named {-1e-9 m1000 -1e-10 m100 0 0 1e-10 p100 1e-9 p1000}
}

# Offsets and charges, checked for a sorted table without repeats
proc pfd::table {columns} {
    set offsets [wave::column $columns offset]
    set charges [wave::column $columns charge]
    if {[llength $offsets] < 5} {
        error "pfd: the charge table has fewer than five offsets"
    }
    set unsorted [wave::unsorted $offsets]
    if {$unsorted ne ""} {
        error "pfd: offsets are not increasing at $unsorted s"
    }
    return [list $offsets $charges]
}

# Charge at one offset of the table
proc pfd::at {offsets charges target} {
    set charge [wave::at $offsets $charges $target 1e-13]
    if {$charge eq ""} {
        error "pfd: no offset at $target s"
    }
    return $charge
}

# Pump current from the outer steps, where the wider pulse runs at full
# current on either side: {up down mean}
proc pfd::current {offsets charges} {
    variable outer
    lassign $outer near far
    set up [expr {([at $offsets $charges $far] - [at $offsets $charges $near]) / ($far - $near)}]
    set down [expr {([at $offsets $charges -$near] - [at $offsets $charges -$far]) / ($far - $near)}]
    if {$up <= 0 || $down <= 0} {
        error "pfd: the charge does not rise with the offset at the outer steps (up $up A, down $down A)"
    }
    return [list $up $down [expr {($up + $down) / 2.0}]]
}

# Offsets and charges within the fine steps around zero
proc pfd::fineSteps {offsets charges} {
    variable fine
    set x {}
    set y {}
    foreach offset $offsets charge $charges {
        if {abs($offset) <= $fine + 1e-13} {
            lappend x $offset
            lappend y $charge
        }
    }
    if {[llength $x] < 3} {
        error "pfd: fewer than three offsets within [expr {$fine * 1e12}] ps of zero"
    }
    return [list $x $y]
}

# Least-squares slope of charge against offset
proc pfd::slope {x y} {
    set n [llength $x]
    set meanX [expr {[tcl::mathop::+ {*}$x] / double($n)}]
    set meanY [expr {[tcl::mathop::+ {*}$y] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    foreach a $x b $y {
        set sxy [expr {$sxy + ($a - $meanX) * ($b - $meanY)}]
        set sxx [expr {$sxx + ($a - $meanX) ** 2}]
    }
    return [expr {$sxy / $sxx}]
}

# Least step between neighbouring offsets, over current times the step
proc pfd::leastStep {x y current} {
    set least {}
    foreach a [lrange $x 0 end-1] b [lrange $x 1 end] qa [lrange $y 0 end-1] qb [lrange $y 1 end] {
        set ratio [expr {($qb - $qa) / ($current * ($b - $a))}]
        if {$least eq "" || $ratio < $least} {
            set least $ratio
        }
    }
    return $least
}

# Offset where the charge passes through zero, nearest to zero offset
proc pfd::null {offsets charges} {
    set crossings {}
    foreach a [lrange $offsets 0 end-1] b [lrange $offsets 1 end] qa [lrange $charges 0 end-1] qb [lrange $charges 1 end] {
        if {$qa == 0.0} {
            lappend crossings $a
        } elseif {($qa < 0) != ($qb < 0) || $qb == 0.0} {
            lappend crossings [expr {$a - $qa * ($b - $a) / ($qb - $qa)}]
        }
    }
    if {[llength $crossings] == 0} {
        error "pfd: the charge does not pass through zero from [lindex $offsets 0] to [lindex $offsets end] s"
    }
    set nearest [lindex $crossings 0]
    foreach crossing $crossings {
        if {abs($crossing) < abs($nearest)} {
            set nearest $crossing
        }
    }
    return $nearest
}

# Edge of one switch gate from 10% to 90% of the supply, in s, or "" when it
# does not reach 90%
proc pfd::edge {times values vdd edge} {
    set low [wave::crossings $times $values [expr {0.1 * $vdd}] $edge]
    set high [wave::crossings $times $values [expr {0.9 * $vdd}] $edge]
    if {[llength $low] == 0 || [llength $high] == 0} {
        return ""
    }
    return [expr {abs([lindex $high 0] - [lindex $low 0])}]
}

# Fraction of the swing a gate reaches inside the pulse: the peak for a
# line that pulses high, the dip for one that pulses low
proc pfd::swing {values vdd polarity} {
    if {$polarity eq "high"} {
        return [expr {[tcl::mathfunc::max {*}$values] / $vdd}]
    }
    return [expr {1.0 - [tcl::mathfunc::min {*}$values] / $vdd}]
}

proc pfd::main {} {
    variable named
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "pfd: $name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    set columns [wave::load [file join $::env(SIGNOFF_DIR) pfd_charge.txt]]
    lassign [table $columns] offsets charges

    # charge against offset
    foreach {offset name} $named {
        puts [format "q_%s_fc = %.3f" $name [expr {1e15 * [at $offsets $charges $offset]}]]
    }
    puts "charge per cycle (offset ps, charge fC):"
    foreach offset $offsets charge $charges {
        puts [format "  %8.1f %9.3f" [expr {$offset * 1e12}] [expr {$charge * 1e15}]]
    }

    # gain near zero, null and least step, against the outer-step current
    lassign [current $offsets $charges] up down icp
    lassign [fineSteps $offsets $charges] x y
    puts [format "icp_up_ua = %.2f" [expr {$up * 1e6}]]
    puts [format "icp_dn_ua = %.2f" [expr {$down * 1e6}]]
    puts [format "gain_ratio = %.3f" [expr {[slope $x $y] / $icp}]]
    puts [format "null_offset_ps = %.2f" [expr {[null $offsets $charges] * 1e12}]]
    puts [format "step_ratio_min = %.3f" [leastStep $x $y $icp]]

    # switch gates in the zero-offset period
    set edges [wave::load [file join $::env(SIGNOFF_DIR) pfd_edges.txt]]
    set times [wave::column $edges time]
    set least {}
    foreach {line polarity} {up high upb low dn high dnb low} {
        set values [wave::column $edges $line]
        set reached [swing $values $vdd $polarity]
        if {$least eq "" || $reached < $least} {
            set least $reached
        }
        set first [expr {$polarity eq "high" ? "rise" : "fall"}]
        set second [expr {$polarity eq "high" ? "fall" : "rise"}]
        set text [format "%s reaches %.1f%% of the supply" $line [expr {100 * $reached}]]
        foreach direction [list $first $second] {
            set time [edge $times $values $vdd $direction]
            if {$time ne ""} {
                append text [format ", %s %.0f ps" $direction [expr {$time * 1e12}]]
                lappend slowest($line) $time
            } else {
                append text ", $direction short of 90%"
            }
        }
        puts $text
    }
    puts [format "swing_pct = %.2f" [expr {100 * $least}]]
    foreach pair {{up upb} {dn dnb}} {
        lassign $pair line complement
        if {[info exists slowest($line)] && [info exists slowest($complement)]
                && [llength $slowest($line)] == 2 && [llength $slowest($complement)] == 2} {
            set worst [tcl::mathfunc::max {*}$slowest($line) {*}$slowest($complement)]
            puts [format "%s_edge_ps = %.1f" $line [expr {$worst * 1e12}]]
        }
    }

    # both sources in out: up and dn above half the supply
    set half [expr {$vdd / 2.0}]
    set upRise [lindex [wave::crossings $times [wave::column $edges up] $half rise] 0]
    set upFall [lindex [wave::crossings $times [wave::column $edges up] $half fall] 0]
    set dnRise [lindex [wave::crossings $times [wave::column $edges dn] $half rise] 0]
    set dnFall [lindex [wave::crossings $times [wave::column $edges dn] $half fall] 0]
    if {"" in [list $upRise $upFall $dnRise $dnFall]} {
        error "pfd: up or dn does not pulse through half the supply at zero offset"
    }
    set overlap [expr {min($upFall, $dnFall) - max($upRise, $dnRise)}]
    puts [format "overlap_ps = %.1f" [expr {$overlap * 1e12}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    pfd::main
}
