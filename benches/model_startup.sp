model_startup: large-signal frequency at vmid on bands 0, 15 and 31
*------------------------------------------------------------------------------
* model_startup.sp   Oscillator start-up at vmid
*------------------------------------------------------------------------------
* The oscillator is enabled from the operating point and kicked with 53 fC
* in a Gaussian of 0.1 ns, which favours the wanted mode over the
* transformer's upper one and puts no breakpoint in the run. The enable is
* on from the start, because the differential mode stays at rest after an
* enable edge. Each run also gives the delay from the oscillator edge to the
* prescaler buffer's output. A full run adds band 15 at vmid -+0.3 V
* (start_slope). With start_case at 0 or above, the deck runs that case
* alone, so the bench can run the cases side by side in folders of their own.

.include model_setup.spice

vdd     vdd   0     {vdd}
vben    ben   0     {vdd}
xbias   vdd   0     ben   ib_vco ib_div ib_buf ib_cp vmid  bias
rcp     ib_cp 0     25k
ven     en    0     {vdd}

xcore   vdd   0     lo_p  lo_n  ib_vco en    vco_core
xxfmr   lo_p  lo_n  vdd   s1    s2    sct   xfmr
xtune   s1    s2    sct   vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune

xdiv    vdd   0     lo_p  lo_n  0     pre_p pre_n ib_div en  div23
xbuf    vdd   0     pre_p pre_n pre_clk ib_buf en  cml2cmos
cclk    pre_clk 0   20f
clo_p   lo_p  0     100f
clo_n   lo_n  0     100f
bkick   0     lo_p  i = 0.3m*exp(-((time - 0.3n)/0.1n)**2)

vctl    vctrl 0     {vg3}
vb0     nb0   0     0
vb1     nb1   0     0
vb2     nb2   0     0
vb3     nb3   0     0
vb4     nb4   0     0
rb0     nb0   b0    1k
rb1     nb1   b1    1k
rb2     nb2   b2    1k
rb3     nb3   b3    1k
rb4     nb4   b4    1k

.csparam vsup = {vdd}
.csparam tstop = {start_stop}
.csparam slope = {start_slope}
.csparam vmid = {vg3}
.csparam vlow = {vg1}
.csparam vhigh = {vg5}
.csparam case = {start_case}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option method=trap

* Every run starts from a reset circuit, since an operating point sought from
* the end of an oscillating run failed at ss_hot (timestep too small at the
* first step). A reset drops the alters, so each run sets every bit again.
let bands = vector(5)
let bands[0] = 0
let bands[1] = 15
let bands[2] = 31
let bands[3] = 15
let bands[4] = 15
let level = vector(5)
let level[0] = vmid
let level[1] = vmid
let level[2] = vmid
let level[3] = vlow
let level[4] = vhigh
let runs = 3
if slope > 0
  let runs = 5
end

let index = 0
if case >= 0
  let index = case
  let runs = case + 1
end
while index < runs
  reset
  let bits = bands[index]
  let k = 0
  while k < 5
    let bit = (bits - 2*floor(bits/2))*vsup
    let bits = floor(bits/2)
    if k = 0
      alter vb0 dc = bit
    end
    if k = 1
      alter vb1 dc = bit
    end
    if k = 2
      alter vb2 dc = bit
    end
    if k = 3
      alter vb3 dc = bit
    end
    if k = 4
      alter vb4 dc = bit
    end
    let k = k + 1
  end
  let vc = level[index]
  alter vctl dc = vc
  * A print step of 0.5 ps makes the first time step 5 fs. From the 20 fs of
  * a 2 ps print step a varactor's charge overflowed cosh on the first step
  * and the run stopped (band 0 at tt and ff_cold, stiff gate bias).
  tran 0.5p $&tstop 0 8p
  let vd = v(lo_p) - v(lo_n)
  wrdata startup.txt vd v(pre_clk)
  destroy all
  let index = index + 1
end
.endc
.end
