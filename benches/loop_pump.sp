loop_pump: pump and sink offset currents at the preset vctrl
*------------------------------------------------------------------------------
* loop_pump.sp   Pump currents into a held output
*------------------------------------------------------------------------------
* Run by pllsim/loop.py, whose pump_params.spice gives the output voltage.

.include pump_params.spice

vdd     vdd     0       {vdd}
ven     en      0       {vdd}
xbias   vdd 0 en ib_vco ib_div ib_buf ib_cp vmid             bias
rvco    ib_vco  0       25k
rdiv    ib_div  0       25k
rbuf    ib_buf  0       25k

* detector levels, stepped by the control section
vup     up      0       0
vupb    upb     0       {vdd}
vdn     dn      0       0
vdnb    dnb     0       {vdd}
vwin    win     0       0

xcp     vdd 0 up upb dn dnb out ib_cp en                      cp
xqdac   vdd 0 0 0 0 0 0 0 0 0 0 win out ib_cp en              qdac
vout    out     0       {vout}

.control
set num_threads=1

* idle: the sink offset alone
op
let idle = i(vout)
echo pump idle = $&idle

* up on
alter vup dc = $&vsupply
alter vupb dc = 0
op
let upon = i(vout)
echo pump upon = $&upon

* down on
alter vup dc = 0
alter vupb dc = $&vsupply
alter vdn dc = $&vsupply
alter vdnb dc = 0
op
let dnon = i(vout)
echo pump dnon = $&dnon
quit
.endc

.end
