model_bias: vmid and park switch resistance
*------------------------------------------------------------------------------
* model_bias.sp   Bias midpoint and park resistance
*------------------------------------------------------------------------------

.include model_setup.spice

*------------------------------------------------------------------------------
* bias with its consumers' diodes
*------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
ven     en    0     {vdd}
xbias   vdd   0     en    ib_vco ib_div ib_buf ib_cp vmid  bias
xdvco   ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv   ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcp    ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* filter, pump node and vctrl held by the bench
*------------------------------------------------------------------------------
vpark   parks 0     0
rpark   parks park  1k
xlpf    vdd   0     in    vctrl park  vmid  lpf
vin     in    0     {vdd/2}
vvc     vctrl 0     {vdd/2}

.csparam vsup = {vdd}

.control
set num_threads=1

* vmid with the filter released
op
let vm = v(vmid)
echo "vmid = $&vm"

* Park on, with vctrl and the pump node moved together so that R3 carries
* nothing. The resistance is taken from two points, since the current also
* moves vmid.
let va = vm
let vb = vm + 0.02
set va = "$&va"
set vb = "$&vb"
alter vpark dc = vsup
alter vin dc = $va
alter vvc dc = $va
op
let dv = v(vctrl) - v(vmid)
let iv = i(vvc)
echo "park_a = $&dv $&iv"
alter vin dc = $vb
alter vvc dc = $vb
op
let dv = v(vctrl) - v(vmid)
let iv = i(vvc)
echo "park_b = $&dv $&iv"
.endc
.end
