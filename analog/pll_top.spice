*------------------------------------------------------------------------------
* pll_top.spice   Analog blocks of the PLL joined
*------------------------------------------------------------------------------
* The modulator's ratio and error codes (n*, q*) and the enables come from the
* logic through its own output buffers, which the deck places. The prescaler
* runs with the oscillator, so the counter's release on a reference edge sets
* the divider's phase, as the prescaler takes about 30 ns to start.

.subckt pll_top vdd vss ref bias_en vco_en div_en cp_en park
+ b0 b1 b2 b3 b4 n0 n1 n2 n3 n4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8
+ divout lo_p lo_n vctrl

* bias and references
xbias    vdd vss bias_en ib_vco ib_div ib_buf ib_cp vmid            bias

* oscillator, primary centre tap on vdd
xcore    vdd vss lo_p lo_n ib_vco vco_en                            vco_core
xxfmr    lo_p lo_n vdd s1 s2 sct                                    xfmr
xtune    s1 s2 sct vctrl b0 b1 b2 b3 b4 vdd vss                     vco_tune

* divider chain
xdiv23   vdd vss lo_p lo_n mc pre_p pre_n ib_div vco_en             div23
xbuf     vdd vss pre_p pre_n pre_clk ib_buf vco_en                  cml2cmos
xcount   vdd vss pre_clk n0 n1 n2 n3 n4 mc divout win div_en        counter

* detector, pump and cancellation
xpfd     vdd vss ref divout up upb dn dnb cp_en                     pfd
xcp      vdd vss up upb dn dnb cpout ib_cp cp_en                    cp
xqdac    vdd vss q0 q1 q2 q3 q4 q5 q6 q7 q8 win cpout ib_cp cp_en   qdac

* loop filter
xlpf     vdd vss cpout vctrl park vmid                              lpf

.ends pll_top
