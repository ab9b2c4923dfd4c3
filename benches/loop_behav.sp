loop_behav: closed loop on behavioural stand-ins, for debugging
*------------------------------------------------------------------------------
* loop_behav.sp   Closed loop with every block a stand-in
*------------------------------------------------------------------------------
* Run by pllsim/loop.py --behav. behav_params.spice includes the analog
* stand-ins under the blocks' own names and the co-simulation model of
* behav/digital_b.sv, which runs the modulator, prescaler, counter and detector.

.include behav_params.spice
* the stand-ins' bridges stop trap integration with a timestep too small
.option method=gear

*------------------------------------------------------------------------------
* Supplies, reference and sequence
*------------------------------------------------------------------------------
vdda    vdda    0       {vdd}
vddd    vddd    0       {vdd}

vref    refsine 0       sin({vdd / 2} {vdd / 2} {fref} {ref_start} 0 -90)
xrefbuf refsine 0 0 vddd vddd refsrc                         sky130_fd_sc_hd__buf_2
rref    refsrc  ref     100

vhigh   lhigh   0       {vdd}
vlow    llow    0       0
vrel    lrel    0       pwl(0 0 {release} 0 {release + 100e-12} {vdd})
rbiasen lhigh   bias_en 1k
rvcoen  lhigh   vco_en  1k
rdiven  lrel    div_en  1k
rcpen   lhigh   cp_en   1k
rpark   llow    park    1k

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
* Analog stand-ins
*------------------------------------------------------------------------------
xbias   vdda 0 bias_en ib_vco ib_div ib_buf ib_cp vmid       bias
xcore   vdda 0 lo_p lo_n ib_vco vco_en                       vco_core
xxfmr   lo_p lo_n vdda s1 s2 sct                             xfmr
xtune   s1 s2 sct vctrl b0 b1 b2 b3 b4 vdda 0                vco_tune
rdiv    ib_div  0       10k
xbuf    vdda 0 pre_p pre_n pre_clk ib_buf vco_en             cml2cmos
xcp     vdda 0 up upb dn dnb cpout ib_cp cp_en               cp
xqdac   vdda 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 win cpout ib_cp cp_en  qdac
xlpf    vdda 0 cpout vctrl park vmid                         lpf
clo_p   lo_p    0       100f
clo_n   lo_n    0       100f

*------------------------------------------------------------------------------
* Modulator and digital stand-ins under co-simulation
*------------------------------------------------------------------------------
* din: 0 clk_div, 1 rst_n, 2 mash en, 3 vco, 4 mc, 5 div23 en, 6 counter clk,
* 7..11 ratio, 12 counter en, 13 ref, 14 div, 15 pfd en (top bit first below)
bvco    vco_diff 0      v = vdd / 2 + 5 * (v(lo_p) - v(lo_n))
bpre_n  pre_n   0       v = vdd - v(pre_p)
.model to_logic adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=80p t_fall=80p)
alogic_in  [cp_en divout ref div_en n4 n3 n2 n1 n0 pre_clk vco_en mc vco_diff lrel lrel divout]
+ [d_in15 d_in14 d_in13 d_in12 d_in11 d_in10 d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3
+ d_in2 d_in1 d_in0]                                         to_logic
alogic     [d_in15 d_in14 d_in13 d_in12 d_in11 d_in10 d_in9 d_in8 d_in7 d_in6 d_in5 d_in4
+ d_in3 d_in2 d_in1 d_in0]
+ [d_out21 d_out20 d_out19 d_out18 d_out17 d_out16 d_out15 d_out14 d_out13 d_out12 d_out11
+ d_out10 d_out9 d_out8 d_out7 d_out6 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0]  logic_cosim
* dout: 0..4 ndiv, 5..13 qerr, 14 prescaler, 15 mc, 16 divout, 17 win, 18..21 up upb dn dnb
alogic_out [d_out21 d_out20 d_out19 d_out18 d_out17 d_out16 d_out15 d_out14 d_out13 d_out12
+ d_out11 d_out10 d_out9 d_out8 d_out7 d_out6 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0]
+ [dnb dn upb up win divout mc pre_p q8 q7 q6 q5 q4 q3 q2 q1 q0 n4 n3 n2 n1 n0]  from_logic

* an unloaded bridge output stops the transient, so every one carries 2 fF
cwdnb   dnb     0       2f
cwdn    dn      0       2f
cwupb   upb     0       2f
cwup    up      0       2f
cwwin   win     0       2f
cwdiv   divout  0       2f
cwmc    mc      0       2f
cwpre   pre_p   0       2f
cwq0    q0      0       2f
cwq1    q1      0       2f
cwq2    q2      0       2f
cwq3    q3      0       2f
cwq4    q4      0       2f
cwq5    q5      0       2f
cwq6    q6      0       2f
cwq7    q7      0       2f
cwq8    q8      0       2f
cwn0    n0      0       2f
cwn1    n1      0       2f
cwn2    n2      0       2f
cwn3    n3      0       2f
cwn4    n4      0       2f

*------------------------------------------------------------------------------
* Preset
*------------------------------------------------------------------------------
vpreset preset  0       {vpreset}
vhold   hold    0       pwl(0 1 {loop_close} 1 {loop_close + 10e-12} 0)
shold0  vctrl   preset  hold 0 hold_switch
shold1  cpout   preset  hold 0 hold_switch
.model hold_switch sw (vt=0.5 vh=0.1 ron=10 roff=1e13)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo_p) v(lo_n) v(vctrl) v(cpout) v(divout) v(ref) i(vdda) v(n0) v(n1) v(n2) v(n3) v(n4)
tran $&step_max $&whole_stop 0 $&step_max
let vd = v(lo_p) - v(lo_n)
wrdata whole.txt vd v(vctrl) v(cpout) v(divout) v(ref) i(vdda) v(n0) v(n1) v(n2) v(n3) v(n4)
quit
.endc

.end
