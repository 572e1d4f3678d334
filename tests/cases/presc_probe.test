# Prescaler probe figures with known answers
package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. .. scripts presc_probe.tcl]
source $script

# Edge times of a 1 GHz clk_div with fo rising 0.3 ns after it: three plain
# fo periods, then a launch edge with mod1 rising delay later, then the
# stretched period. With -late the stretch opens one fo edge later.
proc chain {delays args} {
    set late [expr {"-late" in $args}]
    set cycles {}
    set modRises {}
    set cycle 1
    foreach delay $delays {
        foreach _ {1 2 3} {
            lappend cycles $cycle
            incr cycle 2
        }
        lappend cycles $cycle
        lappend modRises [expr {$cycle * 1e-9 + 0.3e-9 + $delay}]
        incr cycle 2
        if {$late} {
            lappend cycles $cycle
            incr cycle 2
        }
        lappend cycles $cycle
        incr cycle 3
    }
    foreach _ {1 2 3} {
        lappend cycles $cycle
        incr cycle 2
    }
    set clkRises {}
    for {set k 0} {$k <= $cycle + 2} {incr k} {
        lappend clkRises [expr {$k * 1e-9}]
    }
    set foRises {}
    foreach k $cycles {
        lappend foRises [expr {$k * 1e-9 + 0.3e-9}]
    }
    return [list 0.5e-9 $clkRises $foRises $modRises]
}

proc rounded {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.3f $value]
    }
    return $result
}

test known-answer {window, lead and delays of three timely requests} -body {
    rounded [presc::figures {*}[chain {0.6e-9 0.8e-9 0.7e-9}]]
} -result {vco_mhz 1000.000 clk_to_fo_ns 0.300 fo_to_mod1_ns 0.800 sample_after_fo_ns 1.700 mod1_lead_ns 0.900 late_stretches 0.000}

test worst-either-order {the latest request sets the figures in either order} -body {
    set first [presc::figures {*}[chain {0.8e-9 0.6e-9 0.6e-9}]]
    set last [presc::figures {*}[chain {0.6e-9 0.6e-9 0.8e-9}]]
    list {*}[rounded [dict filter $first key fo_to_mod1_ns mod1_lead_ns]] \
         {*}[rounded [dict filter $last key fo_to_mod1_ns mod1_lead_ns]]
} -result {fo_to_mod1_ns 0.800 mod1_lead_ns 0.900 fo_to_mod1_ns 0.800 mod1_lead_ns 0.900}

test late-stretch {a stretch one fo edge late is counted} -body {
    dict get [presc::figures {*}[chain {0.6e-9 0.6e-9 0.6e-9} -late]] late_stretches
} -result 3

test too-few {two requests are not enough} -body {
    presc::figures {*}[chain {0.6e-9 0.6e-9}]
} -returnCodes error -match glob -result {*2 stretch requests*}

test no-clock {a dead clk_div is an error} -body {
    lassign [chain {0.6e-9 0.6e-9 0.6e-9}] release clkRises foRises modRises
    presc::figures $release {} $foRises $modRises
} -returnCodes error -match glob -result {*does not run*}

test missing-column {a table without mod1 is an error} -setup {
    set path [file join [temporaryDirectory] probe.txt]
    set channel [open $path w]
    puts $channel "time rst_n clk_div fo"
    puts $channel "0 0 0 0"
    puts $channel "1e-9 1.8 1.8 1.8"
    puts $channel "2e-9 1.8 0 0"
    close $channel
} -body {
    presc::main [list $path 1.8]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no column 'mod1'*}

test bad-vdd {a garbled supply is an error} -body {
    presc::main [list nowhere.txt 1,8]
} -returnCodes error -match glob -result {*not a positive number*}

cleanupTests
