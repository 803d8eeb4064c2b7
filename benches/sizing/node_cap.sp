* small-signal capacitance of each device terminal on the joined node
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.option gmin=1e-15 abstol=1e-15
.temp $temp

* BIASES
Vnode node 0 dc $v_node ac 1
Vpwr vpwr 0 $vdd
Va a 0 $v_a
Vvbp vbp 0 $v_vbp
Vvbn vbn 0 $v_vbn

* DEVICES AS PLACED IN THE CELL, JOINED NODE ON NODE
Vmpo node_mpo node 0
XMPO 0 node_mpo vpwr vpwr sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
Vmno node_mno node 0
XMNO 0 node_mno 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.35 m=3
Vmpc node_mpc node 0
XMPC $mpc_d node_mpc vpwr $mpc_b sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 m=2
Vmnc node_mnc node 0
XMNC $mnc_d node_mnc 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 m=1
Vmpd node_mpd node 0
XMPD node_mpd a $mpd_s $mpd_s sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 m=3
Vmnd node_mnd node 0
XMND node_mnd a $mnd_s 0 sky130_fd_pr__nfet_01v8_lvt W=1.3 L=0.5 m=12

.control
set num_threads=1
ac lin 1 1k 1k
let c_mpo = imag(i(vmpo)) / (2 * pi * 1k)
let c_mno = imag(i(vmno)) / (2 * pi * 1k)
let c_mpc = imag(i(vmpc)) / (2 * pi * 1k)
let c_mnc = imag(i(vmnc)) / (2 * pi * 1k)
let c_mpd = imag(i(vmpd)) / (2 * pi * 1k)
let c_mnd = imag(i(vmnd)) / (2 * pi * 1k)
print c_mpo c_mno c_mpc c_mnc c_mpd c_mnd
.endc
.end
