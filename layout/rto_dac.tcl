# rto_dac drawn from the kit's device generators, written as rto_dac.gds

drc off
load rto_dac -force
box values 0 0 0 0
source [file join [file dirname [info script]] primitives.tcl]

set ports {vdd vss vrefp vrefn phi pd q qb dacp dacn}

# Driver columns. Each input drives a pfet and the nfet above it through one
# metal1 line between their gate contacts. A device is {name w left right},
# with the nets of its left and right contact columns. The switch drivers of
# the b side repeat those of the a side four columns on, so that gpb and gnb
# reach their switches exactly as gpa and gna do.
set columns {
    phi   {xphp 0.84 vdd phib}  {xphn 0.42 vss phib}
    phib  {xgpp 1.68 vdd ng}    {xgnp 0.42 vss phig}
    pd    {xgpd 1.68 ng phig}   {xgnd 0.42 phig vss}
    phig  {xgip 0.84 vdd phigb} {xgin 0.42 vss phigb}
    q     {xpaq 0.84 vdd gpa}   {xnaq 0.84 vss npa}
    phig  {xpap 0.84 gpa vdd}   {xnap 0.84 npa gpa}
    phigb {xpcp 0.84 gna nora}  {xncp 0.42 vss gna}
    q     {xpcq 0.84 nora vdd}  {xncq 0.42 gna vss}
    qb    {xpbq 0.84 vdd gpb}   {xnbq 0.84 vss npb}
    phig  {xpbp 0.84 gpb vdd}   {xnbp 0.84 npb gpb}
    phigb {xpdp 0.84 gnb norb}  {xndp 0.42 vss gnb}
    qb    {xpdq 0.84 norb vdd}  {xndq 0.42 gnb vss}
}
set x0 2.0
set step 1.53
set count [expr {[llength $columns] / 3}]

# Heights, from the vdd rail up to the vss rail
set yvdd 1.0
set ybase_p [expr {$yvdd + 2.2}]
set ybase_n [expr {$ybase_p + 5.175}]
set yvss [expr {$ybase_n + 3.0}]

# Tracks, several nets to a track where their spans leave room. The quiet
# q and qb lie between phig and phigb, which always move in opposite ways.
foreach {name y nets} [list \
        psd [expr {$yvdd + 1.6}] {phib ng phigb gpa gna gpb gnb} \
        psd [expr {$yvdd + 0.8}] {phig nora norb} \
        gates [expr {$ybase_p + 2.6}] {phib phig} \
        gates [expr {$ybase_p + 3.4}] {q qb} \
        gates [expr {$ybase_p + 4.2}] {phigb} \
        nsd [expr {$ybase_n + 1.4}] {phib phig phigb npa gna npb gnb} \
        nsd [expr {$ybase_n + 2.2}] {gpa gpb}] {
    foreach net $nets {
        set track($name,$net) $y
    }
}

# Devices, gate lines and contact stubs
for {set k 0} {$k < $count} {incr k} {
    lassign [lrange $columns [expr {3 * $k}] [expr {3 * $k + 2}]] gate pdevice ndevice
    set x [expr {$x0 + $k * $step}]

    lassign $pdevice name w left right
    device $name sky130_fd_pr__pfet_01v8 $x [expr {$ybase_p + $w / 2.0 + 0.18}] \
        [list w $w l 0.15 nf 1 guard 0 topc 1 botc 0]
    set ygate_p [expr {$ybase_p + $w + 0.32}]
    foreach net [list $left $right] dx {-0.22 0.22} {
        if {$net eq "vdd"} {
            vline m1 [expr {$x + $dx}] $yvdd [expr {$ybase_p + 0.2}] 0.23
        } else {
            stub [expr {$x + $dx}] [expr {$ybase_p + 0.2}] psd $net
        }
    }

    lassign $ndevice name w left right
    device $name sky130_fd_pr__nfet_01v8 $x [expr {$ybase_n + $w / 2.0 - 0.155}] \
        [list w $w l 0.15 nf 1 guard 0 topc 0 botc 1]
    set ygate_n [expr {$ybase_n - 0.275}]
    foreach net [list $left $right] dx {-0.22 0.22} {
        if {$net eq "vss"} {
            vline m1 [expr {$x + $dx}] [expr {$ybase_n + $w - 0.2}] $yvss 0.23
        } else {
            stub [expr {$x + $dx}] [expr {$ybase_n + $w - 0.2}] nsd $net
        }
    }

    vline m1 $x $ygate_p $ygate_n 0.23
    if {[info exists track(gates,$gate)]} {
        via1 $x $track(gates,$gate)
        note_reach gates $gate $x
    }
    set xgate($k) $x
}
set xlast [expr {$x0 + ($count - 1) * $step}]

# Rails with their taps, and the drivers' n-well on vdd
foreach {kind y} [list ntap $yvdd ptap $yvss] {
    $kind [expr {$x0 - 0.6}] [expr {$xlast + 0.6}] $y
    hline m1 $y [expr {$x0 - 0.6}] [expr {$xlast + 0.6}] 0.29
    for {set x [expr {$x0 - 0.4}]} {$x < $xlast + 0.5} {set x [expr {$x + 1.0}]} {
        mcon $x $y
    }
}
rect nwell [expr {$x0 - 1.0}] [expr {$yvdd - 0.6}] [expr {$xlast + 1.0}] [expr {$ybase_p + 2.3}]

# Reference switches, one column a side, nfets below pfets so that each
# floating node is one short metal2 line between two drains. Each column sits
# one micron right of its own gna or gnb line.
set xa [expr {$x0 + 6 * $step + 1.765}]
set xb [expr {$x0 + 10 * $step + 1.765}]
set yn [expr {$yvss + 2.3}]
set yp [expr {$yn + 5.4}]
set ystrap [expr {$yp + 4.0}]
set yntap [expr {$yp + 4.7}]
set track(swp,gpa) [expr {$yntap + 1.0}]
set track(swp,gpb) $track(swp,gpa)

# nfets: l = 0.15 puts the two gate contacts on opposite ends, so they are
# joined by a metal1 loop round the left side
foreach x [list $xa $xb] name {xswna xswnb} {
    device $name sky130_fd_pr__nfet_01v8_lvt $x $yn {w 2.5 l 0.15 nf 2 guard 0 topc 0 botc 1}
    hline m1 [expr {$yn + 1.525}] [expr {$x - 1.115}] [expr {$x + 0.385}] 0.23
    hline m1 [expr {$yn - 1.525}] [expr {$x - 1.115}] [expr {$x - 0.095}] 0.23
    vline m1 [expr {$x - 1.0}] [expr {$yn - 1.525}] [expr {$yn + 1.525}] 0.23
    via1 [expr {$x - 1.0}] [expr {$yn - 1.525}]
    via2 [expr {$x - 1.0}] [expr {$yn - 1.525}]
    via1 [expr {$x - 0.48}] [expr {$yn - 0.9}]
    via1 [expr {$x + 0.48}] [expr {$yn - 0.9}]
    via1 $x [expr {$yn + 0.95}]
}
hline m2 [expr {$yn - 0.9}] [expr {$xa - 0.48}] [expr {$xb + 0.48}] 0.3

# pfets in their own n-well on vrefp, sources joined over the top
foreach x [list $xa $xb] name {xswpa xswpb} gate {gpa gpb} {
    device $name sky130_fd_pr__pfet_01v8_lvt $x [expr {$yp + 0.18}] {w 6 l 0.35 nf 2 guard 0 topc 1 botc 0}
    hline m1 [expr {$yp + 3.32}] [expr {$x - 0.475}] [expr {$x + 0.475}] 0.23
    stub $x [expr {$yp + 3.32}] swp $gate
    foreach side {-0.64 0.64} {
        via1 [expr {$x + $side}] [expr {$yp + 2.55}]
        vline m2 [expr {$x + $side}] [expr {$yp + 2.55}] $ystrap 0.3
    }
    via1 $x [expr {$yp - 2.75}]
    vline m2 $x [expr {$yn + 0.95}] [expr {$yp - 2.75}] 0.2
}
hline m2 $ystrap [expr {$xa - 0.64}] [expr {$xb + 0.64}] 0.3
ntap [expr {$xa - 1.0}] [expr {$xb + 1.0}] $yntap
foreach x [list [expr {$xa - 0.64}] [expr {$xb + 0.64}]] {
    mcon $x $yntap
    via1 $x $yntap
    vline m2 $x $ystrap $yntap 0.3
}
rect nwell [expr {$xa - 1.6}] [expr {$yp - 3.45}] [expr {$xb + 1.6}] [expr {$yntap + 0.5}]

# Metal3 lines between the channels, placed midway between two columns. The
# switch gates' lines run on up: gna and gnb to the nfet loops, gpa and gpb
# to the track over the pfets, each 2.53 um left of its switch column.
foreach {net k} {phib 0 phig 2 phigb 3 gpa 5 gna 6 gpb 9 gnb 10} {
    set x [expr {$x0 + $k * $step + 0.765}]
    set ys {}
    foreach name {psd gates nsd swp} {
        if {[info exists track($name,$net)]} {
            via2 $x $track($name,$net)
            note_reach $name $net $x
            lappend ys $track($name,$net)
        }
    }
    if {$net in {gna gnb}} {
        lappend ys [expr {$yn - 1.525}]
    }
    vline m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

join_tracks {}

# Port labels
set label(vdd) [list m1 $x0 [expr {$yvdd - 0.1}] [expr {$x0 + 1.0}] [expr {$yvdd + 0.1}]]
set label(vss) [list m1 $x0 [expr {$yvss - 0.1}] [expr {$x0 + 1.0}] [expr {$yvss + 0.1}]]
foreach net {phi pd q qb} k {0 2 4 8} {
    set label($net) [list m1 [expr {$xgate($k) - 0.1}] [expr {$ybase_p + 2.8}] [expr {$xgate($k) + 0.1}] [expr {$ybase_p + 3.2}]]
}
set label(vrefn) [list m2 [expr {$xa + 0.7}] [expr {$yn - 1.05}] [expr {$xb - 0.7}] [expr {$yn - 0.75}]]
set label(vrefp) [list m2 [expr {$xa + 0.9}] [expr {$ystrap - 0.15}] [expr {$xb - 0.9}] [expr {$ystrap + 0.15}]]
set label(dacp) [list m2 [expr {$xa - 0.1}] [expr {$yn + 1.3}] [expr {$xa + 0.1}] [expr {$yp - 3.1}]]
set label(dacn) [list m2 [expr {$xb - 0.1}] [expr {$yn + 1.3}] [expr {$xb + 0.1}] [expr {$yp - 3.1}]]
label_ports $ports

select top cell
gds write rto_dac.gds
quit -noprompt
