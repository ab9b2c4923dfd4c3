cp_current: pump currents, mismatch, offset and leakage over the output range
*------------------------------------------------------------------------------
* cp_current.sp   Pump currents against output voltage
*------------------------------------------------------------------------------
* Currents are read at out, held by vout through 10 ohm. Each is taken
* against the idle state (up and dn inactive), so the constant offset sink
* drops out of iup and idn and is printed on its own as ioffset. mismatch_pct
* is the worst |iup - idn| as a share of Icp = 1.0 mA over the compliance
* range 0.4 V to vdd - 0.4 V, mismatch_to_1v4_pct the same up to 1.4 V at
* any supply. mismatch_reset_pct is taken with both switches on, as in the
* reset pulse. leak_na is the largest output current in standby over the
* same range.


*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
* V/R current shared with the DAC, whose diode is stood in for here
vddb    vddb  0     {vdd}
iib     vddb  ib    40u
xdacref ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* Static controls through the driver's impedance
*------------------------------------------------------------------------------
ven     ens   0     {vdd}
vup     ups   0     0
vupb    upbs  0     {vdd}
vdn     dns   0     0
vdnb    dnbs  0     {vdd}
ren     ens   en    1k
rup     ups   up    1k
rupb    upbs  upb   1k
rdn     dns   dn    1k
rdnb    dnbs  dnb   1k

*------------------------------------------------------------------------------
* Pump with its output held
*------------------------------------------------------------------------------
xcp     vdd vss up upb dn dnb out ib en   cp
vout    outs  0     0.9
rout    outs  out   10

.control
set num_threads=1

* idle, up, down, both, then standby
dc vout 0.4 1.5 0.05
let iidle = vout#branch
let idd   = -vdd#branch
let vsup  = v(vdd)[0]
let outv  = v(outs)
set vhigh = "$&vsup"
let pidle = idd[10] * vsup * 1e3
alter vup  dc = $vhigh
alter vupb dc = 0
dc vout 0.4 1.5 0.05
let iupon = vout#branch
alter vup  dc = 0
alter vupb dc = $vhigh
alter vdn  dc = $vhigh
alter vdnb dc = 0
dc vout 0.4 1.5 0.05
let idnon = vout#branch
alter vup  dc = $vhigh
alter vupb dc = 0
dc vout 0.4 1.5 0.05
let iboth = vout#branch
alter vup  dc = 0
alter vupb dc = $vhigh
alter vdn  dc = 0
alter vdnb dc = $vhigh
alter ven  dc = 0
dc vout 0.4 1.5 0.05
let ileak = vout#branch
let istby = -vdd#branch

* figures
setplot dc5
let points = length(dc1.iidle) + length(dc2.iupon) + length(dc3.idnon) + length(dc4.iboth) + length(ileak)
if points ne 115
  echo "error: a sweep did not complete"
  quit 1
end
let iup  = (dc2.iupon - dc1.iidle) * 1e6
let idn  = (dc1.iidle - dc3.idnon) * 1e6
let ireset = (dc4.iboth - dc1.iidle) * 1e6
let ioff = -dc1.iidle * 1e6
* mismatch over the compliance range, then up to 1.4 V
let sweep = dc1.outv
let inrange = sweep le (dc1.vsup - 0.4 + 1e-6)
let mis  = vecmax(abs(iup - idn) * inrange) / 10
let misr = vecmax(abs(ireset) * inrange) / 10
let below = sweep le 1.4 + 1e-6
let misall = vecmax(abs(iup - idn) * below) / 10
let leak = vecmax(abs(ileak) * inrange) * 1e9
let iupa = iup[0]
let iupb = iup[10]
let iupc = iup[20]
let idna = idn[0]
let idnb = idn[10]
let idnc = idn[20]
let ioffb = ioff[10]
let ioffspread = vecmax(ioff) - vecmin(ioff)
let pcp = dc1.pidle
let standby = vecmax(abs(istby)) * 1e9
echo "iup_ua_0v4 = $&iupa"
echo "iup_ua_0v9 = $&iupb"
echo "iup_ua_1v4 = $&iupc"
echo "idn_ua_0v4 = $&idna"
echo "idn_ua_0v9 = $&idnb"
echo "idn_ua_1v4 = $&idnc"
echo "mismatch_pct = $&mis"
echo "mismatch_reset_pct = $&misr"
echo "mismatch_to_1v4_pct = $&misall"
echo "ioffset_ua = $&ioffb"
echo "ioffset_spread_ua = $&ioffspread"
echo "leak_na = $&leak"
echo "power_idle_mw = $&pcp"
echo "standby_supply_na = $&standby"
.endc
.end
