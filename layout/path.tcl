# The npn13G2 devices are the kit's PCells, one per schematic device, written by finish.py --devices.
gds readonly true
gds flatten false
gds read ../npn13G2.gds

# COLUMN PITCH
# A device stands on its side, its emitters upwards at the kit's 1.85 um, in a column 7.11 um wide.
set pitch 7.11
set emitter_pitch 1.85

# DRAWING
proc snap {value} {return [format %.3f [expr {round($value / 0.005) * 0.005}]]}

proc area {x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
}

proc rect {layers x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    foreach layer $layers {paint $layer}
}

# Vias are kept clear of the metal edges so that every cut has its enclosure.
proc via {types x1 y1 x2 y2} {
    foreach type $types {
        set inset [dict get {via1 0.07 via2 0.07 via3 0.07 via4 0.07 via5 0.45 via6 0.05} $type]
        area [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
        paint $type
    }
}

proc pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# Device nx with its first emitter at (x, y). Side 1 has the collector on the left, side -1 is its mirror image.
proc device {nx x y side} {
    area $x $y $x $y
    getcell npn13G2_nx$nx [expr {$side > 0 ? "270" : "270h"}] child 0 0 parent [snap $x]um [snap $y]um
}

# STACKS
set stack(c) {metal4 metal5 metal6}
set stack(c,vias) {via4 via5}
set stack(e) {metal2 metal3 metal4 metal5}
set stack(e,vias) {via2 via3 via4}
set stack(b) {metal2}
set stack(b,vias) {}

# BANDS
# A band runs along an array edge and collects one terminal of its columns.
proc band {kind x1 y1 x2 y2 {label ""}} {
    global stack
    rect $stack($kind) $x1 $y1 $x2 $y2
    via $stack($kind,vias) [expr {$x1 + 2.0}] $y1 $x2 $y2
    if {$label ne ""} {pin $label [lindex $stack($kind) end] $x1 $y1 [expr {$x1 + 1.5}] $y2}
}

# Two bands that swap sides on the axis xc, so that the left half mirrors the right with p and n exchanged.
# Net X is the near band on the left and the far band on the right, net Y the reverse. Y crosses X on the hop layer.
# The sizes (half gap s, jog width w, gap g, via pad h) follow the top metals' rules where the band uses them.
proc crossover {kind x1 x2 xc near far hop hopvia labels {sizes {2.0 2.0 0.6 1.6}}} {
    global stack
    lassign $sizes s w g h
    lassign $near na1 na2
    lassign $far fa1 fa2
    set lo [expr {min($na1, $fa1)}]
    set hi [expr {max($na2, $fa2)}]
    band $kind $x1 $na1 [expr {$xc - $s + $w}] $na2 [lindex $labels 0]
    rect $stack($kind) [expr {$xc - $s}] $lo [expr {$xc - $s + $w}] $hi
    band $kind [expr {$xc - $s}] $fa1 $x2 $fa2
    band $kind $x1 $fa1 [expr {$xc - $s - $g}] $fa2 [lindex $labels 1]
    band $kind [expr {$xc + $s}] $na1 $x2 $na2
    rect $hop [expr {$xc - $s - $g - $h}] $fa1 [expr {$xc + $s + $w}] $fa2
    rect $hop [expr {$xc + $s}] $lo [expr {$xc + $s + $w}] $hi
    rect $hop [expr {$xc + $s}] $na1 [expr {$xc + $s + $w + $h}] $na2
    via $hopvia [expr {$xc - $s - $g - $h}] $fa1 [expr {$xc - $s - $g}] $fa2
    via $hopvia [expr {$xc + $s + $w}] $na1 [expr {$xc + $s + $w + $h}] $na2
}

# COLUMNS
# One device a column. Its own strips run upwards: collector (Metal1) on the outer side, emitter (Metal2) in the
# middle and base (Metal1) on the inner side. The collector climbs through vias along its strip to a Metal3
# strap, which alone rises to the bands: no emitter or base metal runs beside it above Metal2, because its
# capacitance loads the output directly. Offsets are for side 1 and are mirrored for side -1.
proc device_column {nx x y0 side ctop cband ebot bband} {
    global emitter_pitch
    device $nx $x $y0 $side
    set yb [expr {$y0 - 0.925}]
    set yt [expr {$y0 + ($nx - 1) * $emitter_pitch + 0.925}]
    set c1 [expr {$x - $side * 1.46}]
    set c2 [expr {$x - $side * 1.02}]
    rect metal2 $c1 $yb $c2 $yt
    via {via1 via2} [expr {$c1 - $side * 0.06}] $yb [expr {$c2 + $side * 0.06}] $yt
    rect metal3 [expr {$x - $side * 2.6}] $yb $c2 $ctop
    via via3 [expr {$x - $side * 2.6}] [lindex $cband 0] $c2 [lindex $cband 1]
    rect metal2 [expr {$x - $side * 0.77}] $ebot [expr {$x + $side * 0.785}] $yt
    rect metal1 [expr {$x + $side * 1.02}] [lindex $bband 0] [expr {$x + $side * 1.5}] $yt
    via via1 [expr {$x + $side * 1.02}] [lindex $bband 0] [expr {$x + $side * 1.5}] [lindex $bband 1]
}

# A replica column sends all three terminals down on Metal1, under the bands, to the rails.
proc replica_column {nx x y0 nets} {
    global emitter_pitch drops
    device $nx $x $y0 1
    set yb [expr {$y0 - 0.925}]
    set yt [expr {$y0 + ($nx - 1) * $emitter_pitch + 0.925}]
    rect metal2 [expr {$x - 0.77}] [expr {$yb - 1.6}] [expr {$x + 0.785}] $yb
    rect metal1 [expr {$x - 0.77}] [expr {$yb - 1.6}] [expr {$x + 0.785}] [expr {$yb - 0.6}]
    via via1 [expr {$x - 0.77}] [expr {$yb - 1.6}] [expr {$x + 0.785}] [expr {$yb - 0.6}]
    lassign $nets c b e
    lappend drops [list $c [expr {$x - 1.46}] [expr {$x - 1.02}] $yt]
    lappend drops [list $b [expr {$x + 1.02}] [expr {$x + 1.5}] $yt]
    lappend drops [list $e [expr {$x - 0.4}] [expr {$x + 0.4}] [expr {$yb - 0.6}]]
}

# RESISTORS
# The resistors stand in blocks beside the arrays, above the rails, with both ends brought down to them.
# A long one is a row of straight rppd segments from Magic's generator in series on Metal1. An odd count
# brings its far end back down beside the last segment.
proc resistor {net_a net_b x ys w l count} {
    global drops
    set gap 1.0
    set pad [expr {$l / 2.0 + 0.24}]
    set half [expr {$w / 2.0 - 0.02}]
    set yn [expr {$ys + 0.6}]
    set cy [expr {$yn + $pad}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        set cx [expr {$x + $w / 2.0 + $i * ($w + $gap)}]
        lappend centres $cx
        area [expr {$cx - $w / 2.0}] [expr {$cy - $l / 2.0 - 0.43}] [expr {$cx - $w / 2.0}] [expr {$cy - $l / 2.0 - 0.43}]
        magic::gencell sg13g2::rppd [segment] w $w l $l bar 0 guard 0 vias 0
        foreach end {-1 1} {
            set ye [expr {$cy + $end * $pad}]
            rect metal1 [expr {$cx - $half}] [expr {$ye - 0.145}] [expr {$cx + $half}] [expr {$ye + 0.145}]
        }
        if {$i > 0} {
            set ye [expr {$cy + ($i % 2 ? 1 : -1) * $pad}]
            rect metal1 [expr {[lindex $centres end-1] - $half}] [expr {$ye - 0.145}] [expr {$cx + $half}] [expr {$ye + 0.145}]
        }
    }
    set first [lindex $centres 0]
    set last [lindex $centres end]
    set line [expr {min(0.4, $w - 0.04) / 2.0}]
    lappend drops [list $net_a [expr {$first - $line}] [expr {$first + $line}] [expr {$yn + 0.145}]]
    if {$count % 2 == 0} {
        lappend drops [list $net_b [expr {$last - $line}] [expr {$last + $line}] [expr {$yn + 0.145}]]
        return
    }
    set far [expr {$cy + $pad}]
    set xr [expr {$last + $w / 2.0 + 0.5}]
    rect metal1 [expr {$last + $half - 0.1}] [expr {$far - 0.145}] [expr {$xr + 0.4}] [expr {$far + 0.145}]
    lappend drops [list $net_b $xr [expr {$xr + 0.4}] [expr {$far + 0.145}]]
}

# A wide, short resistor is turned on its side, its two contact rows standing upright and dropping to the rails.
proc ballast {net_a net_b x ys w l} {
    global drops
    set cx [expr {$x + $l / 2.0 + 0.61}]
    set cy [expr {$ys + $w / 2.0 + 0.2}]
    area [expr {$x + 0.18}] $ys [expr {$x + 0.18}] $ys
    magic::gencell sg13g2::rppd [segment] w $w l $l bar 0 guard 0 vias 0
    select cell [segment 0]
    set def [lindex [lindex [what -list] 2] 0 1]
    delete
    area $cx $cy $cx $cy
    getcell $def 90 child 0 0 parent [snap $cx]um [snap $cy]um
    select clear
    foreach end {-1 1} net [list $net_a $net_b] {
        set xa [expr {$cx + $end * ($l / 2.0 + 0.095)}]
        set xb [expr {$cx + $end * ($l / 2.0 + 0.385)}]
        rect metal1 $xa [expr {$cy - $w / 2.0 + 0.02}] $xb [expr {$cy + $w / 2.0 - 0.02}]
        lappend drops [list $net [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] [expr {$cy - $w / 2.0 + 0.02}]]
    }
}

proc segment {{step 1}} {
    global segments
    incr segments $step
    return "rseg$segments"
}

proc ptap {x ys} {
    global drops
    rect psd $x $ys [expr {$x + 1.2}] [expr {$ys + 1.2}]
    rect psc [expr {$x + 0.2}] [expr {$ys + 0.2}] [expr {$x + 1.0}] [expr {$ys + 1.0}]
    rect metal1 [expr {$x + 0.1}] [expr {$ys + 0.1}] [expr {$x + 1.1}] [expr {$ys + 1.1}]
    lappend drops [list gnd [expr {$x + 0.4}] [expr {$x + 0.8}] [expr {$ys + 0.2}]]
}

# RAILS
# Metal2 rails under the arrays carry the bias nets between replicas, resistors and bands. Each rail runs only
# as far as its last tap, because b_drv, xd and e_drv carry the driver's signal. A drop is a Metal1 line from a
# replica or resistor end down to its rail: {net x1 x2 y_start}.
proc rails {names top} {
    global rail taps
    set y $top
    foreach name $names {
        set rail($name) [list [expr {$y - 0.6}] $y]
        set taps($name) {}
        set y [expr {$y - 1.1}]
    }
}

proc drops {} {
    global rail taps drops
    foreach drop $drops {
        lassign $drop net xa xb ys
        lassign $rail($net) r1 r2
        rect metal1 $xa $ys $xb $r1
        via via1 [expr {$xa - 0.06}] $r1 [expr {$xb + 0.06}] $r2
        lappend taps($net) $xa $xb
    }
}

proc rail_metal {ports} {
    global rail taps
    foreach name [array names rail] {
        lassign $rail($name) r1 r2
        set x1 [expr {[tcl::mathfunc::min {*}$taps($name)] - 1.0}]
        set x2 [expr {[tcl::mathfunc::max {*}$taps($name)] + 1.0}]
        if {$name in $ports} {
            set x1 [expr {$x1 - 2.0}]
            pin $name metal2 $x1 $r1 [expr {$x1 + 1.5}] $r2
        }
        rect metal2 $x1 $r1 $x2 $r2
    }
}

# A Metal3 link from a band down to its rail, with a via into a Metal2 band (at band, a y range).
proc link {net x y_band {band {}}} {
    global rail taps
    lassign $rail($net) r1 r2
    rect metal3 $x $r1 [expr {$x + 1.5}] $y_band
    via via2 $x [expr {$r1 - 0.06}] [expr {$x + 1.5}] [expr {$r2 + 0.06}]
    if {$band ne ""} {via via2 $x [lindex $band 0] [expr {$x + 1.5}] [lindex $band 1]}
    lappend taps($net) $x [expr {$x + 1.5}]
}

# RESISTOR BLOCKS
# A block of resistors in a row from x, bottoms at ys. Item: kind (resistor, ballast or tap), end nets,
# w and segment l in um, segment count. With draw 0 it only returns the width.
proc block {items x ys {draw 1}} {
    set start $x
    foreach item $items {
        lassign $item kind net_a net_b w l count
        switch $kind {
            tap {set width 2.0}
            ballast {set width [expr {$l + 1.9}]}
            default {set width [expr {$count * ($w + 1.0) + ($count % 2 ? 1.0 : 0.0)}]}
        }
        if {$draw} {
            switch $kind {
                tap {ptap $x $ys}
                ballast {ballast $net_a $net_b $x $ys $w $l}
                default {resistor $net_a $net_b $x $ys $w $l $count}
            }
        }
        set x [expr {$x + $width + 0.5}]
    }
    return [expr {$x - $start}]
}

# CORE
# One cell: the driver with its resistors on the left, the output pair in the middle, the replicas' resistors
# on the right, and the rails below. driver lists the driver's columns with r for its replica. pattern gives
# the output pair's left half from the replica outwards, and the right half mirrors it with p and n exchanged.
proc core {name nx nx_replica driver pattern driver_resistors replica_resistors} {
    global pitch emitter_pitch drops env
    if {$name ne $env(LAYOUT_CELL)} return
    set drops {}
    load $name -silent
    set y0 0.0
    set top [expr {$y0 + ($nx - 1) * $emitter_pitch + 3.35}]
    set bottom [expr {$y0 - 3.35}]
    set yr [expr {$y0 + ($nx - $nx_replica) * $emitter_pitch / 2.0}]

    # BAND HEIGHTS
    set cb_near [list [expr {$top + 1.5}] [expr {$top + 4.5}]]
    set cb_far [list [expr {$top + 7.5}] [expr {$top + 10.5}]]
    set eb [list [expr {$bottom - 4.6}] [expr {$bottom - 0.6}]]
    set bb_near [list [expr {$bottom - 6.2}] [expr {$bottom - 5.2}]]
    set bb_far [list [expr {$bottom - 7.8}] [expr {$bottom - 6.8}]]

    # DRIVER
    set xdc [expr {[lsearch $driver r] * $pitch}]
    set xd1 -9.0
    set xd2 [expr {([llength $driver] - 1) * $pitch + 4.0}]
    set i 0
    foreach kind $driver {
        set x [expr {$i * $pitch}]
        if {$kind eq "r"} {
            replica_column $nx_replica $x $yr {ib_drv rbd xre}
        } else {
            device_column $nx $x $y0 [expr {$x < $xdc ? 1 : -1}] [lindex $cb_near 1] $cb_near [lindex $eb 0] $bb_near
        }
        incr i
    }
    band c [expr {$xd1 + 4.0}] [lindex $cb_near 0] $xd2 [lindex $cb_near 1] drv_c
    band e [expr {$xd1 + 2.0}] [lindex $eb 0] $xd2 [lindex $eb 1] e_drv
    band b $xd1 [lindex $bb_near 0] $xd2 [lindex $bb_near 1]

    # OUTPUT PAIR
    set pair_side [llength $pattern]
    set xoc [expr {$xd2 + 12.0 + $pair_side * $pitch}]
    replica_column $nx_replica $xoc $yr {rep rbo gnd}
    for {set k 1} {$k <= $pair_side} {incr k} {
        foreach left {1 0} {
            set side [lindex $pattern [expr {$k - 1}]]
            if {!$left} {set side [string map {p n n p} $side]}
            set near [expr {($side eq "p") == $left}]
            set cband [expr {$near ? $cb_near : $cb_far}]
            set bband [expr {$near ? $bb_near : $bb_far}]
            set x [expr {$xoc + ($left ? -1 : 1) * $k * $pitch}]
            device_column $nx $x $y0 [expr {$left ? 1 : -1}] [lindex $cband 1] $cband [lindex $eb 0] $bband
        }
    }
    set xo1 [expr {$xoc - $pair_side * $pitch - 6.0}]
    set xo2 [expr {$xoc + $pair_side * $pitch + 6.0}]
    crossover c $xo1 $xo2 $xoc $cb_near $cb_far metal7 via6 {c_p c_n} {2.2 2.4 2.0 2.6}
    band e $xo1 [lindex $eb 0] $xo2 [lindex $eb 1] gnd
    crossover b $xo1 $xo2 $xoc $bb_near $bb_far metal3 via2 {b_p b_n}

    # RESISTORS
    # The driver's base ballast, emitter resistor and base feed stand left of the driver, the replicas'
    # resistors right of the output pair, both above the rails.
    set rail_top [expr {[lindex $bb_far 0] - 0.8}]
    set ys [expr {$rail_top + 0.8}]
    rails {gnd rep rbo ib_drv rbd xre b_drv xd e_drv} $rail_top
    block $driver_resistors [expr {$xd1 - 1.5 - [block $driver_resistors 0 0 0]}] $ys
    block $replica_resistors [expr {$xo2 + 1.5}] $ys

    # RAILS
    drops
    link e_drv [expr {$xd1 + 2.2}] [lindex $eb 1]
    link xd $xd1 [lindex $bb_near 1] $bb_near
    link gnd [expr {$xo1 + 0.2}] [lindex $eb 1]
    link gnd [expr {$xo2 - 1.7}] [lindex $eb 1]
    rail_metal {rep ib_drv b_drv}
    save $name
}

# CELLS
# Magic writes a generated cell that two cells share without some of its layers the second time,
# so each run draws only the cell named in LAYOUT_CELL.
set segments 0

core path_1x 10 1 {d r d d} {n p} {
    {ballast b_drv xd 20 0.5 1}
    {ballast b_drv xd 20 0.5 1}
    {ballast e_drv gnd 5 0.5 1}
    {resistor ib_drv b_drv 1 2.3 1}
} {
    {resistor xre gnd 0.5 2.4 1}
    {resistor ib_drv rbd 0.5 41 2}
    {resistor ib_drv gnd 0.5 32.5 10}
    {resistor rep rbo 0.5 37 2}
    {resistor rep gnd 0.5 32.5 10}
    {tap}
}

core path_2x 10 2 {d d d r d d d} {p n n p} {
    {ballast b_drv xd 20 0.5 1}
    {ballast b_drv xd 20 0.5 1}
    {ballast b_drv xd 20 0.5 1}
    {ballast b_drv xd 20 0.5 1}
    {ballast e_drv gnd 5 0.5 1}
    {ballast e_drv gnd 5 0.5 1}
    {resistor ib_drv b_drv 1 2.3 1}
    {resistor ib_drv b_drv 1 2.3 1}
} {
    {resistor xre gnd 0.5 2.4 1}
    {resistor xre gnd 0.5 2.4 1}
    {resistor ib_drv rbd 0.5 41 2}
    {resistor ib_drv rbd 0.5 41 2}
    {resistor ib_drv gnd 0.5 32.5 10}
    {resistor ib_drv gnd 0.5 32.5 10}
    {resistor rep rbo 0.5 37 2}
    {resistor rep rbo 0.5 37 2}
    {resistor rep gnd 0.5 32.5 10}
    {resistor rep gnd 0.5 32.5 10}
    {tap}
}

load $env(LAYOUT_CELL)
gds write $env(LAYOUT_CELL).gds
quit -noprompt
