OTA1 input offset in unity-gain feedback with its integrator's load
.include ../netlist/bias.spice
.include ../netlist/ota1.spice

.param vicm={(vrefp+vrefn)/2}

* Supply, references and bias
vsupply vdd 0 {vdd}
vrefp_source vrefp 0 {vrefp}
vrefn_source vrefn 0 {vrefn}
* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xbias vdd 0 vrefp vrefn pd vbn vbp vcm bias

* Each output drives the opposite input, so the differential output settles
* at the input-referred offset (times A/(1+A))
xdut vdd 0 outn outp outp outn vbn vbp vcm ota1

* integrator2's input resistors into its virtual ground, and wire estimates
vground ground 0 {vicm}
xr2p outp ground 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
xr2n outn ground 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
cwop outp 0 140f
cwon outn 0 140f

.control
op
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let cm_error = abs(vocm - v(vcm))
let input_offset_mv = 1000*vod
echo "output common mode $&vocm V, vcm $&v(vcm) V"
* no figure unless the OTA is in its linear range
if cm_error < 0.05
  if abs(input_offset_mv) < 50
    echo "input_offset_mv = $&input_offset_mv"
  end
end
.endc
.end
