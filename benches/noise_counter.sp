noise_counter: buffer and counter stages held at their crossing bias points
*------------------------------------------------------------------------------
* noise_counter.sp   Buffer and counter stages held at their crossings
*------------------------------------------------------------------------------
* Every buffer and counter stage that times divout's rising edge is a copy of
* its own transistors (noise_stages.spice, cut from the netlist by
* noise.budget). Its inputs are held at the voltages noise_slews.sp reads when
* its output crosses vdd/2, and the output is held at vdd/2 through a sense
* source. .noise then gives the stage's own output noise current, with the
* stages before it silent behind ideal sources, the operating point its drive
* current at the crossing, and the AC run its output conductance. No dynamic
* node floats, so no operating point steps gmin.

.include noise_setup.spice
.include noise_stages.spice

.param rib   = 57.5k

vdd     vdd   0     {vdd}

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
*------------------------------------------------------------------------------
* clock gate, gclk_b falling
*------------------------------------------------------------------------------
vh_gclk_b_clk gclk_b_clk     0              {hold_gclk_b_clk}
xgclk_b    vdd 0 gclk_b_out gclk_b_clk 0 vdd  stage_gclk_b
vo_gclk_b  gclk_b_hold    0              {vdd/2} ac 1
vs_gclk_b  gclk_b_out     gclk_b_hold    0
hs_gclk_b  gclk_b_sense   0              vs_gclk_b 1

*------------------------------------------------------------------------------
* clock driver, gclk rising
*------------------------------------------------------------------------------
vh_gclk_gclk_b gclk_gclk_b    0              {hold_gclk_gclk_b}
xgclk      vdd 0 gclk_out gclk_gclk_b 0 vdd  stage_gclk
vo_gclk    gclk_hold      0              {vdd/2} ac 1
vs_gclk    gclk_out       gclk_hold      0
hs_gclk    gclk_sense     0              vs_gclk 1

*------------------------------------------------------------------------------
* window flip-flop input stage, wd_y falling
*------------------------------------------------------------------------------
vh_wd_y_gclk wd_y_gclk      0              {hold_wd_y_gclk}
vh_wd_y_wd_x wd_y_wd_x      0              {hold_wd_y_wd_x}
xwd_y      vdd 0 wd_y_out wd_y_gclk wd_y_wd_x 0 vdd  stage_wd_y
vo_wd_y    wd_y_hold      0              {vdd/2} ac 1
vs_wd_y    wd_y_out       wd_y_hold      0
hs_wd_y    wd_y_sense     0              vs_wd_y 1

*------------------------------------------------------------------------------
* window flip-flop output stage, window rising
*------------------------------------------------------------------------------
vh_window_wd_y window_wd_y    0              {hold_window_wd_y}
vh_window_gclk window_gclk    0              {hold_window_gclk}
xwindow    vdd 0 window_out window_wd_y window_gclk 0 vdd  stage_window
vo_window  window_hold    0              {vdd/2} ac 1
vs_window  window_out     window_hold    0
hs_window  window_sense   0              vs_window 1

*------------------------------------------------------------------------------
* window inverter, window_b falling
*------------------------------------------------------------------------------
vh_window_b_window window_b_window 0              {hold_window_b_window}
xwindow_b  vdd 0 window_b_out window_b_window 0 vdd  stage_window_b
vo_window_b window_b_hold  0              {vdd/2} ac 1
vs_window_b window_b_out   window_b_hold  0
hs_window_b window_b_sense 0              vs_window_b 1

*------------------------------------------------------------------------------
* output driver, divout rising
*------------------------------------------------------------------------------
vh_divout_window_b divout_window_b 0              {hold_divout_window_b}
xdivout    vdd 0 divout_out divout_window_b 0 vdd  stage_divout
vo_divout  divout_hold    0              {vdd/2} ac 1
vs_divout  divout_out     divout_hold    0
hs_divout  divout_sense   0              vs_divout 1

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* drive currents at the crossings
op
let amp_i = i(vs_amp)
let mid_i = i(vs_mid)
let clk_i = i(vs_clk)
let gclk_b_i = i(vs_gclk_b)
let gclk_i = i(vs_gclk)
let wd_y_i = i(vs_wd_y)
let window_i = i(vs_window)
let window_b_i = i(vs_window_b)
let divout_i = i(vs_divout)
echo "amp_i_a = $&amp_i"
echo "mid_i_a = $&mid_i"
echo "clk_i_a = $&clk_i"
echo "gclk_b_i_a = $&gclk_b_i"
echo "gclk_i_a = $&gclk_i"
echo "wd_y_i_a = $&wd_y_i"
echo "window_i_a = $&window_i"
echo "window_b_i_a = $&window_b_i"
echo "divout_i_a = $&divout_i"
destroy all

* output conductances, the sense current's sign reversed
ac lin 1 100meg 100meg
let amp_g = -real(i(vs_amp))
let mid_g = -real(i(vs_mid))
let clk_g = -real(i(vs_clk))
let gclk_b_g = -real(i(vs_gclk_b))
let gclk_g = -real(i(vs_gclk))
let wd_y_g = -real(i(vs_wd_y))
let window_g = -real(i(vs_window))
let window_b_g = -real(i(vs_window_b))
let divout_g = -real(i(vs_divout))
echo "amp_g_s = $&amp_g"
echo "mid_g_s = $&mid_g"
echo "clk_g_s = $&clk_g"
echo "gclk_b_g_s = $&gclk_b_g"
echo "gclk_g_s = $&gclk_g"
echo "wd_y_g_s = $&wd_y_g"
echo "window_g_s = $&window_g"
echo "window_b_g_s = $&window_b_g"
echo "divout_g_s = $&divout_g"
destroy all

* own output noise current of every stage
noise v(amp_sense) vo_amp dec 20 10k 2t
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all
noise v(mid_sense) vo_mid dec 20 10k 2t
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all
noise v(clk_sense) vo_clk dec 20 10k 2t
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all
noise v(gclk_b_sense) vo_gclk_b dec 20 10k 2t
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all
noise v(gclk_sense) vo_gclk dec 20 10k 2t
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all
noise v(wd_y_sense) vo_wd_y dec 20 10k 2t
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all
noise v(window_sense) vo_window dec 20 10k 2t
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all
noise v(window_b_sense) vo_window_b dec 20 10k 2t
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all
noise v(divout_sense) vo_divout dec 20 10k 2t
setplot noise1
wrdata noise_counter.txt onoise_spectrum
destroy all

.endc
.end
