# Loop gain, margins and phase-noise cases with known answers
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. scripts loop.tcl]

set pi 3.14159265358979323846

# R1 1.8 kOhm, C1 500 pF and C2 40 pF at 1 GHz/V and N = 49
set example {100e-6 1e9 49 1.8e3 500e-12 40e-12 10e6}

# Sum of Lc(f + k fref) for k from -K to K, taking Lc(-f) as the conjugate
# of Lc(f)
proc aliased {parameters f count} {
    set fref [lindex $parameters end]
    set sum {0.0 0.0}
    for {set k -$count} {$k <= $count} {incr k} {
        set shifted [expr {$f + $k * $fref}]
        lassign [loop::gain {*}$parameters [expr {abs($shifted)}]] re im
        if {$shifted < 0} {
            set im [expr {-$im}]
        }
        set sum [loop::add $sum [list $re $im]]
    }
    return $sum
}

proc db {value} {
    expr {20.0 * log10([loop::magnitude $value])}
}

# With C2 = 0, |Lc| = 1 gives w^2 = (A^2 tz^2 + sqrt(A^4 tz^4 + 4 A^2)) / 2,
# A = Icp Kvco / (N C1) = 4e12 / s^2 and tz = 1 us: fc = 655.136 kHz, and the
# phase margin is atan(w tz) = 76.345 degrees.
test continuous-no-c2 {continuous crossover and phase margin of R1 and C1 alone} -body {
    set margins [loop::margins 100e-6 1e9 50 2e3 500e-12 0 10e6]
    list [format %.3f [expr {[dict get $margins fc_continuous_hz] / 1e3}]] \
        [format %.3f [dict get $margins phase_margin_continuous_deg]]
} -result {655.136 76.345}

# At w = 1 / sqrt(tz tp) the phase margin peaks at atan(b / (2 sqrt(1 + b))),
# b = C1 / C2 = 12.5, which is 59.550 degrees, at 649.747 kHz. Icp is chosen
# so that |Lc| = 1 there: A = sqrt(tp / tz) / (tz tp).
test continuous-textbook {crossover at the peak of the phase margin} -body {
    lassign {1.8e3 500e-12 40e-12 49 1e9} R1 C1 C2 N Kvco
    set tz [expr {$R1 * $C1}]
    set tp [expr {$R1 * $C1 * $C2 / ($C1 + $C2)}]
    set a [expr {sqrt($tp / $tz) / ($tz * $tp)}]
    set Icp [expr {$a * $N * ($C1 + $C2) / $Kvco}]
    set margins [loop::margins $Icp $Kvco $N $R1 $C1 $C2 10e6]
    set b [expr {$C1 / $C2}]
    list [format %.3f [expr {[dict get $margins fc_continuous_hz] / 1e3}]] \
        [format %.3f [dict get $margins phase_margin_continuous_deg]] \
        [format %.3f [expr {atan($b / (2 * sqrt(1 + $b))) * 180 / $pi}]]
} -result {649.747 59.550 59.550}

# At z = -1 the closed form is A T (-T/4 + (tz - tp) (d - 1) / (2 (1 + d))),
# d = exp(-T / tp), which is -0.109465 for the example loop.
test sampled-half-closed-form {sampled gain at fref/2 is real and negative} -body {
    lassign [loop::sampled {*}$example 5e6] re im
    list [format %.6f $re] [expr {abs($im) < 1e-12}]
} -result {-0.109465 1}

test sampled-half-sum {sampled gain at fref/2 against the alias sum} -body {
    set difference [expr {[db [loop::sampled {*}$example 5e6]] - [db [aliased $example 5e6 5000]]}]
    expr {abs($difference) < 0.01}
} -result 1

test sampled-sum-off-axis {sampled gain at 3.3 MHz against the alias sum} -body {
    set closed [loop::sampled {*}$example 3.3e6]
    set sum [aliased $example 3.3e6 5000]
    list [expr {abs([db $closed] - [db $sum]) < 0.01}] \
        [expr {abs([loop::degrees $closed] - [loop::degrees $sum]) < 0.01}]
} -result {1 1}

# With C2 = 0 the sum over k is A T^2 / 4 at fref/2, with A = 4e12 / s^2
test sampled-no-c2 {sampled gain at fref/2 with R1 and C1 alone} -body {
    lassign [loop::sampled 100e-6 1e9 50 2e3 500e-12 0 10e6 5e6] re im
    format %.6f $re
} -result -0.010000

test gain-margin {gain margin at fref/2, -20 log10(0.109465)} -body {
    format %.3f [dict get [loop::margins {*}$example] gain_margin_db]
} -result 19.214

test sampled-crossover {|L| = 1 and 180 + arg L = phase margin at fc, by the alias sum} -body {
    set margins [loop::margins {*}$example]
    set sum [aliased $example [dict get $margins fc_hz] 5000]
    list [expr {abs([db $sum]) < 0.01}] \
        [expr {abs(180.0 + [loop::degrees $sum] - [dict get $margins phase_margin_deg]) < 0.01}]
} -result {1 1}

test sampling-costs-phase {the sampled loop has less phase margin than the continuous one} -body {
    set margins [loop::margins {*}$example]
    expr {[dict get $margins phase_margin_deg] < [dict get $margins phase_margin_continuous_deg]
        && [dict get $margins phase_margin_deg] > 0}
} -result 1

test continuous-gain-point {Lc at 1 MHz, (Icp Kvco / N) Z / (j 2 pi f)} -body {
    set f 1e6
    set w [expr {2 * $pi * $f}]
    lassign {100e-6 1e9 49 1.8e3 500e-12 40e-12} Icp Kvco N R1 C1 C2
    set tz [expr {$R1 * $C1}]
    set tp [expr {$R1 * $C1 * $C2 / ($C1 + $C2)}]
    set a [expr {$Icp * $Kvco / ($N * ($C1 + $C2))}]
    set magnitude [expr {$a * hypot(1, $w * $tz) / ($w ** 2 * hypot(1, $w * $tp))}]
    set phase [expr {-180.0 + (atan($w * $tz) - atan($w * $tp)) * 180 / $pi}]
    set value [loop::gain {*}$example $f]
    set angle [loop::degrees $value]
    if {$angle > 0} {
        set angle [expr {$angle - 360.0}]
    }
    list [format %.6f [expr {[loop::magnitude $value] / $magnitude}]] [expr {abs($angle - $phase) < 1e-4}]
} -result {1.000000 1}

# C2 = 0 loop at its crossover 655.136 kHz, where |L| = 1 and L = -exp(j PM),
# so |H|^2 = |1/(1+L)|^2 = 1 / (2 - 2 cos 76.345 deg) = 0.654508. With
# Si = 1e-21 A^2/Hz, a 300 ps pulse at 10 MHz, Sfilter = 2e-17 V^2/Hz and
# Svco = 4e-14 V^2/Hz, the parts are:
#   pump    Si (pulse fref) (2 pi / Icp)^2 N^2 |H|^2 / 2 -> -110.14 dBc/Hz
#   filter  (Kvco / fm)^2 Sfilter |1/(1+L)|^2 / 2        -> -108.17 dBc/Hz
#   VCO     (Kvco / fm)^2 Svco |1/(1+L)|^2 / 2           ->  -75.16 dBc/Hz
# and their power sum is -75.15 dBc/Hz.
test phase-noise-hand {phase noise at the crossover of the C2 = 0 loop} -body {
    set noise [loop::phase_noise 100e-6 1e9 50 2e3 500e-12 0 10e6 300e-12 1e-21 2e-17 4e-14 655136.1854]
    lmap key {total pump filter vco} {format %.2f [dict get $noise $key]}
} -result {-75.15 -110.14 -108.17 -75.16}

test closed-at-crossover {|H|^2 and |1/(1+L)|^2 at the C2 = 0 crossover} -body {
    set transfer [loop::closed 100e-6 1e9 50 2e3 500e-12 0 10e6 655136.1854]
    list [format %.6f [dict get $transfer h2]] [format %.6f [dict get $transfer e2]]
} -result {0.654508 0.654508}

test phase-noise-in-band {deep in band the pump part is Si duty (2 pi N / Icp)^2 / 2} -body {
    set noise [loop::phase_noise {*}$example 300e-12 1e-21 0 0 1e3]
    set hand [expr {10 * log10(1e-21 * 3e-3 * (2 * $pi * 49 / 100e-6) ** 2 / 2)}]
    expr {abs([dict get $noise pump] - $hand) < 0.01}
} -result 1

test table-file {table header, row count and first row} -body {
    set path [file join [temporaryDirectory] loop_table.txt]
    loop::table {*}$example 1e4 5e6 31 $path
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    lassign [lindex $lines 1] f magnitude phase
    set value [loop::sampled {*}$example 1e4]
    list [lindex $lines 0] [llength $lines] [format %.3g $f] \
        [expr {abs($magnitude - [db $value]) < 1e-3}] \
        [expr {abs($phase - [loop::degrees $value]) < 1e-3 && $phase < -90}] \
        [format %.1f [lindex $lines end 2]]
} -result {{freq_hz mag_db phase_deg} 32 1e+04 1 1 -180.0}

# Garbled input
test not-a-number {a non-numeric argument is an error} -body {
    loop::gain 100u 1e9 49 1.8e3 500e-12 40e-12 10e6 1e5
} -returnCodes error -match glob -result {*Icp is not a number*}

test zero-r1 {R1 = 0 is an error} -body {
    loop::margins 100e-6 1e9 49 0 500e-12 40e-12 10e6
} -returnCodes error -match glob -result {*R1 must be positive*}

test negative-c1 {a negative C1 is an error} -body {
    loop::margins 100e-6 1e9 49 1.8e3 -500e-12 40e-12 10e6
} -returnCodes error -match glob -result {*C1 must be positive*}

test zero-c1 {C1 = 0 is an error} -body {
    loop::sampled 100e-6 1e9 49 1.8e3 0 40e-12 10e6 1e5
} -returnCodes error -match glob -result {*C1 must be positive*}

test negative-c2 {a negative C2 is an error} -body {
    loop::margins 100e-6 1e9 49 1.8e3 500e-12 -40e-12 10e6
} -returnCodes error -match glob -result {*C2 must not be negative*}

test n-low {N = 31 is an error} -body {
    loop::margins 100e-6 1e9 31 1.8e3 500e-12 40e-12 10e6
} -returnCodes error -match glob -result {*N must be an integer from 32 to 63*}

test n-high {N = 64 is an error} -body {
    loop::margins 100e-6 1e9 64 1.8e3 500e-12 40e-12 10e6
} -returnCodes error -match glob -result {*N must be an integer from 32 to 63*}

test n-fraction {N = 40.5 is an error} -body {
    loop::gain 100e-6 1e9 40.5 1.8e3 500e-12 40e-12 10e6 1e5
} -returnCodes error -match glob -result {*N must be an integer*}

test zero-frequency {f = 0 is an error} -body {
    loop::gain {*}$example 0
} -returnCodes error -match glob -result {*f must be positive*}

test negative-noise {a negative noise density is an error} -body {
    loop::phase_noise {*}$example 300e-12 -1e-21 0 0 1e5
} -returnCodes error -match glob -result {*Si must not be negative*}

test long-pulse {a pulse as long as the reference period is an error} -body {
    loop::phase_noise {*}$example 100e-9 1e-21 0 0 1e5
} -returnCodes error -match glob -result {*pulse must be shorter*}

cleanupTests
