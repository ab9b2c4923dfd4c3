amfm_tank: one tank through tail and vctrl steps, then its end bands
*------------------------------------------------------------------------------
* amfm_tank.sp   Frequency steps of one oscillator tank
*------------------------------------------------------------------------------
* pllsim.amfm writes amfm_setup.spice with the kit, the cells with a
* zero-volt source at each group of tank devices, the tank's own lines and
* the step times. The tail's 20 uA input is an ideal source. Supply
* pushing is read by the noise budget's own deck.

.include amfm_setup.spice

* supply
vdd    vdd   0     {vdd}

* tail input, +25 % then -25 % then nominal
iib    vdd   ib    pwl(0 20u {t_up} 20u {t_up+1n} {20u*(1+tail_step)}
+                      {t_down} {20u*(1+tail_step)} {t_down+1n} {20u*(1-tail_step)}
+                      {t_back} {20u*(1-tail_step)} {t_back+1n} 20u)

* control through 100 ohm, stepped at the end
vctl   vctl0 0     pwl(0 {v_ctl} {t_ctl} {v_ctl} {t_ctl+1n} {v_ctl+dv_ctl})
rctl   vctl0 vctrl 100

* oscillator core, primary centre tap on vdd
xcore  vdd   0     p1    p2    ib    vdd   vco_core

* band bits through 1 k, as from the logic's buffers
vb0    nb0   0     {vdd*bit0}
vb1    nb1   0     {vdd*bit1}
vb2    nb2   0     {vdd*bit2}
vb3    nb3   0     {vdd*bit3}
vb4    nb4   0     {vdd*bit4}
rb0    nb0   b0    1k
rb1    nb1   b1    1k
rb2    nb2   b2    1k
rb3    nb3   b3    1k
rb4    nb4   b4    1k

* LO input and divider input loads
clo1   p1    0     100f
clo2   p2    0     100f
cdv1   p1    0     30f
cdv2   p2    0     30f

* Start-up kick, 53 fC in a Gaussian of 0.1 ns, which puts no breakpoint in
* the run
bkick  0     p1    i = 0.3m*exp(-((time - 0.3n)/0.1n)**2)

.csparam tstop = {t_stop}
.csparam tend = {t_end}
.csparam hmax = {h_max}
.csparam vsup = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

*------------------------------------------------------------------------------
* Step run on the channel's band
*------------------------------------------------------------------------------
* The step is held to hmax. Trapezoidal integration reads the frequency low
* by about (w*h)^2/12, some 700 ppm at 6 ps, but nearly alike in every
* window, so the shifts move by 2 % at most against 4 ps (tt, ff_cold). A
* print step of 0.5 ps makes the first time step small enough that no
* varactor's charge overflows cosh.
tran 0.5p $&tstop 0 $&hmax
let vd = v(p1) - v(p2)
wrdata amfm_steps.txt vd
wrdata amfm_split.txt v(p1) v(p2) v(s1) v(s2) v(xcore.g1) v(xcore.g2) v(xcore.tail)
+ v.xcore.vam_md1#branch v.xcore.vam_md2#branch v.xcore.vam_mg1#branch
+ v.xcore.vam_mg2#branch v.xcore.vam_ms1#branch v.xcore.vam_ms2#branch
+ v.xcore.vam_cc1#branch v.xcore.vam_cc2#branch v.xcore.vam_mt#branch
+ v.xtune.vam_va1#branch v.xtune.vam_va2#branch v.xtune.vam_bk1#branch
+ v.xtune.vam_bk2#branch v.xtune.vam_fx1#branch
+ vam_xp1#branch vam_xp2#branch vam_xs1#branch vam_xs2#branch
destroy all

*------------------------------------------------------------------------------
* End bands, each from a reset
*------------------------------------------------------------------------------
reset
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
tran 0.5p $&tend 0 $&hmax
let vd = v(p1) - v(p2)
wrdata amfm_band00.txt vd
destroy all

reset
alter vb0 dc = vsup
alter vb1 dc = vsup
alter vb2 dc = vsup
alter vb3 dc = vsup
alter vb4 dc = vsup
tran 0.5p $&tend 0 $&hmax
let vd = v(p1) - v(p2)
wrdata amfm_band31.txt vd
destroy all
.endc
.end
