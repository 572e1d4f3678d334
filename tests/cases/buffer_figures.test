# Buffer phase margin and tracking: follower tables with known answers
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. scripts buffer_figures.tcl]

# Follower table T = L/(1 + L) for L = gain / ((1 + jf/pole1)(1 + jf/pole2)).
# An empty pole2 leaves one pole. -conjugate flips the sign of imag(T).
proc follower {path gain pole1 pole2 args} {
    set conjugate [expr {"-conjugate" in $args}]
    set channel [open $path w]
    puts $channel "frequency follow_re follow_im"
    for {set index 0} {$index <= 280} {incr index} {
        set f [expr {10.0 ** (3.0 + $index / 40.0)}]
        # denominator (1 + ja)(1 + jb) = (1 - ab) + j(a + b)
        set a [expr {$f / $pole1}]
        set b [expr {$pole2 eq "" ? 0.0 : $f / $pole2}]
        set dr [expr {1.0 - $a * $b}]
        set di [expr {$a + $b}]
        set lr [expr {$gain * $dr / ($dr * $dr + $di * $di)}]
        set li [expr {-$gain * $di / ($dr * $dr + $di * $di)}]
        # T = L / (1 + L)
        set er [expr {1.0 + $lr}]
        set ei $li
        set tr [expr {($lr * $er + $li * $ei) / ($er * $er + $ei * $ei)}]
        set ti [expr {($li * $er - $lr * $ei) / ($er * $er + $ei * $ei)}]
        if {$conjugate} {
            set ti [expr {-$ti}]
        }
        puts $channel "$f $tr $ti"
    }
    close $channel
}

proc margin {path} {
    set columns [wave::load $path]
    buffer::phaseMargin [wave::column $columns frequency] \
        [wave::column $columns follow_re] [wave::column $columns follow_im]
}

# Level tables in a fresh folder, the two-pole loop at the levels given
proc levelTables {name twoPoleLevels {skip {}}} {
    set directory [file join [temporaryDirectory] $name]
    file delete -force $directory
    file mkdir $directory
    foreach level $buffer::levels {
        if {$level in $skip} {
            continue
        }
        set path [file join $directory buffer_ac_$level.txt]
        if {$level in $twoPoleLevels} {
            follower $path 1e4 1e3 1e7
        } else {
            follower $path 1e4 1e3 {}
        }
    }
    return $directory
}

proc tracking {name out offset} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel "v-sweep v(out) v(dum)"
    foreach level $out {
        puts $channel "$level $level [expr {$level + $offset * ($level - 0.5) / 0.6}]"
    }
    close $channel
    return $path
}

# Two poles, gain 1e4 at 1 kHz and 10 MHz: |L| = 1 at 7.86 MHz, where the
# phase is -128.17 deg, so the margin is 51.83 deg.
test two-pole {margin and crossover of a two-pole loop} -setup {
    follower [file join [temporaryDirectory] two.txt] 1e4 1e3 1e7
} -body {
    lassign [margin [file join [temporaryDirectory] two.txt]] frequency value
    list [expr {abs($value - 51.83) < 0.2}] [expr {abs($frequency / 7.86e6 - 1.0) < 0.01}]
} -result {1 1}

test one-pole {a one-pole loop has 90 degrees} -setup {
    follower [file join [temporaryDirectory] one.txt] 1e4 1e3 {}
} -body {
    lassign [margin [file join [temporaryDirectory] one.txt]] frequency value
    expr {abs($value - 90.0) < 0.2}
} -result 1

test worst-first-level {the worst level is found at the start of the range} -body {
    lassign [buffer::worstPhaseMargin [levelTables first 0.50]] worst report
    list [expr {abs($worst - 51.83) < 0.2}] [expr {abs([lindex $report 1] - 51.83) < 0.2}] \
        [expr {abs([lindex $report end-1] - 90.0) < 0.2}]
} -result {1 1 1}

test worst-last-level {the worst level is found at the end of the range} -body {
    lassign [buffer::worstPhaseMargin [levelTables last 1.10]] worst report
    list [expr {abs($worst - 51.83) < 0.2}] [expr {abs([lindex $report 1] - 90.0) < 0.2}] \
        [expr {abs([lindex $report end-1] - 51.83) < 0.2}]
} -result {1 1 1}

test missing-level {a missing level table is an error} -body {
    buffer::worstPhaseMargin [levelTables gap {} 0.80]
} -returnCodes error -match glob -result {*no waveform file*buffer_ac_0.80.txt}

test garbled-table {a non-numeric field is an error} -setup {
    set path [file join [temporaryDirectory] garbled.txt]
    set channel [open $path w]
    puts $channel "frequency follow_re follow_im"
    puts $channel "1e3 0.999 -1e-4"
    puts $channel "2e3 nan? -2e-4"
    close $channel
} -body {
    margin $path
} -returnCodes error -match glob -result {*non-numeric*}

test conjugated {a conjugated T is an error, not a margin above 180} -setup {
    follower [file join [temporaryDirectory] conj.txt] 1e4 1e3 1e7 -conjugate
} -body {
    margin [file join [temporaryDirectory] conj.txt]
} -returnCodes error -match glob -result {*conjugated*}

test inverted-loop {a negative loop gain at low frequency is an error} -setup {
    follower [file join [temporaryDirectory] inverted.txt] -1e4 1e3 1e7
} -body {
    margin [file join [temporaryDirectory] inverted.txt]
} -returnCodes error -match glob -result {*not positive*}

test no-crossover {a sweep that stops above unity gain is an error} -setup {
    follower [file join [temporaryDirectory] slow.txt] 1e9 1e3 {}
} -body {
    margin [file join [temporaryDirectory] slow.txt]
} -returnCodes error -match glob -result {*never falls through 1*}

test tracking-sink-worse {worst tracking error when sinking is worse} -body {
    set grid {0.5 0.8 1.1}
    format %.3f [buffer::worstTracking [list [tracking sink.txt $grid 0.060] [tracking source.txt $grid -0.030]]]
} -result 60.000

test tracking-source-worse {worst tracking error when sourcing is worse} -body {
    set grid {0.5 0.8 1.1}
    format %.3f [buffer::worstTracking [list [tracking sink.txt $grid 0.030] [tracking source.txt $grid -0.060]]]
} -result 60.000

test tracking-missing {a missing tracking table is an error} -body {
    buffer::worstTracking [list [file join [temporaryDirectory] nothing_here.txt]]
} -returnCodes error -match glob -result {*no waveform file*}

cleanupTests
