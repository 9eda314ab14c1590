# level_shifter drawn from the kit's device generators, written as level_shifter.gds

drc off
load level_shifter -force
box values 0 0 0 0
source [file join [file dirname [info script]] primitives.tcl]

set ports {vdd vdig vss in inb out}

# Floorplan, from the bottom up: the substrate rail, the pull-downs with their
# gates below them, one channel, the pull-ups with their gates above them and
# the n-well rail. The latch is centred on x = 0 and the inverter stands on
# the right.

set xup 2.4
set xinv 4.6
set xtie -5.4
set yvss 0.5
set ydown 1.8
set ytop_down [expr {$ydown + 3}]
set yup 9.6
set yvdig 11.5

rail ptap -5.8 5.3 $yvss

# Pull-ups side by side as mirror images, drains inside
lassign [transistor xpua sky130_fd_pr__pfet_01v8 0.42 2 [expr {-$xup}] $yup top] xpua_s xpua_d ypullup
lassign [transistor xpub sky130_fd_pr__pfet_01v8 0.42 2 $xup $yup top] xpub_d xpub_s

# Pull-downs side by side in one orientation, each under its pull-up's drain
lassign [transistor xpda sky130_fd_pr__nfet_01v8_lvt 3 0.15 $xpua_d $ydown bottom] xpda_s xpda_d ypulldown
lassign [transistor xpdb sky130_fd_pr__nfet_01v8_lvt 3 0.15 $xpub_d $ydown bottom] xpdb_s xpdb_d

# Inverter, gates facing each other across the channel
lassign [transistor xbn sky130_fd_pr__nfet_01v8 0.5 0.15 $xinv [expr {$ytop_down - 0.5}] top] xbn_s xbn_d ybn_gate
lassign [transistor xbp sky130_fd_pr__pfet_01v8 1 0.15 $xinv $yup bottom] xbp_s xbp_d ybp_gate

# Channel and supplies
channel latch [expr {$ytop_down + 0.8}] {vss - x y vdig}
set yjog [expr {$ytop_down + 1.6}]
foreach x [list $xpda_s $xpdb_s] {
    stub $x [expr {$ytop_down - 0.2}] latch vss
}
foreach x [list $xpua_s $xpub_s] {
    stub $x [expr {$yup + 0.2}] latch vdig
}
stub $xtie $yvss latch vss
stub $xtie $yvdig latch vdig

# Latch nodes, drawn as mirror images except for the drain columns, which are
# translates of each other because the pull-downs share one orientation. Both
# lifts start at the lower track and both nodes run on to an inverter column,
# which is open on the y side, so that x and y carry the same wire.
proc node {net side down up} {
    global track xup xinv ytop_down yup yjog ypullup ybn_gate ybp_gate
    set ytrack $track(latch,$net)
    vline m1 $down [expr {$ytop_down - 0.2}] $yjog 0.23
    hline m1 $yjog $down $up 0.23
    vline m1 $up $yjog [expr {$yup + 0.2}] 0.23
    via1 $up $ytrack
    note_reach latch $net $up

    set xlift [expr {-$side * $xup}]
    stub $xlift $ypullup latch $net
    vline m1 $xlift $track(latch,x) $ytrack 0.23

    set xbranch [expr {-$side * $xinv}]
    set xvia [expr {$xbranch + $side * 0.45}]
    via1 $xvia $ytrack
    note_reach latch $net $xvia
    hline m1 $ytrack $xvia $xbranch 0.23
    vline m1 $xbranch $ybn_gate $ybp_gate 0.23
}
node x -1 $xpda_d $xpua_d
node y 1 $xpdb_d $xpub_d

# Inverter supplies and output
vline m1 $xbn_s $yvss [expr {$ytop_down - 0.25}] 0.23
vline m1 $xbp_s [expr {$yup + 0.75}] $yvdig 0.23
set yout_low [expr {$ytop_down - 0.9}]
set yout_high [expr {$yup + 1.35}]
vline m1 $xbn_d $yout_low [expr {$ytop_down - 0.25}] 0.23
vline m1 $xbp_d [expr {$yup + 0.75}] $yout_high 0.23
via1 $xbn_d $yout_low
via1 $xbp_d $yout_high
vline m2 $xbn_d $yout_low $yout_high 0.3

# Inputs dropped on metal2 to the lower edge, vdd beside them on its own piece
# of metal2 because no device uses it
foreach {net x} [list in $xpua_d inb $xpub_d] {
    set yvia [expr {$ypulldown - 0.15}]
    via1 $x $yvia
    vline m2 $x 0 $yvia 0.3
    set label($net) [list m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.4]
}
rect m2 -0.15 0 0.15 0.4
set label(vdd) {m2 -0.15 0 0.15 0.4}

# N-well over the pull-ups, the inverter's pfet and the vdig rail
rail ntap -5.8 5.3 $yvdig
rect nwell -6.2 [expr {$yup - 0.6}] 5.7 [expr {$yvdig + 0.45}]

# Tracks and port labels
join_tracks {}
set label(vss) [list m1 -3.0 [expr {$yvss - 0.145}] -2.0 [expr {$yvss + 0.145}]]
set label(vdig) [list m1 -3.0 [expr {$yvdig - 0.145}] -2.0 [expr {$yvdig + 0.145}]]
set yout [expr {($yout_low + $yout_high) / 2.0}]
set label(out) [list m2 [expr {$xbn_d - 0.15}] [expr {$yout - 0.3}] [expr {$xbn_d + 0.15}] [expr {$yout + 0.3}]]
label_ports $ports

select top cell
gds write level_shifter.gds
quit -noprompt
