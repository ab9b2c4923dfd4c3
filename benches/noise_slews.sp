noise_slews: edge slews and crossing bias points of the driven divider chain
*------------------------------------------------------------------------------
* noise_slews.sp   Edge slews and crossings of the divider chain
*------------------------------------------------------------------------------
* The chain is driven by the oscillator's swing. Every stage that times
* divout's rising edge is read on the edge that makes divout's first rise: its
* slew between 40 and 60 % of vdd and the voltages on its inputs when its
* output crosses vdd/2. noise_divider.sp and noise_counter.sp hold a copy of
* each stage at those voltages for .noise. The prescaler's slew is taken
* over +-0.1 V of its differential output, where noise_divider.sp holds it.

.include noise_setup.spice

.param fin   = 2.44e9
.param swing = 0.5
.param rsrc  = 200
.param rib   = 57.5k

vdd     vdd   0     {vdd}

*------------------------------------------------------------------------------
* driven chain for the slews
*------------------------------------------------------------------------------
vlop    src_p 0     sin({vdd} {swing} {fin} 0 0 0)
vlon    src_n 0     sin({vdd} {swing} {fin} 0 0 180)
rlop    src_p lo_p  {rsrc}
rlon    src_n lo_n  {rsrc}
rtib    vdd   tib   {rib}
rtbib   vdd   tbib  {rib}
ven     sen   0     pwl(0 0 1n 0 1.05n {vdd})
xben    sen   0 0 vdd vdd ten sky130_fd_sc_hd__buf_2
xdt     vdd   0     lo_p  lo_n  tmc   pre_p pre_n tib  vdd  div23
xbt     vdd   0     pre_p pre_n tclk  tbib  vdd  cml2cmos
xct     vdd   0     tclk 0 0 0 vdd vdd tmc divout twin ten  counter
xpfdt   vdd   0     0     divout tup tupb tdn tdnb vdd  pfd
ctwin   twin  0     20f

.csparam vsup = {vdd}
.csparam vhalf = {vdd/2}
.csparam vlow = {0.4*vdd}
.csparam vhigh = {0.6*vdd}

.options method=trap

.control
set num_threads=1

* slews, the prescaler's differential over +-0.1 V
tran 2p 12n 0 2p
let dpre = v(pre_p) - v(pre_n)
meas tran pre0 when dpre=-0.1 rise=3
meas tran pre1 when dpre=0.1 rise=3
meas tran buf0 when v(tclk)=$&vlow rise=3
meas tran buf1 when v(tclk)=$&vhigh rise=3
let slew_pre = 0.2 / (pre1 - pre0)
let slew_buf = 0.2 * vsup / (buf1 - buf0)
set slew_pre = "$&slew_pre"
set slew_buf = "$&slew_buf"

* stage crossings, from divout back to the buffer's input pair
* divout
meas tran t_divout when v(divout)=$&vhalf rise=1
meas tran a_divout when v(divout)=$&vlow cross=LAST to=$&t_divout
meas tran b_divout when v(divout)=$&vhigh cross=1 from=$&t_divout
meas tran v_divout_window_b find v(xct.window_b) at=$&t_divout
let divout_slew_v_s = 0.2 * vsup / (b_divout - a_divout)

* window b
meas tran t_window_b when v(xct.window_b)=$&vhalf fall=LAST to=$&t_divout
meas tran a_window_b when v(xct.window_b)=$&vhigh cross=LAST to=$&t_window_b
meas tran b_window_b when v(xct.window_b)=$&vlow cross=1 from=$&t_window_b
meas tran v_window_b_window find v(xct.window) at=$&t_window_b
let window_b_slew_v_s = 0.2 * vsup / (b_window_b - a_window_b)

* window
meas tran t_window when v(xct.window)=$&vhalf rise=LAST to=$&t_divout
meas tran a_window when v(xct.window)=$&vlow cross=LAST to=$&t_window
meas tran b_window when v(xct.window)=$&vhigh cross=1 from=$&t_window
meas tran v_window_wd_y find v(xct.wd_y) at=$&t_window
meas tran v_window_gclk find v(xct.gclk) at=$&t_window
let window_slew_v_s = 0.2 * vsup / (b_window - a_window)

* wd y
meas tran t_wd_y when v(xct.wd_y)=$&vhalf fall=LAST to=$&t_divout
meas tran a_wd_y when v(xct.wd_y)=$&vhigh cross=LAST to=$&t_wd_y
meas tran b_wd_y when v(xct.wd_y)=$&vlow cross=1 from=$&t_wd_y
meas tran v_wd_y_gclk find v(xct.gclk) at=$&t_wd_y
meas tran v_wd_y_wd_x find v(xct.wd_x) at=$&t_wd_y
let wd_y_slew_v_s = 0.2 * vsup / (b_wd_y - a_wd_y)

* gclk
meas tran t_gclk when v(xct.gclk)=$&vhalf rise=LAST to=$&t_divout
meas tran a_gclk when v(xct.gclk)=$&vlow cross=LAST to=$&t_gclk
meas tran b_gclk when v(xct.gclk)=$&vhigh cross=1 from=$&t_gclk
meas tran v_gclk_gclk_b find v(xct.gclk_b) at=$&t_gclk
let gclk_slew_v_s = 0.2 * vsup / (b_gclk - a_gclk)

* gclk b
meas tran t_gclk_b when v(xct.gclk_b)=$&vhalf fall=LAST to=$&t_divout
meas tran a_gclk_b when v(xct.gclk_b)=$&vhigh cross=LAST to=$&t_gclk_b
meas tran b_gclk_b when v(xct.gclk_b)=$&vlow cross=1 from=$&t_gclk_b
meas tran v_gclk_b_clk find v(tclk) at=$&t_gclk_b
let gclk_b_slew_v_s = 0.2 * vsup / (b_gclk_b - a_gclk_b)

* clk
meas tran t_clk when v(tclk)=$&vhalf rise=LAST to=$&t_divout
meas tran a_clk when v(tclk)=$&vlow cross=LAST to=$&t_clk
meas tran b_clk when v(tclk)=$&vhigh cross=1 from=$&t_clk
meas tran v_clk_mid find v(xbt.mid) at=$&t_clk
let clk_slew_v_s = 0.2 * vsup / (b_clk - a_clk)

* mid
meas tran t_mid when v(xbt.mid)=$&vhalf fall=LAST to=$&t_divout
meas tran a_mid when v(xbt.mid)=$&vhigh cross=LAST to=$&t_mid
meas tran b_mid when v(xbt.mid)=$&vlow cross=1 from=$&t_mid
meas tran v_mid_amp find v(xbt.amp) at=$&t_mid
let mid_slew_v_s = 0.2 * vsup / (b_mid - a_mid)

* amp
meas tran t_amp when v(xbt.amp)=$&vhalf rise=LAST to=$&t_divout
meas tran a_amp when v(xbt.amp)=$&vlow cross=LAST to=$&t_amp
meas tran b_amp when v(xbt.amp)=$&vhigh cross=1 from=$&t_amp
meas tran v_amp_inp find v(pre_p) at=$&t_amp
meas tran v_amp_inn find v(pre_n) at=$&t_amp
let amp_slew_v_s = 0.2 * vsup / (b_amp - a_amp)

echo "prescaler_slew_v_s = $slew_pre"
echo "buffer_slew_v_s = $slew_buf"
echo "amp_slew_v_s = $&amp_slew_v_s"
echo "hold_amp_inp = $&v_amp_inp"
echo "hold_amp_inn = $&v_amp_inn"
echo "mid_slew_v_s = $&mid_slew_v_s"
echo "hold_mid_amp = $&v_mid_amp"
echo "clk_slew_v_s = $&clk_slew_v_s"
echo "hold_clk_mid = $&v_clk_mid"
echo "gclk_b_slew_v_s = $&gclk_b_slew_v_s"
echo "hold_gclk_b_clk = $&v_gclk_b_clk"
echo "gclk_slew_v_s = $&gclk_slew_v_s"
echo "hold_gclk_gclk_b = $&v_gclk_gclk_b"
echo "wd_y_slew_v_s = $&wd_y_slew_v_s"
echo "hold_wd_y_gclk = $&v_wd_y_gclk"
echo "hold_wd_y_wd_x = $&v_wd_y_wd_x"
echo "window_slew_v_s = $&window_slew_v_s"
echo "hold_window_wd_y = $&v_window_wd_y"
echo "hold_window_gclk = $&v_window_gclk"
echo "window_b_slew_v_s = $&window_b_slew_v_s"
echo "hold_window_b_window = $&v_window_b_window"
echo "divout_slew_v_s = $&divout_slew_v_s"
echo "hold_divout_window_b = $&v_divout_window_b"
destroy all
.endc
.end
