# Pump core lo_cp, drawn from the kit's device generators in rows with routing channels between them

units internal
snap internal

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
set scratch [file join $build lo_cp_cells]

# Magic's load reads a lo_cp.mag from the working folder into the drawn cell,
# so a stray one stops the build instead of reaching the GDS.
foreach folder [list [pwd] $scratch] {
    if {[file exists [file join $folder lo_cp.mag]]} {
        error "lo_cp: stray [file join $folder lo_cp.mag], remove it"
    }
}
file delete -force $scratch
file mkdir $scratch
cd $scratch

# Coordinates are Magic internal units, 200 to the micron
proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# via1 stack of n cuts in y, on metal1 and metal2 pads 0.03 um longer in y so
# that either wire direction gives the enclosure on two opposite sides
proc via {x y {n 1}} {
    set h [expr {26 + ($n - 1) * 32}]
    rect metal1 [expr {$x - 26}] [expr {$y - $h - 6}] [expr {$x + 26}] [expr {$y + $h + 6}]
    rect metal2 [expr {$x - 26}] [expr {$y - $h - 6}] [expr {$x + 26}] [expr {$y + $h + 6}]
    rect via1 [expr {$x - 26}] [expr {$y - $h}] [expr {$x + 26}] [expr {$y + $h}]
}

# Device cells

set generator {
    p    sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    n    sky130_fd_pr__nfet_01v8
    nnat sky130_fd_pr__nfet_03v3_nvt
}

# Each cell is drawn once and its .mag read back for its contact positions.
# Short gates take their poly contacts alternately top and bottom, so those
# cells keep the left guard ring free of metal1 for the gate's own wire.
proc cell {kind w l nf} {
    global generator cellOf shapeOf
    set key [list $kind $w $l $nf]
    if {[info exists cellOf($key)]} {
        return $cellOf($key)
    }
    set device [dict get $generator $kind]
    set parameters [sky130::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters botc 0
    dict set parameters viagl [expr {$l < 0.3 && $nf > 1 ? 0 : 100}]
    dict set parameters viagr 100
    load lo_cp
    box values 0 0 0 0
    magic::gencell sky130::$device probe {*}$parameters
    set name [instance list celldef probe]
    select cell probe
    delete
    load $name
    save $name
    load lo_cp

    set shape [dict create strips {} ring {} top {} bottom {}]
    set channel [open $name.mag]
    foreach line [split [read $channel] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^string FIXED_BBOX (.*)} $line -> box]} {
            dict set shape bbox $box
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        set middle [expr {($x1 + $x2) / 2}]
        switch -glob $layer {
            *diffc {dict lappend shape strips [list $middle $y1]}
            *subdiffcont {
                if {$y2 - $y1 > $x2 - $x1} {dict lappend shape ring [list $middle $y1]}
            }
            polycont {dict lappend shape [expr {$y1 > 0 ? "top" : "bottom"}] [list $x1 $y1 $x2 $y2]}
        }
    }
    close $channel
    foreach part {strips ring top bottom} {
        dict set shape $part [lsort -integer -index 0 [dict get $shape $part]]
    }
    dict set shape split [expr {[llength [dict get $shape bottom]] > 0}]
    set shapeOf($name) $shape
    set cellOf($key) $name
    return $name
}

# Rows, bottom to top. A device is: name kind w l nf drain gate source bulk,
# with w per finger. A name ending in /m is drawn mirrored. Dummies have every
# terminal on the bulk net, so LVS drops them.

proc dummy {kind w l bulk} {
    return [list dummy $kind $w $l 1 $bulk $bulk $bulk $bulk]
}

# Down source and its replica units, common centroid
set row(1) [list [dummy n 20 2 vss]]
set unit 0
set replica 0
foreach slot {U R U U U R U B U R U U U R U} {
    switch $slot {
        U {lappend row(1) [list mdn_src$unit n 20 2 1 dn_s vbn vss vss]; incr unit}
        R {lappend row(1) [list mr2_src$replica n 20 2 1 r2_n vbn vss vss]; incr replica}
        B {lappend row(1) [list mbp_nsrc n 20 2 1 bp_n vbn vss vss]}
    }
}
lappend row(1) [dummy n 20 2 vss]

# Bias NMOS, buffer mirror about the row's centre between end dummies, down switches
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

# Input pair, finger by finger, common centroid about a centre dummy
proc pair {kind w l a b bulk slots} {
    set devices [list [dummy $kind $w $l $bulk]]
    foreach slot $slots {
        switch $slot {
            A {lappend devices $a}
            B {lappend devices $b}
            X {lappend devices [dummy $kind $w $l $bulk]}
        }
    }
    lappend devices [dummy $kind $w $l $bulk]
    return $devices
}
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
set row(7) [list [dummy p 40 1 vdd]]
set unit 0
set replica 0
foreach slot {U R U U G U R U S U R U B U U R U} {
    switch $slot {
        U {lappend row(7) [list mup_src$unit p 40 1 1 up_s iref vdd vdd]; incr unit}
        R {lappend row(7) [list mr2_psrc$replica p 40 1 1 r2_p iref vdd vdd]; incr replica}
        S {lappend row(7) [list mr1_src p 40 1 1 r1_s iref vdd vdd]}
        G {lappend row(7) [list mgn_src p 40 1 1 vcn iref vdd vdd]}
        B {lappend row(7) [list mbn_psrc p 40 1 1 bn_p iref vdd vdd]}
    }
}
lappend row(7) [dummy p 40 1 vdd]

set rows 7
set arrays {1 4 7}
set wells {4 tail_p 5 vdd 6 vdd 7 vdd}

# Devices placed on each row's axis: the buffer group's centre in row 2,
# the row's own centre elsewhere
array set axis {2 {7 12}}

# Tracks in each channel, bottom to top. Channel c lies between rows c and
# c + 1: the gates of row c, then after the bar the sources, drains and rings
# of row c + 1. A width in um follows a colon (0.32 otherwise), vss* is a
# shield, and out and dum run side by side between shields in every channel,
# out's track in channel 5 a dummy that matches dum's.
set channel(0) {| bp_n r2_n dn_s:0.7 vss:1.0}
set channel(1) {vbn vss | tail_n:0.7 fb_b:0.7 fb_a:0.7 mid_a bp_n vbp_b vcp gp_y vcn gn_x vbn_b vbn r2_d r2_n dn_s:0.7 dn_d:0.7 vss* out:0.7 dum:0.7 vss:1.5}
set channel(2) {vss vdd vbn_b vcn mid_a dn dnb | vss tail_n:0.7 ft_b:0.7 ft_a:0.7}
set channel(3) {vss out:0.7 dum:0.7 vss* | tail_p:0.7 fb_b:0.7 fb_a:0.7}
set channel(4) {tail_p vss* out:0.7 dum:0.7 vss* | up_s:0.7 r1_s r1_d iref vbn r2_p gp_x vcp bp_s vbp_b vbn_b bn_p tail_p:0.7 up_d:0.7 vss* out:0.7 dum:0.7 vss* vdd:1.0}
set channel(5) {upb up vss vcp vbp_b | ft_b:0.7 ft_a:0.7 mid_a vss* out:0.7 dum:0.7 vss* vdd:1.5}
set channel(6) {vdd vbp_b vcp | vcn bn_p r1_s r2_p up_s:0.7 vdd:1.0}
set channel(7) {vdd iref |}

# Metal2 spines, from the rows outwards, on the left and on the right. Every
# port runs down to the bottom edge on its spine, and the supplies feed every
# one of their tracks from both ends.
set leftSpines {vss* out:0.7 dum:0.7 vss* fb_a:0.7 fb_b:0.7 ft_a:0.7 ft_b:0.7 tail_n:0.7 tail_p:0.7
    mid_a vbn vbn_b vcn vcp vbp_b dn_s:0.7 up_s:0.7 r2_n r2_p r1_s bn_p bp_n iref dn dnb up upb vss:2 vdd:2}
set rightSpines {vss:2 vdd:2}
set ports {vdd vss iref up upb dn dnb out dum}

# Pairs whose tracks and spines are drawn to the same length
set pairs {out dum fb_a fb_b ft_a ft_b}

proc entry {text} {
    lassign [split $text :] name width
    if {$width eq ""} {set width 0.32}
    return [list $name [string trimright $name *] [um $width]]
}

set gap [um 0.6]
set space [um 0.28]
set margin [um 0.6]
set rowMargin [um 0.5]

load lo_cp

# Cells and x positions. Array units share their guard rings, other devices
# keep a gap, and a short-gate device leaves room for its gate wire.
for {set r 1} {$r <= $rows} {incr r} {
    set cursor 0
    set placed($r) {}
    set height($r) 0
    foreach device $row($r) {
        lassign $device name kind w l nf drain gate source bulk
        set def [cell $kind $w $l $nf]
        lassign [dict get $shapeOf($def) bbox] bx1 by1 bx2 by2
        set mirror [string match */m $name]
        set split [dict get $shapeOf($def) split]
        if {$cursor > 0 && $r ni $arrays} {
            incr cursor [expr {$gap + ($split && !$mirror ? [um 1.0] : 0)}]
        }
        set x [expr {$cursor - $bx1}]
        set cursor [expr {$x + $bx2 + ($split && $mirror ? [um 1.0] : 0)}]
        set height($r) [expr {max($height($r), $by2 - $by1)}]
        lappend placed($r) [list $name $def $x $mirror $drain $gate $source $bulk $cursor]
    }
    set width($r) $cursor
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
set x [expr {$rowsLeft - [um 1.2]}]
foreach text $leftSpines {
    lassign [entry $text] name net w
    lappend spines [list $name $net [expr {$x - $w}] $x]
    set x [expr {$x - $w - $space}]
}
set x [expr {$rowsRight + [um 1.2]}]
foreach text $rightSpines {
    lassign [entry $text] name net w
    lappend spines [list $name $net $x [expr {$x + $w}]]
    set x [expr {$x + $w + $space}]
}

# Devices, gate wiring and stubs. A stub from a source or drain onto a track
# of 0.7 um or more takes two cuts at each end, a gate's one.
proc stub {key x y {cuts 2}} {
    global trackY trackWidth reach
    if {![info exists trackY($key)]} {
        error "lo_cp: no track $key"
    }
    set ty $trackY($key)
    set n [expr {$trackWidth($key) >= [um 0.7] ? $cuts : 1}]
    set dy [expr {(26 + ($n - 1) * 32 + 6) * ($ty < $y ? 1 : -1)}]
    via $x [expr {$y + $dy}] $n
    rect metal2 [expr {$x - 26}] $ty [expr {$x + 26}] [expr {$y + $dy}]
    via $x $ty $n
    lappend reach($key) $x
}

for {set r 1} {$r <= $rows} {incr r} {
    set below [expr {$r - 1}]
    foreach device $placed($r) {
        lassign $device name def x mirror drain gate source bulk
        set shape $shapeOf($def)
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        set x [expr {$x + $shift($r)}]
        set y [expr {$bottomOf($r) + $rowMargin - $by1}]
        set sign [expr {$mirror ? -1 : 1}]
        getcell $def [expr {$mirror ? "h" : "0"}] child 0 0 parent $x $y
        identify [string map {/m ""} $name][incr serial]

        # sources, drains and guard ring down to the channel below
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

        # gate: a bar over the top contacts, one via and a stub up
        set pads [dict get $shape top]
        lassign [lindex $pads 0] px1 py1 vx2 py2
        set px2 [expr {[lindex $pads end 2] + 12}]
        set vx [expr {($px1 + $vx2) / 2}]
        incr px1 -12
        incr py1 -6
        incr py2 6
        if {[dict get $shape split]} {
            # the bottom contacts reach the bar through a wire round the
            # left guard ring, which is drawn without metal1 for it
            set wire [expr {[lindex [dict get $shape ring] 0 0] - [um 0.45]}]
            set bottomPads [dict get $shape bottom]
            set qy1 [expr {[lindex $bottomPads 0 1] - 6}]
            set qy2 [expr {[lindex $bottomPads 0 3] + 6}]
            set qx2 [expr {[lindex $bottomPads end 2] + 12}]
            rect metal1 [expr {$x + $sign * ($wire - 30)}] [expr {$y + $qy1}] [expr {$x + $sign * $qx2}] [expr {$y + $qy2}]
            rect metal1 [expr {$x + $sign * ($wire - 30)}] [expr {$y + $qy1}] [expr {$x + $sign * ($wire + 30)}] [expr {$y + $py2}]
            set px1 [expr {$wire - 30}]
        }
        rect metal1 [expr {$x + $sign * $px1}] [expr {$y + $py1}] [expr {$x + $sign * $px2}] [expr {$y + $py2}]
        set gx [expr {$x + $sign * $vx}]
        set gy [expr {$y + $py1 + 40}]
        rect metal1 [expr {$gx - 45}] [expr {$y + $py1}] [expr {$gx + 45}] [expr {$gy + 40}]
        stub $r,up,$gate $gx [expr {$gy + 32}] 1
    }
}

# Tracks, from the outermost spine of their net on each side to their last
# stub, with a via array wherever they cross a spine of their own net
proc outer {net side} {
    global spines
    set xs {}
    foreach spine $spines {
        lassign $spine name spineNet x1 x2
        if {$spineNet eq $net && ($side eq "left" ? $x2 < 0 : $x1 > 0)} {
            lappend xs [expr {$side eq "left" ? $x1 - 40 : $x2 + 40}]
        }
    }
    return $xs
}

foreach key [array names trackY] {
    lassign [split $key ,] c group name
    set net [string trimright $name *]
    set xs [concat [outer $net left] [outer $net right]]
    foreach x $reach($key) {
        lappend xs [expr {$x - 60}] [expr {$x + 60}]
    }
    set span($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach {a b} $pairs {
    foreach key [array names trackY *,$a] {
        set other [string range $key 0 end-[string length $a]]$b
        set xs [concat $span($key) $span($other)]
        set span($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set span($other) $span($key)
    }
}

set index 0
foreach spine $spines {
    set spineY($index) {}
    incr index
}
foreach key [array names trackY] {
    lassign [split $key ,] c group name
    lassign $span($key) x1 x2
    set y1 [expr {$trackY($key) - $trackWidth($key) / 2}]
    set y2 [expr {$y1 + $trackWidth($key)}]
    rect metal1 $x1 $y1 $x2 $y2
    set index 0
    foreach spine $spines {
        lassign $spine spineName net sx1 sx2
        if {$net eq [string trimright $name *] && $sx1 >= $x1 && $sx2 <= $x2} {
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

# Compensation capacitor over the core: eight 25 x 25 um MIM units on dum,
# bottom plates joined in one metal3 sheet on vss and top plates in metal4
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w 25
dict set parameters l 25
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe {*}$parameters
set capCell [instance list celldef probe]
select cell probe
delete
# metal3 and top-plate metal4 of the kit's 25 x 25 um unit, in its own coordinates
set plate3 {-2686 -2540 2686 2540}
set plate4 {-2607 -2461 2315 2461}
set capPitchX [expr {5372 + [um 1.0]}]
set capPitchY [expr {5080 + [um 1.0]}]
set centreY [expr {$coreTop / 2}]
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set capX($i,$j) [expr {$centre + round(($i - 0.5) * $capPitchX)}]
        set capY($i,$j) [expr {$centreY + round(($j - 1.5) * $capPitchY)}]
        getcell $capCell child 0 0 parent $capX($i,$j) $capY($i,$j)
        identify xcc[expr {$i * 4 + $j}]
    }
}
set sheetX1 [expr {$capX(0,0) + [lindex $plate3 0]}]
set sheetY1 [expr {$capY(0,0) + [lindex $plate3 1]}]
set sheetX2 [expr {$capX(1,3) + [lindex $plate3 2]}]
set sheetY2 [expr {$capY(1,3) + [lindex $plate3 3]}]
rect metal3 $sheetX1 $sheetY1 $sheetX2 $sheetY2

set strapY1 [expr {$sheetY2 + [um 1.5]}]
set strapY2 [expr {$strapY1 + [um 1.5]}]
for {set i 0} {$i < 2} {incr i} {
    set x1 [expr {$capX($i,0) + [lindex $plate4 0] + 20}]
    set x2 [expr {$capX($i,0) + [lindex $plate4 2] - 20}]
    for {set j 0} {$j < 3} {incr j} {
        rect metal4 $x1 [expr {$capY($i,$j) + [lindex $plate4 3]}] $x2 [expr {$capY($i,[expr {$j + 1}]) + [lindex $plate4 1]}]
    }
    rect metal4 $x1 [expr {$capY($i,3) + [lindex $plate4 3]}] $x2 $strapY2
}

# dum comes down from the strap to its spine, vss from the sheet to its own
proc column {wanted} {
    global spines
    set index 0
    foreach spine $spines {
        lassign $spine name net x1 x2
        if {$name eq $wanted} {
            return [list $index [expr {($x1 + $x2) / 2}]]
        }
        incr index
    }
}
lassign [column dum] dumSpine dumX
lassign [column vss] vssSpine vssX
rect metal4 [expr {$dumX - [um 0.6]}] $strapY1 [expr {$capX(1,0) + [lindex $plate4 2] - 20}] $strapY2
set viaY [expr {$strapY1 + [um 0.75]}]
rect metal3 [expr {$dumX - 80}] [expr {$strapY1 - [um 1.0]}] [expr {$dumX + 80}] [expr {$viaY + 80}]
rect via3 [expr {$dumX - 40}] [expr {$viaY - 40}] [expr {$dumX + 40}] [expr {$viaY + 40}]
set dumEnd [expr {$strapY1 - [um 0.6]}]
rect via2 [expr {$dumX - 40}] [expr {$dumEnd - 40}] [expr {$dumX + 40}] [expr {$dumEnd + 40}]
lappend spineY($dumSpine) [expr {$dumEnd + 60}]

set vssY [expr {$sheetY1 + [um 2.75]}]
rect metal3 [expr {$vssX - 80}] [expr {$vssY - [um 0.75]}] $sheetX1 [expr {$vssY + [um 0.75]}]
rect via2 [expr {$vssX - 40}] [expr {$vssY - 40}] [expr {$vssX + 40}] [expr {$vssY + 40}]
lappend spineY($vssSpine) $vssY

# Spines, the ports' down to the bottom edge and each pair, and the shields
# beside out and dum, to one length
set index 0
foreach spine $spines {
    lassign $spine name net x1 x2
    if {$net in $ports} {
        lappend spineY($index) 0
    }
    set extent($name) [list [tcl::mathfunc::min {*}$spineY($index)] [tcl::mathfunc::max {*}$spineY($index)]]
    incr index
}
foreach {a b} $pairs {
    set extent($a) [list [expr {min([lindex $extent($a) 0], [lindex $extent($b) 0])}] \
        [expr {max([lindex $extent($a) 1], [lindex $extent($b) 1])}]]
    set extent($b) $extent($a)
}
set index 0
foreach spine $spines {
    lassign $spine name net x1 x2
    set ys $spineY($index)
    if {$net in $pairs} {
        set ys $extent($name)
    } elseif {$name eq "vss*"} {
        lappend ys {*}$extent(out)
    }
    rect metal2 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
    incr index
}

# Ports, labelled at the bottom edge on every spine of their own
set serial 0
foreach net $ports {
    incr serial
    foreach spine $spines {
        lassign $spine name spineNet x1 x2
        if {$name eq $net} {
            box values [expr {($x1 + $x2) / 2 - 32}] 0 [expr {($x1 + $x2) / 2 + 32}] 64
            label $net c metal2
            port make $serial
        }
    }
}

select top cell
gds write [file join $build lo_cp.gds]
quit -noprompt
