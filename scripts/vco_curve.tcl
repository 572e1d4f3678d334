# VCO tuning-curve figures from the vco bench's table

source [file join [file dirname [info script]] wave.tcl]

namespace eval vco {
    # Kvco is the slope across the band the loop locks in
    variable bandLow 400.0
    variable bandHigh 500.0
}

# Control voltages and frequencies, checked for a usable curve
proc vco::curve {columns} {
    set volts [wave::column $columns vctrl]
    set freqs [wave::column $columns freq_mhz]
    if {[llength $volts] < 2} {
        error "vco: the curve has fewer than two steps"
    }
    foreach v $volts f $freqs {
        if {$f <= 0.0} {
            error "vco: no oscillation measured at vctrl = $v V"
        }
    }
    set unsorted [wave::unsorted $volts]
    if {$unsorted ne ""} {
        error "vco: control voltages are not increasing at $unsorted V"
    }
    return [list $volts $freqs]
}

# Value of a column at one control voltage of the sweep grid
proc vco::at {volts values target} {
    set value [wave::at $volts $values $target 1e-4]
    if {$value eq ""} {
        error "vco: no step at vctrl = $target V"
    }
    return $value
}

# Control voltage where the curve first rises through level, interpolated
proc vco::rising {volts freqs level} {
    set crossing [wave::crossings $volts $freqs $level rise]
    if {[llength $crossing] == 0} {
        error "vco: the curve never rises through $level MHz"
    }
    return [lindex $crossing 0]
}

# Any other column interpolated at a control voltage inside the sweep
proc vco::interpolate {volts values at} {
    set previousV {}
    foreach v $volts value $values {
        if {$previousV ne "" && $at >= $previousV && $at <= $v} {
            set fraction [expr {($at - $previousV) / ($v - $previousV)}]
            return [expr {$previousValue + $fraction * ($value - $previousValue)}]
        }
        set previousV $v
        set previousValue $value
    }
    error "vco: $at V lies outside the sweep"
}

proc vco::main {} {
    variable bandLow
    variable bandHigh
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "vco: SIGNOFF_DIR is not set"
    }
    set columns [wave::load [file join $::env(SIGNOFF_DIR) vco_curve.txt]]
    lassign [vco::curve $columns] volts freqs

    puts [format "f_floor_mhz = %.1f" [vco::at $volts $freqs 0.0]]
    puts [format "f_low_mhz = %.1f" [vco::at $volts $freqs 0.5]]
    puts [format "f_high_mhz = %.1f" [vco::at $volts $freqs 1.1]]
    puts [format "f_max_mhz = %.1f" [lindex $freqs end]]

    set low [vco::rising $volts $freqs $bandLow]
    set high [vco::rising $volts $freqs $bandHigh]
    puts [format "kvco = %.1f" [expr {($bandHigh - $bandLow) / ($high - $low)}]]

    # Power where the curve passes 450 MHz, for the budget only
    set lock [vco::rising $volts $freqs 450.0]
    set vcoPower [vco::interpolate $volts [wave::column $columns vco_mw] $lock]
    set bufferPower [vco::interpolate $volts [wave::column $columns buf_mw] $lock]
    puts [format "power at 450 MHz (vctrl %.3f V): VCO %.2f mW, buffers %.2f mW" $lock $vcoPower $bufferPower]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vco::main
}
