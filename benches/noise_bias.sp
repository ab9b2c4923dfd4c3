noise_bias: noise of the pump's reference current from the bias block
*------------------------------------------------------------------------------
* noise_bias.sp   Noise of the pump reference current
*------------------------------------------------------------------------------
* ib_cp reaches the pump and the DAC through a noiseless 1 ohm sense
* resistor. Its DC current and the node voltage are echoed for the pump
* deck's noiseless feed.

.include noise_setup.spice

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
vdd     vdd   0     {vdd} ac 1
vbe     ben   0     {vdd}
xbias   vdd   0     ben   ib_vco ib_div ib_buf ib_cp vmid  bias
xdvco   ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv   ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsense  ib_cp ibl   1 noisy=0

*------------------------------------------------------------------------------
* pump idle and DAC closed on the held node
*------------------------------------------------------------------------------
ven     ens   0     {vdd}
ren     ens   en    1k noisy=0
xcp     vdd   0     0     vdd   0     vdd   out   ibl   en  cp
xqdac   vdd   0     0 0 0 0 0 0 0 0 0 0 out ibl   en  qdac
vhold   hold  0     {vlock}
rhold   hold  out   10 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let ibias = v(ib_cp) - v(ibl)
let vbias = v(ibl)
echo "ib_cp_dc = $&ibias"
echo "ib_cp_v = $&vbias"
destroy all
noise v(ib_cp,ibl) vdd dec 10 10k 60meg
setplot noise1
wrdata noise_bias.txt onoise_spectrum
.endc
.end
