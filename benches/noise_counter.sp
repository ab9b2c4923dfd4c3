noise_counter: buffer and counter noise at their switching points
*------------------------------------------------------------------------------
* noise_counter.sp   Buffer and counter held at threshold
*------------------------------------------------------------------------------
* The buffer's inputs sit at the prescaler's common mode behind its 1 kohm
* loads, and 10 fF stands for the counter's clock input. The counter's clock is held where divout crosses vdd/2, with the
* flip-flops in the state the DC sweep leaves them.

.include noise_setup.spice

.param rib   = 57.5k

vdd     vdd   0     {vdd}

*------------------------------------------------------------------------------
* buffer held where its output crosses vdd/2
*------------------------------------------------------------------------------
vbp     bps   0     {vdd-0.25} ac 1
vbn     bns   0     {vdd-0.25}
rbp     bps   bin_p 1k noisy=0
rbn     bns   bin_n 1k noisy=0
rbib    vdd   bib   {rib} noisy=0
xbh     vdd   0     bin_p bin_n bout  bib  vdd  cml2cmos
cbl     bout  0     10f

*------------------------------------------------------------------------------
* counter held where divout crosses vdd/2, ratio 24
*------------------------------------------------------------------------------
vck     cks   0     0 ac 1
rck     cks   cclk  200 noisy=0
xch     vdd   0     cclk 0 0 0 vdd vdd cmc cdivout cwin vdd  counter
xpfdh   vdd   0     0     cdivout cup cupb cdn cdnb vdd  pfd
ccwin   cwin  0     20f
ccmc    cmc   0     15f

.csparam vsup = {vdd}
.csparam vhalf = {vdd/2}
.csparam vcm = {vdd-0.25}

* The counter's dynamic nodes float at DC, and the shunts let its sweep
* converge.
.options method=trap rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* Most sweep points end in gmin stepping, since Newton fails from the
* previous point and from the initial guess alike. Going there at once skips
* the failed iterations. The counter's crossing depends on that path (0.7935
* against 0.7965 V at ss_hot), while its noise there agrees within 1e-4.
option noopiter

* buffer threshold
let lower = vcm - 0.1
let upper = vcm + 0.1
dc vbp $&lower $&upper 0.005
meas dc vbcoarse when v(bout)=$&vhalf rise=1
let lower = vbcoarse - 0.005
let upper = vbcoarse + 0.005
destroy all
dc vbp $&lower $&upper 0.0005
meas dc vbuf when v(bout)=$&vhalf rise=1
set vbuf = "$&vbuf"
destroy all
alter vbp dc = $vbuf
noise v(bout) vbp dec 20 10k 200g
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all

* counter threshold
dc vck 0.5 1.2 0.02
meas dc vcoarse when v(cdivout)=$&vhalf rise=1
let lower = vcoarse - 0.02
let upper = vcoarse + 0.02
destroy all
dc vck $&lower $&upper 0.001
meas dc vcnt when v(cdivout)=$&vhalf rise=1
set vcnt = "$&vcnt"
destroy all
alter vck dc = $vcnt
noise v(cdivout) vck dec 20 10k 200g
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all

echo "buffer_threshold_v = $vbuf"
echo "counter_threshold_v = $vcnt"
.endc
.end
