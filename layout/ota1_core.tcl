# ota1_core drawn from the kit's device generators, written as ota1_core.gds

drc off
load ota1_core -force
box values 0 0 0 0

# Drawing helpers, in um on the 5 nm grid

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
        if {[string match *pfet* $type]} {
            set shift 0.18
            set pad 0.205
        } else {
            set shift 0.155
            set pad 0.16
        }
        set yc [expr {$ybase + $w / 2.0 + $shift}]
        device $name $type $xc $yc [list w $w l $l nf $nf guard 0 topc 1 botc 0]

        # gate contacts joined and lifted to the gate channel
        set ypad [expr {$ybase + $w + $pad + 0.115}]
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

# Floorplan, from the bottom up

set ports {vdd vss inp inn outp outn vbn vbp vcm sense gate ocm cmin}

# The stage-1 nodes and the outputs keep an empty slot to their neighbours.
# Nets that join several channels get a spine line. The order keeps d1p and
# d1n apart and puts a quiet net beside each.
set spine_nets {outp vdd d1p tail c1 ncm ctail body d1n vss outn}
set i 0
foreach net $spine_nets {
    set spine($net) [expr {1.5 + $i * 1.2}]
    incr i
}
set x0 [expr {$i * 1.2 + 4.0}]

# Resistors: 61.74 um segments, each pair interleaved, every end at the top
set lsegment 61.74
set ybottom_res 2.3
set yres [expr {$ybottom_res + 2.13 + ($lsegment - 0.16) / 2.0}]
set ytop_res [expr {$yres + ($lsegment - 0.16) / 2.0 + 2.13}]
set y [channel passive [expr {$ytop_res + 2.4}] {body zp - d1p - vss - d1n - zn sense - outp - ocm - outn}]

# Nulling resistors in two segments of 16.58 um
set lzero 16.58
set yzero [expr {$ytop_res - 2.13 - ($lzero - 0.16) / 2.0}]
set x [expr {$x0 + 1.0}]
set span [resistor_pair xrz [expr {$x + 1.5 * 0.83}] $yzero 2 $lzero passive d1p d1n zp zn]
set x [expr {[lindex $span 1] + 2.5}]
set span [resistor_pair xrs1 [expr {$x + 47.5 * 0.83}] $yres 48 $lsegment passive d1p d1n sense sense]
set x [expr {[lindex $span 1] + 2.5}]
set span [resistor_pair xro1 [expr {$x + 31.5 * 0.83}] $yres 32 $lsegment passive outp outn ocm ocm]
set x [expr {[lindex $span 1] + 2.5}]

# xrb alone, one chain of twelve
lassign [resistors xrb [expr {$x + 5.5 * 0.83}] $yres 12 $lsegment] xs ytop ybottom
chain {0 1 2 3 4 5 6 7 8 9 10 11} $xs $ytop $ybottom m1
stub [lindex $xs 0] [expr {$ytop - 0.3}] passive body
stub [lindex $xs 11] [expr {$ytop - 0.3}] passive vss

# Matched capacitor pairs above the channel, their plates routed down into it
set ycap [expr {$y + 2.8 + 14.1}]
set x $x0
set x [capacitor xcs1p $x $ycap 15.6 passive d1p sense]
set x [capacitor xcs1n [expr {$x + 2.0}] $ycap 15.6 passive d1n sense]
set x [capacitor xccp [expr {$x + 3.0}] $ycap 28.2 passive zp outp]
set x [capacitor xccn [expr {$x + 2.0}] $ycap 28.2 passive zn outn]
set x [capacitor xcop [expr {$x + 3.0}] $ycap 5 passive outp ocm]
set x [capacitor xcon [expr {$x + 2.0}] $ycap 5 passive outn ocm]
set y [expr {$ycap + 14.3}]

# Sinks and bias devices on the substrate
set y [channel nsd [expr {$y + 1.5}] {outp - vss - outn - tail ctail ncm}]
set ybase [expr {$y + 2.0}]
set nunits {}
lappend nunits {xm4d1 sky130_fd_pr__nfet_01v8 4.5 2 1 vss vss vss}
lappend nunits {xm4p_1 sky130_fd_pr__nfet_01v8 4.5 2 1 ncm outp vss}
lappend nunits {xm4n_1 sky130_fd_pr__nfet_01v8 4.5 2 1 ncm outn vss}
lappend nunits {xm4n_2 sky130_fd_pr__nfet_01v8 4.5 2 1 ncm outn vss}
lappend nunits {xm4p_2 sky130_fd_pr__nfet_01v8 4.5 2 1 ncm outp vss}
lappend nunits {xm4d2 sky130_fd_pr__nfet_01v8 4.5 2 1 vss vss vss}
lappend nunits {xm7 sky130_fd_pr__nfet_01v8 2 2 1 ncm ncm vss}
lappend nunits {xm5t sky130_fd_pr__nfet_01v8 4 2 1 vbn ctail vss}
lappend nunits {xmt sky130_fd_pr__nfet_01v8 12 2 1 vbn tail vss}
set gate_y [expr {$ybase + [tallest $nunits] + 2.1}]
set ygate [channel ngate $gate_y {vss ncm vbn}]
set extent [row $nunits [expr {$x0 + 2.0}] $ybase ngate nsd]
row_taps $extent ptap nsd vss
set y $ygate

# Input pair and CMFB pair, common-centroid in one p-well in deep n-well
set y [channel dsd [expr {$y + 1.5}] {d1p - tail - d1n - body c1 ncm ctail vdd}]
set ybase [expr {$y + 1.0 + 0.4 + 2.8}]
set dunits {}
set order {A B B A Ca Cb Cb Ca A B B A}
set count(A) 0
set count(B) 0
set count(Ca) 0
set count(Cb) 0
foreach kind $order {
    incr count($kind)
    switch $kind {
        A  {lappend dunits [list xm1p_$count(A) sky130_fd_pr__nfet_01v8_lvt 15 1 2 inp d1p tail]}
        B  {lappend dunits [list xm1n_$count(B) sky130_fd_pr__nfet_01v8_lvt 15 1 2 inn d1n tail]}
        Ca {lappend dunits [list xm5a_$count(Ca) sky130_fd_pr__nfet_01v8_lvt 8 1 1 cmin c1 ctail]}
        Cb {lappend dunits [list xm5b_$count(Cb) sky130_fd_pr__nfet_01v8_lvt 8 1 1 vcm ncm ctail]}
    }
}
set gate_y [expr {$ybase + [tallest $dunits] + 4.6}]
set ygate [channel dgate $gate_y {inp vcm inn cmin}]
set extent [row $dunits [expr {$x0 + 5.0}] $ybase dgate dsd]
lassign [row_taps $extent ptap dsd body] ylow yhigh
lassign $extent x1 x2
set dx1 [expr {$x1 - 3.4}]
set dx2 [expr {$x2 + 2.6}]
set dy1 [expr {$ylow - 2.0}]
set dy2 [expr {$yhigh + 1.9}]
box values [ongrid $dx1]um [ongrid $dy1]um [ongrid $dx2]um [ongrid $dy2]um
sky130::deep_nwell_draw
set xring [expr {$dx1 - 0.03}]
mcon $xring [expr {($dy1 + $dy2) / 2.0}]
stub $xring [expr {($dy1 + $dy2) / 2.0}] dsd vdd
set y $ygate

# Loads, stage 2, CMFB mirror and body bias in one n-well
set y [channel psd [expr {$y + 2.0}] {outp - d1p - vdd - d1n - outn - c1 ncm bodyhalf body}]
set ybase [expr {$y + 2.0}]
set punits {}
lappend punits {xmd1 sky130_fd_pr__pfet_01v8_lvt 8 2 1 vdd vdd vdd}
set left {P3 N3 P2 N2 P3 N3 N2 P2 N3 P3}
set order [concat $left [lreverse $left]]
set count(P3) 0
set count(N3) 0
set count(P2) 0
set count(N2) 0
foreach kind $order {
    incr count($kind)
    switch $kind {
        P3 {lappend punits [list xm3p_$count(P3) sky130_fd_pr__pfet_01v8_lvt 8 2 1 d1p outp vdd]}
        N3 {lappend punits [list xm3n_$count(N3) sky130_fd_pr__pfet_01v8_lvt 8 2 1 d1n outn vdd]}
        P2 {lappend punits [list xm2p_$count(P2) sky130_fd_pr__pfet_01v8_lvt 8 2 1 gate d1p vdd]}
        N2 {lappend punits [list xm2n_$count(N2) sky130_fd_pr__pfet_01v8_lvt 8 2 1 gate d1n vdd]}
    }
}
lappend punits {xmd2 sky130_fd_pr__pfet_01v8_lvt 8 2 1 vdd vdd vdd}
lappend punits {xm6a sky130_fd_pr__pfet_01v8_lvt 2 2 1 c1 c1 vdd}
lappend punits {xm6b sky130_fd_pr__pfet_01v8_lvt 2 2 1 c1 ncm vdd}
lappend punits {xm6c sky130_fd_pr__pfet_01v8_lvt 2 2 1 vbp ncm vdd}
lappend punits {xmb1 sky130_fd_pr__pfet_01v8_lvt 2 2 1 vbp bodyhalf vdd}
lappend punits {xmb2 sky130_fd_pr__pfet_01v8_lvt 2 2 1 vbp body bodyhalf}
set gate_y [expr {$ybase + [tallest $punits] + 2.1}]
channel pgate $gate_y {d1p - vdd - d1n - gate c1 vbp}
set extent [row $punits [expr {$x0 + 2.0}] $ybase pgate psd]
lassign [row_taps $extent ntap psd vdd] ylow yhigh
lassign $extent x1 x2
rect nwell [expr {$x1 - 1.9}] [expr {$ylow - 0.9}] [expr {$x2 + 1.0}] [expr {$yhigh + 0.6}]

# Tracks of spine nets run left to their spine line, ports without one run
# to the cell's left edge, and the rest span only their stubs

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

# Ports in the schematic's order
set index 1
foreach net $ports {
    lassign $label($net) layer x1 y1 x2 y2
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    label $net c $layer
    port $net make $index
    incr index
}

select top cell
gds write ota1_core.gds
quit -noprompt
