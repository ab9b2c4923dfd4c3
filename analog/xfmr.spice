*------------------------------------------------------------------------------
* xfmr.spice   Coupled pi model of the 9:2 tank transformer
*------------------------------------------------------------------------------
* Each winding is split at its centre tap. Half-windings of one coil couple
* with kh and across the coils with kx, so the differential windings see
* Lp = 2 nH, Ls = Lp*(2/9)^2 and k = 2*kx/(1+kh) = 0.8.
* Metal resistance follows tc1 about the simulator's nominal 27 C.

.subckt xfmr p1 p2 pct s1 s2 sct

.param lhp = 0.6667n
.param lhs = {0.6667n*4/81}
.param rhp = 1.50
.param rhs = {1.50*4/81}
.param tcm = 3.9e-3

* primary halves
rp1   p1   np1   {rhp}   tc1={tcm}
lp1   np1  pct   {lhp}
rp2   p2   np2   {rhp}   tc1={tcm}
lp2   pct  np2   {lhp}

* secondary halves
rs1   s1   ns1   {rhs}   tc1={tcm}
ls1   ns1  sct   {lhs}
rs2   s2   ns2   {rhs}   tc1={tcm}
ls2   sct  ns2   {lhs}

* coupling
kpp   lp1  lp2   0.5
kss   ls1  ls2   0.5
kp1s1 lp1  ls1   0.6
kp1s2 lp1  ls2   0.6
kp2s1 lp2  ls1   0.6
kp2s2 lp2  ls2   0.6

* Oxide and substrate loss at each terminal, returned to the centre tap,
* so the winding's Q falls above the wanted band
cxp1  p1   xp1   60f
rxp1  xp1  pct   60
cxp2  p2   xp2   60f
rxp2  xp2  pct   60
cxs1  s1   xs1   {60f*81/4}
rxs1  xs1  sct   {60*4/81}
cxs2  s2   xs2   {60f*81/4}
rxs2  xs2  sct   {60*4/81}

.ends xfmr
