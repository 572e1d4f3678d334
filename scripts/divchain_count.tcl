# VCO cycles per div_out period from the divchain bench
# usage: tclsh divchain_count.tcl WAVE N VDD

source [file join [file dirname [info script]] wave.tcl]

namespace eval divchain {
    # divisions left out after reset, and the fewest a figure may rest on
    variable skip 1
    variable least 4
    # largest distance from a whole number of cycles a division may show
    variable slack 0.25
}

# Position of time on the cycle axis of crossings: crossing k sits at k, and
# times between two crossings are interpolated
proc divchain::cyclePosition {crossings time} {
    set previous [lindex $crossings 0]
    if {$time < $previous} {
        error "divchain: div_out edge at $time s comes before the first VCO cycle"
    }
    set index 0
    foreach crossing [lrange $crossings 1 end] {
        if {$time < $crossing} {
            return [expr {$index + ($time - $previous) / ($crossing - $previous)}]
        }
        set previous $crossing
        incr index
    }
    error "divchain: div_out edge at $time s comes after the last VCO cycle"
}

# Whole VCO cycles in each division after the skipped ones. Each div_out
# rising edge is placed on the cycle axis rather than counting crossings in
# a window, because the edge can land within a few ps of a VCO crossing.
proc divchain::divisions {times lo divOut rstN vdd} {
    variable skip
    variable least
    variable slack
    set level [expr {$vdd / 2.0}]

    set releases [wave::crossings $times $rstN $level rise]
    if {[llength $releases] == 0} {
        error "divchain: rst_n never rises through $level V"
    }
    set release [lindex $releases end]

    set crossings [wave::crossings $times $lo 0.0 rise]
    if {[llength $crossings] < 2} {
        error "divchain: lo crosses zero rising [llength $crossings] times, so the VCO is not running"
    }

    # an edge after the last VCO crossing ends a division that the run cut short
    set edges {}
    foreach edge [wave::crossings $times $divOut $level rise] {
        if {$edge > $release && $edge < [lindex $crossings end]} {
            lappend edges $edge
        }
    }
    set needed [expr {$skip + $least + 1}]
    if {[llength $edges] < $needed} {
        error "divchain: [llength $edges] div_out rising edges after reset, $needed needed"
    }
    set positions {}
    foreach edge [lrange $edges $skip end] {
        lappend positions [divchain::cyclePosition $crossings $edge]
    }
    set span [expr {[lindex $edges end] - [lindex $edges $skip]}]
    set cycles [expr {[lindex $positions end] - [lindex $positions 0]}]
    puts [format "VCO at %.1f MHz over the counted divisions" [expr {$cycles / $span / 1e6}]]

    set result {}
    set rates {}
    foreach start [lrange $positions 0 end-1] next [lrange $positions 1 end] \
            from [lrange $edges $skip end-1] to [lrange $edges $skip+1 end] {
        set cycles [expr {$next - $start}]
        set whole [expr {round($cycles)}]
        if {abs($cycles - $whole) > $slack} {
            error [format "divchain: a division spans %.3f VCO cycles, not a whole number" $cycles]
        }
        lappend result $whole
        lappend rates [expr {$cycles / ($to - $from)}]
    }
    puts [format "VCO from %.1f to %.1f MHz over single divisions" \
        [expr {[tcl::mathfunc::min {*}$rates] / 1e6}] [expr {[tcl::mathfunc::max {*}$rates] / 1e6}]]
    return $result
}

# Largest departure from n, sign kept. On equal magnitude the extra cycle
# wins, so the figure does not depend on which division came first.
proc divchain::worst {counts n} {
    set result 0
    foreach count $counts {
        set departure [expr {$count - $n}]
        if {abs($departure) > abs($result) || (abs($departure) == abs($result) && $departure > $result)} {
            set result $departure
        }
    }
    return $result
}

proc divchain::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: divchain_count.tcl WAVE N VDD"
    }
    lassign $arguments path n vdd
    if {![string is double -strict $n] || $n != round($n) || $n < 32 || $n > 63} {
        error "divchain: N '$n' is not a whole number from 32 to 63"
    }
    set n [expr {int(round($n))}]
    if {![string is double -strict $vdd] || $vdd <= 0.0} {
        error "divchain: vdd '$vdd' is not a positive number"
    }

    set columns [wave::load $path]
    set times [wave::column $columns time]
    set lo [wave::column $columns lo]
    set divOut [wave::column $columns div_out]
    set rstN [wave::column $columns rst_n]

    set counts [divchain::divisions $times $lo $divOut $rstN $vdd]
    puts "VCO cycles per division, first after reset left out: $counts"
    puts [format "miscount = %d" [divchain::worst $counts $n]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {divchain::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
