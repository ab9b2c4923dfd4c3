*------------------------------------------------------------------------------
* bias.spice   Beta multiplier, V/R pump reference and vmid
*------------------------------------------------------------------------------
* The pump reference is vmid over 45 kohm of res_high_po 1.41 um wide, the
* width of the filter's R1, so Icp*R1 follows the supply and not the sheet.

.subckt bias vdd vss en ib_vco ib_div ib_buf ib_cp vmid

*------------------------------------------------------------------------------
* enable
*------------------------------------------------------------------------------
xien_p  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xien_n  enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_p  pg    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_n  ng    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_g  og    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* beta multiplier, 10 uA a branch
*------------------------------------------------------------------------------
xcore1  ng    ng    vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* 4x unit for the delta-Vgs
xcore2  pg    ng    ns    vss  sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
* 2 um PMOS units hold the outputs within about 2 % from 0 to 1.4 V
xcore3  pg    pg    vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xcore4  ng    pg    vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
* sets 10 uA with the 4x pair
xrs     ns    vss   vss  sky130_fd_pr__res_high_po w=1.41 l=28

*------------------------------------------------------------------------------
* start-up
*------------------------------------------------------------------------------
* weak pull-up, about 1 uA while running
xsu_p   su    enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_n   su    ng    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_c   su    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_k   pg    su    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* mirror outputs, 20 uA each
*------------------------------------------------------------------------------
xvco    ib_vco pg   vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdiv    ib_div pg   vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xbuf    ib_buf pg   vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

*------------------------------------------------------------------------------
* V/R reference, vmid forced on rvr
*------------------------------------------------------------------------------
* low-Vt pair keeps the tail in saturation with inputs at vdd/2
xota1   od    x     ts    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota2   og    vmid  ts    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota3   od    od    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota4   og    od    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotat   ts    ng    vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xvr     x     og    vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 m=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xcp     ib_cp og    vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 m=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
* dominant pole of the V/R loop
xcc     og    vdd   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* eight 5.6 kohm segments, 45 kohm for 20 uA at vdd/2
xrvr1   x     rv1   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrvr2   rv1   rv2   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrvr3   rv2   rv3   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrvr4   rv3   rv4   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrvr5   rv4   rv5   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrvr6   rv5   rv6   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrvr7   rv6   rv7   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrvr8   rv7   vss   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22

*------------------------------------------------------------------------------
* vmid divider, 20 uA
*------------------------------------------------------------------------------
* wide switch keeps vmid within 0.3 % of vdd/2
xmid_s  top   enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xrt1    top   rt1   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrt2    rt1   rt2   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrt3    rt2   rt3   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrt4    rt3   rt4   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrt5    rt4   rt5   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrt6    rt5   rt6   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrt7    rt6   rt7   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrt8    rt7   vmid  vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrb1    vmid  rb1   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrb2    rb1   rb2   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrb3    rb2   rb3   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrb4    rb3   rb4   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrb5    rb4   rb5   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrb6    rb5   rb6   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrb7    rb6   rb7   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrb8    rb7   vss   vss  sky130_fd_pr__res_high_po w=1.41 l=23.22

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_pg   pg    vss   10f
cw_ng   ng    vss   5f
cw_og   og    vss   10f
cw_x    x     vss   5f
cw_ns   ns    vss   2f
cw_su   su    vss   2f
cw_od   od    vss   2f
cw_ts   ts    vss   2f
cw_vmid vmid  vss   20f

.ends bias
