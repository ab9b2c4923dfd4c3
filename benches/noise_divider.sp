noise_divider: prescaler and buffer edge noise
*------------------------------------------------------------------------------
* noise_divider.sp   Prescaler and buffer edge noise
*------------------------------------------------------------------------------
* The prescaler is held at its clock crossing for .noise. The buffer's three
* stages are copies of their own transistors (noise_stages.spice), each with
* its inputs at the voltages noise_slews.sp reads when its output crosses
* vdd/2 and its output held there through a sense source, as in
* noise_counter.sp. The whole buffer held at its DC threshold is read as
* well, for comparison with the stage reads. The bias feeds and the drive
* resistors are noiseless, because the bias block's noise is a term of its
* own.

.include noise_setup.spice
.include noise_stages.spice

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

*------------------------------------------------------------------------------
* input pair and mirror, amp rising
*------------------------------------------------------------------------------
vh_amp_inp amp_inp        0              {hold_amp_inp}
vh_amp_inn amp_inn        0              {hold_amp_inn}
xamp       vdd 0 amp_out amp_inp amp_inn amp_ib vdd  stage_amp
ramp_ib    vdd            amp_ib         {rib} noisy=0
vo_amp     amp_hold       0              {vdd/2} ac 1
vs_amp     amp_out        amp_hold       0
hs_amp     amp_sense      0              vs_amp 1

*------------------------------------------------------------------------------
* first inverter, mid falling
*------------------------------------------------------------------------------
vh_mid_amp mid_amp        0              {hold_mid_amp}
xmid       vdd 0 mid_out mid_amp 0 vdd  stage_mid
vo_mid     mid_hold       0              {vdd/2} ac 1
vs_mid     mid_out        mid_hold       0
hs_mid     mid_sense      0              vs_mid 1

*------------------------------------------------------------------------------
* second inverter, the counter's clock rising
*------------------------------------------------------------------------------
vh_clk_mid clk_mid        0              {hold_clk_mid}
xclk       vdd 0 clk_out clk_mid 0 vdd  stage_clk
vo_clk     clk_hold       0              {vdd/2} ac 1
vs_clk     clk_out        clk_hold       0
hs_clk     clk_sense      0              vs_clk 1
.csparam vhalf = {vdd/2}
.csparam vcm = {vdd-0.25}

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
wrdata noise_divider.txt onoise_spectrum
destroy all

* drive currents at the crossings
op
let amp_i = i(vs_amp)
let mid_i = i(vs_mid)
let clk_i = i(vs_clk)
echo "amp_i_a = $&amp_i"
echo "mid_i_a = $&mid_i"
echo "clk_i_a = $&clk_i"
destroy all

* output conductances, the sense current's sign reversed
ac lin 1 100meg 100meg
let amp_g = -real(i(vs_amp))
let mid_g = -real(i(vs_mid))
let clk_g = -real(i(vs_clk))
echo "amp_g_s = $&amp_g"
echo "mid_g_s = $&mid_g"
echo "clk_g_s = $&clk_g"
destroy all

* own output noise current of every stage
noise v(amp_sense) vo_amp dec 20 10k 2t
setplot noise1
wrdata noise_divider_stages.txt onoise_spectrum
destroy all
noise v(mid_sense) vo_mid dec 20 10k 2t
setplot noise1
wrdata noise_divider_stages.txt onoise_spectrum
destroy all
noise v(clk_sense) vo_clk dec 20 10k 2t
setplot noise1
wrdata noise_divider_stages.txt onoise_spectrum
destroy all
echo "prescaler_offset_v = $offset"
echo "buffer_threshold_v = $vbuf"
.endc
.end
