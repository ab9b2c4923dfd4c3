noise_edges: edge jitter of the PFD's input buffers
*------------------------------------------------------------------------------
* noise_edges.sp   PFD input buffer edge jitter
*------------------------------------------------------------------------------
* The buffer's output noise voltage at the switching instant over its slew
* there. One PFD sits with ref held where the buffer output crosses vdd/2,
* for the .noise run; a second one is driven through a kit buffer for the
* slew. The div path is the same pair, so both edges count.

.include noise_setup.spice

vdd     vdd   0     {vdd}
ven     en    0     {vdd}

*------------------------------------------------------------------------------
* held at the switching point
*------------------------------------------------------------------------------
vref    refs  0     0 ac 1
rref    refs  ref   1k noisy=0
vdiv    divs  0     0
rdiv    divs  div   1k noisy=0
xpfd    vdd   0     ref   div   up    upb   dn    dnb   en  pfd
cup     up    0     5f
cdn     dn    0     5f

*------------------------------------------------------------------------------
* driven through a kit buffer
*------------------------------------------------------------------------------
vedge   edges 0     pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xbuf    edges 0 0 vdd vdd tref sky130_fd_sc_hd__buf_2
xpfdt   vdd   0     tref  0     upt   upbt  dnt   dnbt  en  pfd
cupt    upt   0     5f
cdnt    dnt   0     5f

.csparam vsup = {vdd}
.csparam vhalf = {vdd/2}
.csparam vlow = {0.4*vdd}
.csparam vhigh = {0.6*vdd}
.csparam vscan0 = {0.3*vdd}
.csparam vscan1 = {0.65*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* slew between 40 % and 60 % of vdd
tran 2p 2n
meas tran tlow when v(xpfdt.cref)=$&vlow rise=1
meas tran thigh when v(xpfdt.cref)=$&vhigh rise=1
let slew = 0.2 * vsup / (thigh - tlow)
set slew = "$&slew"
destroy all

* switching point, then the noise there
dc vref $&vscan0 $&vscan1 0.01
meas dc vcoarse when v(xpfd.cref)=$&vhalf rise=1
let lower = vcoarse - 0.01
let upper = vcoarse + 0.01
dc vref $&lower $&upper 0.0005
meas dc vth when v(xpfd.cref)=$&vhalf rise=1
set threshold = "$&vth"
destroy all
alter vref dc = $threshold
noise v(xpfd.cref) vref dec 20 1meg 200g
setplot noise1
wrdata noise_edges.txt onoise_spectrum
setplot noise2
let sigma = onoise_total
let jitter = sqrt(2) * sigma / $slew
echo "edge_threshold_v = $threshold"
echo "edge_sigma_v = $&sigma"
echo "edge_slew_v_s = $slew"
echo "edge_jitter_s = $&jitter"
.endc
.end
