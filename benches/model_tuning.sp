model_tuning: oscillator resonance and varactor load at the tuning grid, every band
*------------------------------------------------------------------------------
* model_tuning.sp   Small-signal tuning of every band
*------------------------------------------------------------------------------
* The resonance is read from the admittance across the primary with the
* oscillator biased as in the loop, on a 100 MHz step that the fit's cubic
* reads within 1 ppm of a 25 MHz step. A stepped transient does not settle here,
* because the varactor gates hang on about 50 kohm behind 3.8 pF and take
* some 250 ns to follow a vctrl step; an operating point at each grid voltage
* has them settled. The start-up runs of model_startup.sp scale the result to
* the large-signal frequency.

.include model_setup.spice

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
ven     en    0     {vdd}
xbias   vdd   0     en    ib_vco ib_div ib_buf ib_cp vmid  bias
rcp     ib_cp 0     25k

*------------------------------------------------------------------------------
* oscillator, primary centre tap on vdd
*------------------------------------------------------------------------------
xcore   vdd   0     lo_p  lo_n  ib_vco en    vco_core
xxfmr   lo_p  lo_n  vdd   s1    s2    sct   xfmr
xtune   s1    s2    sct   vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune

*------------------------------------------------------------------------------
* loads as in the loop: prescaler, its buffer, counter input, LO port
*------------------------------------------------------------------------------
xdiv    vdd   0     lo_p  lo_n  0     pre_p pre_n ib_div en  div23
xbuf    vdd   0     pre_p pre_n pre_clk ib_buf en  cml2cmos
cclk    pre_clk 0   20f
clo_p   lo_p  0     100f
clo_n   lo_n  0     100f

*------------------------------------------------------------------------------
* control, band bits through the logic's buffer impedance, excitation
*------------------------------------------------------------------------------
vctl    vctrl 0     dc {vg0} ac 0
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
iacp    0     lo_p  dc 0 ac 0.5
iacn    0     lo_n  dc 0 ac 0.5 180

.csparam vsup = {vdd}
.csparam vg0 = {vg0}
.csparam vg1 = {vg1}
.csparam vg2 = {vg2}
.csparam vg3 = {vg3}
.csparam vg4 = {vg4}
.csparam vg5 = {vg5}
.csparam vg6 = {vg6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* Newton from the initial guess never converges on this circuit, so every
* operating point ends in gmin stepping. Going there at once saves the 100
* failed iterations of each point and gives the same operating points.
option noopiter
let grid = vector(7)
let grid[0] = vg0
let grid[1] = vg1
let grid[2] = vg2
let grid[3] = vg3
let grid[4] = vg4
let grid[5] = vg5
let grid[6] = vg6

let band = 0
while band < 32
  * band bits
  let bits = band
  let k = 0
  while k < 5
    let level = (bits - 2*floor(bits/2))*vsup
    let bits = floor(bits/2)
    if k = 0
      alter vb0 dc = level
    end
    if k = 1
      alter vb1 dc = level
    end
    if k = 2
      alter vb2 dc = level
    end
    if k = 3
      alter vb3 dc = level
    end
    if k = 4
      alter vb4 dc = level
    end
    let k = k + 1
  end

  * admittance across the primary at each grid point
  let j = 0
  while j < 7
    let vc = grid[j]
    alter vctl dc = vc
    ac lin 11 2.0g 3.0g
    let yi = imag(1/(v(lo_p) - v(lo_n)))
    wrdata tuning.txt yi
    destroy all

    * varactor load on vctrl, on the bands the fit interpolates between
    if band = 0 or band = 15 or band = 31
      alter iacp acmag = 0
      alter iacn acmag = 0
      alter vctl acmag = 1
      ac lin 1 1meg 1meg
      let cv = -imag(i(vctl))/(2*pi*1e6)
      wrdata cvar.txt cv
      destroy all
      alter iacp acmag = 0.5
      alter iacn acmag = 0.5
      alter vctl acmag = 0
    end
    let j = j + 1
  end
  let band = band + 1
end
.endc
.end
