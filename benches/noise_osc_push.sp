noise_osc_push: oscillator frequency at stepped tail current and supply
*------------------------------------------------------------------------------
* noise_osc_push.sp   Tail and supply sensitivity of the oscillator
*------------------------------------------------------------------------------
* noise.oscillator writes noise_osc_setup.spice with the kit, the cells, the
* band, vctrl, the offsets and the stop time. Each of the four oscillators
* starts from its own operating point at its own tail input or supply, so
* the slow gate bias node (near 55 ns) needs no settling after a step. The
* tail inputs are ideal sources, as in the amfm bench, so a supply offset
* reaches the core and the tank but not the bias.

.include noise_osc_setup.spice

*------------------------------------------------------------------------------
* oscillators with their bench loads
*------------------------------------------------------------------------------
.subckt osc_xfmr vdd p n ctl nb0 nb1 nb2 nb3 nb4 params: itail=20u
iib    vdd   ib    {itail}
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
* supplies, control and band bits
*------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vddhi  vddhi 0     {vdd + dv_sup}
vddlo  vddlo 0     {vdd - dv_sup}
vctl   ctl   0     {v_ctl}
vb0    nb0   0     {vdd*bit0}
vb1    nb1   0     {vdd*bit1}
vb2    nb2   0     {vdd*bit2}
vb3    nb3   0     {vdd*bit3}
vb4    nb4   0     {vdd*bit4}

*------------------------------------------------------------------------------
* tail up and down, supply up and down
*------------------------------------------------------------------------------
xxtu   vdd   xtu_p xtu_n ctl nb0 nb1 nb2 nb3 nb4 osc_xfmr  itail={20u*(1+tail_step)}
xxtd   vdd   xtd_p xtd_n ctl nb0 nb1 nb2 nb3 nb4 osc_xfmr  itail={20u*(1-tail_step)}
xxsu   vddhi xsu_p xsu_n ctl nb0 nb1 nb2 nb3 nb4 osc_xfmr
xxsd   vddlo xsd_p xsd_n ctl nb0 nb1 nb2 nb3 nb4 osc_xfmr

.csparam tstop = {t_stop}
.csparam tread = {t_read}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* Frequency differences of about 100 ppm are read, so every oscillator shares
* one step ceiling and the integration error drops out of them. An 8 ps
* ceiling read the tail sensitivity 2 % below a 5 ps one at tt, in 60 %
* of the time.
tran 0.5p $&tstop $&tread 8p
let xtu = v(xtu_p) - v(xtu_n)
let xtd = v(xtd_p) - v(xtd_n)
let xsu = v(xsu_p) - v(xsu_n)
let xsd = v(xsd_p) - v(xsd_n)
wrdata noise_osc_push.txt xtu xtd xsu xsd
.endc
.end
