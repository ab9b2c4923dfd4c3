model_divider: counter delay from its clock edge to divout at the detector
*------------------------------------------------------------------------------
* model_divider.sp   Counter delay at ratio 24
*------------------------------------------------------------------------------

.include model_setup.spice

vdd     vdd   0     {vdd}
vss     vss   0     0

*------------------------------------------------------------------------------
* prescaler clock at 2.44 GHz / 2, enable through a kit buffer
*------------------------------------------------------------------------------
vclk    sclk  0     pulse(0 {vdd} 1n 50p 50p 359.84p 819.672p)
rclk    sclk  clk   200
ven     sen   0     pwl(0 0 3n 0 3.05n {vdd})
xben    sen   0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* ratio 24, P = 12 and S = 0
vn0     n0    0     0
vn1     n1    0     0
vn2     n2    0     0
vn3     n3    0     {vdd}
vn4     n4    0     {vdd}

*------------------------------------------------------------------------------
* counter loaded by the detector, the DAC window and the prescaler's mc
*------------------------------------------------------------------------------
xcount  vdd   0     clk n0 n1 n2 n3 n4 mc divout win en  counter
xpfd    vdd   0     0     divout up    upb   dn    dnb   vdd  pfd
cup     up    0     10f
cupb    upb   0     10f
cdn     dn    0     10f
cdnb    dnb   0     10f
cwin    win   0     20f
cmc     mc    0     15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 26n 0 5p
wrdata divider.txt v(clk) v(divout) v(win)
.endc
.end
