# Drawing primitives shared by the cell scripts, sourced after the cell is loaded

# Rectangles and vias, in um on the 5 nm grid

proc ongrid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc mcon {x y} {
    square li $x $y 0.17
    square m1 $x $y 0.29
    square mcon $x $y 0.17
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.42
    square m4 $x $y 0.42
    square via3 $x $y 0.32
}

# Devices: the generator draws the cell, which is then placed with its own
# origin at (x, y)

proc device {name type x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $def child 0 0 parent [ongrid $x]um [ongrid $y]um
    identify $name
    select clear
}

# A single-finger transistor centred on x with its diffusion's lower edge at
# ybottom and its gate contact on the "top" or "bottom" side. Returns the x
# of its left and right contact columns and the y of the gate contact.
# Offsets of the generator's cells: the device's centre above its diffusion's centre with
# contacts on one side, and the gate contact's centre beyond the diffusion edge
proc gate_offsets {type} {
    if {[string match *pfet* $type]} {
        return {0.18 0.32}
    }
    return {0.155 0.275}
}

proc transistor {name type w l x ybottom side} {
    lassign [gate_offsets $type] shift pad
    if {$side eq "top"} {
        set yc [expr {$ybottom + $w / 2.0 + $shift}]
        set ygate [expr {$ybottom + $w + $pad}]
        set contacts {topc 1 botc 0}
    } else {
        set yc [expr {$ybottom + $w / 2.0 - $shift}]
        set ygate [expr {$ybottom - $pad}]
        set contacts {topc 0 botc 1}
    }
    device $name $type $x $yc [concat [list w $w l $l nf 1 guard 0] $contacts]
    set half [expr {($l + 0.29) / 2.0}]
    return [list [expr {$x - $half}] [expr {$x + $half}] $ygate]
}

# Channels and the spine. Every device sits in a row whose gates rise to a
# channel above it and whose sources and drains drop to a channel below it.
# A channel is a set of metal2 tracks fed by metal1 stubs, and a spine of
# metal3 lines on the left joins the tracks of one net across channels.

set pitch 0.8
array set track {}
array set reach {}
array set start {}

# Tracks of a channel from y upwards, one a net, where "-" leaves a slot empty;
# returns the y of the last
proc channel {name y nets} {
    global track pitch
    foreach net $nets {
        if {$net ne "-"} {
            set track($name,$net) $y
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

proc note_reach {name net x} {
    global reach start
    if {![info exists reach($name,$net)] || $x > $reach($name,$net)} {
        set reach($name,$net) $x
    }
    if {![info exists start($name,$net)] || $x < $start($name,$net)} {
        set start($name,$net) $x
    }
}

# A metal1 stub from (x, y) to the net's track, with its via
proc stub {x y name net} {
    global track
    set ytrack $track($name,$net)
    vline m1 $x $y $ytrack 0.23
    via1 $x $ytrack
    note_reach $name $net $x
}

# A metal3 stub, for the capacitor plates
proc stub3 {x y name net} {
    global track
    set ytrack $track($name,$net)
    vline m3 $x $y $ytrack 0.4
    via2 $x $ytrack
    note_reach $name $net $x
}

# Tap strips: li over a row of tap contacts

proc ptap {x1 x2 y} {
    box values [ongrid $x1]um [ongrid [expr {$y - 0.085}]]um [ongrid $x2]um [ongrid [expr {$y + 0.085}]]um
    sky130::subconn_draw
}

proc ntap {x1 x2 y} {
    rect nsd [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect nsc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# A tap strip under a metal1 rail, with a contact every micron
proc rail {kind x1 x2 y} {
    $kind $x1 $x2 $y
    hline m1 $y $x1 $x2 0.29
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.1} {set x [expr {$x + 1.0}]} {
        mcon $x $y
    }
}

# Transistor rows

# A unit is {name type w l nf gate drain source}. Sources sit on the even
# contact columns and drains on the odd ones; gates are joined over the top.
# Returns {x1 x2 ybottom ytop}, the row's diffusion extent and its highest
# gate contact.
proc row {units x0 ybase gates below} {
    set x $x0
    set top $ybase
    foreach unit $units {
        lassign $unit name type w l nf gate drain source
        set column [expr {$l + 0.29}]
        set half [expr {$nf * $column / 2.0 + 0.145}]
        set xc [expr {$x + $half}]
        lassign [gate_offsets $type] shift pad
        set yc [expr {$ybase + $w / 2.0 + $shift}]
        device $name $type $xc $yc [list w $w l $l nf $nf guard 0 topc 1 botc 0]

        # gate contacts joined and lifted to the gate channel
        set ypad [expr {$ybase + $w + $pad}]
        set xleft [expr {$xc - $nf * $column / 2.0 + 0.165}]
        set xright [expr {$xc + $nf * $column / 2.0 - 0.165}]
        hline m1 $ypad $xleft $xright 0.23
        stub $xc $ypad $gates $gate
        set top [expr {max($top, $ypad + 0.115)}]

        # source and drain columns down to the lower channel
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$xc + ($k - $nf / 2.0) * $column}]
            if {$k % 2 == 0} {
                stub $xk [expr {$ybase + 0.2}] $below $source
            } else {
                stub $xk [expr {$ybase + 0.2}] $below $drain
            }
        }
        set x [expr {$x + 2 * $half + 0.8}]
    }
    return [list $x0 [expr {$x - 0.8}] $ybase $top]
}

proc tallest {units} {
    set w 0
    foreach unit $units {
        set w [expr {max($w, [lindex $unit 2])}]
    }
    return $w
}

# Tap strips above and below a row, tied by a metal1 line on its left to the
# rail's track in the lower channel
proc row_taps {extent kind below rail} {
    lassign $extent x1 x2 ybase top
    set ylow [expr {$ybase - 0.8}]
    set yhigh [expr {$top + 0.7}]
    set xtie [expr {$x1 - 1.0}]
    foreach y [list $ylow $yhigh] {
        $kind [expr {$x1 - 1.3}] [expr {$x2 + 0.5}] $y
        mcon $xtie $y
    }
    stub $xtie $yhigh $below $rail
    return [list $ylow $yhigh]
}

# A pfet row with its tap strips on rail and the n-well around them; returns the
# row's extent
proc pfet_row {units x0 ybase gates below rail} {
    set extent [row $units $x0 $ybase $gates $below]
    lassign [row_taps $extent ntap $below $rail] ylow yhigh
    lassign $extent x1 x2
    rect nwell [expr {$x1 - 1.9}] [expr {$ylow - 0.9}] [expr {$x2 + 1.0}] [expr {$yhigh + 0.6}]
    return $extent
}

# An nfet row in its own p-well inside deep n-well: taps on the body net, and the
# ring contacted to the supply on its left; returns the row's extent
proc deep_nwell_row {units x0 ybase gates below body supply} {
    set extent [row $units $x0 $ybase $gates $below]
    lassign [row_taps $extent ptap $below $body] ylow yhigh
    lassign $extent x1 x2
    set dx1 [expr {$x1 - 3.4}]
    set dx2 [expr {$x2 + 2.6}]
    set dy1 [expr {$ylow - 2.0}]
    set dy2 [expr {$yhigh + 1.9}]
    box values [ongrid $dx1]um [ongrid $dy1]um [ongrid $dx2]um [ongrid $dy2]um
    sky130::deep_nwell_draw
    set xring [expr {$dx1 - 0.03}]
    mcon $xring [expr {($dy1 + $dy2) / 2.0}]
    stub $xring [expr {($dy1 + $dy2) / 2.0}] $below $supply
    return $extent
}

# Resistor arrays

# An array of n strips of res_high_po 0.35 at 0.83 um pitch, centred on
# (xc, yc). Returns the strips' x and the y of their top and bottom contacts.
proc resistors {name xc yc n l} {
    device $name sky130_fd_pr__res_high_po_0p35 $xc $yc [list w 0.35 l $l nx $n guard 0]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend xs [expr {$xc + ($i - ($n - 1) / 2.0) * 0.83}]
    }
    set hl [expr {($l - 0.16) / 2.0}]
    return [list $xs [expr {$yc + $hl + 2.13}] [expr {$yc - $hl - 2.13}]]
}

# Series chain through the strips listed: neighbours in the chain join at the
# bottom, then the top, alternately. A chain on metal1 straps passes under one
# on metal2, so that two chains can interleave. The ends are at the top.
proc chain {strips xs ytop ybottom layer} {
    set count [llength $strips]
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [lindex $xs [lindex $strips $k]]
        set xb [lindex $xs [lindex $strips [expr {$k + 1}]]]
        if {$k % 2 == 0} {
            set edge $ybottom
            set dir -1
        } else {
            set edge $ytop
            set dir 1
        }
        set ystrap [expr {$edge + $dir * ($layer eq "m1" ? 0.5 : 1.3)}]
        foreach x [list $xa $xb] {
            if {$layer eq "m1"} {
                vline m1 $x [expr {$edge - $dir * 0.3}] $ystrap 0.25
            } else {
                set yvia [expr {$edge - $dir * 0.2}]
                via1 $x $yvia
                vline m2 $x $yvia $ystrap 0.3
            }
        }
        hline $layer $ystrap $xa $xb 0.3
    }
}

# Two resistors of n segments each on interleaved strips
proc resistor_pair {name xc yc n l channel first second far_first far_second} {
    lassign [resistors $name $xc $yc [expr {2 * $n}] $l] xs ytop ybottom
    set even {}
    set odd {}
    for {set k 0} {$k < $n} {incr k} {
        lappend even [expr {2 * $k}]
        lappend odd [expr {2 * $k + 1}]
    }
    chain $even $xs $ytop $ybottom m1
    chain $odd $xs $ytop $ybottom m2
    set last [expr {2 * $n - 1}]
    stub [lindex $xs 0] [expr {$ytop - 0.3}] $channel $first
    stub [lindex $xs 1] [expr {$ytop - 0.3}] $channel $second
    stub [lindex $xs [expr {$last - 1}]] [expr {$ytop - 0.3}] $channel $far_first
    stub [lindex $xs $last] [expr {$ytop - 0.3}] $channel $far_second
    return [list [lindex $xs 0] [lindex $xs end]]
}

# MIM capacitors: top plate on metal4 through via3 to a metal3 stub, bottom
# plate straight out on metal3, both towards the channel below
proc capacitor {name x yc side channel top bottom} {
    set half [expr {$side / 2.0}]
    set xc [expr {$x + $half + 0.93}]
    device $name sky130_fd_pr__cap_mim_m3_1 $xc $yc [list w $side l $side]
    set xtop [expr {$xc - $half + 1.2}]
    set yvia [expr {$yc - $half - 2.0}]
    vline m4 $xtop [expr {$yc - $half + 0.6}] $yvia 0.42
    via3 $xtop $yvia
    stub3 $xtop $yvia $channel $top
    stub3 [expr {$xc + $half + 0.5}] [expr {$yc - $half}] $channel $bottom
    return [expr {$xc + $half + 0.93}]
}

# Tracks of spine nets run left to their spine line, ports without one run
# to the cell's left edge, and the rest span only their stubs
proc join_tracks {ports} {
    global reach track start spine label
    array set lowest {}
    array set highest {}
    foreach key [array names reach] {
        lassign [split $key ,] name net
        set y $track($key)
        set x2 [expr {$reach($key) + 0.16}]
        if {[info exists spine($net)]} {
            hline m2 $y [expr {$spine($net) - 0.19}] $x2 0.3
            via2 $spine($net) $y
            if {![info exists lowest($net)] || $y < $lowest($net)} {set lowest($net) $y}
            if {![info exists highest($net)] || $y > $highest($net)} {set highest($net) $y}
        } elseif {[lsearch $ports $net] >= 0} {
            hline m2 $y 0.3 $x2 0.3
            set label($net) [list m2 0.3 [expr {$y - 0.15}] 0.9 [expr {$y + 0.15}]]
        } else {
            hline m2 $y [expr {$start($key) - 0.16}] $x2 0.3
        }
    }
    foreach net [array names lowest] {
        set ytop [expr {$highest($net) + 1.0}]
        vline m3 $spine($net) $lowest($net) $ytop 0.4
        set label($net) [list m3 [expr {$spine($net) - 0.2}] [expr {$ytop - 0.6}] [expr {$spine($net) + 0.2}] $ytop]
    }
}

# Port labels on metal in the top cell, in the schematic's order
proc label_ports {ports} {
    global label
    set index 1
    foreach net $ports {
        lassign $label($net) layer x1 y1 x2 y2
        box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
        label $net c $layer
        port $net make $index
        incr index
    }
}

# A serpentine res_high_po 0.35 of n fingers (n even) centred on (xc, yc), which
# extracts as one resistor, with both ends at the bottom or, turned upside down,
# at the top. Each end gets a contact to metal1. Returns the x of the left and
# right ends and their y. Keep l/2 on the 5 nm grid, or Magic writes no cut for
# the contacts.
proc snake {name xc yc n l {ends top}} {
    device $name sky130_fd_pr__res_high_po_0p35 $xc $yc [list w 0.35 l $l nx $n snake 1 guard 0]
    if {$ends eq "top"} {
        select cell $name
        upsidedown
        select clear
        set yend [expr {$yc + $l / 2.0 - 1.08}]
    } else {
        set yend [expr {$yc - $l / 2.0 + 1.08}]
    }
    set half [expr {($n - 1) / 2.0 * 0.83}]
    set xs [list [expr {$xc - $half}] [expr {$xc + $half}]]
    foreach x $xs {
        mcon $x $yend
    }
    return [concat $xs $yend]
}
