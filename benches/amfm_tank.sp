amfm_tank: one tank loaded as in the loop, through tail steps or band cases
*------------------------------------------------------------------------------
* amfm_tank.sp   Frequency steps of one oscillator tank
*------------------------------------------------------------------------------
* pllsim.amfm writes amfm_setup.spice with the kit, the cells with a
* zero-volt source at each group of tank devices, the tank's own lines, the
* step times and either the step run or up to three cases of band and vctrl.
* Supply pushing is read by the noise budget's own deck.

.include amfm_setup.spice

*------------------------------------------------------------------------------
* Supply, enables and bias
*------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
ren    vdd   en    1k
xbias  vdd   0     en    ib_bias ib_div ib_buf ib_cp vmid  bias
rcp    ib_cp 0     25k

* Tail reference from the bias block, stepped by +25 % then -25 % of its own
* current and back
vsib   ib_bias ib  0
btail  vdd   ib    i = v(share) * i(vsib)
vshare share 0     pwl(0 0 {t_up} 0 {t_up+1n} {tail_step}
+                      {t_down} {tail_step} {t_down+1n} {-tail_step}
+                      {t_back} {-tail_step} {t_back+1n} 0)

* control through 100 ohm
vctl   vctl0 0     {v_ctl}
rctl   vctl0 vctrl 100

*------------------------------------------------------------------------------
* Oscillator core, primary centre tap on vdd
*------------------------------------------------------------------------------
xcore  vdd   0     p1    p2    ib    en    vco_core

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

*------------------------------------------------------------------------------
* Divider chain and LO port as in pll_top
*------------------------------------------------------------------------------
* The prescaler's inputs pass through ammeters, so its own share of a shift
* is read like any tank group's.
vam_dv1 p1   p1_dv1 0
vam_dv2 p2   p2_dv2 0
xdiv23 vdd   0     p1_dv1 p2_dv2 mc pre_p pre_n ib_div en     div23
xbuf   vdd   0     pre_p pre_n pre_clk ib_buf en              cml2cmos
xcount vdd   0     pre_clk n0 n1 n2 n3 n4 mc divout win en    counter

* ratio 24, as the logic's buffers would hold it
rn0    0     n0    1k
rn1    0     n1    1k
rn2    0     n2    1k
rn3    vdd   n3    1k
rn4    vdd   n4    1k

clo1   p1    0     100f
clo2   p2    0     100f

* Start-up kick, 53 fC in a Gaussian of 0.1 ns, which puts no breakpoint in
* the run
bkick  0     p1    i = 0.3m*exp(-((time - 0.3n)/0.1n)**2)

.csparam tstop = {t_stop}
.csparam tend = {t_end}
.csparam hmax = {h_max}
.csparam cases = {cases}
.csparam case_band0 = {case_band0}
.csparam case_band1 = {case_band1}
.csparam case_band2 = {case_band2}
.csparam case_vctrl0 = {case_vctrl0}
.csparam case_vctrl1 = {case_vctrl1}
.csparam case_vctrl2 = {case_vctrl2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* The step is held to hmax, and the bench takes the trapezoidal rule's
* frequency error out of every reading. A print step of 0.5 ps makes the
* first time step small enough that no varactor's charge overflows cosh.
if cases > 0

*------------------------------------------------------------------------------
* Band cases, each from its own start
*------------------------------------------------------------------------------
  foreach k 0 1 2
    if $k < cases
      let code = case_band$k
      let bit = code - 2 * floor(code / 2)
      alterparam bit0 = $&bit
      let code = floor(code / 2)
      let bit = code - 2 * floor(code / 2)
      alterparam bit1 = $&bit
      let code = floor(code / 2)
      let bit = code - 2 * floor(code / 2)
      alterparam bit2 = $&bit
      let code = floor(code / 2)
      let bit = code - 2 * floor(code / 2)
      alterparam bit3 = $&bit
      let code = floor(code / 2)
      let bit = code - 2 * floor(code / 2)
      alterparam bit4 = $&bit
      let volts = case_vctrl$k
      alterparam v_ctl = $&volts
      reset
      tran 0.5p $&tend 0 $&hmax
      let vd = v(p1) - v(p2)
      set table = "amfm_case_$k"
      wrdata $table vd v(vmid)
      destroy all
    end
  end

else

*------------------------------------------------------------------------------
* Step run on the channel's band
*------------------------------------------------------------------------------
  tran 0.5p $&tstop 0 $&hmax
  let vd = v(p1) - v(p2)
  wrdata amfm_steps.txt vd v(vmid)
  wrdata amfm_split.txt v(p1) v(p2) v(s1) v(s2) v(xcore.g1) v(xcore.g2) v(xcore.tail)
+ v.xcore.vam_md1#branch v.xcore.vam_md2#branch v.xcore.vam_mg1#branch
+ v.xcore.vam_mg2#branch v.xcore.vam_ms1#branch v.xcore.vam_ms2#branch
+ v.xcore.vam_cc1#branch v.xcore.vam_cc2#branch v.xcore.vam_mt#branch
+ v.xtune.vam_va1#branch v.xtune.vam_va2#branch v.xtune.vam_bk1#branch
+ v.xtune.vam_bk2#branch v.xtune.vam_fx1#branch
+ vam_xp1#branch vam_xp2#branch vam_xs1#branch vam_xs2#branch
+ vam_dv1#branch vam_dv2#branch
  destroy all

end
.endc
.end
