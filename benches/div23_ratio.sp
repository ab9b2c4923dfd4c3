div23_ratio: prescaler and buffer ratio, edges and power at 2.44 GHz
*------------------------------------------------------------------------------
* div23_ratio.sp   Prescaler ratio, buffer edges and power
*------------------------------------------------------------------------------

.param fin   = 2.44e9
.param swing = 0.6
.param rsrc  = 150
.param tmc   = 30n

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
vdiv    vdd_div  0  {vdd}
vbuf    vdd_buf  0  {vdd}
vlog    vdd_log  0  {vdd}
iibd    vdd_log  ib_div  20u
iibb    vdd_log  ib_buf  20u

*------------------------------------------------------------------------------
* Oscillator primary, centred on vdd, through the tank's impedance
*------------------------------------------------------------------------------
vlop    src_p  0  sin({vdd} {swing} {fin} 0 0 0)
vlon    src_n  0  sin({vdd} {swing} {fin} 0 0 180)
rlop    src_p  lo_p  {rsrc}
rlon    src_n  lo_n  {rsrc}

*------------------------------------------------------------------------------
* Modulus control through kit-sized inverters, enable held high
*------------------------------------------------------------------------------
vmcsrc  mc_src  0  pwl(0 0 {tmc} 0 {tmc+50p} {vdd})
xmc1n   mc_b    mc_src  0        0        sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmc1p   mc_b    mc_src  vdd_log  vdd_log  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2n   mc      mc_b    0        0        sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmc2p   mc      mc_b    vdd_log  vdd_log  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ven     en      0  {vdd}

*------------------------------------------------------------------------------
* Prescaler and buffer
*------------------------------------------------------------------------------
xdiv    vdd_div  0  lo_p  lo_n  mc  pre_p  pre_n  ib_div  en  div23
xbuf    vdd_buf  0  pre_p pre_n clk ib_buf en  cml2cmos

* counter clock input as a wire and one kit-sized inverter
cclk    clk  0  20f
xldn    clk_b  clk  0        0        sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldp    clk_b  clk  vdd_log  vdd_log  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.options method=trap

.control
set num_threads=1
let tin = 1/2.44e9
tran 5p 55n 0 5p

let vsup  = v(vdd_div)[0]
let vlow  = 0.1*vsup
let vmid  = 0.5*vsup
let vhigh = 0.9*vsup
let fails = 0

* rising crossings of the prescaler output and of the buffer output
let nt   = length(time)
let ta   = time[0,nt-2]
let tb   = time[1,nt-1]
let xa   = v(pre_p)[0,nt-2] - v(pre_n)[0,nt-2]
let xb   = v(pre_p)[1,nt-1] - v(pre_n)[1,nt-1]
let up   = (xa lt 0) * (xb ge 0)
let den  = up*(xb - xa) + (1 - up)
let tc   = ta - xa*(tb - ta)/den
let ca   = v(clk)[0,nt-2]
let cb   = v(clk)[1,nt-1]
let upc  = (ca lt vmid) * (cb ge vmid)

* 48 input periods with mc low, then 48 with mc high
foreach mode 2 3
  if $mode = 2
    let win = (ta ge 20*tin) * (ta lt 68*tin)
  else
    let win = (ta ge 84*tin) * (ta lt 132*tin)
  end
  let expect = 48/$mode
  let count  = mean(up*win)*length(win)
  let countc = mean(upc*win)*length(win)
  let sel    = up*win
  let first  = vecmin(tc*sel + (1 - sel))
  let last   = vecmax(tc*sel)
  let ratio  = (last - first)/(count - 1)/tin
  if count ne expect or countc ne expect
    echo "error: $&count prescaler and $&countc buffer periods with ratio $mode, $&expect expected"
    let fails = fails + 1
  end
  if $mode = 2
    let ratio2 = ratio
  else
    let ratio3 = ratio
  end
end

* buffer edges and duty, taken only where the edges are known to exist
if fails = 0
  meas tran t10 when v(clk)=$&vlow rise=1 td=$&first > /dev/null
  meas tran t90 when v(clk)=$&vhigh rise=1 td=t10 > /dev/null
  meas tran t90f when v(clk)=$&vhigh fall=1 td=t90 > /dev/null
  meas tran t10f when v(clk)=$&vlow fall=1 td=t90f > /dev/null
  meas tran tup when v(clk)=$&vmid rise=1 td=$&first > /dev/null
  meas tran tdown when v(clk)=$&vmid fall=1 td=tup > /dev/null
  meas tran tup2 when v(clk)=$&vmid rise=1 td=tdown > /dev/null
  let trise_ps  = (t90 - t10)*1e12
  let tfall_ps  = (t10f - t90f)*1e12
  let duty3_pct = 100*(tdown - tup)/(tup2 - tup)
  let first2 = 30*tin
  meas tran sup when v(clk)=$&vmid rise=1 td=$&first2 > /dev/null
  meas tran sdown when v(clk)=$&vmid fall=1 td=sup > /dev/null
  meas tran sup2 when v(clk)=$&vmid rise=1 td=sdown > /dev/null
  let duty_pct = 100*(sdown - sup)/(sup2 - sup)
end

* supply power over both moduli
meas tran idiv avg i(vdiv) from=20n to=54n > /dev/null
meas tran ibuf avg i(vbuf) from=20n to=54n > /dev/null
let power_div_mw = -idiv*vsup*1e3
let power_buf_mw = -ibuf*vsup*1e3

if fails = 0
  print ratio2 ratio3
  print trise_ps tfall_ps duty_pct duty3_pct
  print power_div_mw power_buf_mw
else
  echo "error: the prescaler miscounts, no figures printed"
end
.endc

.end
