# Model parameters from the block runs, the model's run and its figures

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here cp_figures.tcl]
source [file join $here vco_curve.tcl]
source [file join $here lock.tcl]
source [file join $here loop.tcl]

namespace eval model {
    variable fref 10e6
    variable release 100e-9
    variable noiseOffset 100e3
    # the lock deck's own length: release plus 90.5 reference periods
    variable tstop 9.15e-6
    variable marginN {40 50}
    variable sweepN {40 41 42 43 44 45 46 47 48 49 50}
    variable noiseN 45
    # closed-loop noise curve, 10 kHz to 10 MHz
    variable curveFrom 1e4
    variable curveTo 1e7
    variable curvePerDecade 40
    # The model draws its pump mismatch once, from this seed.
    variable mismatchSeed 1
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# R1, C1 and C2 of the filter from its impedance. With Y = 1/Z and
# a = w R1 C1, Im(Y)/w = Ct - C1 a^2/(1 + a^2) and Re(Y)/w = C1 a/(1 + a^2),
# so Ct comes from the lowest frequency and a, C1 and R1 from the point where
# Re(Y)/w peaks (a = 1, where the fit is best conditioned).
proc model::filterFit {columns} {
    set freqs [wave::column $columns frequency]
    set real [wave::column $columns z_re]
    set imag [wave::column $columns z_im]
    if {[llength $freqs] < 10} {
        error "model: the filter sweep has [llength $freqs] points"
    }
    set points {}
    foreach f $freqs zr $real zi $imag {
        set magnitude [expr {$zr * $zr + $zi * $zi}]
        if {$f <= 0.0 || $magnitude <= 0.0} {
            error "model: filter impedance of zero at $f Hz"
        }
        set w [expr {2 * acos(-1) * $f}]
        lappend points [list $w [expr {$zr / $magnitude / $w}] [expr {-$zi / $magnitude / $w}]]
    }
    set total [lindex $points 0 2]

    set best {}
    foreach point $points {
        if {$best eq "" || [lindex $point 1] > [lindex $best 1]} {
            set best $point
        }
    }
    lassign $best w conductance susceptance
    if {$conductance <= 0.0 || $best eq [lindex $points 0] || $best eq [lindex $points end]} {
        error "model: the filter's resistive part has no peak inside the sweep"
    }
    set a [expr {($total - $susceptance) / $conductance}]
    set c1 [expr {$conductance * (1 + $a * $a) / $a}]
    set r1 [expr {$a / ($w * $c1)}]
    set c2 [expr {$total - $c1}]
    if {$a <= 0.0 || $c2 <= 0.0} {
        error "model: the filter fit gives a = $a and C2 = $c2"
    }

    # the fit must give back the impedance a decade either side
    foreach point [list [lindex $points 0] [lindex $points end]] {
        lassign $point w
        set fitted [model::admittance $r1 $c1 $c2 $w]
        set measured [list [expr {[lindex $point 1] * $w}] [expr {[lindex $point 2] * $w}]]
        set error [expr {hypot([lindex $fitted 0] - [lindex $measured 0], [lindex $fitted 1] - [lindex $measured 1])
            / hypot([lindex $measured 0], [lindex $measured 1])}]
        if {$error > 0.05} {
            error [format "model: the filter fit is %.1f%% off at %.3g Hz" [expr {100 * $error}] [expr {$w / 2 / acos(-1)}]]
        }
    }
    return [dict create r1 $r1 c1 $c1 c2 $c2]
}

# Y = j w C2 + j w C1 / (1 + j w R1 C1)
proc model::admittance {r1 c1 c2 w} {
    set a [expr {$w * $r1 * $c1}]
    set denominator [expr {1 + $a * $a}]
    return [list [expr {$w * $c1 * $a / $denominator}] [expr {$w * $c2 + $w * $c1 / $denominator}]]
}

# One "name = number" line of a printed vector
proc model::printed {path name} {
    if {![file readable $path]} {
        error "model: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "model: no number for $name in $path"
    }
    return $value
}

# Sample standard deviation
proc model::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "model: a spread needs two samples or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Control voltage where the curve reaches a frequency, and the slope of the
# curve's segment there (the model interpolates the same segments)
proc model::lockPoint {volts freqs frequency} {
    set level [vco::rising $volts $freqs $frequency]
    foreach v $volts f $freqs {
        if {[info exists previousV] && $level >= $previousV && $level <= $v} {
            return [list $level [expr {($f - $previousF) / ($v - $previousV)}]]
        }
        set previousV $v
        set previousF $f
    }
    error "model: $frequency lies outside the curve"
}

# Mean pump current at a control voltage
proc model::pumpCurrent {levels up down at} {
    return [expr {1e-6 * [cp::meanCurrent $levels $up $down $at]}]
}

# Noise density at one frequency, interpolated on a log axis
proc model::density {columns name frequency} {
    set freqs [wave::column $columns freq_hz]
    set values [wave::column $columns $name]
    foreach f $freqs value $values {
        if {$value < 0.0} {
            error "model: negative noise density $value at $f Hz in $name"
        }
        if {[info exists previousF] && $frequency >= $previousF && $frequency <= $f} {
            if {$previousValue <= 0.0 || $value <= 0.0} {
                error "model: zero noise density near $frequency Hz in $name"
            }
            set fraction [expr {log($frequency / $previousF) / log($f / $previousF)}]
            return [expr {exp(log($previousValue) + $fraction * (log($value) - log($previousValue)))}]
        }
        set previousF $f
        set previousValue $value
    }
    error "model: $frequency Hz lies outside the noise sweep of $name"
}

# Each cell's source, from the comment lines ahead of its subcircuit
proc model::sources {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {- cell extracted} [regexp -all -inline -line {^\* (lo_\w+)(, extracted)?.*$} $text] {
        if {[dict exists $result $cell] && [dict get $result $cell] eq "extracted"} {
            continue
        }
        dict set result $cell [expr {$extracted ne "" ? "extracted" : "schematic"}]
    }
    if {[dict size $result] == 0} {
        error "model: no cells named in $netlist"
    }
    return $result
}

# The parameter file that the model reads. values holds name {value unit
# origin} for each parameter, and every table row comes from one deck.
proc model::writeParameters {path corner sources values pump vco} {
    set channel [open $path w]
    puts $channel "# gerfalcon-lo model parameters, written by scripts/model.tcl from the block decks at one corner"
    puts $channel "# param NAME VALUE UNIT ORIGIN, table NAME COLUMN_UNITS ORIGIN"
    puts $channel "corner [join $corner]"
    dict for {cell kind} $sources {
        set origin [expr {$kind eq "extracted" ? "build/${cell}_extracted.spice" : "xschem/$cell.sch"}]
        puts $channel "source $cell $kind $origin"
    }
    dict for {name entry} $values {
        lassign $entry value unit origin
        puts $channel [format "param %s %.6g %s %s" $name $value $unit $origin]
    }
    puts $channel "table pump V A A benches/cp.sp"
    foreach row $pump {
        puts $channel [format "pump %.4f %.6e %.6e" {*}$row]
    }
    puts $channel "table vco V Hz benches/model_vco.sp"
    foreach row $vco {
        puts $channel [format "vco %.4f %.6e" {*}$row]
    }
    close $channel
}

# Compile the model once into the work folder
proc model::compile {work} {
    variable root
    set image [file join $work model.vvp]
    exec iverilog -g2012 -Wall -o $image \
        [file join $root model lo_pll_model_tb.sv] [file join $root model lo_pll_model.sv] \
        [file join $root rtl lo_divider.sv] >@ stdout 2>@ stderr
    return $image
}

# Run the model from vstart; returns its waveform's path
proc model::run {work parameters n vstart {name model}} {
    variable tstop
    variable mismatchSeed
    set image [file join $work model.vvp]
    if {![file exists $image]} {
        model::compile $work
    }
    set wave [file join $work ${name}_wave.txt]
    file delete $wave
    exec vvp -n $image +params=$parameters +n=$n +vstart=$vstart +wave=$wave +tstop=$tstop \
        +seed=$mismatchSeed > [file join $work $name.log] 2>@ stderr
    return $wave
}

# The pump mismatch that a model run drew, in %, from its log
proc model::mismatchDraw {work {name model}} {
    set channel [open [file join $work $name.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {mismatch draw (\S+) %} $text -> draw] || ![string is double -strict $draw]} {
        error "model: no mismatch draw in [file join $work $name.log]"
    }
    return $draw
}

# Block figures at one corner: the extracted pump's currents and their
# mismatch spread, the filter, the PFD's reset pulse and the VCO curve
proc model::blocks {work} {
    lassign [cp::currents [wave::load $work/pump/cp_up.txt] [wave::load $work/pump/cp_dn.txt]] levels up down
    set pump {}
    foreach level $levels a $up b $down {
        lappend pump [list $level $a $b]
    }

    set samples {}
    foreach folder [lsort [glob -nocomplain -directory $work/mismatch -type d seed*]] {
        lassign [cp::currents [wave::load $folder/cp_up.txt] [wave::load $folder/cp_dn.txt]] - sampleUp sampleDown
        lappend samples [cp::mismatch $sampleUp $sampleDown]
    }
    if {[llength $samples] != 8} {
        error "model: [llength $samples] pump mismatch samples in $work/mismatch, not 8"
    }

    set filter [model::filterFit [wave::load $work/filter/filter_z.txt]]
    set reset [model::printed $work/pfd/pfd_reset.txt overlap]
    if {$reset <= 0.0 || $reset > 2e-9} {
        error "model: a PFD reset overlap of $reset s"
    }

    set delay [model::printed $work/divider/divider_delay.txt delay]
    if {$delay <= 0.0 || $delay > 3e-9} {
        error "model: a divider delay of $delay s"
    }

    lassign [vco::curve [wave::load $work/vco/vco_curve.txt]] volts freqsMhz
    set freqs {}
    set vco {}
    foreach v $volts f $freqsMhz {
        lappend freqs [expr {$f * 1e6}]
        lappend vco [list $v [expr {$f * 1e6}]]
    }
    return [dict create levels $levels up $up down $down pump $pump \
        mismatch_sigma [model::sigma $samples] filter $filter reset $reset delay $delay \
        volts $volts freqs $freqs vco $vco]
}

# The model's parameter file from the block figures
proc model::parameters {work blocks vdd} {
    variable fref
    set filter [dict get $blocks filter]
    set corner [list $::env(SIGNOFF_CORNER) $::env(SIGNOFF_PROCESS) $vdd $::env(SIGNOFF_TEMP)]
    set values [dict create \
        vdd_v [list $vdd V corner] \
        fref_hz [list $fref Hz specification] \
        r1_ohm [list [dict get $filter r1] Ohm benches/model_filter.sp] \
        c1_f [list [dict get $filter c1] F benches/model_filter.sp] \
        c2_f [list [dict get $filter c2] F benches/model_filter.sp] \
        reset_s [list [dict get $blocks reset] s benches/model_pfd.sp] \
        mismatch_sigma_pct [list [dict get $blocks mismatch_sigma] % benches/cp.sp,seeds_1-8] \
        divider_delay_s [list [dict get $blocks delay] s benches/model_divider.sp]]
    set path [file join $work model.params]
    model::writeParameters $path $corner [model::sources $::env(SIGNOFF_NETLIST)] \
        $values [dict get $blocks pump] [dict get $blocks vco]
    return $path
}

proc model::numbers {args} {
    foreach value $args {
        if {![string is double -strict $value]} {
            error "model: '$value' is not a number"
        }
    }
}

# Lock bench, ahead of the loop: every block figure read and the model built
proc model::check {work vdd} {
    model::numbers $vdd
    set blocks [model::blocks $work]
    model::parameters $work $blocks $vdd
    model::compile $work
    set filter [dict get $blocks filter]
    puts [format "blocks: R1 %.1f Ohm, C1 %.2f pF, C2 %.3f pF, reset %.1f ps, divider delay %.1f ps, pump mismatch sigma %.3f%%" \
        [dict get $filter r1] [expr {[dict get $filter c1] * 1e12}] [expr {[dict get $filter c2] * 1e12}] \
        [expr {[dict get $blocks reset] * 1e12}] [expr {[dict get $blocks delay] * 1e12}] \
        [dict get $blocks mismatch_sigma]]
}

# Lock bench, after the loop: the model from the loop's own vctrl at
# release, judged by the same detector. The parameters come from the block
# decks alone. The loop's locked vctrl against the curve's level for the same
# frequency is printed as a check of the VCO deck and is used nowhere.
proc model::lock {work n vdd} {
    variable fref
    variable release
    model::numbers $n $vdd
    set blocks [model::blocks $work]

    set loopColumns [wave::load $work/lock_wave.txt]
    set loop [lock::judge $loopColumns $n $vdd $release]
    if {![dict get $loop locked]} {
        error "model: the transistor loop did not lock at N = $n"
    }
    lassign [dict get $loop window] from to
    set loopLevel [lindex [lock::span [wave::column $loopColumns time] [wave::column $loopColumns vctrl] $from $to] 1]
    set curveLevel [lindex [model::lockPoint [dict get $blocks volts] [dict get $blocks freqs] [expr {$n * $fref}]] 0]
    set offset [expr {$loopLevel - $curveLevel}]

    set parameters [model::parameters $work $blocks $vdd]
    set modelLock [lock::judge [wave::load [model::run $work $parameters $n [dict get $loop vctrl_release]]] \
        $n $vdd $release]
    if {![dict get $modelLock locked]} {
        error "model: the model did not lock at N = $n"
    }
    set cyclesLoop [dict get $loop cycles]
    set cyclesModel [dict get $modelLock cycles]

    puts [format "loop_lock_cycles = %d" $cyclesLoop]
    puts [format "model_lock_cycles = %d" $cyclesModel]
    puts [format "lock_error_pct = %.2f" [expr {100.0 * abs($cyclesModel - $cyclesLoop) / $cyclesLoop}]]
    puts [format "curve_offset_mv = %.2f" [expr {$offset * 1e3}]]
    puts [format "mismatch_draw_pct = %.4f" [model::mismatchDraw $work]]
}

# Control voltage at which the VCO curve of a run folder reaches the noise
# estimate's N x fref, for the noise deck
proc model::level {work} {
    variable fref
    variable noiseN
    set n $noiseN
    lassign [vco::curve [wave::load $work/vco/vco_curve.txt]] volts freqsMhz
    set freqs [lmap f $freqsMhz {expr {$f * 1e6}}]
    puts [format "%.4f" [lindex [model::lockPoint $volts $freqs [expr {$n * $fref}]] 0]]
}

# The noise decks' density tables, as {columns name} pairs: pump, filter, VCO
proc model::noiseTables {work} {
    return [list \
        [wave::load $work/noise/noise_cp.txt] sdens_a2hz \
        [wave::load $work/noise/noise_filter.txt] sdens_v2hz \
        [wave::load $work/noise/noise_vco.txt] sdens_v2hz]
}

# Closed-loop phase noise and its parts at offset f, as loop::phase_noise gives them
proc model::noiseAt {tables icp kvco n r1 c1 c2 reset f} {
    variable fref
    set densities [lmap {columns name} $tables {model::density $columns $name $f}]
    return [loop::phase_noise $icp $kvco $n $r1 $c1 $c2 $fref $reset {*}$densities $f]
}

# Closed-loop phase noise and its parts from the noise decks' densities, on a
# log grid from curveFrom to curveTo (or the end of the decks' sweep).
# Returns {f total pump filter vco} rows in dBc/Hz and writes them to path.
proc model::noiseCurve {work icp kvco n r1 c1 c2 reset path} {
    variable curveFrom
    variable curveTo
    variable curvePerDecade
    set tables [model::noiseTables $work]
    set top $curveTo
    foreach {columns name} $tables {
        set top [expr {min($top, [lindex [wave::column $columns freq_hz] end])}]
    }
    set points [expr {int(floor($curvePerDecade * log10($top / $curveFrom) + 1e-9))}]

    set rows {}
    set channel [open $path w]
    puts $channel "freq_hz total_dbchz pump_dbchz filter_dbchz vco_dbchz"
    for {set index 0} {$index <= $points} {incr index} {
        set f [expr {$index == $points ? $top : $curveFrom * 10 ** (double($index) / $curvePerDecade)}]
        set noise [model::noiseAt $tables $icp $kvco $n $r1 $c1 $c2 $reset $f]
        set row [list $f [dict get $noise total] [dict get $noise pump] [dict get $noise filter] [dict get $noise vco]]
        puts $channel [format "%.6g %.3f %.3f %.3f %.3f" {*}$row]
        lappend rows $row
    }
    close $channel
    return $rows
}

# Model bench: block figures, the noise estimate, the sampled loop at the
# ends of the band and the model at every N
proc model::figures {work vdd} {
    variable fref
    variable release
    variable noiseOffset
    variable marginN
    variable sweepN
    variable noiseN
    model::numbers $vdd
    set blocks [model::blocks $work]
    dict with blocks {}
    set r1 [dict get $filter r1]
    set c1 [dict get $filter c1]
    set c2 [dict get $filter c2]
    set parameters [model::parameters $work $blocks $vdd]

    # Phase noise, an estimate from .noise. The noise deck must have run at
    # this corner's own lock point, which the bench took from the same curve.
    lassign [model::lockPoint $volts $freqs [expr {$noiseN * $fref}]] vlock kvco
    set deckLevel [model::printed $work/noise/noise_point.txt vlockval]
    if {abs($deckLevel - $vlock) > 1e-3} {
        error [format "model: the noise deck ran at %.4f V, and N = %d locks at %.4f V" $deckLevel $noiseN $vlock]
    }
    set icp [model::pumpCurrent $levels $up $down $vlock]
    set curve [model::noiseCurve $work $icp $kvco $noiseN $r1 $c1 $c2 $reset [file join $work noise_closed.txt]]
    set noise [model::noiseAt [model::noiseTables $work] $icp $kvco $noiseN $r1 $c1 $c2 $reset $noiseOffset]
    set peak [lindex [lsort -real -index 1 -decreasing $curve] 0]

    puts [format "noise_vlock_v = %.4f" $vlock]
    puts [format "noise_kvco_mhz_per_v = %.1f" [expr {$kvco / 1e6}]]
    puts [format "pn_100k_dbchz = %.2f" [dict get $noise total]]
    puts [format "noise parts at 100 kHz, N = %d: pump %.2f, filter %.2f, VCO bias path %.2f dBc/Hz" $noiseN \
        [dict get $noise pump] [dict get $noise filter] [dict get $noise vco]]
    puts [format "pn_peak_dbchz = %.2f" [lindex $peak 1]]
    puts [format "pn_peak_khz = %.1f" [expr {[lindex $peak 0] / 1e3}]]
    puts [format "r1_ohm = %.1f" $r1]
    puts [format "c1_pf = %.2f" [expr {$c1 * 1e12}]]
    puts [format "c2_pf = %.3f" [expr {$c2 * 1e12}]]
    puts [format "reset_ps = %.1f" [expr {$reset * 1e12}]]
    puts [format "mismatch_sigma_pct = %.3f" $mismatch_sigma]

    # the sampled loop at the ends of the band
    foreach divide $marginN {
        lassign [model::lockPoint $volts $freqs [expr {$divide * $fref}]] level slope
        set current [model::pumpCurrent $levels $up $down $level]
        set margins [loop::margins $current $slope $divide $r1 $c1 $c2 $fref]
        loop::table $current $slope $divide $r1 $c1 $c2 $fref 1e4 5e6 200 [file join $work loop_gain_n$divide.txt]
        puts [format "fc_khz_n%d = %.1f" $divide [expr {[dict get $margins fc_hz] / 1e3}]]
        puts [format "phase_margin_deg_n%d = %.2f" $divide [dict get $margins phase_margin_deg]]
        puts [format "gain_margin_db_n%d = %.2f" $divide [dict get $margins gain_margin_db]]
        puts [format "kvco_mhz_per_v_n%d = %.1f" $divide [expr {$slope / 1e6}]]
    }

    # the model at every N from 0.8 V
    set misses 0
    foreach row [model::sweep $work $parameters $vdd] {
        lassign $row divide locked cycles frequency
        if {$locked} {
            puts [format "model at N = %d: locked at cycle %d, %.4f MHz" $divide $cycles [expr {$frequency / 1e6}]]
        } else {
            puts [format "model at N = %d: no lock" $divide]
            incr misses
        }
    }
    puts "sweep_misses = $misses"
}

# The model from 0.8 V at every N of the sweep, each judged by the lock
# detector at N x fref. Returns {N locked cycles frequency} rows.
proc model::sweep {work parameters vdd} {
    variable release
    variable sweepN
    set rows {}
    foreach divide $sweepN {
        set result [lock::judge [wave::load [model::run $work $parameters $divide 0.8 model_n$divide]] \
            $divide $vdd $release]
        if {[dict get $result locked]} {
            lappend rows [list $divide 1 [dict get $result cycles] [dict get $result frequency]]
        } else {
            lappend rows [list $divide 0 {} {}]
        }
    }
    return $rows
}

proc model::main {arguments} {
    set usage "usage: model.tcl check WORK VDD | lock WORK N VDD | figures WORK VDD | level WORK"
    set counts {check 3 lock 4 figures 3 level 2}
    set mode [lindex $arguments 0]
    if {![dict exists $counts $mode] || [llength $arguments] != [dict get $counts $mode]} {
        error $usage
    }
    model::$mode {*}[lrange $arguments 1 end]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
