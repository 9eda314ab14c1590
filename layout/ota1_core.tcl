# ota1_core drawn from the kit's device generators, written as ota1_core.gds

drc off
load ota1_core -force
box values 0 0 0 0
source [file join [file dirname [info script]] primitives.tcl]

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

# Resistors that set no ratio, each a snake, the two of a pair side by side with
# their shared net's ends next to each other in the middle; every end at the top
set lsnake(xrs1) 62.40
set lsnake(xro1) 62.44
set lsnake(xrb) 62.63
set ysnake [expr {2.5 + $lsnake(xrb) / 2.0}]
set ytop_res [expr {$ysnake + $lsnake(xrb) / 2.0 - 1.08}]
set y [channel passive [expr {$ytop_res + 2.4}] {body zp - d1p - vss - d1n - zn sense - outp - ocm - outn}]

proc snake_pair {name x n left right shared} {
    global lsnake ysnake
    set width [expr {($n - 1) * 0.83}]
    set xc [expr {$x + $width / 2.0}]
    lassign [snake ${name}p $xc $ysnake $n $lsnake($name)] xa xb yend
    stub $xa $yend passive $left
    stub $xb $yend passive $shared
    lassign [snake ${name}n [expr {$xc + $width + 2.5}] $ysnake $n $lsnake($name)] xa xb yend
    stub $xa $yend passive $shared
    stub $xb $yend passive $right
    return $xb
}

# Nulling resistors in two segments of 16.58 um, interleaved
set lzero 16.58
set yzero [expr {$ytop_res - 2.13 - ($lzero - 0.16) / 2.0}]
set x [expr {$x0 + 1.0}]
set span [resistor_pair xrz [expr {$x + 1.5 * 0.83}] $yzero 2 $lzero passive d1p d1n zp zn]
set x [expr {[lindex $span 1] + 2.5}]
set x [expr {[snake_pair xrs1 $x 48 d1p d1n sense] + 2.5}]
set x [expr {[snake_pair xro1 $x 32 outp outn ocm] + 2.5}]
lassign [snake xrb [expr {$x + 5.5 * 0.83}] $ysnake 12 $lsnake(xrb)] xa xb yend
stub $xa $yend passive body
stub $xb $yend passive vss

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
deep_nwell_row $dunits [expr {$x0 + 5.0}] $ybase dgate dsd body vdd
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
pfet_row $punits [expr {$x0 + 2.0}] $ybase pgate psd vdd

join_tracks $ports
label_ports $ports

select top cell
gds write ota1_core.gds
quit -noprompt
