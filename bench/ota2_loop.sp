OTA2 loop gains in its integrator by Tian injection, differential, output CM and stage-1 CM
.include ../netlist/bias.spice
.include ../netlist/ota2.spice

.param vicm={(vrefp+vrefn)/2}
.param vmid={(vrefp+vrefn)/2}

* Supply, references and bias
vsupply vdd 0 {vdd}
vrefp_source vrefp 0 {vrefp}
vrefn_source vrefn 0 {vrefn}
* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xbias vdd 0 vrefp vrefn pd vbn vbp vcm bias

* Bias probe: a unit nfet on vbn from its own supply
vprobe probe 0 {vdd}
xprobe probe vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator network and load, as in integrator2 and at the comparator and
* the T network. The summing nodes sn, sp and the outputs outp, outn are ports
* so that the OTA can be placed outside with the break between its outputs and
* this network.
.subckt network outp outn sp sn ground tee drivep driven
* ota1's outputs, 1k a side, and R2
rsp drivep inp 1k
rsn driven inn 1k
xr2p inp sn 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
xr2n inn sp 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
* DAC resistors, driven (phi high) through the switch
rdacp ground dacp 2k
rdacn ground dacn 2k
xrdp dacp sn 0 sky130_fd_pr__res_high_po w=0.35 l=778.02
xrdn dacn sp 0 sky130_fd_pr__res_high_po w=0.35 l=778.02
* C2
xc2p1 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2p2 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2p3 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2p4 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2n1 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2n2 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2n3 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2n4 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
* T-network arms in integrator1, whose inner ends sit near ota1's virtual ground,
* taken at the input common mode
xrtp outp tee 0 sky130_fd_pr__res_high_po w=0.35 l=1002.55
xrtn outn tee 0 sky130_fd_pr__res_high_po w=0.35 l=1002.55
* comparator inputs: the full oxide and overlaps of its 10 um lvt pair and the drawn wiring, at most 20 fF
ccmpp outp 0 20f
ccmpn outn 0 20f
* wire estimates from integrator2, plus the routes to the comparator and the T network
cwop outp 0 75f
cwon outn 0 75f
cwsn sn 0 15f
cwsp sp 0 15f
cwrp outp 0 15f
cwrn outn 0 15f
.ends network

* ota1's outputs and the DAC sit at the references' midpoint, and ota1's virtual ground
* follows the input common mode
vground ground 0 {vmid}
vtee tee 0 {vicm}

* Differential loop: the break sits between ota2's outputs (oap, oan) and the
* network, with the current injection on the OTA side
vota vdd ota_vdd 0
xdut ota_vdd 0 sp sn oap oan vbn vbp vcm ota2
vtp oap outp dc 0 ac 0
vtn oan outn dc 0 ac 0 180
itp 0 oap dc 0 ac 0
itn 0 oan dc 0 ac 0 180
vdrivep drivep ground dc 0 ac 0
vdriven driven ground dc 0 ac 0 180
xnet outp outn sp sn ground tee drivep driven network

* Common-mode loops: a second copy with the breaks between each sense node and
* the gates it drives, the stage-1 loop at s1sense and the output loop at cmsense
xcopy vdd 0 csp csn coutp coutn vbn vbp vcm s1sense s1gate cmsense cmgate ota2_core
vts s1sense s1gate dc 0 ac 0
its 0 s1sense dc 0 ac 0
vto cmsense cmgate dc 0 ac 0
ito 0 cmsense dc 0 ac 0
xnetcopy coutp coutn csp csn ground tee ground ground network

.control
save i(vota) v(vcm) v(oap) v(oan) v(xdut.cm1) i(vprobe)
tran 20n 20u

* Operating point at the end of the transient
let last = length(time) - 1
let vcm_v = v(vcm)[last]
let outp_v = v(oap)[last]
let outn_v = v(oan)[last]
let ib_ua = -1e6*i(vprobe)[last]
let ota_ua = 1e6*i(vota)[last]
let s1cm_v = v(xdut.cm1)[last]
echo "operating point: vcm $&vcm_v V, outputs $&outp_v $&outn_v V, bias unit $&ib_ua uA, ota2 supply $&ota_ua uA, stage-1 common mode $&s1cm_v V"

* The OTA draws 9.5 bias units (3 tail, 4.5 stage 2, 1 CMFB tail, 0.5 sink reference, 0.5 body),
* so a starved or railed stage 2 shows in its supply current and output common mode
let ok = 1
if abs(outp_v - vcm_v) > 0.05
  let ok = 0
end
if abs(outn_v - vcm_v) > 0.05
  let ok = 0
end
let supply_ratio = ota_ua/(9.5*ib_ua)
if supply_ratio < 0.7
  let ok = 0
end
if supply_ratio > 1.4
  let ok = 0
end

* Tian's two runs for each loop
delete all
save v(oap) v(oan) v(sp) v(sn) i(vtp) v(s1sense) i(vts) v(cmsense) i(vto)
alter vtp acmag=1
alter vtn acmag=1
ac dec 20 1 1g
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 20 1 1g
alter itp acmag=0
alter itn acmag=0
alter vts acmag=1
ac dec 20 1 1g
alter vts acmag=0
alter its acmag=1
ac dec 20 1 1g
alter its acmag=0
alter vto acmag=1
ac dec 20 1 1g
alter vto acmag=0
alter ito acmag=1
ac dec 20 1 1g

* Open-loop gain with the real load: C2 is open far below the loop's own zero
alter ito acmag=0
alter vdrivep acmag=1
alter vdriven acmag=1
ac dec 1 0.001 0.01

let gain = mag((v(oap)-v(oan))/(v(sp)-v(sn)))
let dc_gain_db = 20*log10(gain[0])
setplot ac6
let dc_gain_db = ac7.dc_gain_db
let ok = tran1.ok
let ota_ua = tran1.ota_ua
let supply_ratio = tran1.supply_ratio
let s1cm_v = tran1.s1cm_v

* Loop gain, positive for negative feedback: L = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2))
let ldm = -1/(1-1/(2*(ac1.i(vtp)*ac2.v(oap)-ac1.v(oap)*ac2.i(vtp))+ac1.v(oap)+ac2.i(vtp)))
let ls1 = -1/(1-1/(2*(ac3.i(vts)*ac4.v(s1sense)-ac3.v(s1sense)*ac4.i(vts))+ac3.v(s1sense)+ac4.i(vts)))
let lcm = -1/(1-1/(2*(ac5.i(vto)*ac6.v(cmsense)-ac5.v(cmsense)*ac6.i(vto))+ac5.v(cmsense)+ac6.i(vto)))
let ldm_mag = mag(ldm)
let ls1_mag = mag(ls1)
let lcm_mag = mag(lcm)
let ldm_ph = 180/pi*ph(ldm)
let ls1_ph = 180/pi*ph(ls1)
let lcm_ph = 180/pi*ph(lcm)
let ls1_dc = ls1_mag[0]
let lcm_dc = lcm_mag[0]
echo "low-frequency loop gains: stage-1 CM $&ls1_dc, output CM $&lcm_dc"

* A loop that never reaches unity gain gives no crossing and no figure
let fdm = 0
let fs1 = 0
let fcm = 0
let npoints = length(frequency)
let k = 1
while k < npoints
  if ldm_mag[k-1] >= 1
    if ldm_mag[k] < 1
      let fdm = k
    end
  end
  if ls1_mag[k-1] >= 1
    if ls1_mag[k] < 1
      let fs1 = k
    end
  end
  if lcm_mag[k-1] >= 1
    if lcm_mag[k] < 1
      let fcm = k
    end
  end
  let k = k + 1
end
if fdm = 0
  let ok = 0
end
if fs1 = 0
  let ok = 0
end
if fcm = 0
  let ok = 0
end

if ok = 1
  meas ac ugb when ldm_mag=1 fall=last
  meas ac phase_dm find ldm_ph at=ugb
  meas ac f_s1 when ls1_mag=1 fall=last
  meas ac phase_s1 find ls1_ph at=f_s1
  meas ac f_cm when lcm_mag=1 fall=last
  meas ac phase_cm find lcm_ph at=f_cm
  let pm_deg = 180 + phase_dm
  let ugb_mhz = ugb/1e6
  let s1_pm = 180 + phase_s1
  let out_pm = 180 + phase_cm
  let s1_mhz = f_s1/1e6
  let out_mhz = f_cm/1e6
  let cm_pm_deg = s1_pm
  if out_pm < s1_pm
    let cm_pm_deg = out_pm
  end
  echo "stage-1 CM loop: $&s1_mhz MHz, $&s1_pm deg; output CM loop: $&out_mhz MHz, $&out_pm deg"
  echo "pm_deg = $&pm_deg"
  echo "ugb_mhz = $&ugb_mhz"
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "supply_ua = $&ota_ua"
  echo "supply_ratio = $&supply_ratio"
  echo "s1cm_v = $&s1cm_v"
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "no figures: operating point or unity crossing out of range"
end
.endc
.end
