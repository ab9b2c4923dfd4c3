bias_currents
*------------------------------------------------------------------------------
* bias_currents.sp   Bias outputs into their consumers, supply and start-up
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* supply, 2 us ramp from 0 V for the start-up run
*------------------------------------------------------------------------------
vsup    vdd   0     dc {vdd} pwl(0 0 2u {vdd})
ven     ensrc 0     dc {vdd} pwl(0 0 2u {vdd})
ren     ensrc en    1k

xbias   vdd 0 en ib_vco ib_div ib_buf ib_cp vmid  bias

*------------------------------------------------------------------------------
* consumer diodes behind ammeters
*------------------------------------------------------------------------------
vavco   ib_vco dvco  0
vadiv   ib_div ddiv  0
vabuf   ib_buf dbuf  0
vacp    ib_cp  dcp   0
xdvco   dvco  dvco  0 0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv   ddiv  ddiv  0 0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf   dbuf  dbuf  0 0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pump and DAC diodes share ib_cp
xdcp1   dcp   dcp   0 0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcp2   dcp   dcp   0 0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* filter park switches and DAC wiring on vmid
cvmid   vmid  0     0.2p

* replica of the filter's R1, read at 1 V
vr1     r1t   0     1
xr1a    r1t   r1m   0    sky130_fd_pr__res_high_po w=1.41 l=7.47
xr1b    r1m   0     0    sky130_fd_pr__res_high_po w=1.41 l=7.47

.control
set num_threads=1

* start-up from a supply ramp
tran 10n 12u
meas tran t_start when i(vavco)=18u rise=1
let i_end = i(vavco)[length(i(vavco))-1] * 1e6
if (i_end > 18)
  echo "startup_ib_vco_ua = $&i_end"
  let t_us = t_start * 1e6
  echo "startup_us = $&t_us"
else
  echo "ERROR: bias did not start from the supply ramp (ib_vco $&i_end uA)"
end

* nominal supply
op
let ib_vco_ua = i(vavco) * 1e6
let ib_div_ua = i(vadiv) * 1e6
let ib_buf_ua = i(vabuf) * 1e6
let ib_cp_ua  = i(vacp) * 1e6
let vmid_v    = v(vmid)
let power_mw  = -i(vsup) * v(vdd) * 1e3
print ib_vco_ua ib_div_ua ib_buf_ua ib_cp_ua vmid_v power_mw

* Icp*R1 from the pump's 24.9:1 on ib_cp (cp_current at tt, schematic)
let r1_kohm = -1e-3 / i(vr1)
let icp_r1_v = 24.9 * i(vacp) * r1_kohm * 1e3
print r1_kohm icp_r1_v

* supply ends
foreach vs 1.71 1.89
  alter vsup dc = $vs
  op
  let iv = i(vavco) * 1e6
  let ic = i(vacp) * 1e6
  let vm = v(vmid)
  let pw = -i(vsup) * v(vdd) * 1e3
  echo "ib_vco_ua_at_$vs = $&iv"
  echo "ib_cp_ua_at_$vs = $&ic"
  echo "vmid_v_at_$vs = $&vm"
  echo "power_mw_at_$vs = $&pw"
end

* disabled
alter vsup dc = 1.89
alter ven dc = 0
op
let ioff = (i(vavco) + i(vadiv) + i(vabuf) + i(vacp)) * 1e9
let poff = -i(vsup) * v(vdd) * 1e6
let vmoff = v(vmid)
echo "off_ib_total_na = $&ioff"
echo "off_power_uw = $&poff"
echo "off_vmid_v = $&vmoff"
.endc

.end
