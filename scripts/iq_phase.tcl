# I/Q phase error from the differential LO outputs of the iq bench

source [file join [file dirname [info script]] wave.tcl]

namespace eval iq {
    # start-up cycles left out, and the fewest cycles a figure may rest on
    variable skip 3
    variable least 4
}

# Phase wrapped into (-180, 180]
proc iq::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# Phase of Q after I minus 90 degrees for every I cycle on one edge. Each
# cycle is measured against its own period, from one I crossing to the next.
proc iq::errors {times loI loQ edge} {
    variable skip
    set crossingsI [lrange [wave::crossings $times $loI 0.0 $edge] $skip end]
    set crossingsQ [wave::crossings $times $loQ 0.0 $edge]
    set result {}
    foreach start [lrange $crossingsI 0 end-1] next [lrange $crossingsI 1 end] {
        set period [expr {$next - $start}]
        foreach crossing $crossingsQ {
            if {$crossing >= $start} {
                if {$crossing < $next} {
                    set phase [expr {360.0 * ($crossing - $start) / $period}]
                    lappend result [iq::wrap [expr {$phase - 90.0}]]
                }
                break
            }
        }
    }
    return $result
}

# Mean error over the rising and falling crossings of both outputs. The mean
# is taken on the circle, so errors near +-180 degrees (Q wired backwards)
# do not average to nonsense.
proc iq::meanError {times loI loQ} {
    variable least
    set all {}
    foreach edge {rise fall} {
        set errors [iq::errors $times $loI $loQ $edge]
        if {[llength $errors] < $least} {
            error "iq: only [llength $errors] whole $edge cycles of I with a Q crossing"
        }
        lappend all {*}$errors
    }
    set pi [expr {acos(-1.0)}]
    set sine 0.0
    set cosine 0.0
    foreach value $all {
        set sine [expr {$sine + sin($value * $pi / 180.0)}]
        set cosine [expr {$cosine + cos($value * $pi / 180.0)}]
    }
    return [iq::wrap [expr {atan2($sine, $cosine) * 180.0 / $pi}]]
}

proc iq::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "iq: SIGNOFF_DIR is not set"
    }
    set columns [wave::load [file join $::env(SIGNOFF_DIR) iq_wave.txt]]
    set times [wave::column $columns time]
    set loI [wave::column $columns lo_i]
    set loQ [wave::column $columns lo_q]
    set value [iq::meanError $times $loI $loQ]
    puts [format "error_deg = %.3f" $value]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    iq::main
}
