model_pump: pump currents, sink offset and held-filter leakage over the tuning grid
*------------------------------------------------------------------------------
* model_pump.sp   Pump currents and leakage over the grid
*------------------------------------------------------------------------------
* Every state is swept over the grid with the pump node held through 10 ohm.
* The sweep stops a quarter step past the last point, so rounding never
* drops that point.
* The filter and the DAC hang on the node as in the loop, so the off state
* gives the whole leakage into the held filter.

.include model_setup.spice

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vbe     ben   0     {vdd}
xbias   vdd   0     ben   ib_vco ib_div ib_buf ib_cp vmid  bias
xdvco   ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv   ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* controls through the logic's buffer impedance
*------------------------------------------------------------------------------
ven     ens   0     {vdd}
vup     ups   0     0
vupb    upbs  0     {vdd}
vdn     dns   0     0
vdnb    dnbs  0     {vdd}
vpark   parks 0     0
ren     ens   en    1k
rup     ups   up    1k
rupb    upbs  upb   1k
rdn     dns   dn    1k
rdnb    dnbs  dnb   1k
rpark   parks park  1k

*------------------------------------------------------------------------------
* pump, DAC at code 0 with its window closed, filter
*------------------------------------------------------------------------------
xcp     vdd   0     up    upb   dn    dnb   out   ib_cp en  cp
xqdac   vdd   0     0 0 0 0 0 0 0 0 0 0 out ib_cp en  qdac
xlpf    vdd   0     out   vctrl park  vmid  lpf
vout    outs  0     {vg0}
rout    outs  out   10

.csparam vsup = {vdd}
.csparam vlo = {vg0}
.csparam vhi = {vg6 + 0.25*(vg1 - vg0)}
.csparam vstep = {vg1 - vg0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* Nearly every sweep point ends in gmin stepping, since Newton fails from
* the previous point and from the initial guess alike. Going there at once
* skips the failed iterations and gives the same currents.
option noopiter

* idle, up, down, then everything off
dc vout $&vlo $&vhi $&vstep
let ipump = i(vout)
wrdata pump.txt ipump
destroy all
alter vup dc = vsup
alter vupb dc = 0
dc vout $&vlo $&vhi $&vstep
let ipump = i(vout)
wrdata pump.txt ipump
destroy all
alter vup dc = 0
alter vupb dc = vsup
alter vdn dc = vsup
alter vdnb dc = 0
dc vout $&vlo $&vhi $&vstep
let ipump = i(vout)
wrdata pump.txt ipump
destroy all
alter vdn dc = 0
alter vdnb dc = vsup
alter ven dc = 0
dc vout $&vlo $&vhi $&vstep
let ipump = i(vout)
wrdata pump.txt ipump
destroy all
.endc
.end
