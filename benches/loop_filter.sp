loop_filter: filter transimpedance with the varactor load
*------------------------------------------------------------------------------
* loop_filter.sp   vctrl over pump current, netlist filter and tuning network
*------------------------------------------------------------------------------
* Run by pllsim/loop.py, whose filter_params.spice gives the band and vctrl.

.include filter_params.spice

vdd     vdd     0       {vdd}
ven     en      0       {vdd}
vpark   park    0       0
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

* unit AC current into the filter, held at vctrl through 1 Gohm
xlpf    vdd 0 in vctrl park vmid                             lpf
iac     0       in      dc 0 ac 1
rhold   in      hold    1e9
vhold   hold    0       {vtune}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 200meg
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata transimpedance.txt zr zi
quit
.endc

.end
