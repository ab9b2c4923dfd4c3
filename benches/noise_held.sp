noise_held: buffer held at its DC threshold
*------------------------------------------------------------------------------
* noise_held.sp   Buffer held at its DC threshold
*------------------------------------------------------------------------------
* The former read of the buffer's edge noise, kept for comparison with the
* stage reads of noise_divider.sp. Held at its DC threshold, the buffer's
* later stages multiply the input pair's low-frequency noise, which an edge
* never builds, so this read overstates the buffer's term.

.include noise_setup.spice

.param rib   = 57.5k

vdd     vdd   0     {vdd}

*------------------------------------------------------------------------------
* buffer held where its output crosses vdd/2
*------------------------------------------------------------------------------
* Its inputs sit at the prescaler's common mode behind its 1 kohm loads, and
* 10 fF stands for the counter's clock input.
vbp     bps   0     {vdd-0.25} ac 1
vbn     bns   0     {vdd-0.25}
rbp     bps   bin_p 1k noisy=0
rbn     bns   bin_n 1k noisy=0
rbib    vdd   bib   {rib} noisy=0
xbh     vdd   0     bin_p bin_n bout  bib  vdd  cml2cmos
cbl     bout  0     10f

.csparam vhalf = {vdd/2}
.csparam vcm = {vdd-0.25}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* buffer at its DC threshold, coarse then fine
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
wrdata noise_held.txt onoise_spectrum
destroy all

echo "buffer_threshold_v = $vbuf"
.endc
.end
