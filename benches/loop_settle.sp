loop_settle: settling run, oscillator and dividers fitted, pump side on transistors
*------------------------------------------------------------------------------
* loop_settle.sp   Settling run of the loop at one corner
*------------------------------------------------------------------------------
* Run by pllsim/loop.py. settle_params.spice gives the oscillator fit
* (fit_a, fit_b, fit_c in Hz against vctrl), the varactor load, the preset,
* the reference phase and the co-simulation model of behav/settle_b.sv.

.include settle_params.spice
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

vhigh   lhigh   0       {vdd}
vlow    llow    0       0
vrel    lrel    0       pwl(0 0 {release} 0 {release + 100e-12} {vdd})
rbiasen lhigh   bias_en 1k
rcpen   lhigh   cp_en   1k
rpark   llow    park    1k

*------------------------------------------------------------------------------
* Pump side on transistors
*------------------------------------------------------------------------------
xbias   vdda 0 bias_en ib_vco ib_div ib_buf ib_cp vmid       bias
xdvco   ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv   ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfd    vdda 0 ref divout up upb dn dnb cp_en                pfd
xcp     vdda 0 up upb dn dnb cpout ib_cp cp_en               cp
xqdac   vdda 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 win cpout ib_cp cp_en  qdac
xlpf    vdda 0 cpout vctrl park vmid                         lpf

*------------------------------------------------------------------------------
* Oscillator fitted at the corner
*------------------------------------------------------------------------------
* The phase is integrated as cycles away from the channel frequency fc.
cvar    vctrl   0       {cvar}
.func gate(x) {0.5 * (1 + tanh((x - vdd / 2) / 0.02))}
bdev    fdev    0       v = gate(v(lrel)) * (fit_a * v(vctrl) * v(vctrl) + fit_b * v(vctrl) + fit_c - fc)
aphase  fdev    cyc     integrate
.model integrate int (gain=1 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1)

*------------------------------------------------------------------------------
* Divider in the phase domain
*------------------------------------------------------------------------------
* An edge comes when ratio * saw + cycles - error rises through zero, where the
* error (14 bits of 1/1024 cycle from the model) is the ratios loaded so far
* less their nominal sum.
berr    err     0       v = (gate(v(e0)) + 2 * gate(v(e1)) + 4 * gate(v(e2)) + 8 * gate(v(e3))
+ + 16 * gate(v(e4)) + 32 * gate(v(e5)) + 64 * gate(v(e6)) + 128 * gate(v(e7))
+ + 256 * gate(v(e8)) + 512 * gate(v(e9)) + 1024 * gate(v(e10)) + 2048 * gate(v(e11))
+ + 4096 * gate(v(e12))) / 1024 - 8 * gate(v(e13))
bsaw    raw_a   0       v = vdd / 2 + 0.1 * (ratio * (fref * (time - release)
+ - floor(fref * (time - release) + 0.5)) + v(cyc) - v(err))

.model to_logic adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=80p t_fall=80p)
* The bridge reads a sharpened copy of the saw through 5 ps of RC. Its fast edge
* makes the time step close in on every crossing, where the bare saw left each
* divider edge on the 100 ps step (about 26 ps rms of edge jitter).
bsharp  sharp   0       v = vdd / 2 * (1 + tanh((v(raw_a) - vdd / 2) / 0.002))
rsharp  sharp   edge    1k
csharp  edge    0       5f
alogic_in  [lrel edge] [d_start d_raw]                       to_logic
alogic     [d_start d_raw] [d_e13 d_e12 d_e11 d_e10 d_e9 d_e8 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0
+ d_lq8 d_lq7 d_lq6 d_lq5 d_lq4 d_lq3 d_lq2 d_lq1 d_lq0 d_win d_divout]  logic_cosim
alogic_out [d_e13 d_e12 d_e11 d_e10 d_e9 d_e8 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0
+ d_lq8 d_lq7 d_lq6 d_lq5 d_lq4 d_lq3 d_lq2 d_lq1 d_lq0 d_win d_divout]
+ [e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 lq8 lq7 lq6 lq5 lq4 lq3 lq2 lq1 lq0 win divout]
+ from_logic

* an unloaded bridge output stops the transient, so every one carries 2 fF
cwe0    e0      0       2f
cwe1    e1      0       2f
cwe2    e2      0       2f
cwe3    e3      0       2f
cwe4    e4      0       2f
cwe5    e5      0       2f
cwe6    e6      0       2f
cwe7    e7      0       2f
cwe8    e8      0       2f
cwe9    e9      0       2f
cwe10   e10     0       2f
cwe11   e11     0       2f
cwe12   e12     0       2f
cwe13   e13     0       2f
cwlq0   lq0     0       2f
cwlq1   lq1     0       2f
cwlq2   lq2     0       2f
cwlq3   lq3     0       2f
cwlq4   lq4     0       2f
cwlq5   lq5     0       2f
cwlq6   lq6     0       2f
cwlq7   lq7     0       2f
cwlq8   lq8     0       2f
cwwin   win     0       2f
cwdiv   divout  0       2f

* the logic's code buffers are left out here to save time, 200 ohm each instead
rcode0  lq0     q0      200
rcode1  lq1     q1      200
rcode2  lq2     q2      200
rcode3  lq3     q3      200
rcode4  lq4     q4      200
rcode5  lq5     q5      200
rcode6  lq6     q6      200
rcode7  lq7     q7      200
rcode8  lq8     q8      200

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
shold1  cpout   preset  hold 0 hold_switch
.model hold_switch sw (vt=0.5 vh=0.1 ron=10 roff=1e13)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cyc) v(vctrl) v(cpout) v(divout) v(ref) i(vdda) v(err)
tran $&settle_step $&settle_stop 0 $&settle_step
rusage traniter accept rejected
wrdata settle.txt v(cyc) v(vctrl) v(cpout) v(divout) v(ref) i(vdda) v(err)
quit
.endc

.end
