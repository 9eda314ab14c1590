# comparator drawn from the kit's device generators, written as comparator.gds

drc off
load comparator -force
box values 0 0 0 0
source [file join [file dirname [info script]] primitives.tcl]

set ports {vdd vss inp inn clk pd q qb}

# Columns, as in rto_dac: a pfet over the vdd rail, an nfet under the vss rail
# and their gate contacts facing each other. A column is {pgate pdevice ngate
# ndevice}, a device {name type w l left right} with the nets of its left and
# right contacts. The latch and the set-reset halves are mirror images about
# x = 0, between columns 6 and 7. The first stage's columns split their gate
# line, because the pfet and the nfet there take different nets. The clock and
# power-down gates stand on the right.
set p sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt
set n sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt
set columns [list \
    vdd  [list xqp3 $p 0.42 0.15 vdd q]     vdd  [list xqn3 $n 1.68 0.15 vss qm2] \
    qb   [list xqp2 $p 1.68 0.15 q vdd]     qb   [list xqn2 $n 1.68 0.15 qm2 qm] \
    sa   [list xqp1 $p 3 0.15 vdd q]     sa   [list xqn1 $n 1.68 0.15 qm q] \
    la   [list xbpa $p 1.68 0.15 sa vdd]    la   [list xbna $n 2.5 0.15 sa vss] \
    lb   [list xlpa $pl 4 0.35 t2 la]       lb   [list xlna $nl 1 0.15 vss la] \
    clki [list xpra $p 0.42 0.15 vdd fa]    fa   [list xrsa $nl 1 0.15 la vss] \
    clkb [list xtail2_1 $pl 2 0.35 vdd t2]  clki [list xtail_1 $n 2 0.15 vss tail] \
    clkb [list xtail2_2 $pl 2 0.35 t2 vdd]  clki [list xtail_2 $n 2 0.15 tail vss] \
    clki [list xprb $p 0.42 0.15 fb vdd]    fb   [list xrsb $nl 1 0.15 vss lb] \
    la   [list xlpb $pl 4 0.35 lb t2]       la   [list xlnb $nl 1 0.15 lb vss] \
    lb   [list xbpb $p 1.68 0.15 vdd sb]    lb   [list xbnb $n 2.5 0.15 vss sb] \
    sb   [list xbp1 $p 3 0.15 qb vdd]    sb   [list xbn1 $n 1.68 0.15 qb bm] \
    q    [list xbp2 $p 1.68 0.15 vdd qb]    q    [list xbn2 $n 1.68 0.15 bm bm2] \
    pdb  [list xbp3 $p 0.42 0.15 qb vdd]    pdb  [list xbn3 $n 1.68 0.15 bm2 vss] \
    pd   [list xpip $p 0.42 0.15 vdd pdb]   pd   [list xpin $n 0.42 0.15 vss pdb] \
    pdb  [list xgdp $p 0.84 0.15 vdd clkn]  pdb  [list xgdn $n 1.68 0.15 vss gm] \
    clk  [list xgcp $p 0.84 0.15 clkn vdd]  clk  [list xgcn $n 1.68 0.15 gm clkn] \
    clkn [list xcip_1 $p 1.68 0.15 vdd clki] clkn [list xcin $n 1.68 0.15 vss clki] \
    clkn [list xcip_2 $p 1.68 0.15 clki vdd] -   - \
    clki [list xckp $p 1.68 0.15 vdd clkb]  clki [list xckn $n 0.84 0.15 vss clkb] \
]
set step 1.53
set count [expr {[llength $columns] / 4}]
proc column_x {k} {
    global step
    return [expr {($k - 6.5) * $step}]
}
set xfirst [column_x 0]
set xlast [column_x [expr {$count - 1}]]

# Heights, from the vdd rail up to the substrate rail over the input pair
set yvdd 0.6
set ybase_p [expr {$yvdd + 2.2}]
set wmax_p 4
set ygates [expr {$ybase_p + $wmax_p + 0.9}]
set ybase_n [expr {$ygates + 6 * 0.8 + 0.9}]
set yvss [expr {$ybase_n + 4.2}]
set wpair 5
set ybase_pair [expr {$yvss + 3.2}]
set ytop [expr {$ybase_pair + $wpair + 2.5}]

# Tracks. Nets whose spans leave room share a height. The clock lines take the
# lowest gate tracks and fa and fb the highest, with q, la, lb and qb between
# them, so that no clock line runs beside an input line.
foreach {name y nets} [list \
        psd [expr {$yvdd + 0.8}] {t2} \
        psd [expr {$yvdd + 1.6}] {q sa la fa fb lb sb qb pdb clkn clki clkb} \
        gates $ygates {clkb} \
        gates [expr {$ygates + 0.8}] {clki} \
        gates [expr {$ygates + 1.6}] {q} \
        gates [expr {$ygates + 2.4}] {la} \
        gates [expr {$ygates + 3.2}] {lb} \
        gates [expr {$ygates + 4.0}] {qb} \
        gates [expr {$ygates + 4.8}] {sa fa fb sb pdb clkn} \
        nsd [expr {$ybase_n + 2.6}] {qm2 q la tail lb qb bm2 gm clki} \
        nsd [expr {$ybase_n + 3.4}] {qm sa sb bm pdb clkn clkb} \
        pairsd [expr {$yvss + 0.8}] {fa} \
        pairsd [expr {$yvss + 1.6}] {tail} \
        pairsd [expr {$yvss + 2.4}] {fb} \
        pairgate [expr {$ybase_pair + $wpair + 0.9}] {inp} \
        pairgate [expr {$ybase_pair + $wpair + 1.7}] {inn}] {
    foreach net $nets {
        set track($name,$net) $y
    }
}

# A gate stub from a contact to its net's track
proc gate_stub {x ygate channel net} {
    global track
    if {![info exists track($channel,$net)]} {
        return
    }
    set y $track($channel,$net)
    vline m1 $x $ygate $y 0.23
    via1 $x $y
    note_reach $channel $net $x
}

# Columns
for {set k 0} {$k < $count} {incr k} {
    lassign [lrange $columns [expr {4 * $k}] [expr {4 * $k + 3}]] pgate pdevice ngate ndevice
    set x [column_x $k]
    set ygate_p ""
    set ygate_n ""

    if {$pdevice ne "-"} {
        lassign $pdevice name type w l left right
        device $name $type $x [expr {$ybase_p + $w / 2.0 + 0.18}] \
            [list w $w l $l nf 1 guard 0 topc 1 botc 0]
        set ygate_p [expr {$ybase_p + $w + 0.32}]
        set dx [expr {($l + 0.29) / 2.0}]
        foreach net [list $left $right] side {-1 1} {
            set xc [expr {$x + $side * $dx}]
            if {$net eq "vdd"} {
                vline m1 $xc $yvdd [expr {$ybase_p + 0.2}] 0.23
            } else {
                stub $xc [expr {$ybase_p + 0.2}] psd $net
            }
        }
    }
    if {$ndevice ne "-"} {
        lassign $ndevice name type w l left right
        device $name $type $x [expr {$ybase_n + $w / 2.0 - 0.155}] \
            [list w $w l $l nf 1 guard 0 topc 0 botc 1]
        set ygate_n [expr {$ybase_n - 0.275}]
        set dx [expr {($l + 0.29) / 2.0}]
        foreach net [list $left $right] side {-1 1} {
            set xc [expr {$x + $side * $dx}]
            if {$net eq "vss"} {
                vline m1 $xc [expr {$ybase_n + $w - 0.2}] $yvss 0.23
            } else {
                stub $xc [expr {$ybase_n + $w - 0.2}] nsd $net
            }
        }
    }

    # One gate line where both devices share a gate, otherwise a stub each
    if {$pgate eq $ngate && $ygate_p ne "" && $ygate_n ne ""} {
        vline m1 $x $ygate_p $ygate_n 0.23
        if {[info exists track(gates,$pgate)]} {
            via1 $x $track(gates,$pgate)
            note_reach gates $pgate $x
        }
    } else {
        if {$ygate_p ne ""} {
            gate_stub $x $ygate_p gates $pgate
        }
        if {$ygate_n ne ""} {
            gate_stub $x $ygate_n gates $ngate
        }
    }
    set ypad_p($k) $ygate_p
}

# xqp3 and xqn3 stand always on and off: their gate line drops to the vdd rail
# round the left of the column
set x0 [column_x 0]
set yjog [expr {$ybase_p + 1.4}]
hline m1 $yjog [expr {$x0 - 0.9}] $x0 0.23
vline m1 [expr {$x0 - 0.9}] $yvdd $yjog 0.23

# Input pair, common-centroid with a dummy at each end, over the substrate rail.
# Every drain has its own source on one side and the other drain on the other.
set units [list \
    [list xinp_1 $nl $wpair 0.15 1 inp fa tail] \
    [list xinn_1 $nl $wpair 0.15 1 inn tail fb] \
    [list xinn_2 $nl $wpair 0.15 1 inn fb tail] \
    [list xinp_2 $nl $wpair 0.15 1 inp tail fa]]
set pair_width [expr {6 * 0.73 + 5 * 0.8}]
row $units [expr {-$pair_width / 2.0 + $step}] $ybase_pair pairgate pairsd

# Dummies tied straight to the rails on metal1
foreach name {xdl xdr} side {-1 1} {
    set x [expr {$side * ($pair_width / 2.0 - 0.365)}]
    lassign [transistor $name $nl $wpair 0.15 $x $ybase_pair top] xleft xright ygate
    foreach xc [list $xleft $xright] {
        vline m1 $xc $yvss [expr {$ybase_pair + 0.2}] 0.23
    }
    vline m1 $x $ygate $ytop 0.23
}

# fa and fb lie on either side of tail. fb and inn carry the same length of
# track as fa and inp, and the stubs of fb and tail run on past their tracks
# as deep as fa's, so that every stub crosses the other two tracks. At 1 mV a
# few tenths of a femtofarad between fa and fb, or on one of them from a
# clock line, decide the bit.
foreach {near far} {fb fa inn inp} channel {pairsd pairgate} {
    note_reach $channel $near $reach($channel,$far)
    note_reach $channel $near $start($channel,$far)
}
foreach x [list [expr {-0.765 - 0.22}] [expr {0.765 + 0.22}]] {
    vline m1 $x [expr {$track(pairsd,fa) - 0.115}] $track(pairsd,fb) 0.23
}
foreach x [list -2.515 -0.545 0.545 2.515] {
    vline m1 $x [expr {$track(pairsd,fa) - 0.115}] $track(pairsd,tail) 0.23
}

# The clock lines come in from the right. They run on over the a side as far
# as they reach over the b side, so that every metal3 line of la, lb, fa and fb
# crosses both of them.
foreach net {clki clkb} {
    note_reach gates $net [column_x 0]
}

# Metal3 lines between columns join each net's tracks. A line {net x channels}
# sits midway between two columns, or 0.35 um to one side where a gap holds two.
proc gap {k offset} {
    global step
    return [expr {[column_x $k] + $step / 2.0 + $offset}]
}
set lines [list \
    q    [gap 2 -0.35] {psd gates nsd} \
    sa   [gap 2 0.35]  {psd gates nsd} \
    la   [gap 3 0]     {psd gates nsd} \
    fa   [gap 5 0]     {psd gates pairsd} \
    tail [gap 6 0]     {nsd pairsd} \
    fb   [gap 7 0]     {psd gates pairsd} \
    lb   [gap 9 0]     {psd gates nsd} \
    sb   [gap 10 -0.35] {psd gates nsd} \
    qb   [gap 10 0.35] {psd gates nsd} \
    pdb  [gap 14 0]    {psd gates nsd} \
    clkn [gap 16 0]    {psd gates nsd} \
    clki [gap 17 0]    {psd gates nsd} \
    clkb [gap 19 0]    {psd gates nsd}]
foreach {net x channels} $lines {
    set ys {}
    foreach name $channels {
        via2 $x $track($name,$net)
        note_reach $name $net $x
        lappend ys $track($name,$net)
    }
    # fa's and tail's lines run on past their tracks to fb's, so that fa and fb
    # carry the same metal3 and tail crosses both
    if {$net in {fa fb tail}} {
        lappend ys $track(pairsd,fb)
    }
    vline m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

# Grounded metal3 between the lines of fa and la, and of fb and lb. A large input
# steps fa down by most of vdd within a few ns, and without the shield that step
# reaches la through about 0.3 fF and starts la's race below ground.
foreach x [list [gap 4 0] [gap 8 0]] {
    vline m3 $x [expr {$yvdd + 1.6}] $yvss 0.3
    via1 $x $yvss
    via2 $x $yvss
}

# Tracks from their first to their last via. Nets that share a height must
# leave the metal2 spacing between them.
array set spans {}
foreach key [array names reach] {
    lassign [split $key ,] name net
    set y $track($key)
    set x1 [expr {$start($key) - 0.19}]
    set x2 [expr {$reach($key) + 0.19}]
    foreach other [array names spans] {
        lassign $spans($other) oy ox1 ox2
        if {abs($oy - $y) < 0.6 && $x1 < $ox2 + 0.2 && $ox1 < $x2 + 0.2} {
            error "tracks $key and $other overlap at y = $y"
        }
    }
    set spans($key) [list $y $x1 $x2]
    hline m2 $y $x1 $x2 0.38
}

# Rails with their taps, the n-well, and the top rail tied down on the left
set xrail1 [expr {$xfirst - 1.4}]
set xrail2 [expr {$xlast + 1.6}]
rail ntap $xrail1 $xrail2 $yvdd
rail ptap $xrail1 $xrail2 $yvss
rail ptap $xrail1 [expr {$pair_width / 2.0 + 1.0}] $ytop
rect nwell [expr {$xrail1 - 0.4}] [expr {$yvdd - 0.6}] [expr {$xrail2 + 0.4}] [expr {$ybase_p + $wmax_p + 0.8}]
vline m1 [expr {$xrail1 + 0.2}] $yvss $ytop 0.23

# Port labels
set label(vdd) [list m1 [expr {$xrail1 + 1.0}] [expr {$yvdd - 0.1}] [expr {$xrail1 + 2.0}] [expr {$yvdd + 0.1}]]
set label(vss) [list m1 [expr {$xrail1 + 1.0}] [expr {$yvss - 0.1}] [expr {$xrail1 + 2.0}] [expr {$yvss + 0.1}]]
foreach net {inp inn} {
    set x $start(pairgate,$net)
    set y $track(pairgate,$net)
    set label($net) [list m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.35}] [expr {$y + 0.15}]]
}
foreach net {pd clk} k {14 16} {
    set x [column_x $k]
    set y [expr {$ygates + 0.4}]
    set label($net) [list m1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]]
}
foreach net {q qb} {
    set x [expr {($start(gates,$net) + $reach(gates,$net)) / 2.0}]
    set y $track(gates,$net)
    set label($net) [list m2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]]
}
label_ports $ports

select top cell
gds write comparator.gds
quit -noprompt
