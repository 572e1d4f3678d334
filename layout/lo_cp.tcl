# Pump core lo_cp, drawn from the kit's device generators in rows with routing channels between them

units internal
snap internal

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
set scratch [file join $build lo_cp_cells]
source [file join $root layout lo_cp_draw.tcl]
scratch_folder $scratch

# Rows, bottom to top. A device is: name kind w l nf drain gate source bulk,
# with w per finger. A name ending in /m is drawn mirrored. Dummies have every
# terminal on the bulk net, so LVS drops them.

# Down source and its replica units, common centroid
set row(1) [units n 20 2 vbn vss {U R U U U R U B U R U U U R U} {
    U {mdn_src dn_s} R {mr2_src r2_n} B {mbp_nsrc bp_n}}]

# Bias NMOS, buffer mirror about the cell's axis between end dummies, down switches
set row(2) [list \
    {mbn_ref n 5 0.5 1 vbn_b vbn_b vss vss} \
    {mgn_tri n 1.2 1 1 gn_x vcn vss vss} \
    {mgn_dio n 8 0.5 1 vcn vcn gn_x vss} \
    {mgp_ntri n 1.2 1 1 gp_y vcn vss vss} \
    {mgp_ndio n 8 0.5 1 vcp vcn gp_y vss} \
    {mbp_ncas n 8 0.5 1 vbp_b vcn bp_n vss} \
    {mtn n 20 0.5 5 tail_n vbn_b vss vss} \
    [dummy n 20 0.5 vss] \
    {mbot_a n 20 0.5 5 fb_a mid_a vss vss} \
    {mcb_a n 28 0.5 4 mid_a vcn fb_a vss} \
    {mcb_b/m n 28 0.5 4 dum vcn fb_b vss} \
    {mbot_b/m n 20 0.5 5 fb_b mid_a vss vss} \
    [dummy n 20 0.5 vss] \
    {mdn_out n 4 0.15 2 out dn dn_d vss} \
    {mdn_cas n 20 0.5 4 dn_d vcn dn_s vss} \
    {mdn_dum/m n 4 0.15 2 dum dnb dn_d vss} \
    {mr2_cas n 16 0.5 2 r2_d vcn r2_n vss} \
    {mr2_sw n 3.2 0.15 1 vbn vdd r2_d vss}]

# Native input pair. Its units keep a gap because each carries its own
# hvntm, 0.7 um apart.
set row(3) [pair nnat 20 0.6 {min_p nnat 20 0.6 1 ft_a out tail_n vss} \
    {min_m nnat 20 0.6 1 ft_b dum tail_n vss} vss {A B B A A X B B A B A}]

# Low-Vt input pair in its own well on tail_p
set row(4) [pair plvt 20 0.5 {mip_p plvt 20 0.5 1 fb_a out tail_p tail_p} \
    {mip_m plvt 20 0.5 1 fb_b dum tail_p tail_p} tail_p {A B B X A A B}]

# Up switches mirrored about their cascode, replica stacks, bias and the low-Vt tail
set row(5) {
    {mup_out p 8 0.15 4 out upb up_d vdd}
    {mup_cas p 20 0.5 5 up_d vcp up_s vdd}
    {mup_dum/m p 8 0.15 4 dum up up_d vdd}
    {mr1_cas p 10 0.5 1 r1_d vcp r1_s vdd}
    {mr1_sw p 3.2 0.15 1 iref vss r1_d vdd}
    {mr2_pcas p 20 0.5 2 vbn vcp r2_p vdd}
    {mgp_tri p 3.6 1 1 gp_x vcp vdd vdd}
    {mgp_dio p 10 0.5 1 vcp vcp gp_x vdd}
    {mbp_ref p 10.5 0.5 1 bp_s vbp_b vdd vdd}
    {mbp_cas p 10 0.5 1 vbp_b vcp bp_s vdd}
    {mbn_pcas p 10 0.5 1 vbn_b vcp bn_p vdd}
    {mtp p 21 0.5 5 tail_p vbp_b vdd vdd}
}

# Buffer top sources and cascodes, mirrored between end dummies
set row(6) [list [dummy p 21 0.5 vdd] \
    {mtop_a p 21 0.5 12 ft_a vbp_b vdd vdd} \
    {mct_a p 20 0.5 7 mid_a vcp ft_a vdd} \
    {mct_b/m p 20 0.5 7 dum vcp ft_b vdd} \
    {mtop_b/m p 21 0.5 12 ft_b vbp_b vdd vdd} \
    [dummy p 21 0.5 vdd]]

# Up source and its replica units, common centroid
set row(7) [units p 40 1 iref vdd {U R U U G U R U S U R U B U U R U} {
    U {mup_src up_s} R {mr2_psrc r2_p} S {mr1_src r1_s} G {mgn_src vcn} B {mbn_psrc bn_p}}]

set rows 7
set arrays {1 4 7}
set wells {4 tail_p 5 vdd 6 vdd 7 vdd}

# Every row is centred on the cell's axis, row 2 by its buffer group
# (devices 7 to 12, dummy to dummy)
array set axis {2 {7 12}}

# Tracks in each channel, bottom to top. Channel c lies between rows c and
# c + 1: the gates of row c, then after the bar the sources, drains and rings
# of row c + 1. A width in um follows a colon (0.32 otherwise), vss* is a
# shield, and out and dum run side by side with shields between and beside
# them in every channel, out's track in channel 5 a dummy that matches dum's.
set channel(0) {| bp_n r2_n dn_s:0.7 vss:1.0}
set channel(1) {vbn vss | tail_n:0.7 fb_b:0.7 fb_a:0.7 mid_a bp_n vbp_b vcp gp_y vcn gn_x vbn_b vbn r2_d r2_n dn_s:0.7 dn_d:0.7 vss* out:0.7 vss* dum:0.7 vss:1.5}
set channel(2) {vdd vbn_b vcn mid_a vss dn dnb | vss tail_n:0.7 ft_b:0.7 ft_a:0.7}
set channel(3) {vss out:0.7 vss* dum:0.7 vss* | tail_p:0.7 fb_b:0.7 fb_a:0.7}
set channel(4) {tail_p vss* out:0.7 vss* dum:0.7 vss* | up_s:0.7 r1_s r1_d iref vbn r2_p gp_x vcp bp_s vbp_b vbn_b bn_p tail_p:0.7 up_d:0.7 vss* out:0.7 vss* dum:0.7 vss* vdd:1.0}
set channel(5) {upb up vss vcp vbp_b | ft_b:0.7 ft_a:0.7 mid_a vss* out:0.7 vss* dum:0.7 vss* vdd:1.5}
set channel(6) {vdd vbp_b vcp | vcn bn_p r1_s r2_p up_s:0.7 vdd:1.0}
set channel(7) {vdd iref |}

# Metal2 spines, from the rows outwards, on the left and on the right. The
# supplies feed every one of their tracks from both ends, from spines placed
# mirror-wise about the rows' axis so that the drop is the same on both
# halves of a mirrored pair. The ports with a spine run down to the bottom
# edge on it, the PFD's inputs along their one track to the left edge.
set leftSpines {vss:2 vdd:2 vss* out:0.7 vss* dum:0.7 vss* fb_a:0.7 fb_b:0.7 ft_a:0.7 ft_b:0.7 tail_n:0.7 tail_p:0.7
    mid_a vbn vbn_b vcn vcp vbp_b dn_s:0.7 up_s:0.7 r2_n r2_p r1_s bn_p bp_n iref}
set rightSpines {vss:2 vdd:2}
set ports {vdd vss iref up upb dn dnb out dum}
set sidePorts {up upb dn dnb}

# Pairs whose tracks and spines are drawn to the same length
set pairs {out dum fb_a fb_b ft_a ft_b}

set space [um 0.28]
set margin [um 0.6]
set rowMargin [um 0.5]

load lo_cp

# Rows, each placed on the cell's axis
for {set r 1} {$r <= $rows} {incr r} {
    lassign [lay $row($r) [expr {$r in $arrays}]] placed($r) width($r) height($r)
}

set centre [expr {[tcl::mathfunc::max {*}[lmap r [array names width] {set width($r)}]] / 2}]
set rowsLeft 0
set rowsRight 0
for {set r 1} {$r <= $rows} {incr r} {
    set middle [expr {$width($r) / 2}]
    if {[info exists axis($r)]} {
        lassign $axis($r) first last
        set start [expr {[lindex $placed($r) $first 2] + [lindex [dict get $shapeOf([lindex $placed($r) $first 1]) bbox] 0]}]
        set middle [expr {($start + [lindex $placed($r) $last 8]) / 2}]
    }
    set shift($r) [expr {$centre - $middle}]
    set rowsLeft [expr {min($rowsLeft, $shift($r))}]
    set rowsRight [expr {max($rowsRight, $shift($r) + $width($r))}]
}

# Track heights
set y 0
for {set c 0} {$c <= $rows} {incr c} {
    set y [expr {$y + $margin}]
    set group up
    foreach text $channel($c) {
        if {$text eq "|"} {
            set group down
            if {[lindex $channel($c) 0] ne "|" && [lindex $channel($c) end] ne "|"} {
                incr y $margin
            }
            continue
        }
        lassign [entry $text] name net w
        set key $c,$group,$name
        if {[info exists trackY($key)]} {
            append key [incr repeat]
        }
        set trackNet($key) $net
        set trackY($key) [expr {$y + $w / 2}]
        set trackWidth($key) $w
        set reach($key) {}
        incr y [expr {$w + $space}]
    }
    set y [expr {$y + $margin}]
    if {$c < $rows} {
        set r [expr {$c + 1}]
        set bottomOf($r) $y
        set y [expr {$y + $height($r) + 2 * $rowMargin}]
        set topOf($r) $y
    }
}
set coreTop $y

# Spine columns
set spines [concat [columns $leftSpines [expr {$rowsLeft - [um 1.2]}] -1] \
    [columns $rightSpines [expr {max($rowsRight, 2 * $centre - $rowsLeft) + [um 1.2]}] 1]]

# Devices, gate wiring and stubs
for {set r 1} {$r <= $rows} {incr r} {
    set below [expr {$r - 1}]
    foreach device $placed($r) {
        lassign $device name def x mirror drain gate source bulk
        set shape $shapeOf($def)
        set x [expr {$x + $shift($r)}]
        set y [expr {$bottomOf($r) + $rowMargin - [lindex [dict get $shape bbox] 1]}]
        set sign [expr {$mirror ? -1 : 1}]
        getcell $def [expr {$mirror ? "h" : "0"}] child 0 0 parent $x $y
        identify [string map {/m ""} $name][incr serial]

        set index 0
        foreach strip [dict get $shape strips] {
            lassign $strip sx sy
            stub $below,down,[expr {$index % 2 ? $drain : $source}] [expr {$x + $sign * $sx}] [expr {$y + $sy + 2}]
            incr index
        }
        foreach strip [dict get $shape ring] {
            lassign $strip sx sy
            if {!([dict get $shape split] && $sx < 0)} {
                stub $below,down,$bulk [expr {$x + $sign * $sx}] [expr {$y + $sy + 2}]
            }
        }
        stub $r,up,$gate {*}[gate $shape $x $y $sign] 1
    }
}

# Tracks, from the outermost spine of their net on each side to their last
# stub, with a via array wherever they cross a spine of their own net
set edge [expr {[lindex [hull [lmap spine $spines {lindex $spine 2}]] 0] - 40}]
foreach key [array names trackY] {
    set net $trackNet($key)
    set span($key) [hull [concat [outer $net left] [outer $net right] [expr {$net in $sidePorts ? $edge : {}}] \
        [lmap x $reach($key) {expr {$x - 60}}] [lmap x $reach($key) {expr {$x + 60}}]]]
}
foreach {a b} $pairs {
    foreach key [array names trackY *,$a] {
        set other [string range $key 0 end-[string length $a]]$b
        set span($key) [hull [concat $span($key) $span($other)]]
        set span($other) $span($key)
    }
}

for {set index 0} {$index < [llength $spines]} {incr index} {
    set spineY($index) {}
}
foreach key [array names trackY] {
    lassign $span($key) x1 x2
    set y1 [expr {$trackY($key) - $trackWidth($key) / 2}]
    set y2 [expr {$y1 + $trackWidth($key)}]
    rect metal1 $x1 $y1 $x2 $y2
    if {$trackNet($key) in $sidePorts} {
        box values $x1 $y1 [expr {$x1 + 64}] $y2
        label $trackNet($key) c metal1
        port make [expr {[lsearch $ports $trackNet($key)] + 1}]
    }
    set index 0
    foreach spine $spines {
        lassign $spine spineName net sx1 sx2
        if {$net eq $trackNet($key) && $sx1 >= $x1 && $sx2 <= $x2} {
            rect via1 [expr {$sx1 + 6}] [expr {$y1 + 6}] [expr {$sx2 - 6}] [expr {$y2 - 6}]
            lappend spineY($index) [expr {$y1 - 40}] [expr {$y2 + 40}]
        }
        incr index
    }
}

# Wells: one nwell over each row of PMOS
foreach {r net} $wells {
    set x1 [lindex $placed($r) 0 2]
    set x1 [expr {$shift($r) + $x1 + [lindex [dict get $shapeOf([lindex $placed($r) 0 1]) bbox] 0]}]
    set x2 [expr {$shift($r) + $width($r)}]
    rect nwell [expr {$x1 - [um 0.4]}] [expr {$bottomOf($r) + $rowMargin - [um 0.4]}] \
        [expr {$x2 + [um 0.4]}] [expr {$topOf($r) - $rowMargin + [um 0.4]}]
}

# Compensation capacitor over the core on dum and vss. dum comes down from
# the strap to its spine, vss from the sheet to its own.
lassign [column dum] dumSpine dumX
lassign [column vss] vssSpine vssX
lassign [capacitor $centre [expr {$coreTop / 2}] $dumX $vssX] dumEnd vssY
lappend spineY($dumSpine) $dumEnd
lappend spineY($vssSpine) $vssY

# Spines, the ports' down to the bottom edge and each pair, and the shields
# beside out and dum, to one length
set index 0
foreach spine $spines {
    lassign $spine name net
    if {$net in $ports} {
        lappend spineY($index) 0
    }
    lappend along($name) {*}$spineY($index)
    incr index
}
foreach {a b} $pairs {
    set along($a) [concat $along($a) $along($b)]
    set along($b) $along($a)
}
set index 0
foreach spine $spines {
    lassign $spine name net x1 x2
    set ys [expr {$net in $pairs ? $along($name) : $spineY($index)}]
    if {$name eq "vss*"} {
        lappend ys {*}$along(out)
    }
    lassign [hull $ys] y1 y2
    rect metal2 $x1 $y1 $x2 $y2
    incr index

    # ports, labelled at the bottom edge on every spine of their own
    if {$name in $ports} {
        set x [expr {($x1 + $x2) / 2}]
        box values [expr {$x - 32}] 0 [expr {$x + 32}] 64
        label $name c metal2
        port make [expr {[lsearch $ports $name] + 1}]
    }
}

select top cell
gds write [file join $build lo_cp.gds]
quit -noprompt
