*------------------------------------------------------------------------------
* noise_osc_core.spice   Core subcircuit for the device copy test
*------------------------------------------------------------------------------
.subckt vco_core vdd vss p1 p2 ib en
* pair
xm1    p1    g1    tail  vss   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=17.4 as=17.4 pd=67 ps=67
xm2    p2    g2    tail  vss   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=67 ps=67
.ends vco_core
