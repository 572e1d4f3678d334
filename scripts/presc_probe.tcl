# Prescaler timing around each stretch request, from the presc_probe bench
# usage: tclsh presc_probe.tcl WAVE VDD

source [file join [file dirname [info script]] wave.tcl]

namespace eval presc {
    # stretch requests that the figures must rest on
    variable least 3
}

# Latest time of a sorted list before limit
proc presc::before {times limit what} {
    set found {}
    foreach time $times {
        if {$time >= $limit} {
            break
        }
        set found $time
    }
    if {$found eq ""} {
        error [format "presc: no %s before %.4g s" $what $limit]
    }
    return $found
}

# First time of a sorted list after limit
proc presc::after {times limit what} {
    foreach time $times {
        if {$time > $limit} {
            return $time
        }
    }
    error [format "presc: no %s after %.4g s" $what $limit]
}

# Edges after the release only
proc presc::since {times release} {
    set result {}
    foreach time $times {
        if {$time > $release} {
            lappend result $time
        }
    }
    return $result
}

# Figures from edge times, as a dict. Every mod1 rise is one stretch request.
# The prescaler samples it on the clk_div edge that raises fo next, and the fo
# period opened by that edge must last three VCO cycles.
proc presc::figures {release clkRises foRises modRises} {
    variable least
    set clkRises [presc::since $clkRises $release]
    set foRises [presc::since $foRises $release]
    set modRises [presc::since $modRises $release]
    if {[llength $clkRises] < 2 || [llength $foRises] < 3} {
        error "presc: clk_div or fo does not run after the release"
    }
    set period [expr {([lindex $clkRises end] - [lindex $clkRises 0]) / ([llength $clkRises] - 1)}]

    set clkToFo 0.0
    foreach rise [lrange $foRises 1 end] {
        set clkToFo [expr {max($clkToFo, $rise - [presc::before $clkRises $rise "clk_div rise"])}]
    }

    # requests whose stretched period has ended within the run
    set requests 0
    set late 0
    set foToMod {}
    set lead {}
    set window {}
    foreach change $modRises {
        if {$change >= [lindex $foRises end-1]} {
            continue
        }
        incr requests
        set launch [presc::before $foRises $change "fo rise"]
        set start [presc::after $foRises $change "fo rise"]
        set next [presc::after $foRises $start "fo rise"]
        set sample [presc::before $clkRises $start "clk_div rise"]
        if {$next - $start < 2.5 * $period} {
            incr late
        }
        lappend foToMod [expr {$change - $launch}]
        lappend lead [expr {$sample - $change}]
        lappend window [expr {$sample - $launch}]
    }
    if {$requests < $least} {
        error "presc: $requests stretch requests after the release, $least needed"
    }

    return [dict create \
        vco_mhz [expr {1e-6 / $period}] \
        clk_to_fo_ns [expr {$clkToFo * 1e9}] \
        fo_to_mod1_ns [expr {[tcl::mathfunc::max {*}$foToMod] * 1e9}] \
        sample_after_fo_ns [expr {[tcl::mathfunc::min {*}$window] * 1e9}] \
        mod1_lead_ns [expr {[tcl::mathfunc::min {*}$lead] * 1e9}] \
        late_stretches $late]
}

proc presc::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: presc_probe.tcl WAVE VDD"
    }
    lassign $arguments path vdd
    if {![string is double -strict $vdd] || $vdd <= 0.0} {
        error "presc: vdd '$vdd' is not a positive number"
    }
    set level [expr {$vdd / 2.0}]

    set columns [wave::load $path]
    set times [wave::column $columns time]
    set releases [wave::crossings $times [wave::column $columns rst_n] $level rise]
    if {[llength $releases] == 0} {
        error "presc: rst_n never rises through $level V"
    }
    set edges {}
    foreach name {clk_div fo mod1} {
        lappend edges [wave::crossings $times [wave::column $columns $name] $level rise]
    }

    set figures [presc::figures [lindex $releases end] {*}$edges]
    dict for {name value} $figures {
        if {$name eq "late_stretches"} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4f" $name $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {presc::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
