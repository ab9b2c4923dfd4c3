noise_divider: prescaler edge noise and the divider chain's slews
*------------------------------------------------------------------------------
* noise_divider.sp   Prescaler edge noise and chain slews
*------------------------------------------------------------------------------
* Each stage that times divout's rising edge is held at its switching point
* for .noise (the buffer and counter in noise_counter.sp), and a driven copy
* of the chain gives the slew there. The bias feeds and the drive resistors
* are noiseless, because the bias block's noise is a term of its own.

.include noise_setup.spice

.param fin   = 2.44e9
.param swing = 0.5
.param rsrc  = 200
.param rib   = 57.5k

vdd     vdd   0     {vdd}
vlo     lo    0     {vdd} ac 1

*------------------------------------------------------------------------------
* prescaler held at the clock crossing
*------------------------------------------------------------------------------
* Its inputs are AC coupled, so at DC both clocks sit at the same level, the
* crossing of the oscillator's swing, and the latches split their tails.
rhp     lo    hlo_p {rsrc} noisy=0
rhn     lo    hlo_n {rsrc} noisy=0
rhib    vdd   hib   {rib} noisy=0
vhmc    hmcs  0     0
rhmc    hmcs  hmc   1k noisy=0
xdh     vdd   0     hlo_p hlo_n hmc hpre_p hpre_n hib vdd  div23
xbl     vdd   0     hpre_p hpre_n hclk hbib vdd  cml2cmos
rhbib   vdd   hbib  {rib} noisy=0
chclk   hclk  0     20f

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
set wr_singlescale
set wr_vecnames
set appendwrite

* prescaler at the clock crossing
noise v(hpre_p,hpre_n) vlo dec 20 10k 200g
setplot noise1
wrdata noise_divider.txt onoise_spectrum
destroy all
op
let offset = v(hpre_p) - v(hpre_n)
set offset = "$&offset"
destroy all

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

echo "prescaler_offset_v = $offset"
echo "prescaler_slew_v_s = $slew_pre"
echo "buffer_slew_v_s = $slew_buf"
echo "counter_slew_v_s = $slew_cnt"
.endc
.end
