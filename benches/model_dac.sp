model_dac: DAC charge per LSB over its window
*------------------------------------------------------------------------------
* model_dac.sp   DAC current per LSB during the window
*------------------------------------------------------------------------------
* Code +100 is latched for the window at 5 ns and -100 for the one at 15 ns.
* The window lasts 8 periods at 2.44 GHz. Each code's charge is taken over
* 7 ns around its window, so the charge moved at the window edges counts.

.include model_setup.spice

*------------------------------------------------------------------------------
* supplies, bias, pump sharing ib_cp
*------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
ven     en    0     {vdd}
xbias   vdd   0     en    ib_vco ib_div ib_buf ib_cp vmid  bias
xdvco   ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv   ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp     vdd   0     0     vdd   0     vdd   out   ib_cp en  cp

*------------------------------------------------------------------------------
* code and window through kit buffers
*------------------------------------------------------------------------------
vq0     sq0   0     0
vq1     sq1   0     0
vq2     sq2   0     {vdd}
vq3     sq3   0     pwl(0 0 10n 0 10.05n {vdd})
vq4     sq4   0     pwl(0 0 10n 0 10.05n {vdd})
vq5     sq5   0     pwl(0 {vdd} 10n {vdd} 10.05n 0)
vq6     sq6   0     pwl(0 {vdd} 10n {vdd} 10.05n 0)
vq7     sq7   0     pwl(0 0 10n 0 10.05n {vdd})
vq8     sq8   0     pwl(0 0 10n 0 10.05n {vdd})
xbq0    sq0   0 0 vdd vdd q0  sky130_fd_sc_hd__buf_2
xbq1    sq1   0 0 vdd vdd q1  sky130_fd_sc_hd__buf_2
xbq2    sq2   0 0 vdd vdd q2  sky130_fd_sc_hd__buf_2
xbq3    sq3   0 0 vdd vdd q3  sky130_fd_sc_hd__buf_2
xbq4    sq4   0 0 vdd vdd q4  sky130_fd_sc_hd__buf_2
xbq5    sq5   0 0 vdd vdd q5  sky130_fd_sc_hd__buf_2
xbq6    sq6   0 0 vdd vdd q6  sky130_fd_sc_hd__buf_2
xbq7    sq7   0 0 vdd vdd q7  sky130_fd_sc_hd__buf_2
xbq8    sq8   0 0 vdd vdd q8  sky130_fd_sc_hd__buf_2
vwin    swin  0     pulse(0 {vdd} 5n 40p 40p {8/2.44e9 - 40p} 10n)
xbwin   swin  0 0 vdd vdd win sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* DAC into the pump node held at vmid
*------------------------------------------------------------------------------
xqdac   vdd   0     q0 q1 q2 q3 q4 q5 q6 q7 q8 win out ib_cp en  qdac
vhold   hold  0     {vg3}
rhold   hold  out   100
cout    out   0     0.2p

.csparam vsup = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 20n 0 5p
let iout = i(vhold)
wrdata dac.txt iout v(win)
.endc
.end
