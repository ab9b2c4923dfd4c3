lpf_ac
*------------------------------------------------------------------------------
* lpf_ac.sp   Loop filter transimpedance, poles, zero and park switch
*------------------------------------------------------------------------------

vsup    vdd   0     {vdd}
vpark   parksrc 0   0
rpark   parksrc park 1k

* vmid from the bias block, with its own loads on the other outputs
xbias   vdd 0 vdd ib_vco ib_div ib_buf ib_cp vmid  bias
xdvco   ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv   ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vacp    ib_cp  dcp    0
xdcp1   dcp    dcp    0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcp2   dcp    dcp    0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump output as a current into in, held at vdd/2 for the bias point
iin     vmid  in    dc 0 ac 1
rdc     in    vmid  1e12

xlpf    vdd 0 in vctrl park vmid  lpf

* varactor load on vctrl
cvar    vctrl 0     4p
.csparam vsupply = {vdd}

.control
set num_threads=1

* Pump current from this corner's ib_cp at the pump's 24.9:1 (cp_current at
* tt, schematic), so the margin and unity gain see Icp*R1 as the loop does
op
let icp = 24.9 * i(vacp)
if icp < 0.5e-3 or icp > 1.5e-3
  echo "ERROR: ib_cp gives an Icp outside 0.5 to 1.5 mA"
  quit 1
end
let icpma = icp * 1e3
echo "icp_ma = $&icpma"
set icpset = "$&icp"
destroy all

* open loop at N 24.41 for every Kvco
set ratioset = 24.41
set sep = "_at_"

foreach cv 4p 11p 16p
  alter cvar = $cv
  ac dec 200 1k 1g

  * total capacitance from the low-frequency slope
  let zlow = mag(v(in)[0])
  let ctot = 1e12 / (2 * pi * frequency[0] * zlow)

  * zero and pole from the peak phase lead of the input impedance
  let ph = cph(v(in)) + pi / 2
  let n = length(ph)
  let k = 0
  let best = -1
  let kbest = 0
  while k < n
    if ph[k] > best
      let best = ph[k]
      let kbest = k
    end
    let k = k + 1
  end
  let b = (1 + sin(best)) / (1 - sin(best))
  let fpk = real(frequency[kbest])
  let fz = fpk / sqrt(b) / 1e3
  let fp = fpk * sqrt(b) / 1e6
  let lead = best * 180 / pi

  * R3 pole from vctrl over in
  let hdb = db(v(vctrl) / v(in))
  let f3 = -1
  meas ac f3 when hdb=-3
  if f3 < 0
    echo "ERROR: no R3 pole found below 1 GHz"
    quit 1
  end
  let f3m = f3 / 1e6

  echo "c_total_pf_at_$cv = $&ctot"
  echo "zero_khz_at_$cv = $&fz"
  echo "pole2_mhz_at_$cv = $&fp"
  echo "pole3_mhz_at_$cv = $&f3m"
  echo "peak_lead_deg_at_$cv = $&lead"

  * unity gain and margin from vctrl over the pump current
  let icp = $icpset
  let ratio = $ratioset
  let zmag = mag(v(vctrl))
  let zph = cph(v(vctrl)) * 180 / pi
  foreach kv 28 36 45
    let gmag = icp * zmag * $kv * 1e6 / (ratio * 2 * pi * frequency)
    let ugf = -1
    let zphu = -1e3
    meas ac ugf when gmag=1 fall=1
    if ugf < 0
      echo "ERROR: no unity-gain crossing for Kvco $kv MHz/V and $cv"
      quit 1
    end
    meas ac zphu find zph at=$&ugf
    if zphu < -360
      echo "ERROR: no phase at the crossing for Kvco $kv MHz/V and $cv"
      quit 1
    end
    let ugfm = ugf / 1e6
    let pm = 90 + zphu
    echo "ugf_mhz_k$kv$sep$cv = $&ugfm"
    echo "pm_deg_k$kv$sep$cv = $&pm"
  end
  destroy all
end

* park switch, 10 uA into in with the filter parked
alter vpark dc = $&vsupply
alter iin dc = 10u
save v(in) v(vmid) @m.xlpf.xsin_n.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlpf.xsin_p.msky130_fd_pr__pfet_01v8_lvt[id]
op
let isw = @m.xlpf.xsin_n.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xlpf.xsin_p.msky130_fd_pr__pfet_01v8_lvt[id]
let ron = (v(in) - v(vmid)) / isw
echo "park_ron_ohm = $&ron"
destroy all

* parking from a discharged filter with 4 pF on vctrl
alter cvar = 4p
alter iin dc = 0
save v(in) v(vmid) v(vctrl) v(xlpf.c1)
tran 20n 40u
let vfinal = v(vmid)[length(v(vmid)) - 1]
let err = vfinal - v(xlpf.c1)
meas tran t_park when err=0.01 fall=1
let t_park_us = t_park * 1e6
echo "park_settle_us = $&t_park_us"
.endc

* filter discharged at the start of the parking run
.ic v(in)=0 v(xlpf.c1)=0 v(vctrl)=0

.end
