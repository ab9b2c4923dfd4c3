*------------------------------------------------------------------------------
* blocks_b.spice   Behavioural stand-ins of the analog blocks
*------------------------------------------------------------------------------
* Debugging only, never behind a sign-off figure. Each stand-in carries its
* block's own name and ports. The loop script includes this file with a copy of
* the netlist whose cells are renamed BLOCK_transistor, so the loop decks run
* unchanged on the stand-ins. The prescaler, counter and detector stand-ins
* here only load their neighbours: in the loop they run in behav/digital_b.sv.

.param bvdd = 1.8

* smooth logic level
.func lvl(x) {0.5 * (1 + tanh((x - bvdd / 2) / 0.04))}

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
.subckt bias vdd vss en ib_vco ib_div ib_buf ib_cp vmid
ivco    vdd     ib_vco  dc 20u
idiv    vdd     ib_div  dc 20u
ibuf    vdd     ib_buf  dc 20u
icp     vdd     ib_cp   dc 40u
rmid1   vdd     vmid    10k
rmid2   vmid    vss     10k
.ends bias

*------------------------------------------------------------------------------
* Oscillator
*------------------------------------------------------------------------------
* The tuning network holds the phase, integrated as its deviation from fnom to
* keep the node small, and drives the secondary. The stand-in core runs
* whenever it is powered.
.subckt vco_core vdd vss p1 p2 ib en
rib     ib      vss     10k
.ends vco_core

.subckt xfmr p1 p2 pct s1 s2 sct
rct     sct     0       1k
bp1     p1i     0       v = v(pct) + 4.5 * (v(s1) - v(sct))
bp2     p2i     0       v = v(pct) + 4.5 * (v(s2) - v(sct))
rp1     p1i     p1      100
rp2     p2i     p2      100
.ends xfmr

.subckt vco_tune s1 s2 sct vctrl b0 b1 b2 b3 b4 vdd vss
+ fnom=2.44e9 fband0=2.25e9 fstep=13e6 kvco=36e6 vmid=0.9 amp=0.133
bband   band    0       v = lvl(v(b0)) + 2 * lvl(v(b1)) + 4 * lvl(v(b2)) + 8 * lvl(v(b3))
+ + 16 * lvl(v(b4))
bdev    dev     0       v = 2 * pi * (fband0 + fstep * v(band) + kvco * (v(vctrl) - vmid) - fnom)
aphase  dev     phase   integrate
.model integrate int (gain=1 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1)
bs1     s1i     0       v = v(sct) + amp * sin(2 * pi * fnom * time + v(phase))
bs2     s2i     0       v = v(sct) - amp * sin(2 * pi * fnom * time + v(phase))
rs1     s1i     s1      100
rs2     s2i     s2      100
* varactor load on vctrl
cvar    vctrl   vss     2.5p
.ends vco_tune

*------------------------------------------------------------------------------
* Divider chain and detector: loads only
*------------------------------------------------------------------------------
.subckt div23 vdd vss inp inn mc outp outn ib en
rib     ib      vss     10k
cinp    inp     vss     20f
cinn    inn     vss     20f
routp   outp    vss     10k
routn   outn    vdd     10k
.ends div23

.subckt cml2cmos vdd vss inp inn out ib en
rib     ib      vss     10k
bout    outi    vss     v = v(vdd) * lvl(0.9 + 5 * (v(inp) - v(inn))) * lvl(v(en))
rout    outi    out     200
.ends cml2cmos

.subckt counter vdd vss clk n0 n1 n2 n3 n4 mc divout win en
cclk    clk     vss     5f
rmc     mc      vss     10k
rdiv    divout  vss     10k
rwin    win     vss     10k
.ends counter

.subckt pfd vdd vss ref div up upb dn dnb en
rup     up      vss     10k
rupb    upb     vdd     10k
rdn     dn      vss     10k
rdnb    dnb     vdd     10k
.ends pfd

*------------------------------------------------------------------------------
* Pump, cancellation DAC and filter
*------------------------------------------------------------------------------
.subckt cp vdd vss up upb dn dnb out ib en icp=1m offset=0.12
rib     ib      vss     10k
bcp     vss     out     i = lvl(v(en)) * (icp * (lvl(v(up)) - lvl(v(dn))) - offset * icp)
.ends cp

.subckt qdac vdd vss q0 q1 q2 q3 q4 q5 q6 q7 q8 win out ib en icp=1m
rib     ib      vss     10k
bcode   code    0       v = lvl(v(q0)) + 2 * lvl(v(q1)) + 4 * lvl(v(q2)) + 8 * lvl(v(q3))
+ + 16 * lvl(v(q4)) + 32 * lvl(v(q5)) + 64 * lvl(v(q6)) + 128 * lvl(v(q7)) - 256 * lvl(v(q8))
bdac    vss     out     i = -lvl(v(en)) * lvl(v(win)) * v(code) * icp / 128
.ends qdac

.subckt lpf vdd vss in vctrl park vmid
r1      in      n1      4k
c1      n1      vss     300p
c2      in      vss     5p
r3      in      vctrl   200
c3      vctrl   vss     0.2p
* park switches of 100 ohm
bpark   in      vmid    i = (v(in) - v(vmid)) * lvl(v(park)) / 100
bpark1  n1      vmid    i = (v(n1) - v(vmid)) * lvl(v(park)) / 100
bpark3  vctrl   vmid    i = (v(vctrl) - v(vmid)) * lvl(v(park)) / 100
.ends lpf
