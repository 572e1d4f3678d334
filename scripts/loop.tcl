# Open-loop gain, margins and in-band phase noise of the pump loop

namespace eval loop {
    variable pi 3.14159265358979323846
    variable pointsPerDecade 200
    variable bisections 60
}

# Complex arithmetic on {re im} pairs
proc loop::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc loop::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc loop::magnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc loop::degrees {a} {
    variable pi
    lassign $a re im
    expr {atan2($im, $re) * 180.0 / $pi}
}

# Argument checks
proc loop::number {name value} {
    if {![string is double -strict $value]} {
        error "loop: $name is not a number ($value)"
    }
    return $value
}

proc loop::positive {name value} {
    if {[number $name $value] <= 0} {
        error "loop: $name must be positive ($value)"
    }
    return $value
}

# C2 may be zero, which leaves the filter with R1 and C1 alone
proc loop::check {Icp Kvco N R1 C1 C2 fref} {
    foreach name {Icp Kvco R1 C1 fref} {
        positive $name [set $name]
    }
    if {[number C2 $C2] < 0} {
        error "loop: C2 must not be negative ($C2)"
    }
    if {![string is integer -strict $N] || $N < 32 || $N > 63} {
        error "loop: N must be an integer from 32 to 63 ($N)"
    }
}

# Filter impedance Z = 1/(s C2) in parallel with R1 + 1/(s C1)
proc loop::impedance {R1 C1 C2 f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set series [list $R1 [expr {-1.0 / ($w * $C1)}]]
    set shunt [list 0.0 [expr {$w * $C2}]]
    divide $series [add {1.0 0.0} [multiply $series $shunt]]
}

# Continuous loop gain (Icp / 2 pi) Z (2 pi Kvco / s) / N, Kvco in Hz/V
proc loop::gain {Icp Kvco N R1 C1 C2 fref f} {
    variable pi
    check $Icp $Kvco $N $R1 $C1 $C2 $fref
    positive f $f
    set vco [list 0.0 [expr {-$Kvco / $f}]]
    set pump [expr {$Icp / (2 * $pi * $N)}]
    multiply [list $pump 0.0] [multiply [impedance $R1 $C1 $C2 $f] $vco]
}

# Sampled loop gain, the sum of Lc(f + k fref) over every k, in closed form.
# Lc(s) = A (1 + s tz) / (s^2 (1 + s tp)) has the step-like impulse response
# A (t + (tz - tp) (1 - exp(-t / tp))), and the alias sum is T times the
# z-transform of its samples. With C2 = 0 that response jumps at t = 0, and
# the symmetric sum over k takes half the jump there.
proc loop::sampled {Icp Kvco N R1 C1 C2 fref f} {
    variable pi
    check $Icp $Kvco $N $R1 $C1 $C2 $fref
    positive f $f
    set a [expr {$Icp * $Kvco / ($N * ($C1 + $C2))}]
    set tz [expr {$R1 * $C1}]
    set tp [expr {$R1 * $C1 * $C2 / ($C1 + $C2)}]
    set period [expr {1.0 / $fref}]
    set decay [expr {$tp > 0 ? exp(-$period / $tp) : 0.0}]
    set jump [expr {$tp > 0 ? 0.0 : $tz}]

    set angle [expr {2 * $pi * $f * $period}]
    set z [list [expr {cos($angle)}] [expr {sin($angle)}]]
    set zm1 [add $z {-1.0 0.0}]
    set ramp [divide $z [multiply $zm1 $zm1]]
    set step [divide $z $zm1]
    set settle [divide $z [add $z [list [expr {-$decay}] 0.0]]]

    set sum [multiply [list $period 0.0] $ramp]
    set sum [add $sum [multiply [list [expr {$tz - $tp}] 0.0] [add $step [multiply {-1.0 0.0} $settle]]]]
    set sum [add $sum [list [expr {0.5 * $jump}] 0.0]]
    multiply [list [expr {$a * $period}] 0.0] $sum
}

# First frequency from fromHz up to toHz where |L| falls through 1, with the
# phase there unwrapped from fromHz. gain is a command prefix taking f.
# Returns {fc phase_deg}, or an empty list when |L| stays above 1.
proc loop::crossover {gain fromHz toHz} {
    variable pointsPerDecade
    variable bisections
    set step [expr {1.0 / $pointsPerDecade}]
    set low [expr {log10($fromHz)}]
    set top [expr {log10($toHz)}]

    set value [{*}$gain $fromHz]
    set phase [first_phase $value]
    if {[magnitude $value] < 1.0} {
        error "loop: |L| is below 1 already at $fromHz Hz"
    }

    while {$low < $top} {
        set high [expr {min($low + $step, $top)}]
        set next [{*}$gain [expr {10 ** $high}]]
        if {[magnitude $next] < 1.0} {
            # bisect in log f between the two grid points
            set a $low
            set b $high
            for {set index 0} {$index < $bisections} {incr index} {
                set middle [expr {0.5 * ($a + $b)}]
                if {[magnitude [{*}$gain [expr {10 ** $middle}]]] >= 1.0} {
                    set a $middle
                } else {
                    set b $middle
                }
            }
            set fc [expr {10 ** (0.5 * ($a + $b))}]
            set phase [unwrap $phase [{*}$gain $fc]]
            return [list $fc $phase]
        }
        set phase [unwrap $phase $next]
        set low $high
    }
    return {}
}

# Phase at the low end of a sweep, on (-360, 0]. Two integrators put the
# loop gain near -180 degrees there, and atan2 may return +180 instead.
proc loop::first_phase {value} {
    set phase [degrees $value]
    expr {$phase > 0 ? $phase - 360.0 : $phase}
}

# Phase of value, taken on the branch nearest to the previous phase
proc loop::unwrap {previous value} {
    set phase [degrees $value]
    set turns [expr {round(($previous - $phase) / 360.0)}]
    expr {$phase + 360.0 * $turns}
}

# Unwrapped phase from fromHz to toHz on the log grid
proc loop::phase_at {gain fromHz toHz} {
    variable pointsPerDecade
    set step [expr {1.0 / $pointsPerDecade}]
    set low [expr {log10($fromHz)}]
    set top [expr {log10($toHz)}]
    set phase [first_phase [{*}$gain $fromHz]]
    while {$low < $top} {
        set low [expr {min($low + $step, $top)}]
        set phase [unwrap $phase [{*}$gain [expr {10 ** $low}]]]
    }
    return $phase
}

# Crossover, phase and gain margins of the sampled loop, and the continuous
# loop's crossover and phase margin for comparison
proc loop::margins {Icp Kvco N R1 C1 C2 fref} {
    variable pi
    check $Icp $Kvco $N $R1 $C1 $C2 $fref
    set parameters [list $Icp $Kvco $N $R1 $C1 $C2 $fref]
    set half [expr {$fref / 2.0}]

    # Below sqrt(A) / 2 pi the double integrator alone keeps |L| above 1.
    set a [expr {$Icp * $Kvco / ($N * ($C1 + $C2))}]
    set start [expr {sqrt($a) / (2 * $pi) / 10.0}]

    set sampled [crossover [list loop::sampled {*}$parameters] $start $half]
    if {$sampled eq ""} {
        error "loop: the sampled gain does not fall through 1 below fref/2"
    }
    set continuous [crossover [list loop::gain {*}$parameters] $start $half]
    if {$continuous eq ""} {
        error "loop: the continuous gain does not fall through 1 below fref/2"
    }
    lassign $sampled fc phase
    lassign $continuous fcContinuous phaseContinuous

    # The sampled gain is real at fref/2. It must be negative there, or the
    # figure read there is not a gain margin.
    set value [sampled {*}$parameters $half]
    set phaseHalf [phase_at [list loop::sampled {*}$parameters] $start $half]
    if {[lindex $value 0] >= 0 || abs($phaseHalf + 180.0) > 1.0} {
        error "loop: the sampled gain at fref/2 is not on -180 degrees ($value, [format %.2f $phaseHalf] deg)"
    }

    dict create \
        fc_hz $fc \
        phase_margin_deg [expr {180.0 + $phase}] \
        gain_margin_db [expr {-20.0 * log10([magnitude $value])}] \
        fc_continuous_hz $fcContinuous \
        phase_margin_continuous_deg [expr {180.0 + $phaseContinuous}]
}

# Sampled loop gain on a log grid, for the datasheet plot
proc loop::table {Icp Kvco N R1 C1 C2 fref fromHz toHz points path} {
    check $Icp $Kvco $N $R1 $C1 $C2 $fref
    positive fromHz $fromHz
    positive toHz $toHz
    if {![string is integer -strict $points] || $points < 2} {
        error "loop: points must be an integer of at least 2 ($points)"
    }
    if {$toHz <= $fromHz} {
        error "loop: toHz must be above fromHz ($fromHz, $toHz)"
    }

    set channel [open $path w]
    puts $channel "freq_hz mag_db phase_deg"
    set ratio [expr {log10($toHz / $fromHz) / ($points - 1)}]
    for {set index 0} {$index < $points} {incr index} {
        set f [expr {$fromHz * 10 ** ($index * $ratio)}]
        set value [sampled $Icp $Kvco $N $R1 $C1 $C2 $fref $f]
        if {$index == 0} {
            set phase [first_phase $value]
        } else {
            set phase [unwrap $phase $value]
        }
        puts $channel [format "%.6g %.4f %.4f" $f [expr {20.0 * log10([magnitude $value])}] $phase]
    }
    close $channel
    return $path
}

# Closed-loop |L / (1 + L)|^2 and |1 / (1 + L)|^2. The continuous gain is
# used, so these hold only well below fref/2. At 100 kHz with a 10 MHz
# reference it is within 0.05 dB and 0.1 degree of the sampled gain.
proc loop::closed {Icp Kvco N R1 C1 C2 fref f} {
    set value [gain $Icp $Kvco $N $R1 $C1 $C2 $fref $f]
    set residual [divide {1.0 0.0} [add {1.0 0.0} $value]]
    set pass [multiply $value $residual]
    dict create \
        h2 [expr {[magnitude $pass] ** 2}] \
        e2 [expr {[magnitude $residual] ** 2}]
}

# Single-sideband phase noise at offset fm in dBc/Hz from the pump, the
# filter and the VCO. Si is the pump's current PSD with both sources on the
# output (A^2/Hz), Sfilter and Svco voltage PSDs at vctrl (V^2/Hz), all one-sided.
proc loop::phase_noise {Icp Kvco N R1 C1 C2 fref pulse Si Sfilter Svco fm} {
    variable pi
    check $Icp $Kvco $N $R1 $C1 $C2 $fref
    positive fm $fm
    positive pulse $pulse
    if {$pulse >= 1.0 / $fref} {
        error "loop: pulse must be shorter than the reference period ($pulse)"
    }
    foreach name {Si Sfilter Svco} {
        if {[number $name [set $name]] < 0} {
            error "loop: $name must not be negative ([set $name])"
        }
    }

    set transfer [closed $Icp $Kvco $N $R1 $C1 $C2 $fref $fm]
    set h2 [dict get $transfer h2]
    set e2 [dict get $transfer e2]

    # one-sided phase PSDs, rad^2/Hz
    set pumpNoise [expr {$Si * $pulse * $fref}]
    set pump [expr {$pumpNoise * (2 * $pi / $Icp) ** 2 * $N ** 2 * $h2}]
    set filter [expr {($Kvco / $fm) ** 2 * $Sfilter * $e2}]
    set vco [expr {($Kvco / $fm) ** 2 * $Svco * $e2}]
    set total [expr {$pump + $filter + $vco}]

    dict create \
        total [expr {10.0 * log10($total / 2.0)}] \
        pump [expr {10.0 * log10($pump / 2.0)}] \
        filter [expr {10.0 * log10($filter / 2.0)}] \
        vco [expr {10.0 * log10($vco / 2.0)}]
}
