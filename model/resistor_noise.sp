Short-circuit noise current of each integrator network at its summing node
.include ../netlist/integrator1_rc.spice
.include ../netlist/integrator2_rc.spice

* Every other port at 0 V. The held node's source also carries the AC drive that gives the
* network's admittance there, and an H source reads its current out as 1 V per A.
vnet1 net1_sn 0 dc 0 ac 1
hnet1 net1_sense 0 vnet1 1
xnet1 0 0 0 0 0 0 0 0 net1_sn 0 0 integrator1_rc

vnet2 net2_sn 0 dc 0 ac 1
hnet2 net2_sense 0 vnet2 1
xnet2 0 0 0 0 0 0 net2_sn 0 0 integrator2_rc

.option sparse

.control
ac lin 1 1k 1k
let net1_conductance_s = -real(i(vnet1))
let net2_conductance_s = -real(i(vnet2))
echo "net1_conductance_s = $&net1_conductance_s"
echo "net2_conductance_s = $&net2_conductance_s"
noise v(net1_sense) vnet1 lin 1 1k 1k
let density = onoise_spectrum
echo "net1_noise_a_rthz = $&density"
noise v(net2_sense) vnet2 lin 1 1k 1k
let density = onoise_spectrum
echo "net2_noise_a_rthz = $&density"
.endc
.end
