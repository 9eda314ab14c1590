Integrator networks measured at their ports
.include ../netlist/integrator1_rc.spice
.include ../netlist/integrator2_rc.spice

* Every port that a measurement leaves alone sits at 0 V, and the summing nodes are held
* by 0 V sources whose currents are read. A source's current is positive into its plus
* node, so a current that the network delivers into a held node reads positive.

* Rin: 1 V at inp and inn
vrin_in rin_in 0 1
vrin_sn rin_sn 0 0
vrin_sp rin_sp 0 0
xrin 0 rin_in rin_in 0 0 0 0 rin_sp rin_sn 0 0 integrator1_rc

* Rd1: 1 V at dacp and dacn
vrd1_in rd1_in 0 1
vrd1_sn rd1_sn 0 0
vrd1_sp rd1_sp 0 0
xrd1 0 0 0 rd1_in rd1_in 0 0 rd1_sp rd1_sn 0 0 integrator1_rc

* T network transfer: resp and resn at +-0.5 V. Driving resp alone would let the shunt's
* common-mode path carry most of the current, so both ends are driven apart.
vtt_p tt_p 0 0.5
vtt_n tt_n 0 -0.5
vtt_sn tt_sn 0 0
vtt_sp tt_sp 0 0
xtt 0 0 0 0 0 tt_p tt_n tt_sp tt_sn 0 0 integrator1_rc

* T network load: the summing nodes at +-0.5 V with resp and resn at 0 V. The input and
* DAC ports are left open, so that only the T network draws current from the held nodes.
vtl_sn tl_sn 0 0.5
vtl_sp tl_sp 0 -0.5
xtl 0 tl_inp tl_inn tl_dacp tl_dacn 0 0 tl_sp tl_sn 0 0 integrator1_rc

* C1: AC at the outputs, current read where the summing nodes are held, so the outputs'
* own load to vss stays out
vc1_out c1_out 0 dc 0 ac 1
vc1_sn c1_sn 0 0
vc1_sp c1_sp 0 0
xc1 0 0 0 0 0 0 0 c1_sp c1_sn c1_out c1_out integrator1_rc

* R2, Rd2 and C2 alike
vr2_in r2_in 0 1
vr2_sn r2_sn 0 0
vr2_sp r2_sp 0 0
xr2 0 r2_in r2_in 0 0 r2_sp r2_sn 0 0 integrator2_rc

vrd2_in rd2_in 0 1
vrd2_sn rd2_sn 0 0
vrd2_sp rd2_sp 0 0
xrd2 0 0 0 rd2_in rd2_in rd2_sp rd2_sn 0 0 integrator2_rc

vc2_out c2_out 0 dc 0 ac 1
vc2_sn c2_sn 0 0
vc2_sp c2_sp 0 0
xc2 0 0 0 0 0 c2_sp c2_sn c2_out c2_out integrator2_rc

.control
op
let rin_p_ohm = 1/i(vrin_sn)
let rin_n_ohm = 1/i(vrin_sp)
let rd1_p_ohm = 1/i(vrd1_sn)
let rd1_n_ohm = 1/i(vrd1_sp)
let r2_p_ohm = 1/i(vr2_sn)
let r2_n_ohm = 1/i(vr2_sp)
let rd2_p_ohm = 1/i(vrd2_sn)
let rd2_n_ohm = 1/i(vrd2_sp)
let t_transfer_ohm = 1/(i(vtt_sn) - i(vtt_sp))
let t_load_ohm = -1/(i(vtl_sn) - i(vtl_sp))
echo "rin_p_ohm = $&rin_p_ohm"
echo "rin_n_ohm = $&rin_n_ohm"
echo "rd1_p_ohm = $&rd1_p_ohm"
echo "rd1_n_ohm = $&rd1_n_ohm"
echo "r2_p_ohm = $&r2_p_ohm"
echo "r2_n_ohm = $&r2_n_ohm"
echo "rd2_p_ohm = $&rd2_p_ohm"
echo "rd2_n_ohm = $&rd2_n_ohm"
echo "t_transfer_ohm = $&t_transfer_ohm"
echo "t_load_ohm = $&t_load_ohm"

ac lin 1 100k 100k
let c1_p_f = mag(i(vc1_sn))/(2*pi*100k)
let c1_n_f = mag(i(vc1_sp))/(2*pi*100k)
let c2_p_f = mag(i(vc2_sn))/(2*pi*100k)
let c2_n_f = mag(i(vc2_sp))/(2*pi*100k)
echo "c1_p_f = $&c1_p_f"
echo "c1_n_f = $&c1_n_f"
echo "c2_p_f = $&c2_p_f"
echo "c2_n_f = $&c2_n_f"
.endc
.end
