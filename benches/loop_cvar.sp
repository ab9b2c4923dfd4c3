loop_cvar: varactor load on vctrl at the chosen band
*------------------------------------------------------------------------------
* loop_cvar.sp   Capacitance of the tuning network on vctrl at 1 MHz
*------------------------------------------------------------------------------
* Run by pllsim/loop.py, whose cvar_params.spice gives the band and vctrl.

.include cvar_params.spice

vdd     vdd     0       {vdd}
ven     en      0       {vdd}
xbias   vdd 0 en ib_vco ib_div ib_buf ib_cp vmid             bias
rdiv    ib_div  0       25k
rbuf    ib_buf  0       25k
rcp     ib_cp   0       12k

* band code, lowest bit first
vb0     b0      0       {vdd * (band - 2 * floor(band / 2))}
vb1     b1      0       {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb2     b2      0       {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb3     b3      0       {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb4     b4      0       {vdd * (floor(band / 16) - 2 * floor(band / 32))}

* oscillator off, so only the small-signal load remains
xcore   vdd 0 lo_p lo_n ib_vco 0                             vco_core
xxfmr   lo_p lo_n vdd s1 s2 sct                              xfmr
xtune   s1 s2 sct vctrl b0 b1 b2 b3 b4 vdd 0                 vco_tune
vctl    vctrl   0       dc {vtune} ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cvar = -imag(i(vctl)) / (2 * pi * 1e6)
echo varactor load = $&cvar
quit
.endc

.end
