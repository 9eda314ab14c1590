* Clocked comparator: double-tail latch with an lvt input pair, buffered into a NAND set-reset latch

* Devices drawn in units are parallel copies that netgen merges into the one line here.

.subckt comparator vdd vss inp inn clk pd q qb

* Power-down: pdb is low while pd is high. pd swings to vdig and reaches gates only.
xpip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xpin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* Gated clock: clki follows clk and stays low while pd is high, so the comparator rests in reset
xgcp clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of clk and pdb, parallel pfets
xgdp clkn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xgcp
xgcn clkn clk gm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xgdn gm pdb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xgcn
xcip clki clkn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.06 ps=7.06 $ drives the 4 um tail and both prechargers in about a ns at ss_cold; drawn as two units of 1.68
xcin clki clkn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the pfet

* Clock inverter for the second stage's tail
xckp clkb clki vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet, turns the 6 um latch tail on 1.5 ns sooner at ss_cold
xckn clkb clki vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet

* First stage: integrates the input difference on fa and fb
xtail tail clki vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stays in triode, so the pair sets the current; drawn as two units of 2
xinp fa inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt and wide, the pair runs subthreshold at 0.45 V and must pull fa down to the holds' release through its wiring in time at ss_cold; drawn as two units of 5
xinn fb inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xinp
xpra fa clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a half period to precharge
xprb fb clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Second stage: latch with its own tail, held low while fa and fb are high
xtail2 t2 clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the latch its own current; its leakage when off, about 0.1 uA a micron at ff_hot, is most of the current in power-down; drawn as two units of 2
xlpa la lb t2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, pulls the winning side up at 0.9 V through the drawn wiring
xlpb lb la t2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xlpa
xlna la lb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, pulls the losing side down
xlnb lb la vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlna
xrsa la fa vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds la down against xlpa while fa is high, so that the latch cannot start before the first stage lets one side go
xrsb lb fb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrsa

* Buffers give the latch nodes a load that does not depend on the stored bit
xbpa sa la vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ resets sa within the half period
xbna sa la vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong, so that sa falls while la is still rising against xrsa
xbpb sb lb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xbpa
xbnb sb lb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xbna

* Set-reset latch, holds while la and lb are low. In power-down xbp3 sets qb and xbn3 cuts
* its pull-down, so q clears to 0. xqp3 and xqn3 are their idle twins on the q side, so both
* outputs see the same devices.
xqp1 q sa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets q under two DACs, the shifter and their wiring, 6 ns after sa at ss_cold
xqp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds q
xqp3 q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, twin of xbp3
xqn1 q sa qm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series stack, three at the width of xqp2
xqn2 qm qb qm2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xqn1
xqn3 qm2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always on, twin of xbn3
xbp1 qb sb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the q side
xbp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirror of the q side
xbp3 qb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets qb in power-down
xbn1 qb sb bm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirror of the q side
xbn2 bm q bm2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirror of the q side
xbn3 bm2 pdb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ cuts the pull-down in power-down

.ends comparator
