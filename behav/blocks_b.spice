*------------------------------------------------------------------------------
* blocks_b.spice   Behavioural stand-ins of the analog blocks
*------------------------------------------------------------------------------
* Debugging only: the loop script swaps these in by name (BLOCK -> BLOCK_b).
* They carry the blocks' own ports and never stand behind a sign-off figure.
* The oscillator's stand-in replaces vco_core, xfmr and vco_tune together.

.param bvdd = 1.8

* smooth logic level
.func lvl(x) {0.5*(1+tanh((x-bvdd/2)/0.04))}

*------------------------------------------------------------------------------
* bias
*------------------------------------------------------------------------------
.subckt bias_b vdd vss en ib_vco ib_div ib_buf ib_cp vmid
ivco  vdd ib_vco  dc 20u
idiv  vdd ib_div  dc 20u
ibuf  vdd ib_buf  dc 20u
icp   vdd ib_cp   dc 40u
rmid1 vdd vmid 10k
rmid2 vmid vss 10k
.ends bias_b

*------------------------------------------------------------------------------
* oscillator: core, transformer and tuning together
*------------------------------------------------------------------------------
* Phase is integrated as its deviation from fnom, to keep the node small.
.subckt osc_b vdd vss p1 p2 vctrl b0 b1 b2 b3 b4 en
+ fnom=2.44e9 fband0=2.25e9 fstep=13e6 kvco=36e6 vmid=0.9 amp=0.6
bband band 0 v = lvl(v(b0)) + 2*lvl(v(b1)) + 4*lvl(v(b2)) + 8*lvl(v(b3)) + 16*lvl(v(b4))
bdev  dev 0 v = 2*pi*(fband0 + fstep*v(band) + kvco*(v(vctrl)-vmid) - fnom)
aphase dev phase integrate
.model integrate int (gain=1 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1)
bp1   p1i vss v = v(vdd) + amp*lvl(v(en))*sin(2*pi*fnom*time + v(phase))
bp2   p2i vss v = v(vdd) - amp*lvl(v(en))*sin(2*pi*fnom*time + v(phase))
rp1   p1i p1 100
rp2   p2i p2 100
* varactor load on vctrl
cvar  vctrl vss 2.5p
.ends osc_b

*------------------------------------------------------------------------------
* buffer (prescaler, counter and detector stand-ins live in digital_b.sv)
*------------------------------------------------------------------------------
.subckt cml2cmos_b vdd vss inp inn out ib en
rib   ib vss 10k
bout  outi vss v = v(vdd)*lvl(0.9 + 5*(v(inp)-v(inn)))*lvl(v(en))
rout  outi out 200
.ends cml2cmos_b

*------------------------------------------------------------------------------
* pump, cancellation DAC, filter
*------------------------------------------------------------------------------
.subckt cp_b vdd vss up upb dn dnb out ib en icp=400u offset=0.12
rib   ib vss 10k
bcp   vss out i = lvl(v(en))*(icp*(lvl(v(up)) - lvl(v(dn))) - offset*icp)
.ends cp_b

.subckt qdac_b vdd vss q0 q1 q2 q3 q4 q5 q6 q7 q8 win out ib en icp=400u
rib   ib vss 10k
bcode code 0 v = lvl(v(q0)) + 2*lvl(v(q1)) + 4*lvl(v(q2)) + 8*lvl(v(q3)) + 16*lvl(v(q4))
+ + 32*lvl(v(q5)) + 64*lvl(v(q6)) + 128*lvl(v(q7)) - 256*lvl(v(q8))
bdac  vss out i = -lvl(v(en))*lvl(v(win))*v(code)*icp/512
.ends qdac_b

.subckt lpf_b vdd vss in vctrl park vmid
r1    in n1 11k
c1    n1 vss 60p
c2    in vss 2.2p
r3    in vctrl 1k
c3    vctrl vss 0.2p
* park switches of 100 ohm
bpark  in vmid i = (v(in)-v(vmid))*lvl(v(park))/100
bpark1 n1 vmid i = (v(n1)-v(vmid))*lvl(v(park))/100
bpark3 vctrl vmid i = (v(vctrl)-v(vmid))*lvl(v(park))/100
.ends lpf_b
