loop_whole: whole transistor deck of the PLL from a preset
*------------------------------------------------------------------------------
* loop_whole.sp   Closed loop with every block of pll_top on transistors
*------------------------------------------------------------------------------
* Run by pllsim/loop.py. whole_params.spice gives the band, the preset, the
* reference phase, the stop time and the co-simulation model of mash111.

.include whole_params.spice
.option method=trap

*------------------------------------------------------------------------------
* Supplies, reference and sequence
*------------------------------------------------------------------------------
vdda    vdda    0       {vdd}
vddd    vddd    0       {vdd}

* 100 MHz sine squared by a kit buffer, since a pulse source's breakpoints met
* the bridge events and stopped the transient in a varactor charge node. It
* rests at its minimum until ref_start, so the detector's first pair is the
* one the script aims at.
vref    refsine 0       sin({vdd / 2} {vdd / 2} {fref} {ref_start} 0 -90)
xrefbuf refsine 0 0 vddd vddd refsrc                         sky130_fd_sc_hd__buf_2
rref    refsrc  ref     100

* static or released once, so a source through 1 kohm serves
vhigh   lhigh   0       {vdd}
vlow    llow    0       0
vrel    lrel    0       pwl(0 0 {release} 0 {release + 100e-12} {vdd})
rbiasen lhigh   bias_en 1k
rvcoen  lhigh   vco_en  1k
rdiven  lrel    div_en  1k
rcpen   lhigh   cp_en   1k
rpark   llow    park    1k

* band code, lowest bit first
vb0     bs0     0       {vdd * (band - 2 * floor(band / 2))}
vb1     bs1     0       {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb2     bs2     0       {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb3     bs3     0       {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb4     bs4     0       {vdd * (floor(band / 16) - 2 * floor(band / 32))}
rb0     bs0     b0      1k
rb1     bs1     b1      1k
rb2     bs2     b2      1k
rb3     bs3     b3      1k
rb4     bs4     b4      1k

*------------------------------------------------------------------------------
* Modulator under co-simulation, codes through kit buffers
*------------------------------------------------------------------------------
* mash111_cosim takes {clk_div, rst_n, en} and gives {ndiv, qerr}, top bit first.
.model to_logic adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=80p t_fall=80p)
alogic_in  [divout lrel lrel] [d_clk d_rst d_en]             to_logic
alogic     [d_clk d_rst d_en] [d_n4 d_n3 d_n2 d_n1 d_n0
+ d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]               logic_cosim
alogic_out [d_n4 d_n3 d_n2 d_n1 d_n0 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [ln4 ln3 ln2 ln1 ln0 lq8 lq7 lq6 lq5 lq4 lq3 lq2 lq1 lq0]  from_logic

* an unloaded bridge output stops the transient, so every one carries 2 fF
cwn0    ln0     0       2f
cwn1    ln1     0       2f
cwn2    ln2     0       2f
cwn3    ln3     0       2f
cwn4    ln4     0       2f
cwq0    lq0     0       2f
cwq1    lq1     0       2f
cwq2    lq2     0       2f
cwq3    lq3     0       2f
cwq4    lq4     0       2f
cwq5    lq5     0       2f
cwq6    lq6     0       2f
cwq7    lq7     0       2f
cwq8    lq8     0       2f

xbufn0  ln0 0 0 vddd vddd n0                                 sky130_fd_sc_hd__buf_2
xbufn1  ln1 0 0 vddd vddd n1                                 sky130_fd_sc_hd__buf_2
xbufn2  ln2 0 0 vddd vddd n2                                 sky130_fd_sc_hd__buf_2
xbufn3  ln3 0 0 vddd vddd n3                                 sky130_fd_sc_hd__buf_2
xbufn4  ln4 0 0 vddd vddd n4                                 sky130_fd_sc_hd__buf_2
xbufq0  lq0 0 0 vddd vddd q0                                 sky130_fd_sc_hd__buf_2
xbufq1  lq1 0 0 vddd vddd q1                                 sky130_fd_sc_hd__buf_2
xbufq2  lq2 0 0 vddd vddd q2                                 sky130_fd_sc_hd__buf_2
xbufq3  lq3 0 0 vddd vddd q3                                 sky130_fd_sc_hd__buf_2
xbufq4  lq4 0 0 vddd vddd q4                                 sky130_fd_sc_hd__buf_2
xbufq5  lq5 0 0 vddd vddd q5                                 sky130_fd_sc_hd__buf_2
xbufq6  lq6 0 0 vddd vddd q6                                 sky130_fd_sc_hd__buf_2
xbufq7  lq7 0 0 vddd vddd q7                                 sky130_fd_sc_hd__buf_2
xbufq8  lq8 0 0 vddd vddd q8                                 sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* The PLL and its LO load
*------------------------------------------------------------------------------
* whole_params.spice places pll_top's blocks here as xpll.xbias and so on, on
* the nets vdda 0 ref bias_en vco_en div_en cp_en park b0..b4 n0..n4 q0..q8
* divout lo_p lo_n vctrl, with a probe on each block's supply pin, because
* ngspice probes only top-level instances.
clo_p   lo_p    0       100f
clo_n   lo_n    0       100f
ikick   0       lo_p    pwl(0 0 20p 2m 60p 0)

*------------------------------------------------------------------------------
* Preset
*------------------------------------------------------------------------------
* .ic on the filter crashed ngspice 45 in this deck, so bench switches hold
* vctrl and the pump node from the operating point until the loop closes.
* The pump is enabled from the start because it takes about 200 ns to reach
* its current, and the held nodes take its sink offset meanwhile.
vpreset preset  0       {vpreset}
vhold   hold    0       pwl(0 1 {loop_close} 1 {loop_close + 10e-12} 0)
shold0  vctrl   preset  hold 0 hold_switch
shold1  xpll.cpout preset hold 0 hold_switch
.model hold_switch sw (vt=0.5 vh=0.1 ron=10 roff=1e13)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* codes as latched in the DAC, sw8 being the offset-binary top bit
save v(lo_p) v(lo_n) v(vctrl) v(xpll.cpout) v(divout) v(ref) v(xpll.win) i(vdda) v(n0) v(n1) v(n2) v(n3) v(n4) v(xpll.xqdac.sw0) v(xpll.xqdac.sw1) v(xpll.xqdac.sw2) v(xpll.xqdac.sw3) v(xpll.xqdac.sw4) v(xpll.xqdac.sw5) v(xpll.xqdac.sw6) v(xpll.xqdac.sw7) v(xpll.xqdac.sw8) i(xpll.xbias:vdd) i(xpll.xcore:vdd) i(xpll.xxfmr:pct) i(xpll.xtune:vdd) i(xpll.xdiv23:vdd) i(xpll.xbuf:vdd) i(xpll.xcount:vdd) i(xpll.xpfd:vdd) i(xpll.xcp:vdd) i(xpll.xqdac:vdd) i(xpll.xlpf:vdd)
tran $&step_max $&whole_stop 0 $&step_max
rusage traniter accept rejected
let vd = v(lo_p) - v(lo_n)
wrdata whole.txt vd v(vctrl) v(xpll.cpout) v(divout) v(ref) v(xpll.win) i(vdda) v(n0) v(n1) v(n2) v(n3) v(n4) v(xpll.xqdac.sw0) v(xpll.xqdac.sw1) v(xpll.xqdac.sw2) v(xpll.xqdac.sw3) v(xpll.xqdac.sw4) v(xpll.xqdac.sw5) v(xpll.xqdac.sw6) v(xpll.xqdac.sw7) v(xpll.xqdac.sw8) i(xpll.xbias:vdd) i(xpll.xcore:vdd) i(xpll.xxfmr:pct) i(xpll.xtune:vdd) i(xpll.xdiv23:vdd) i(xpll.xbuf:vdd) i(xpll.xcount:vdd) i(xpll.xpfd:vdd) i(xpll.xcp:vdd) i(xpll.xqdac:vdd) i(xpll.xlpf:vdd)
quit
.endc

.end
