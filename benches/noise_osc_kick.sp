noise_osc_kick: charge kicks on one oscillator against an unkicked twin
*------------------------------------------------------------------------------
* noise_osc_kick.sp   Impulse sensitivity of the oscillator
*------------------------------------------------------------------------------
* noise.oscillator writes noise_osc_setup.spice with the kit, the cells, the
* band, vctrl, the stop time and the kick source bkick across a_p and a_n.
* Oscillator b is the same circuit without kicks. Each oscillator takes the
* shared sources through its own series resistors, so the twins do not
* couple. The tail inputs are ideal 20 uA sources, as in the amfm bench.

.include noise_osc_setup.spice

*------------------------------------------------------------------------------
* oscillator with its bench loads
*------------------------------------------------------------------------------
.subckt osc_xfmr vdd p n ctl nb0 nb1 nb2 nb3 nb4
iib    vdd   ib    20u
xcore  vdd   0     p     n     ib    vdd   vco_core
xxfmr  p     n     vdd   s1    s2    sct   xfmr
xtune  s1    s2    sct   vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune
rctl   ctl   vctrl 100
rb0    nb0   b0    1k
rb1    nb1   b1    1k
rb2    nb2   b2    1k
rb3    nb3   b3    1k
rb4    nb4   b4    1k
clop   p     0     100f
clon   n     0     100f
cdvp   p     0     30f
cdvn   n     0     30f
bstart 0     p     i = 0.3m*exp(-((time - 0.3n)/0.1n)**2)
.ends osc_xfmr

*------------------------------------------------------------------------------
* sources, kicked oscillator and reference
*------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vctl   ctl   0     {v_ctl}
vb0    nb0   0     {vdd*bit0}
vb1    nb1   0     {vdd*bit1}
vb2    nb2   0     {vdd*bit2}
vb3    nb3   0     {vdd*bit3}
vb4    nb4   0     {vdd*bit4}

xa     vdd   a_p   a_n   ctl   nb0 nb1 nb2 nb3 nb4  osc_xfmr
xb     vdd   b_p   b_n   ctl   nb0 nb1 nb2 nb3 nb4  osc_xfmr

.csparam tstop = {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* A 2 ps ceiling gives 200 steps a cycle at 2.5 GHz. The 0.5 ps print step
* keeps the first time step small, as in the start-up benches.
tran 0.5p $&tstop 0 2p
let va = v(a_p) - v(a_n)
let vb = v(b_p) - v(b_n)
wrdata noise_osc_kick.txt va vb v(b_p) v(b_n) v(xb.xcore.g1) v(xb.xcore.g2) v(xb.xcore.tail) v(xb.xcore.tg)
.endc
.end
