*------------------------------------------------------------------------------
* cp.spice   Current-steering charge pump with dump follower
*------------------------------------------------------------------------------

.subckt cp vdd vss up upb dn dnb out ib en

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
xmenp   enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmenn   enb   en    vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

*------------------------------------------------------------------------------
* Bias mirrors
*------------------------------------------------------------------------------
* reference diode, twin of the DAC's on the shared 40 uA
xmref   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
* gate line passed by en and grounded in standby, so the diode keeps its
* share of the bias current and the mirrors switch off
xmpass  ib    en    nbias vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmgnd   nbias enb   vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* PMOS reference, 20 uA
xmpn    pref  nbias vss   vss   sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
* wide diode, low Vdsat in the source it sets
xmpd    pref  pref  vdd   vdd   sky130_fd_pr__pfet_01v8     w=24   l=1    ad=6.96  as=6.96  pd=48.58 ps=48.58
xmpoff  pref  en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* cascode gate biases, 5 uA each
xmcnp   vcn   pref  vdd   vdd   sky130_fd_pr__pfet_01v8     w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58
* long diode puts the sink's drain near 0.25 V
xmcnd   vcn   vcn   vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=5    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmcpn   vcp   nbias vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
* puts the source's drain near vdd - 0.3 V
xmcpd   vcp   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=1.1  ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* Pump currents
*------------------------------------------------------------------------------
* 1.0 mA from 20 uA. 52 units rather than 50, because the sources sit near
* 0.3 V where the reference diode sits at 0.78 V, and the lower Vds costs
* about 4 %
xmsrc   psrc0 pref  vdd   vdd   sky130_fd_pr__pfet_01v8     w=24   l=1    ad=6.96  as=6.96  pd=48.58 ps=48.58 m=52
xmsnk   nsnk0 nbias vss   vss   sky130_fd_pr__nfet_01v8     w=4.1  l=1    ad=1.19  as=1.19  pd=8.78  ps=8.78  m=52
* short wide cascodes, low Vdsat and small drain junctions
xmsrcc  psrc  vcp   psrc0 vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=25
xmsnkc  nsnk  vcn   nsnk0 vss   sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=25

* offset sink, 6 units 5 % wide for 120 uA, cascoded so it holds over the range
xmoff   offm  nbias vss   vss   sky130_fd_pr__nfet_01v8     w=4.2  l=1    ad=1.22  as=1.22  pd=8.98  ps=8.98  m=6
xmoffc  out   vcn   offm  vss   sky130_fd_pr__nfet_01v8     w=10   l=0.35 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=5

* steering switches, sized for about 60 mV at the 0.4 V compliance ends
xmupo   out   upb   psrc  vdd   sky130_fd_pr__pfet_01v8     w=40   l=0.15 ad=5.8   as=8.7   pd=41.16 ps=61.74 nf=4
xmupd   dump  up    psrc  vdd   sky130_fd_pr__pfet_01v8     w=40   l=0.15 ad=5.8   as=8.7   pd=41.16 ps=61.74 nf=4
xmdno   out   dn    nsnk  vss   sky130_fd_pr__nfet_01v8     w=20   l=0.15 ad=2.9   as=4.35  pd=21.16 ps=31.74 nf=4
xmdnd   dump  dnb   nsnk  vss   sky130_fd_pr__nfet_01v8     w=20   l=0.15 ad=2.9   as=4.35  pd=21.16 ps=31.74 nf=4

*------------------------------------------------------------------------------
* Dump follower
*------------------------------------------------------------------------------
* 240 uA tail, twice the 120 uA that the dump node loses on average in lock
xmtail  tail  nbias vss   vss   sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=12
* LVT pair keeps the tail in saturation down to out = 0.4 V
xmin    mir   out   tail  vss   sky130_fd_pr__nfet_01v8_lvt w=30   l=0.5  ad=8.7   as=8.7   pd=60.58 ps=60.58
xmfb    dump  dump  tail  vss   sky130_fd_pr__nfet_01v8_lvt w=30   l=0.5  ad=8.7   as=8.7   pd=60.58 ps=60.58
xmld    mir   mir   vdd   vdd   sky130_fd_pr__pfet_01v8     w=24   l=0.5  ad=6.96  as=6.96  pd=48.58 ps=48.58
xmlo    dump  mir   vdd   vdd   sky130_fd_pr__pfet_01v8     w=24   l=0.5  ad=6.96  as=6.96  pd=48.58 ps=48.58
* 8 pF holds the dump node through an up pulse and sets the follower's
* single pole
xcdump  dump  vss   sky130_fd_pr__cap_mim_m3_1 w=63 l=63

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
cw_psrc  psrc  vss  20f
cw_nsnk  nsnk  vss  20f
cw_dump  dump  vss  10f
cw_out   out   vss  20f
cw_nbias nbias vss  10f
cw_pref  pref  vss  10f
cw_vcn   vcn   vss  5f
cw_vcp   vcp   vss  5f
cw_psrc0 psrc0 vss  10f
cw_nsnk0 nsnk0 vss  10f
cw_offm  offm  vss  2f
cw_mir   mir   vss  3f
cw_tail  tail  vss  3f
cw_enb   enb   vss  2f

.ends cp
