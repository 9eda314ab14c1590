# bias drawn from the kit's device generators, written as bias.gds

drc off
load bias -force
box values 0 0 0 0
source [file join [file dirname [info script]] primitives.tcl]

set ports {vdd vss vrefp vrefn pd vbn vbp vcm}

# Floorplan, from the bottom up: the passives over their channel, the three
# rows of the nfet array, then the pfet row in its n-well. Every net that
# joins two channels has a spine line on the left.
set spine_nets {vdd vbp vbn vcm cm pd pdb s g a r vss}
set i 0
foreach net $spine_nets {
    set spine($net) [expr {1.5 + $i * 1.2}]
    incr i
}
set x0 [expr {$i * 1.2 + 4.0}]

# Passives

set y [channel passive 1.0 {vss r vrefp vcm cm}]
set ybottom_res [expr {$y + 1.5}]

# Snake resistors, every end at the bottom. Magic extracts N fingers of
# length F as N*F - 4.29 + 0.13*N um, so R takes 4 fingers of 32.94 um
# (127.99 um) and each divider half 48 fingers of 31.30 um (1504.35 um).
proc snake_resistor {name x fingers finger} {
    global ybottom_res
    set width [expr {0.35 + ($fingers - 1) * 0.83}]
    set yc [expr {$ybottom_res + $finger / 2.0}]
    lassign [snake $name [expr {$x + $width / 2.0}] $yc $fingers $finger bottom] first last ycontact
    return [list $first $last $ycontact [expr {$x + $width}]]
}

lassign [snake_resistor xr [expr {$x0 + 1.0}] 4 32.94] left right ycontact x
stub $left $ycontact passive r
stub $right $ycontact passive vss

# The divider's halves side by side in one orientation, vcm between them
lassign [snake_resistor xrcmp [expr {$x + 3.0}] 48 31.30] left right ycontact x
stub $left $ycontact passive vrefp
stub $right $ycontact passive vcm
lassign [snake_resistor xrcmn [expr {$x + 2.0}] 48 31.30] left right ycontact x
stub $left $ycontact passive vcm
stub $right $ycontact passive cm

# vcm capacitor beside the divider
set ycap [expr {$y + 2.8 + 11.2}]
capacitor xccm [expr {$x + 3.0}] $ycap 22.4 passive vcm vss
set y [expr {$ybottom_res + 32.94}]

# nfet array: M1 at the centre of a 3 by 3 array of M2 units, and the two
# vbp sinks at opposite corners of it, so that each device has its centroid
# at M1. Every unit is four fingers of w = 16, because a finger of w = 32
# leaves its middle more than 15 um from the taps (LU.2).
set pitch_unit [expr {4 * 8.29 + 0.29 + 0.8}]
set lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
proc core {name drain source} {
    global lvt
    return [list $name $lvt 16 8 4 a $drain $source]
}

# The start-up nfets stand left of the top row, under the start-up pfets,
# and the kick capacitor left of the middle row, so that s stays short. Its
# wiring to anything but vdd weakens the kick on a fast supply ramp.
set small [list \
    [list xmk $lvt 8 2 1 a s vss] [list xcmcut $lvt 1 0.15 1 pdb cm vrefn] \
    [list xmn $nfet 2 2 1 vbn vbn vss] [list xms $nfet 1 0.5 1 s g ms] \
    [list xmscut $nfet 2 0.15 1 pdb ms vss] [list xpin $nfet 0.42 0.15 1 pd pdb vss] \
    [list xpa $nfet 0.42 0.15 1 pd a vss] [list xpbn $nfet 0.42 0.15 1 pd vbn vss]]
set rows [list \
    [list 0 [list [core xmn3a vbp vss] [core xm2a g r] [core xm2b g r] [core xm2c g r]]] \
    [list $pitch_unit [list [core xm2d g r] [core xm1 a vss] [core xm2e g r]]] \
    [list 0 $small $pitch_unit [list [core xm2f g r] [core xm2g g r] [core xm2h g r] [core xmn3b vbp vss]]]]
set sd_nets [list {vss r g vbp} {vss r g a s vdd} {vss r g vbp vbn s ms pdb a cm vrefn}]
set gate_nets [list {a} {a} {a vbn s pdb pd}]

foreach groups $rows sd $sd_nets gates $gate_nets k {1 2 3} {
    set all {}
    foreach {offset units} $groups {
        set all [concat $all $units]
    }
    set y [channel n${k}sd [expr {$y + 2.0}] $sd]
    set ybase [expr {$y + 2.0}]
    set ygate [channel n${k}gate [expr {$ybase + [tallest $all] + 2.1}] $gates]
    foreach {offset units} $groups {
        set extent [row $units [expr {$x0 + $offset}] $ybase n${k}gate n${k}sd]
        row_taps $extent ptap n${k}sd vss
    }
    if {$k == 2} {
        capacitor xcs [expr {$x0 + 2.0}] [expr {$ybase + 4.5}] 7 n2sd s vdd
    }
    set y $ygate
}

# pfet row: the start-up and power-down pfets on the left, then the mirror
# units interdigitated between end dummies, each device as two units of
# w = 16 with a common centroid
set plvt sky130_fd_pr__pfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set punits [list \
    [list xps $pfet 0.42 0.15 1 pdb s vdd] [list xmleak $pfet 0.42 10 1 vss s vdd] \
    [list xpg $pfet 0.42 0.15 1 pdb g vdd] [list xpip $pfet 0.42 0.15 1 pd pdb vdd] \
    [list xpbp $pfet 0.42 0.15 1 pdb vbp vdd] [list xmp $plvt 2 2 1 vbp vbp vdd] \
    [list xmpd1 $plvt 16 8 1 vdd vdd vdd]]
foreach {name drain} {xmp1_1 a xmp2_1 g xmp3a_1 vbn xmp3b_1 vbn xmp3b_2 vbn xmp3a_2 vbn xmp2_2 g xmp1_2 a} {
    lappend punits [list $name $plvt 16 8 1 g $drain vdd]
}
lappend punits [list xmpd2 $plvt 16 8 1 vdd vdd vdd]

set y [channel psd [expr {$y + 2.0}] {vdd a g vbn vbp s pdb}]
set ybase [expr {$y + 2.0}]
channel pgate [expr {$ybase + [tallest $punits] + 2.1}] {g vdd vbp vss pd pdb}
pfet_row $punits $x0 $ybase pgate psd vdd

join_tracks $ports
label_ports $ports

select top cell
gds write bias.gds
quit -noprompt
