# ota2_core drawn from the kit's device generators, written as ota2_core.gds

drc off
load ota2_core -force
box values 0 0 0 0
source [file join [file dirname [info script]] primitives.tcl]

# Floorplan: one passive channel along the bottom, the capacitors above its
# left part with the transistor rows stacked over them, and the resistors
# above its right part, every resistor end pointing down into it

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

set y [channel passive 1.0 {body zp - d1p - vss - d1n - zn sense - outp - ocm - outn}]
set ypassive $y

# Matched capacitor pairs. Each sense bypass stands over an output-sense
# bypass, which sits midway between the two leads that the upper plates send
# down, 1.34 um clear of each. The Miller pair stands beside them.
set ycap [expr {$y + 2.8}]
set x $x0
foreach {upper lower stage1 output} {xcs1p xcop d1p outp xcs1n xcon d1n outn} {
    capacitor $lower [expr {$x + 3.9}] [expr {$ycap + 2.5}] 5 passive $output ocm
    set x [capacitor $upper $x [expr {$ycap + 14.5}] 11 passive $stage1 sense]
    set x [expr {$x + 2.0}]
}
set x [capacitor xccp [expr {$x + 1.0}] [expr {$ycap + 11.1}] 22.2 passive zp outp]
set x [capacitor xccn [expr {$x + 2.0}] [expr {$ycap + 11.1}] 22.2 passive zn outn]
set xcaps $x
set y [expr {$ycap + 22.2 + 0.2}]

# Nulling resistors, an interleaved pair of two 34.15 um segments each,
# joined at the top (xrzp on metal1, xrzn on metal2) with their ends down
set lzero 34.15
set ybottom_zero [expr {$ypassive + 1.8}]
set yzero [expr {$ybottom_zero + 2.13 + ($lzero - 0.16) / 2.0}]
set x [expr {$xcaps + 2.5}]
lassign [resistors xrz [expr {$x + 1.5 * 0.83}] $yzero 4 $lzero] xs ytop ybottom
lassign $xs xa xb xc xd
foreach x [list $xa $xc] {
    vline m1 $x [expr {$ytop - 0.3}] [expr {$ytop + 0.5}] 0.25
}
hline m1 [expr {$ytop + 0.5}] $xa $xc 0.3
foreach x [list $xb $xd] {
    via1 $x [expr {$ytop - 0.2}]
    vline m2 $x [expr {$ytop - 0.2}] [expr {$ytop + 1.3}] 0.3
}
hline m2 [expr {$ytop + 1.3}] $xb $xd 0.3
foreach x $xs net {d1p d1n zp zn} {
    stub $x [expr {$ybottom + 0.3}] passive $net
}
set x [expr {$xd + 2.5}]

# Sense, output-sense and body resistors, each one snake device whose two
# ends sit at the bottom of its outer fingers. The finger lengths make the
# extracted l equal the schematic's (3009.81, 2006.31 and 500.85 um
# against 3009.8, 2006.25 and 500.86, within 0.01 %).
set ybottom_snake [expr {$ypassive + 1.5}]
foreach {name fingers lfinger left right} {
    xrs1p 30 100.34 d1p sense
    xrs1n 30 100.34 d1n sense
    xro1p 20 100.4 outp ocm
    xro1n 20 100.4 outn ocm
    xrb 6 84.06 body vss
} {
    set yc [expr {$ybottom_snake + $lfinger / 2.0}]
    lassign [snake $name [expr {$x + ($fingers - 1) * 0.415}] $yc $fingers $lfinger bottom] xa xb yend
    stub $xa $yend passive $left
    stub $xb $yend passive $right
    set x [expr {$xb + 2.5}]
}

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
lappend nunits {xm5t sky130_fd_pr__nfet_01v8 2 2 1 vbn ctail vss}
lappend nunits {xmt sky130_fd_pr__nfet_01v8 6 2 1 vbn tail vss}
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
        A  {lappend dunits [list xm1p_$count(A) sky130_fd_pr__nfet_01v8_lvt 7.5 1 2 inp d1p tail]}
        B  {lappend dunits [list xm1n_$count(B) sky130_fd_pr__nfet_01v8_lvt 7.5 1 2 inn d1n tail]}
        Ca {lappend dunits [list xm5a_$count(Ca) sky130_fd_pr__nfet_01v8_lvt 4 1 1 cmin c1 ctail]}
        Cb {lappend dunits [list xm5b_$count(Cb) sky130_fd_pr__nfet_01v8_lvt 4 1 1 vcm ncm ctail]}
    }
}
set gate_y [expr {$ybase + [tallest $dunits] + 4.6}]
set ygate [channel dgate $gate_y {inp vcm inn cmin}]
deep_nwell_row $dunits [expr {$x0 + 5.0}] $ybase dgate dsd body vdd
set y $ygate

# Loads, stage 2, CMFB mirror and body bias in one n-well; the loads and
# stage 2 in units of w=8, two a load and three a stage-2 device
set y [channel psd [expr {$y + 2.0}] {outp - d1p - vdd - d1n - outn - c1 ncm ncmhalf bodyhalf body}]
set ybase [expr {$y + 2.0}]
set punits {}
lappend punits {xmd1 sky130_fd_pr__pfet_01v8_lvt 8 2 1 vdd vdd vdd}
set order {P3 N3 P2 N2 P3 N3 N2 P2 N3 P3}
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
lappend punits {xm6c1 sky130_fd_pr__pfet_01v8_lvt 2 2 1 vbp ncmhalf vdd}
lappend punits {xm6c2 sky130_fd_pr__pfet_01v8_lvt 2 2 1 vbp ncm ncmhalf}
lappend punits {xmb1 sky130_fd_pr__pfet_01v8_lvt 2 2 1 vbp bodyhalf vdd}
lappend punits {xmb2 sky130_fd_pr__pfet_01v8_lvt 2 2 1 vbp body bodyhalf}
set gate_y [expr {$ybase + [tallest $punits] + 2.1}]
channel pgate $gate_y {d1p - vdd - d1n - gate c1 vbp}
pfet_row $punits [expr {$x0 + 2.0}] $ybase pgate psd vdd

join_tracks $ports
label_ports $ports

select top cell
gds write ota2_core.gds
quit -noprompt
