model_pfd: detector reset pulse loaded by the pump
*------------------------------------------------------------------------------
* model_pfd.sp   Reset pulse of the detector
*------------------------------------------------------------------------------
* The divider edge trails the reference by 0.3 ns, so up rises first and dn
* lasts for the reset pulse alone.

.include model_setup.spice

vdd     vdd   0     {vdd}
ven     en    0     {vdd}
vib     vdd   ibs   40u
xdib    ibs   ibs   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcp    ibs   ibs   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* reference and divider edges through kit buffers
*------------------------------------------------------------------------------
vref    sref  0     pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vdiv    sdiv  0     pulse(0 {vdd} 5.3n 100p 100p 3.2n 10n)
xbref   sref  0 0 vdd vdd ref  sky130_fd_sc_hd__buf_2
xbdiv   sdiv  0 0 vdd vdd div  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* detector into the pump, pump node held at vmid
*------------------------------------------------------------------------------
xpfd    vdd   0     ref   div   up    upb   dn    dnb   en  pfd
xcp     vdd   0     up    upb   dn    dnb   out   ibs   en  cp
vhold   hold  0     {vg3}
rhold   hold  out   10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 45n 0 5p
wrdata pfd.txt v(up) v(dn)
.endc
.end
