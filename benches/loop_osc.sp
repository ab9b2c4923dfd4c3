loop_osc: oscillator frequency with the loads of the whole deck
*------------------------------------------------------------------------------
* loop_osc.sp   Oscillator frequency over band and vctrl cases
*------------------------------------------------------------------------------
* Run by pllsim/loop.py. osc_params.spice gives up to three cases of band and
* vctrl, each run from its own start. vctrl must not step within a run,
* because the varactor gates' bias network takes about 250 ns to follow it.

.include osc_params.spice
.option method=trap

*------------------------------------------------------------------------------
* Supplies, enables and band driver
*------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vhigh   lhigh   0       {vdd}
vlow    llow    0       0
ren     lhigh   en      1k
vctl    vctl    0       0.9
vb0     bs0     0       0
vb1     bs1     0       0
vb2     bs2     0       0
vb3     bs3     0       0
vb4     bs4     0       0
rb0     bs0     b0      1k
rb1     bs1     b1      1k
rb2     bs2     b2      1k
rb3     bs3     b3      1k
rb4     bs4     b4      1k

* ratio 24 at the counter, as the logic's buffers would hold it
rn0     llow    n0      1k
rn1     llow    n1      1k
rn2     llow    n2      1k
rn3     lhigh   n3      1k
rn4     lhigh   n4      1k

*------------------------------------------------------------------------------
* Bias, oscillator and divider chain as in pll_top
*------------------------------------------------------------------------------
xbias   vdd 0 en ib_vco ib_div ib_buf ib_cp vmid             bias
rcp     ib_cp   0       25k

xcore   vdd 0 lo_p lo_n ib_vco en                            vco_core
xxfmr   lo_p lo_n vdd s1 s2 sct                              xfmr
xtune   s1 s2 sct vctl b0 b1 b2 b3 b4 vdd 0                  vco_tune

xdiv23  vdd 0 lo_p lo_n mc pre_p pre_n ib_div en             div23
xbuf    vdd 0 pre_p pre_n pre_clk ib_buf en                  cml2cmos
xcount  vdd 0 pre_clk n0 n1 n2 n3 n4 mc divout win en        counter

* LO load and start-up kick
clo_p   lo_p    0       100f
clo_n   lo_n    0       100f
ikick   0       lo_p    pwl(0 0 20p 2m 60p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save lo_p lo_n vctl vmid

* up to three cases
foreach k 0 1 2
  if $k < cases
    let code = band_$k
    let bit = code - 2 * floor(code / 2)
    let volts = bit * vsupply
    alter vb0 dc = $&volts
    let code = floor(code / 2)
    let bit = code - 2 * floor(code / 2)
    let volts = bit * vsupply
    alter vb1 dc = $&volts
    let code = floor(code / 2)
    let bit = code - 2 * floor(code / 2)
    let volts = bit * vsupply
    alter vb2 dc = $&volts
    let code = floor(code / 2)
    let bit = code - 2 * floor(code / 2)
    let volts = bit * vsupply
    alter vb3 dc = $&volts
    let code = floor(code / 2)
    let bit = code - 2 * floor(code / 2)
    let volts = bit * vsupply
    alter vb4 dc = $&volts
    let volts = vctrl_$k
    alter vctl dc = $&volts

    tran $&step_max $&osc_stop 0 $&step_max
    let vd = v(lo_p) - v(lo_n)
    set table = "osc_$k"
    wrdata $table vd v(vctl) v(vmid)
    destroy all
  end
end

quit
.endc

.end
