div23_speed: highest input frequency of the prescaler
*------------------------------------------------------------------------------
* div23_speed.sp   Prescaler frequency sweep, both moduli
*------------------------------------------------------------------------------

.param fin   = 2.0e9
.param swing = 0.5
.param rsrc  = 200

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
vdiv    vdd_div  0  {vdd}
vbuf    vdd_buf  0  {vdd}
vlog    vdd_log  0  {vdd}
iibd    vdd_log  ib_div  20u
iibb    vdd_log  ib_buf  20u

*------------------------------------------------------------------------------
* Oscillator primary at its smallest amplitude and highest impedance
*------------------------------------------------------------------------------
vlop    src_p  0  sin({vdd} {swing} {fin} 0 0 0)
vlon    src_n  0  sin({vdd} {swing} {fin} 0 0 180)
rlop    src_p  lo_p  {rsrc}
rlon    src_n  lo_n  {rsrc}

*------------------------------------------------------------------------------
* Modulus control through kit-sized inverters, enable held high
*------------------------------------------------------------------------------
* mc rises after 64 input periods, whatever the frequency
vmcsrc  mc_src  0  pwl(0 0 {64/fin} 0 {64/fin+50p} {vdd})
xmc1n   mc_b    mc_src  0        0        sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmc1p   mc_b    mc_src  vdd_log  vdd_log  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2n   mc      mc_b    0        0        sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmc2p   mc      mc_b    vdd_log  vdd_log  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ven     en      0  {vdd}

*------------------------------------------------------------------------------
* Prescaler with its buffer and the counter's clock input as load
*------------------------------------------------------------------------------
xdiv    vdd_div  0  lo_p  lo_n  mc  pre_p  pre_n  ib_div  en  div23
xbuf    vdd_buf  0  pre_p pre_n clk ib_buf en  cml2cmos
cclk    clk  0  20f
xldn    clk_b  clk  0        0        sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldp    clk_b  clk  vdd_log  vdd_log  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.options method=trap

.control
set num_threads=1

let fmax   = 0
let broken = 0
let fstep  = 0.1e9
let f      = 2.0e9

* one transient per frequency, mc low then high
while f < 4.0e9 + fstep/2
  alterparam fin = $&f
  reset
  let tin   = 1/f
  let tstep = tin/50
  let tstop = 121*tin
  tran $&tstep $&tstop 0 $&tstep

  * rising crossings of the differential output, at zero and at +-0.1 V
  let nt   = length(time)
  let ta   = time[0,nt-2]
  let tb   = time[1,nt-1]
  let xa   = v(pre_p)[0,nt-2] - v(pre_n)[0,nt-2]
  let xb   = v(pre_p)[1,nt-1] - v(pre_n)[1,nt-1]
  let up0  = (xa lt 0) * (xb ge 0)
  let uphi = (xa lt 0.1) * (xb ge 0.1)
  let uplo = (xa lt -0.1) * (xb ge -0.1)

  * 48 input periods hold exactly 24 output periods of 2 or 16 of 3. The
  * prescaler divides steadily within 3 periods of the start, so the first
  * window opens after 12.
  let good = 1
  foreach mode 2 3
    if $mode = 2
      let win = (ta ge 12*tin) * (ta lt 60*tin)
    else
      let win = (ta ge 72*tin) * (ta lt 120*tin)
    end
    * the counts come as a mean times a length, so they are compared to half
    * an edge rather than exactly
    let expect = 48/$mode
    let n0  = mean(up0*win)*length(win)
    let nhi = mean(uphi*win)*length(win)
    let nlo = mean(uplo*win)*length(win)
    if abs(n0 - expect) gt 0.5 or abs(nhi - expect) gt 0.5 or abs(nlo - expect) gt 0.5
      let good = 0
    end
  end

  let fghz = f/1e9
  if good = 1
    echo "pass at $&fghz GHz"
    if broken = 0
      let fmax = f
    end
  else
    echo "fail at $&fghz GHz"
    let broken = 1
  end
  let f = f + fstep
end

if fmax > 0
  let fmax_ghz = fmax/1e9
  print fmax_ghz
else
  echo "error: the prescaler fails at 2.0 GHz, no figure printed"
end
.endc

.end
