# PFD and pump figures: charge tables and switch-gate waves with known answers
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. scripts pfd_charge.tcl]

set offsets {-1e-9 -0.5e-9 -0.2e-9 -0.1e-9 -50e-12 -40e-12 -30e-12 -20e-12 -10e-12 0
    10e-12 20e-12 30e-12 40e-12 50e-12 0.1e-9 0.2e-9 0.5e-9 1e-9}

# Charge table. charge is an expression in the offset t.
proc charges {path charge} {
    set channel [open $path w]
    puts $channel "offset charge"
    foreach t $::offsets {
        puts $channel [join [list $t [expr $charge]] " "]
    }
    close $channel
}

# Switch-gate waves at zero offset: up and dn pulse from 1 to 1.4 ns with
# trapezoid edges of the given 0 to 100% times, upb and dnb their complements
proc edges {path vdd upEdge dnEdge {peak 1.0}} {
    set channel [open $path w]
    puts $channel "time up upb dn dnb ref fb ipump"
    for {set step 0} {$step <= 3000} {incr step} {
        set t [expr {$step * 1e-12}]
        set values {}
        foreach edge [list $upEdge $dnEdge] {
            set rise [expr {min(1.0, max(0.0, ($t - 1e-9) / $edge))}]
            set fall [expr {min(1.0, max(0.0, ($t - 1.4e-9) / $edge))}]
            set level [expr {$vdd * min($peak, $rise) * (1.0 - $fall)}]
            lappend values $level [expr {$vdd - $level}]
        }
        puts $channel [join [list $t {*}$values $vdd $vdd 0] " "]
    }
    close $channel
}

proc figures {charge upEdge dnEdge {peak 1.0}} {
    set directory [file join [temporaryDirectory] run]
    file delete -force $directory
    file mkdir $directory
    if {$charge ne ""} {
        charges [file join $directory pfd_charge.txt] $charge
    }
    edges [file join $directory pfd_edges.txt] 1.8 $upEdge $dnEdge $peak
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_VDD) 1.8
    set output [exec [info nameofexecutable] [file join [file dirname [info script]] .. .. scripts pfd_charge.tcl]]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc pick {result args} {
    set values {}
    foreach name $args {
        lappend values [dict get $result $name]
    }
    return $values
}

test linear {an ideal detector: gain 1, null at zero, every step 1} -body {
    pick [figures {100e-6 * $t} 100e-12 100e-12] gain_ratio null_offset_ps step_ratio_min q_p1000_fc q_m1000_fc icp_up_ua
} -result {1.000 0.00 1.000 100.000 -100.000 100.00}

# -3 fC at zero offset with 100 uA crosses zero at +30 ps
test offset {a constant charge moves the null, not the gain} -body {
    pick [figures {100e-6 * $t - 3e-15} 100e-12 100e-12] gain_ratio null_offset_ps q_0_fc
} -result {1.000 30.00 -3.000}

test unequal-sources {up and dn currents from the outer steps on their own side} -body {
    pick [figures {$t > 0 ? 110e-6 * $t : 90e-6 * $t} 100e-12 100e-12] icp_up_ua icp_dn_ua
} -result {110.00 90.00}

# charge flat within 20 ps of zero, linear outside
test dead-zone {a flat stretch around zero reads as a least step of 0} -body {
    pick [figures {abs($t) < 20.5e-12 ? 0.0 : 100e-6 * ($t > 0 ? $t - 20e-12 : $t + 20e-12)} 100e-12 100e-12] step_ratio_min
} -result 0.000

# twice the slope within 100 ps of zero, the outer steps at 100 uA
test gain-near-zero {a steeper curve near zero reads as its own slope} -body {
    pick [figures {abs($t) <= 100e-12 ? 200e-6 * $t : 100e-6 * $t + ($t > 0 ? 10e-15 : -10e-15)} 100e-12 100e-12] gain_ratio
} -result 2.000

# 10 to 90% of a 100 ps ramp is 80 ps; up is above half the supply from
# 1.05 to 1.45 ns and dn from 1.075 to 1.475 ns
test edges {slowest 10 to 90% edge of each pair, overlap at half the supply} -body {
    pick [figures {100e-6 * $t} 100e-12 150e-12] up_edge_ps dn_edge_ps overlap_ps swing_pct
} -result {80.0 120.0 375.0 100.00}

test short-swing {a gate that stops short of its rail reads as its fraction} -body {
    set result [figures {100e-6 * $t} 100e-12 100e-12 0.85]
    list [dict get $result swing_pct] [dict exists $result up_edge_ps]
} -result {85.00 0}

test no-crossing {a charge that never passes through zero is an error} -body {
    figures {100e-6 * $t + 200e-15} 100e-12 100e-12
} -returnCodes error -match glob -result {*does not pass through zero*}

test wrong-direction {charge falling with the offset at the outer steps is an error} -body {
    figures {-100e-6 * $t} 100e-12 100e-12
} -returnCodes error -match glob -result {*does not rise with the offset*}

test missing-table {a missing charge table is an error} -body {
    figures {} 100e-12 100e-12
} -returnCodes error -match glob -result {*no waveform file*pfd_charge.txt*}

file delete -force [file join [temporaryDirectory] run]
cleanupTests
