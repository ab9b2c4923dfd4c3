pfd_cp_gain: charge per cycle against phase offset, detector and pump
*------------------------------------------------------------------------------
* pfd_cp_gain.sp   Detector and pump gain into the loop filter
*------------------------------------------------------------------------------
* The div edge trails the ref edge by -0.8 to 3.2 ns (the lock point near
* 1.2 ns +-2 ns) and by up to 100 ps either side of zero, each offset held
* for three cycles and taken in pairs about the lock point, so the filter
* stays near mid-range. The charge into the filter is taken over 10 ns
* around the third ref edge of each offset, offset sink included, and the
* line is fitted over -0.8 to 3.2 ns. linearity is the largest departure
* from it, as a share of the charge over 4 ns and in ps. gain_at_zero is the
* slope through zero offset against the fitted one, so a dead zone reads
* below 100 %. pump_node_rise is the pump node's rise during the third
* cycle at the lock point, with 7 pF on vctrl. The charges are left in
* q_table.txt in the run folder.


*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
vddp    vddp  0     {vdd}
vddc    vddc  0     {vdd}
vss     vss   0     0
vddb    vddb  0     {vdd}
iib     vddb  ib    40u
xdacref ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven     ens   0     {vdd}
ren     ens   en    1k

*------------------------------------------------------------------------------
* Reference, 100 MHz from a 50 ohm source with 150 ps edges
*------------------------------------------------------------------------------
vref    refs  0     pulse(0 {vdd} 4.925n 150p 150p 4.85n 10n)
rref    refs  ref   50

*------------------------------------------------------------------------------
* Divider output, 3.3 ns high, 50 ps edges through 1 kohm
*------------------------------------------------------------------------------
vdiv    divs  0     pwl(
+ 6.175n 0 6.225n {vdd} 9.475n {vdd} 9.525n 0
+ 16.175n 0 16.225n {vdd} 19.475n {vdd} 19.525n 0
+ 26.175n 0 26.225n {vdd} 29.475n {vdd} 29.525n 0
+ 36.175n 0 36.225n {vdd} 39.475n {vdd} 39.525n 0
+ 46.375n 0 46.425n {vdd} 49.675n {vdd} 49.725n 0
+ 56.375n 0 56.425n {vdd} 59.675n {vdd} 59.725n 0
+ 66.375n 0 66.425n {vdd} 69.675n {vdd} 69.725n 0
+ 75.975n 0 76.025n {vdd} 79.275n {vdd} 79.325n 0
+ 85.975n 0 86.025n {vdd} 89.275n {vdd} 89.325n 0
+ 95.975n 0 96.025n {vdd} 99.275n {vdd} 99.325n 0
+ 106.575n 0 106.625n {vdd} 109.875n {vdd} 109.925n 0
+ 116.575n 0 116.625n {vdd} 119.875n {vdd} 119.925n 0
+ 126.575n 0 126.625n {vdd} 129.875n {vdd} 129.925n 0
+ 135.775n 0 135.825n {vdd} 139.075n {vdd} 139.125n 0
+ 145.775n 0 145.825n {vdd} 149.075n {vdd} 149.125n 0
+ 155.775n 0 155.825n {vdd} 159.075n {vdd} 159.125n 0
+ 166.975n 0 167.025n {vdd} 170.275n {vdd} 170.325n 0
+ 176.975n 0 177.025n {vdd} 180.275n {vdd} 180.325n 0
+ 186.975n 0 187.025n {vdd} 190.275n {vdd} 190.325n 0
+ 195.375n 0 195.425n {vdd} 198.675n {vdd} 198.725n 0
+ 205.375n 0 205.425n {vdd} 208.675n {vdd} 208.725n 0
+ 215.375n 0 215.425n {vdd} 218.675n {vdd} 218.725n 0
+ 227.375n 0 227.425n {vdd} 230.675n {vdd} 230.725n 0
+ 237.375n 0 237.425n {vdd} 240.675n {vdd} 240.725n 0
+ 247.375n 0 247.425n {vdd} 250.675n {vdd} 250.725n 0
+ 254.975n 0 255.025n {vdd} 258.275n {vdd} 258.325n 0
+ 264.975n 0 265.025n {vdd} 268.275n {vdd} 268.325n 0
+ 274.975n 0 275.025n {vdd} 278.275n {vdd} 278.325n 0
+ 287.775n 0 287.825n {vdd} 291.075n {vdd} 291.125n 0
+ 297.775n 0 297.825n {vdd} 301.075n {vdd} 301.125n 0
+ 307.775n 0 307.825n {vdd} 311.075n {vdd} 311.125n 0
+ 314.575n 0 314.625n {vdd} 317.875n {vdd} 317.925n 0
+ 324.575n 0 324.625n {vdd} 327.875n {vdd} 327.925n 0
+ 334.575n 0 334.625n {vdd} 337.875n {vdd} 337.925n 0
+ 348.175n 0 348.225n {vdd} 351.475n {vdd} 351.525n 0
+ 358.175n 0 358.225n {vdd} 361.475n {vdd} 361.525n 0
+ 368.175n 0 368.225n {vdd} 371.475n {vdd} 371.525n 0
+ 374.175n 0 374.225n {vdd} 377.475n {vdd} 377.525n 0
+ 384.175n 0 384.225n {vdd} 387.475n {vdd} 387.525n 0
+ 394.175n 0 394.225n {vdd} 397.475n {vdd} 397.525n 0
+ 405.075n 0 405.125n {vdd} 408.375n {vdd} 408.425n 0
+ 415.075n 0 415.125n {vdd} 418.375n {vdd} 418.425n 0
+ 425.075n 0 425.125n {vdd} 428.375n {vdd} 428.425n 0
+ 437.275n 0 437.325n {vdd} 440.575n {vdd} 440.625n 0
+ 447.275n 0 447.325n {vdd} 450.575n {vdd} 450.625n 0
+ 457.275n 0 457.325n {vdd} 460.575n {vdd} 460.625n 0
+ 464.875n 0 464.925n {vdd} 468.175n {vdd} 468.225n 0
+ 474.875n 0 474.925n {vdd} 478.175n {vdd} 478.225n 0
+ 484.875n 0 484.925n {vdd} 488.175n {vdd} 488.225n 0
+ 497.475n 0 497.525n {vdd} 500.775n {vdd} 500.825n 0
+ 507.475n 0 507.525n {vdd} 510.775n {vdd} 510.825n 0
+ 517.475n 0 517.525n {vdd} 520.775n {vdd} 520.825n 0
+ 525.025n 0 525.075n {vdd} 528.325n {vdd} 528.375n 0
+ 535.025n 0 535.075n {vdd} 538.325n {vdd} 538.375n 0
+ 545.025n 0 545.075n {vdd} 548.325n {vdd} 548.375n 0
+ 557.325n 0 557.375n {vdd} 560.625n {vdd} 560.675n 0
+ 567.325n 0 567.375n {vdd} 570.625n {vdd} 570.675n 0
+ 577.325n 0 577.375n {vdd} 580.625n {vdd} 580.675n 0
+ 584.925n 0 584.975n {vdd} 588.225n {vdd} 588.275n 0
+ 594.925n 0 594.975n {vdd} 598.225n {vdd} 598.275n 0
+ 604.925n 0 604.975n {vdd} 608.225n {vdd} 608.275n 0
+ 617.425n 0 617.475n {vdd} 620.725n {vdd} 620.775n 0
+ 627.425n 0 627.475n {vdd} 630.725n {vdd} 630.775n 0
+ 637.425n 0 637.475n {vdd} 640.725n {vdd} 640.775n 0 )
rdiv    divs  div   1k

*------------------------------------------------------------------------------
* Detector and pump
*------------------------------------------------------------------------------
xpfd    vddp vss ref div up upb dn dnb en         pfd
xcp     vddc vss up upb dn dnb out ib en          cp
vam     out   fin   0

*------------------------------------------------------------------------------
* Loop filter, parked off, varactor stood in by 7 pF of MIM
*------------------------------------------------------------------------------
vpark   parks 0     0
rpark   parks park  1k
vmids   mids  0     {vdd/2}
rmid    mids  vmid  1k
xlpf    vddc vss fin vctrl park vmid              lpf
xcvar   vctrl vss   sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16
.ic v(fin)=0.9 v(xlpf.c1)=0.9 v(vctrl)=0.9

.control
set num_threads=1
tran 5p 645n 0 10p

* supply power over three cycles at the lock point
let ipfdv = -vddp#branch
let icpv  = -vddc#branch
let ipfd = -1
let icp = -1
meas tran ipfd avg ipfdv from=12n to=42n > /dev/null
meas tran icp avg icpv from=12n to=42n > /dev/null
let vsup = v(vddp)[0]
let ppfd = ipfd * vsup * 1e3
let pcp = icp * vsup * 1e3

* pump node rise in the third cycle at the lock point
let vtop = -1
let vbase = -1
meas tran vtop max v(fin) from=32n to=42n > /dev/null
meas tran vbase find v(fin) at=32n > /dev/null
let bumpmv = (vtop - vbase) * 1e3

* charge per cycle
* offsets written plus 2 ns, because compose reads a leading minus as a subtraction
compose offs values 3.2 3.4 3 3.6 2.8 4 2.4 4.4 2 4.8 1.6 5.2 1.2 2.1 4.3 1.9 4.5 2.05 4.35 1.95 4.45
let offs = offs - 2
let n = length(offs)
let q = offs * 0
let ok = 1
let k = 0
while k lt n
  let t0 = (2 + 10 * (3 * k + 3)) * 1e-9
  let t1 = t0 + 10e-9
  let qk = 1
  meas tran qk integ i(vam) from=$&t0 to=$&t1 > /dev/null
  if qk eq 1
    let ok = 0
  end
  let q[k] = qk * 1e12
  let k = k + 1
end

* line over the lock point +-2 ns
let m = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k lt n
  if offs[k] ge -0.8 and offs[k] le 3.2
    let m = m + 1
    let sx = sx + offs[k]
    let sy = sy + q[k]
    let sxx = sxx + offs[k] * offs[k]
    let sxy = sxy + offs[k] * q[k]
  end
  let k = k + 1
end
let slope = (m * sxy - sx * sy) / (m * sxx - sx * sx)
let icept = (sy - slope * sx) / m
let lockns = -icept / slope
let devmax = 0
let k = 0
while k lt n
  if offs[k] ge -0.8 and offs[k] le 3.2
    let dev = abs(q[k] - slope * offs[k] - icept)
    if dev gt devmax
      let devmax = dev
    end
  end
  let k = k + 1
end
let linpct = 100 * devmax / (4 * slope)
let devps = 1000 * devmax / slope

* gain through zero offset, against the fitted slope
let g100 = 100 * (q[13] - q[15]) / 0.2 / slope
let g50 = 100 * (q[17] - q[19]) / 0.1 / slope

let qm2 = q[12]
let qzero = q[8]
let qlock = q[0]
let qp32 = q[11]
if ok eq 0 or ipfd lt 0 or icp lt 0 or vtop lt 0 or vbase lt 0
  echo "error: a measure failed"
  quit 1
else
  echo "slope_pc_per_ns = $&slope"
  echo "lock_point_ns = $&lockns"
  echo "linearity_pct = $&linpct"
  echo "linearity_ps = $&devps"
  echo "gain_at_zero_100p_pct = $&g100"
  echo "gain_at_zero_50p_pct = $&g50"
  echo "q_pc_lag0n8 = $&qm2"
  echo "q_pc_0 = $&qzero"
  echo "q_pc_lead1n2 = $&qlock"
  echo "q_pc_lead3n2 = $&qp32"
  echo "power_pfd_mw = $&ppfd"
  echo "power_cp_mw = $&pcp"
  echo "pump_node_rise_mv = $&bumpmv"
end
print offs q > q_table.txt
.endc
.end
