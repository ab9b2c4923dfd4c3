noise_slews: edge slews of the driven divider chain
*------------------------------------------------------------------------------
* noise_slews.sp   Edge slews of the divider chain
*------------------------------------------------------------------------------
* The chain is driven by the oscillator's swing and gives the slew of each
* stage that times divout's rising edge, where noise_divider.sp and
* noise_counter.sp hold that stage for .noise. The held copies sit in their
* own decks, so this transient carries only the driven chain.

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
meas tran cnt0 when v(divout)=$&vlow rise=1
meas tran cnt1 when v(divout)=$&vhigh rise=1
let slew_pre = 0.2 / (pre1 - pre0)
let slew_buf = 0.2 * vsup / (buf1 - buf0)
let slew_cnt = 0.2 * vsup / (cnt1 - cnt0)
set slew_pre = "$&slew_pre"
set slew_buf = "$&slew_buf"
set slew_cnt = "$&slew_cnt"
destroy all

echo "prescaler_slew_v_s = $slew_pre"
echo "buffer_slew_v_s = $slew_buf"
echo "counter_slew_v_s = $slew_cnt"
.endc
.end
