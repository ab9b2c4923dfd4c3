model_startup: large-signal frequency at vmid on bands 0, 15 and 31
*------------------------------------------------------------------------------
* model_startup.sp   Oscillator start-up at vmid
*------------------------------------------------------------------------------
* The oscillator is enabled from the operating point and kicked with 50 fC
* spread over 200 ps, which favours the wanted mode over the transformer's
* upper one. The kick comes at 0 ns, because the differential mode stays at
* rest after an enable edge. Each run also gives the delay from the
* oscillator edge to the prescaler buffer's output.

.include model_setup.spice

vdd     vdd   0     {vdd}
vben    ben   0     {vdd}
xbias   vdd   0     ben   ib_vco ib_div ib_buf ib_cp vmid  bias
rcp     ib_cp 0     25k
ven     en    0     {vdd}

xcore   vdd   0     lo_p  lo_n  ib_vco en    vco_core
xxfmr   lo_p  lo_n  vdd   s1    s2    sct   xfmr
xtune   s1    s2    sct   vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune

xdiv    vdd   0     lo_p  lo_n  0     pre_p pre_n ib_div en  div23
xbuf    vdd   0     pre_p pre_n pre_clk ib_buf en  cml2cmos
cclk    pre_clk 0   20f
clo_p   lo_p  0     100f
clo_n   lo_n  0     100f
ikick   0     lo_p  pwl(0 0 100p 0.5m 200p 0)

vctl    vctrl 0     {vg3}
vb0     nb0   0     0
vb1     nb1   0     0
vb2     nb2   0     0
vb3     nb3   0     0
vb4     nb4   0     0
rb0     nb0   b0    1k
rb1     nb1   b1    1k
rb2     nb2   b2    1k
rb3     nb3   b3    1k
rb4     nb4   b4    1k

.csparam vsup = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option method=trap

* band 0
tran 8p 50n 0 8p
let vd = v(lo_p) - v(lo_n)
wrdata startup.txt vd v(pre_clk)
destroy all

* band 15
alter vb0 dc = vsup
alter vb1 dc = vsup
alter vb2 dc = vsup
alter vb3 dc = vsup
tran 8p 50n 0 8p
let vd = v(lo_p) - v(lo_n)
wrdata startup.txt vd v(pre_clk)
destroy all

* band 31
alter vb4 dc = vsup
tran 8p 50n 0 8p
let vd = v(lo_p) - v(lo_n)
wrdata startup.txt vd v(pre_clk)
destroy all
.endc
.end
