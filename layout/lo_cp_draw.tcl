# Drawing helpers for layout/lo_cp.tcl, and the scratch folder of both lo_cp scripts

# Magic's load reads a lo_cp.mag from the working folder into the cell, so a
# stray one stops the build instead of reaching the GDS or the netlist.
proc scratch_folder {folder} {
    foreach place [list [pwd] $folder] {
        if {[file exists [file join $place lo_cp.mag]]} {
            error "lo_cp: stray [file join $place lo_cp.mag], remove it"
        }
    }
    file delete -force $folder
    file mkdir $folder
    cd $folder
}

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

# A track or spine entry: name, net and width, 0.32 um unless given after a colon
proc entry {text} {
    lassign [split $text :] name width
    if {$width eq ""} {set width 0.32}
    return [list $name [string trimright $name *] [um $width]]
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

proc hull {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc dummy {kind w l bulk} {
    return [list dummy $kind $w $l 1 $bulk $bulk $bulk $bulk]
}

# Source array between end dummies: one unit of width w per slot, each
# slot's name and drain (and another width, if given) from the table,
# numbered where a slot repeats
proc units {kind w l gate supply slots table} {
    set devices [list [dummy $kind $w $l $supply]]
    foreach slot $slots {
        lassign [dict get $table $slot] name drain width
        if {[llength [lsearch -all $slots $slot]] > 1} {
            append name [expr {[incr count($slot)] - 1}]
        }
        lappend devices [list $name $kind [expr {$width eq "" ? $w : $width}] $l 1 $drain $gate $supply $supply]
    }
    lappend devices [dummy $kind $w $l $supply]
    return $devices
}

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

# Cells and x positions along a row. Array units share their guard rings,
# other devices keep a 0.6 um gap, and a short-gate device leaves room for
# its gate wire. Gives the placed devices, the row's width and its height.
proc lay {devices abut} {
    global shapeOf
    set cursor 0
    set placed {}
    set height 0
    foreach device $devices {
        lassign $device name kind w l nf drain gate source bulk
        set def [cell $kind $w $l $nf]
        lassign [dict get $shapeOf($def) bbox] bx1 by1 bx2 by2
        set mirror [string match */m $name]
        set split [dict get $shapeOf($def) split]
        if {$cursor > 0 && !$abut} {
            incr cursor [expr {[um 0.6] + ($split && !$mirror ? [um 1.0] : 0)}]
        }
        set x [expr {$cursor - $bx1}]
        set cursor [expr {$x + $bx2 + ($split && $mirror ? [um 1.0] : 0)}]
        set height [expr {max($height, $by2 - $by1)}]
        lappend placed [list $name $def $x $mirror $drain $gate $source $bulk $cursor]
    }
    return [list $placed $cursor $height]
}

# Spine columns from the edge at x outwards, to the left (sign -1) or right
proc columns {entries x sign} {
    set columns {}
    foreach text $entries {
        lassign [entry $text] name net w
        set far [expr {$x + $sign * $w}]
        lappend columns [list $name $net [expr {min($x, $far)}] [expr {max($x, $far)}]]
        set x [expr {$far + $sign * [um 0.28]}]
    }
    return $columns
}

# A stub from a source or drain onto a track of 0.7 um or more takes two
# cuts at each end, a gate's one. y is the device end of the stub.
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

# Gate bar over the top contacts of a device placed at x y, and the point
# where its stub leaves
proc gate {shape x y sign} {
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
    return [list $gx [expr {$gy + 32}]]
}

# Outer edges of a net's spines on one side, each with a 0.2 um overhang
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

# Index and centre of the first spine of that name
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

# Compensation capacitor centred at x y: eight 25 x 25 um MIM units, bottom
# plates joined in one metal3 sheet and taken to the spine at vssX, top
# plates joined in metal4 and brought down to the spine at dumX. Gives the
# heights those two spines must reach.
proc capacitor {x y dumX vssX} {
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
    set pitchX [expr {5372 + [um 1.0]}]
    set pitchY [expr {5080 + [um 1.0]}]
    for {set i 0} {$i < 2} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set capX($i,$j) [expr {$x + round(($i - 0.5) * $pitchX)}]
            set capY($i,$j) [expr {$y + round(($j - 1.5) * $pitchY)}]
            getcell $capCell child 0 0 parent $capX($i,$j) $capY($i,$j)
            identify xcc[expr {$i * 4 + $j}]
        }
    }
    set sheetX1 [expr {$capX(0,0) + [lindex $plate3 0]}]
    set sheetY1 [expr {$capY(0,0) + [lindex $plate3 1]}]
    set sheetY2 [expr {$capY(1,3) + [lindex $plate3 3]}]
    rect metal3 $sheetX1 $sheetY1 [expr {$capX(1,3) + [lindex $plate3 2]}] $sheetY2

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

    rect metal4 [expr {$dumX - [um 0.6]}] $strapY1 $x2 $strapY2
    set viaY [expr {$strapY1 + [um 0.75]}]
    rect metal3 [expr {$dumX - 80}] [expr {$strapY1 - [um 1.0]}] [expr {$dumX + 80}] [expr {$viaY + 80}]
    rect via3 [expr {$dumX - 40}] [expr {$viaY - 40}] [expr {$dumX + 40}] [expr {$viaY + 40}]
    set dumEnd [expr {$strapY1 - [um 0.6]}]
    rect via2 [expr {$dumX - 40}] [expr {$dumEnd - 40}] [expr {$dumX + 40}] [expr {$dumEnd + 40}]

    set vssY [expr {$sheetY1 + [um 2.75]}]
    rect metal3 [expr {$vssX - 80}] [expr {$vssY - [um 0.75]}] $sheetX1 [expr {$vssY + [um 0.75]}]
    rect via2 [expr {$vssX - 40}] [expr {$vssY - 40}] [expr {$vssX + 40}] [expr {$vssY + 40}]
    return [list [expr {$dumEnd + 60}] $vssY]
}
