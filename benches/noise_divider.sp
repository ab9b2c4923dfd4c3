noise_divider: prescaler edge noise at the clock crossing
*------------------------------------------------------------------------------
* noise_divider.sp   Prescaler edge noise at the clock crossing
*------------------------------------------------------------------------------
* The prescaler is held at its clock crossing for .noise, and noise_slews.sp
* gives its slew there. The buffer and counter stages after it are read in
* noise_counter.sp. The bias feeds and the drive resistors are noiseless,
* because the bias block's noise is a term of its own.

.include noise_setup.spice

.param rsrc  = 200
.param rib   = 57.5k

vdd     vdd   0     {vdd}
vlo     lo    0     {vdd} ac 1

*------------------------------------------------------------------------------
* prescaler held at the clock crossing
*------------------------------------------------------------------------------
* Its inputs are AC coupled, so at DC both clocks sit at the same level, the
* crossing of the oscillator's swing, and the latches split their tails.
rhp     lo    hlo_p {rsrc} noisy=0
rhn     lo    hlo_n {rsrc} noisy=0
rhib    vdd   hib   {rib} noisy=0
vhmc    hmcs  0     0
rhmc    hmcs  hmc   1k noisy=0
xdh     vdd   0     hlo_p hlo_n hmc hpre_p hpre_n hib vdd  div23
xbl     vdd   0     hpre_p hpre_n hclk hbib vdd  cml2cmos
rhbib   vdd   hbib  {rib} noisy=0
chclk   hclk  0     20f

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* prescaler at the clock crossing
noise v(hpre_p,hpre_n) vlo dec 20 10k 200g
setplot noise1
wrdata noise_divider.txt onoise_spectrum
destroy all
op
let offset = v(hpre_p) - v(hpre_n)
set offset = "$&offset"
destroy all

echo "prescaler_offset_v = $offset"
.endc
.end
