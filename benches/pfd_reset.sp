pfd_reset: reset pulse and output widths against edge offset
*------------------------------------------------------------------------------
* pfd_reset.sp   Reset pulse and polarity of the detector
*------------------------------------------------------------------------------
* Cycles 2 to 6 put the div edge 0, +100 ps, -100 ps, +1 ns and -1 ns after
* the ref edge (positive: ref leads). reset_ps is the time both up and dn are
* above mid-rail, widths are taken at mid-rail on the pump's inputs. The
* last ref edge has no div edge, and en then drops with up asserted. The
* crossings of up, upb and dn, dnb are taken on the +100 ps cycle.


*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vddp    vddp  0     {vdd}
vss     vss   0     0
vddb    vddb  0     {vdd}
iib     vddb  ib    40u
xdacref ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* en drops at 86 ns, while up is held by an unanswered ref edge
ven     ens   0     pwl(0 {vdd} 86n {vdd} 86.1n 0)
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
+ 4.975n 0  5.025n {vdd}  8.275n {vdd}  8.325n 0
+ 14.975n 0 15.025n {vdd} 18.275n {vdd} 18.325n 0
+ 24.975n 0 25.025n {vdd} 28.275n {vdd} 28.325n 0
+ 35.075n 0 35.125n {vdd} 38.375n {vdd} 38.425n 0
+ 44.875n 0 44.925n {vdd} 48.175n {vdd} 48.225n 0
+ 55.975n 0 56.025n {vdd} 59.275n {vdd} 59.325n 0
+ 63.975n 0 64.025n {vdd} 67.275n {vdd} 67.325n 0
+ 74.975n 0 75.025n {vdd} 78.275n {vdd} 78.325n 0 )
rdiv    divs  div   1k

*------------------------------------------------------------------------------
* Detector loaded by the pump, pump output held at mid-range
*------------------------------------------------------------------------------
xpfd    vddp vss ref div up upb dn dnb en         pfd
xcp     vdd vss up upb dn dnb out ib en           cp
vout    outs  0     0.9
rout    outs  out   10

.control
set num_threads=1
tran 2p 100n 0 5p

let half = v(vdd)[0] / 2
let idd = -vddp#branch
let ipfd = -1
meas tran ipfd avg idd from=20n to=80n > /dev/null
let ppfd = ipfd * v(vdd)[0] * 1e3

* edges per cycle, sentinels first so a failed measure shows
let cases = 5
let ok = 1
let pol = 1
let resetmin = 1e9
let resetmax = 0
let k = 0
while k lt cases
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  let td = (24 + 10 * k) * 1e-9
  meas tran ur when v(up)=half rise=1 td=$&td > /dev/null
  meas tran uf when v(up)=half fall=1 td=$&td > /dev/null
  meas tran dr when v(dn)=half rise=1 td=$&td > /dev/null
  meas tran df when v(dn)=half fall=1 td=$&td > /dev/null
  if ur lt 0 or uf lt 0 or dr lt 0 or df lt 0
    let ok = 0
  end
  if uf gt td + 10e-9 or df gt td + 10e-9
    let ok = 0
  end
  let upw = (uf - ur) * 1e12
  let dnw = (df - dr) * 1e12
  let lastrise = ur
  if dr gt ur
    let lastrise = dr
  end
  let firstfall = uf
  if df lt uf
    let firstfall = df
  end
  let ovl = (firstfall - lastrise) * 1e12
  if ovl lt resetmin
    let resetmin = ovl
  end
  if ovl gt resetmax
    let resetmax = ovl
  end
  if k eq 0
    let reset0 = ovl
    let up0 = upw
    let dn0 = dnw
  end
  if k eq 1
    let upp1 = upw
    let dnp1 = dnw
    if upw le dnw
      let pol = 0
    end
  end
  if k eq 2
    let upm1 = upw
    let dnm1 = dnw
    if upw ge dnw
      let pol = 0
    end
  end
  if k eq 3
    let upp10 = upw
    let dnp10 = dnw
    if upw le dnw
      let pol = 0
    end
  end
  if k eq 4
    let upm10 = upw
    let dnm10 = dnw
    if upw ge dnw
      let pol = 0
    end
  end
  let k = k + 1
end

* standby: up set by the ref edge at 85 ns, then cleared by en
let upset = -1
let upstby = -1
let dnstby = -1
meas tran upset find v(up) at=85.9n > /dev/null
meas tran upstby max v(up) from=87n to=100n > /dev/null
meas tran dnstby max v(dn) from=87n to=100n > /dev/null
if upset lt half
  let ok = 0
end

* crossings of the complements
let vxr = -1
let vxf = -1
meas tran vxr find v(up) when v(up)=v(upb) rise=1 td=34n > /dev/null
meas tran vxf find v(up) when v(up)=v(upb) fall=1 td=34n > /dev/null
let vdxr = -1
let vdxf = -1
meas tran vdxr find v(dn) when v(dn)=v(dnb) rise=1 td=34n > /dev/null
meas tran vdxf find v(dn) when v(dn)=v(dnb) fall=1 td=34n > /dev/null

* skew of each complement at mid-rail, worse edge of the +100 ps cycle
let tr = -1
let tf = -1
let tbr = -1
let tbf = -1
meas tran tr when v(up)=half rise=1 td=34n > /dev/null
meas tran tf when v(up)=half fall=1 td=34n > /dev/null
meas tran tbf when v(upb)=half fall=1 td=34n > /dev/null
meas tran tbr when v(upb)=half rise=1 td=34n > /dev/null
if tr lt 0 or tf lt 0 or tbr lt 0 or tbf lt 0
  let ok = 0
end
let skewup = abs(tbf - tr) * 1e12
if abs(tbr - tf) * 1e12 gt skewup
  let skewup = abs(tbr - tf) * 1e12
end
let tr = -1
let tf = -1
let tbr = -1
let tbf = -1
meas tran tr when v(dn)=half rise=1 td=34n > /dev/null
meas tran tf when v(dn)=half fall=1 td=34n > /dev/null
meas tran tbf when v(dnb)=half fall=1 td=34n > /dev/null
meas tran tbr when v(dnb)=half rise=1 td=34n > /dev/null
if tr lt 0 or tf lt 0 or tbr lt 0 or tbf lt 0
  let ok = 0
end
let skewdn = abs(tbf - tr) * 1e12
if abs(tbr - tf) * 1e12 gt skewdn
  let skewdn = abs(tbr - tf) * 1e12
end

if ipfd lt 0 or vxr lt 0 or vxf lt 0 or vdxr lt 0 or vdxf lt 0
  let ok = 0
end
if upstby lt -0.5 or dnstby lt -0.5
  let ok = 0
end
if ok eq 0
  echo "error: an edge of up or dn was not found"
else
  echo "reset_ps = $&reset0"
  echo "reset_min_ps = $&resetmin"
  echo "reset_max_ps = $&resetmax"
  echo "up_ps_0 = $&up0"
  echo "dn_ps_0 = $&dn0"
  echo "up_ps_lead100p = $&upp1"
  echo "dn_ps_lead100p = $&dnp1"
  echo "up_ps_lag100p = $&upm1"
  echo "dn_ps_lag100p = $&dnm1"
  echo "up_ps_lead1n = $&upp10"
  echo "dn_ps_lead1n = $&dnp10"
  echo "up_ps_lag1n = $&upm10"
  echo "dn_ps_lag1n = $&dnm10"
  echo "polarity_ok = $&pol"
  echo "up_cross_rise_v = $&vxr"
  echo "up_cross_fall_v = $&vxf"
  echo "dn_cross_rise_v = $&vdxr"
  echo "dn_cross_fall_v = $&vdxf"
  echo "up_skew_ps = $&skewup"
  echo "dn_skew_ps = $&skewdn"
  echo "power_pfd_mw = $&ppfd"
  echo "standby_up_max_v = $&upstby"
  echo "standby_dn_max_v = $&dnstby"
end
.endc
.end
