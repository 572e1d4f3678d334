# Pump core lo_cp, drawn from the kit's device generators in rows with routing channels between them

units internal
snap internal

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
set scratch [file join $build lo_cp_cells]
file mkdir $scratch

# Coordinates are Magic internal units, 200 to the micron
proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# via1, 0.26 um square, on metal1 and metal2 pads 0.03 um longer in y so
# that either wire direction gives the enclosure on two opposite sides
proc via {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# Device cells

set generator {
    p    sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    n    sky130_fd_pr__nfet_01v8
    nnat sky130_fd_pr__nfet_03v3_nvt
}

# Each cell is drawn once and its .mag read back for the contact positions.
# Short gates take their poly contacts alternately top and bottom, so those
# cells keep the left guard ring free of metal1 for the gate's own wire.
proc cell {kind w l nf} {
    global generator scratch cellOf shapeOf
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
    dict set parameters viagl 100
    dict set parameters viagr 100
    if {$l < 0.3 && $nf > 1} {
        dict set parameters viagl 0
    }
    load lo_cp
    box values 0 0 0 0
    magic::gencell sky130::$device probe {*}$parameters
    set name [instance list celldef probe]
    select cell probe
    delete
    load $name
    set here [pwd]
    cd $scratch
    save $name
    cd $here
    load lo_cp

    set layers {}
    set layer ""
    set channel [open [file join $scratch $name.mag]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set layers bbox [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel

    set strips {}
    set ring {}
    set top {}
    set bottom {}
    foreach {layer boxes} $layers {
        foreach shape $boxes {
            lassign $shape x1 y1 x2 y2
            switch -glob $layer {
                *diffc {
                    lappend strips [list [expr {($x1 + $x2) / 2}] $y1 $y2]
                }
                *subdiffcont {
                    if {$y2 - $y1 > $x2 - $x1} {
                        lappend ring [list [expr {($x1 + $x2) / 2}] $y1 $y2]
                    }
                }
                polycont {
                    if {$y1 > 0} {
                        lappend top $shape
                    } else {
                        lappend bottom $shape
                    }
                }
            }
        }
    }
    set split [expr {[llength $bottom] > 0}]
    if {$split != ($l < 0.3 && $nf > 1)} {
        error "lo_cp: $name has gate contacts where they were not expected"
    }
    set shapeOf($name) [dict create bbox [dict get $layers bbox] split $split \
        strips [lsort -integer -index 0 $strips] ring [lsort -integer -index 0 $ring] \
        top [lsort -integer -index 0 $top] bottom [lsort -integer -index 0 $bottom]]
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

# Down switches mirrored about their cascode, buffer mirror, bias
set row(2) {
    {mbn_ref n 5 0.5 1 vbn_b vbn_b vss vss}
    {mtn n 20 0.5 5 tail_n vbn_b vss vss}
    {mbot_a n 20 0.5 5 fb_a mid_a vss vss}
    {mcb_a n 28 0.5 4 mid_a vcn fb_a vss}
    {mcb_b/m n 28 0.5 4 dum vcn fb_b vss}
    {mbot_b/m n 20 0.5 5 fb_b mid_a vss vss}
    {mdn_out n 4 0.15 2 out dn dn_d vss}
    {mdn_cas n 20 0.5 4 dn_d vcn dn_s vss}
    {mdn_dum/m n 4 0.15 2 dum dnb dn_d vss}
    {mr2_cas n 16 0.5 2 r2_d vcn r2_n vss}
    {mr2_sw n 3.2 0.15 1 vbn vdd r2_d vss}
    {mgn_dio n 8 0.5 1 vcn vcn gn_x vss}
    {mgn_tri n 1.2 1 1 gn_x vcn vss vss}
    {mgp_ndio n 8 0.5 1 vcp vcn gp_y vss}
    {mgp_ntri n 1.2 1 1 gp_y vcn vss vss}
    {mbp_ncas n 8 0.5 1 vbp_b vcn bp_n vss}
}

# Input pair, finger by finger, common centroid about a centre dummy
proc pair {kind w l a b bulk slots} {
    set devices [list [dummy $kind $w $l $bulk]]
    foreach slot $slots {
        switch $slot {
            A {lappend devices [concat $a]}
            B {lappend devices [concat $b]}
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

# Up switches mirrored about their cascode, replica stacks, bias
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
}

# Buffer top sources and cascodes, mirrored
set row(6) {
    {mtp p 21 0.5 5 tail_p vbp_b vdd vdd}
    {mtop_a p 21 0.5 12 ft_a vbp_b vdd vdd}
    {mct_a p 20 0.5 7 mid_a vcp ft_a vdd}
    {mct_b/m p 20 0.5 7 dum vcp ft_b vdd}
    {mtop_b/m p 21 0.5 12 ft_b vbp_b vdd vdd}
}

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

# Track pitch and the space kept around rows and tracks
set pitch [um 0.6]
set half [um 0.16]
set margin [um 0.6]
set gap [um 0.6]

load lo_cp

# Cells and x positions. Array units share their guard rings, other devices
# keep a gap, and a short-gate device leaves room for its gate wire.
for {set r 1} {$r <= $rows} {incr r} {
    set cursor 0
    set height($r) 0
    set placed($r) {}
    set previous ""
    foreach device $row($r) {
        lassign $device name kind w l nf drain gate source bulk
        set def [cell $kind $w $l $nf]
        lassign [dict get $shapeOf($def) bbox] bx1 by1 bx2 by2
        set mirror [string match */m $name]
        set split [dict get $shapeOf($def) split]
        set left [expr {$split && !$mirror ? [um 1.0] : 0}]
        set right [expr {$split && $mirror ? [um 1.0] : 0}]
        if {$previous ne "" && $r ni $arrays} {
            incr cursor [expr {$gap + $left}]
        }
        set x [expr {$cursor - $bx1}]
        set cursor [expr {$x + $bx2 + $right}]
        set height($r) [expr {max($height($r), $by2 - $by1)}]
        lappend placed($r) [list $name $def $x $mirror $drain $gate $source $bulk]
        set previous $name
    }
    set width($r) $cursor
}

# Rows are centred on the widest one
set widest 0
for {set r 1} {$r <= $rows} {incr r} {
    set widest [expr {max($widest, $width($r))}]
}

# Channels between rows: tracks for the gates of the row below, then tracks
# for the sources, drains and rings of the row above, so stubs from above and
# below never meet.
set rowMargin [um 0.5]
for {set r 1} {$r <= $rows} {incr r} {
    set shift($r) [expr {($widest - $width($r)) / 2}]
    set below($r) {}
    set above($r) {}
    foreach device $placed($r) {
        lassign $device name def x mirror drain gate source bulk
        set shape $shapeOf($def)
        set index 0
        foreach strip [dict get $shape strips] {
            lappend below($r) [expr {$index % 2 ? $drain : $source}]
            incr index
        }
        lappend below($r) $bulk
        lappend above($r) $gate
    }
    set below($r) [lsort -unique $below($r)]
    set above($r) [lsort -unique $above($r)]
}

set y 0
set trackList {}
for {set c 0} {$c <= $rows} {incr c} {
    set tracks($c,up) {}
    set tracks($c,down) {}
    set reach($c,up) {}
    set reach($c,down) {}
    set gates [expr {$c > 0 ? $above($c) : {}}]
    set sources [expr {$c < $rows ? $below([expr {$c + 1}]) : {}}]
    set y [expr {$y + $margin}]
    foreach net $gates {
        dict set tracks($c,up) $net [expr {$y + $half}]
        dict lappend trackList $net [expr {$y + $half}]
        incr y $pitch
    }
    if {[llength $gates] && [llength $sources]} {
        incr y $margin
    }
    foreach net $sources {
        dict set tracks($c,down) $net [expr {$y + $half}]
        dict lappend trackList $net [expr {$y + $half}]
        incr y $pitch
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

# Nets on more than one track get a metal2 spine left of the rows
set spines {}
set column 0
foreach {net ys} $trackList {
    if {[llength $ys] > 1} {
        dict set spines $net [expr {-[um 1.5] - $column * $pitch}]
        incr column
    }
}

# Devices, gate wiring and stubs
proc track {channel group net} {
    global tracks
    return [dict get $tracks($channel,$group) $net]
}

for {set r 1} {$r <= $rows} {incr r} {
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
        set stubs {}
        foreach strip [dict get $shape strips] {
            lassign $strip sx sy1 sy2
            lappend stubs [list [expr {$index % 2 ? $drain : $source}] $sx $sy1]
            incr index
        }
        foreach strip [dict get $shape ring] {
            lassign $strip sx sy1 sy2
            if {[dict get $shape split] && $sx < 0} {
                continue
            }
            lappend stubs [list $bulk $sx $sy1]
        }
        foreach stub $stubs {
            lassign $stub net sx sy1
            set gx [expr {$x + $sign * $sx}]
            set gy [expr {$y + $sy1 + 34}]
            set ty [track [expr {$r - 1}] down $net]
            via $gx $gy
            rect metal2 [expr {$gx - 26}] [expr {$ty - 34}] [expr {$gx + 26}] [expr {$gy + 26}]
            via $gx $ty
            dict lappend reach([expr {$r - 1}],down) $net $gx
        }

        # gate: a bar over the top contacts, one via and a stub up
        set pads [dict get $shape top]
        set px1 [expr {[lindex $pads 0 0] - 12}]
        set px2 [expr {[lindex $pads end 2] + 12}]
        set py1 [expr {[lindex $pads 0 1] - 6}]
        set py2 [expr {[lindex $pads 0 3] + 6}]
        set vx [expr {([lindex $pads 0 0] + [lindex $pads 0 2]) / 2}]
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
        via $gx $gy
        set ty [track $r up $gate]
        rect metal2 [expr {$gx - 26}] [expr {$gy - 26}] [expr {$gx + 26}] [expr {$ty + 34}]
        via $gx $ty
        dict lappend reach($r,up) $gate $gx
    }
}

# Tracks, joined to their spines
set railEnds {}
foreach key [array names tracks] {
    foreach {net ty} $tracks($key) {
        set xs [dict get $reach($key) $net]
        if {[dict exists $spines $net]} {
            lappend xs [dict get $spines $net]
            via [dict get $spines $net] $ty
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 60}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 60}]
        rect metal1 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
        dict set railEnds $net [list $x1 $ty]
    }
}

# Wells: one nwell over each row of PMOS
foreach {r net} $wells {
    set x1 $widest
    set x2 0
    foreach device $placed($r) {
        lassign $device name def x
        lassign [dict get $shapeOf($def) bbox] bx1 by1 bx2 by2
        set x1 [expr {min($x1, $x + $shift($r) + $bx1)}]
        set x2 [expr {max($x2, $x + $shift($r) + $bx2)}]
    }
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
set centreX [expr {$widest / 2}]
set centreY [expr {$coreTop / 2}]
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set capX($i,$j) [expr {$centreX + round(($i - 0.5) * $capPitchX)}]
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
set dumX [dict get $spines dum]
set vssX [dict get $spines vss]
rect metal4 [expr {$dumX - [um 0.6]}] $strapY1 [expr {$capX(1,0) + [lindex $plate4 2] - 20}] $strapY2
set viaY [expr {$strapY1 + [um 0.75]}]
rect metal3 [expr {$dumX - 80}] [expr {$strapY1 - [um 1.0]}] [expr {$dumX + 80}] [expr {$viaY + 80}]
rect via3 [expr {$dumX - 40}] [expr {$viaY - 40}] [expr {$dumX + 40}] [expr {$viaY + 40}]
set dumEnd [expr {$strapY1 - [um 0.6]}]
rect via2 [expr {$dumX - 40}] [expr {$dumEnd - 40}] [expr {$dumX + 40}] [expr {$dumEnd + 40}]

set vssY [expr {$sheetY1 + [um 2.75]}]
rect metal3 [expr {$vssX - 80}] [expr {$vssY - [um 0.75]}] $sheetX1 [expr {$vssY + [um 0.75]}]
rect via2 [expr {$vssX - 40}] [expr {$vssY - 40}] [expr {$vssX + 40}] [expr {$vssY + 40}]
dict lappend trackList dum [expr {$dumEnd + 60}]
dict lappend trackList vss $vssY

# Spines
foreach {net x} $spines {
    set ys [dict get $trackList $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal2 [expr {$x - $half}] [expr {$y1 - 60}] [expr {$x + $half}] [expr {$y2 + 60}]
}

# Ports, labelled on their spine or on their one track
set serial 0
foreach net {vdd vss iref up upb dn dnb out dum} {
    if {[dict exists $spines $net]} {
        set x [dict get $spines $net]
        set y [tcl::mathfunc::min {*}[dict get $trackList $net]]
        box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        label $net c metal2
    } else {
        lassign [dict get $railEnds $net] x y
        box values $x [expr {$y - $half}] [expr {$x + 2 * $half}] [expr {$y + $half}]
        label $net c metal1
    }
    port make [incr serial]
}

select top cell
gds write [file join $build lo_cp.gds]
quit -noprompt
