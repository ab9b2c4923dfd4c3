div23_window: sampling window of the modulus control
*------------------------------------------------------------------------------
* div23_window.sp   Modulus control window against the buffer edge
*------------------------------------------------------------------------------

.param fin   = 2.44e9
.param swing = 0.6
.param rsrc  = 150
.param tmc   = 1
.param mc0   = 0
.param mc1   = 1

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
* One modulus control step through kit-sized inverters, enable held high
*------------------------------------------------------------------------------
vmcsrc  mc_src  0  pwl(0 {mc0*vdd} {tmc} {mc0*vdd} {tmc+50p} {mc1*vdd})
xmc1n   mc_b    mc_src  0        0        sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmc1p   mc_b    mc_src  vdd_log  vdd_log  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2n   mc      mc_b    0        0        sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmc2p   mc      mc_b    vdd_log  vdd_log  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ven     en      0  {vdd}

*------------------------------------------------------------------------------
* Prescaler, buffer and the counter's clock input
*------------------------------------------------------------------------------
xdiv    vdd_div  0  lo_p  lo_n  mc  pre_p  pre_n  ib_div  en  div23
xbuf    vdd_buf  0  pre_p pre_n clk ib_buf en  cml2cmos
cclk    clk  0  20f
xldn    clk_b  clk  0        0        sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldp    clk_b  clk  vdd_log  vdd_log  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.options method=trap

.control
set num_threads=1

* vectors kept across runs must exist before the first one
let fails = 0
let fin   = 0
let tin   = 0
let tstep = 0
let tstop = 0
let vsup  = 0
let vmid  = 0
let tref  = 0
let tmc   = 0
let it    = 0
let d     = 0
let elo   = 0
let ehi   = 0
let llo   = 0
let lhi   = 0
let right = 0
let early = 0
let late  = 0
let p_before  = 0
let p_after   = 0
let early_all = 0
let late_all  = 0
let mc_early_ps_2g44 = 0
let mc_late_ps_2g44  = 0
let mc_early_ps_2g75 = 0
let mc_late_ps_2g75  = 0
let tsettle = 2.5n

* Each run moves mc once, a time d after the reference rising edge of clk,
* and classes the next output periods: early (the step sets the period
* already running), right (it sets the next one) or late. The two edges of
* the window are found by bisection to about 1 ps, for mc rising and for mc
* falling.
* The reference edge is the first after tsettle. The prescaler's edges are
* steady from 2 ns on, while the buffer's edge still drifts by about 0.1 ps
* a ns. The third output edge that a run reads comes less than 6 input
* periods after the reference edge, so every run stops 7 periods after it,
* and an edge that a run misses voids the search.
foreach fghz 2.44 2.75
  let fin = $fghz*1e9
  let tin = 1/fin
  let tstep = tin/50
  alterparam fin = $&fin
  let early_all = -1
  let late_all  = 1

  foreach dir 1 0
    if $dir = 1
      let p_before = 2
      let p_after  = 3
      alterparam mc0 = 0
      alterparam mc1 = 1
    else
      let p_before = 3
      let p_after  = 2
      alterparam mc0 = 1
      alterparam mc1 = 0
    end

    * reference edge of clk, with mc held
    let tstop = tsettle + 4*tin
    alterparam tmc = 1
    reset
    tran $&tstep $&tstop 0 $&tstep
    let vsup = v(vdd_div)[0]
    let vmid = 0.5*vsup
    let nt   = length(time)
    let ta   = time[0,nt-2]
    let tb   = time[1,nt-1]
    let ca   = v(clk)[0,nt-2] - vmid
    let cb   = v(clk)[1,nt-1] - vmid
    let up   = (ca lt 0) * (cb ge 0)
    let den  = up*(cb - ca) + (1 - up)
    let tc   = ta - ca*(tb - ta)/den
    let sel  = up * (ta ge tsettle)
    let tref = vecmin(tc*sel + (1 - sel))
    if tref ge tstop
      echo "error: no clk edge after $&tsettle s at $fghz GHz"
      let fails = fails + 1
      let tref = tsettle
    end
    let tstop = tref + 7*tin

    let it   = 0
    let elo  = -0.3n
    let ehi  = 0.3n
    let llo  = 0.3n
    let lhi  = 1.3n
    while it < 20
      if it = 0
        let d = 0.3n
      else
        if it < 10
          let d = (elo + ehi)/2
        else
          let d = (llo + lhi)/2
        end
      end
      let tmc = tref + d - 25p
      alterparam tmc = $&tmc
      reset
      tran $&tstep $&tstop 0 $&tstep

      * output rising edges around the step, and the step at the pin
      let nt   = length(time)
      let ta   = time[0,nt-2]
      let tb   = time[1,nt-1]
      let xa   = v(pre_p)[0,nt-2] - v(pre_n)[0,nt-2]
      let xb   = v(pre_p)[1,nt-1] - v(pre_n)[1,nt-1]
      let up   = (xa lt 0) * (xb ge 0)
      let den  = up*(xb - xa) + (1 - up)
      let tc   = ta - xa*(tb - ta)/den
      let sel  = up * (ta ge tref - tin)
      let r0   = vecmin(tc*sel + (1 - sel))
      let sel  = up * (ta ge r0 + tin)
      let r1   = vecmin(tc*sel + (1 - sel))
      let sel  = up * (ta ge r1 + tin)
      let r2   = vecmin(tc*sel + (1 - sel))
      let p0   = (r1 - r0)/tin
      let p1   = (r2 - r1)/tin
      let ma   = v(mc)[0,nt-2] - vmid
      let mb   = v(mc)[1,nt-1] - vmid
      let mx   = (ma*mb le 0) * (ma ne mb)
      let den  = mx*(mb - ma) + (1 - mx)
      let tm   = ta - ma*(tb - ta)/den
      let arrival = vecmin(tm*mx + (1 - mx)) - tref
      if r2 ge tstop or arrival + tref ge tstop
        echo "error: a run at $fghz GHz ends before its edges"
        let fails = fails + 1
      end

      if abs(p0 - p_before) lt 0.25 and abs(p1 - p_after) lt 0.25
        let right = 1
      else
        let right = 0
      end
      if it = 0 and right = 0
        echo "error: an mc step 0.3 ns after clk misses its period at $fghz GHz"
        let fails = fails + 1
      end
      if it gt 0 and it lt 10
        if right = 1
          let ehi = d
          let early = arrival
        else
          let elo = d
        end
      end
      if it ge 10
        if right = 1
          let llo = d
          let late = arrival
        else
          let lhi = d
        end
      end
      if it = 0
        let early = arrival
        let late  = arrival
      end
      let it = it + 1
    end
    let early_ps = early*1e12
    let late_ps  = late*1e12
    echo "step $dir at $fghz GHz: right from $&early_ps ps to $&late_ps ps"
    if early gt early_all
      let early_all = early
    end
    if late lt late_all
      let late_all = late
    end
  end

  let mc_early_ps = early_all*1e12
  let mc_late_ps  = late_all*1e12
  if $fghz = 2.44
    let mc_early_ps_2g44 = mc_early_ps
    let mc_late_ps_2g44  = mc_late_ps
  else
    let mc_early_ps_2g75 = mc_early_ps
    let mc_late_ps_2g75  = mc_late_ps
  end
end

if fails = 0
  print mc_early_ps_2g44 mc_late_ps_2g44
  print mc_early_ps_2g75 mc_late_ps_2g75
  * latest accepted mc at 2.75 GHz against the counter's 0.6 ns budget
  let mc_margin_ps = mc_late_ps_2g75 - 600
  print mc_margin_ps
else
  echo "error: $&fails window searches failed, no figures printed"
end
.endc

.end
