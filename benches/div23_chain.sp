div23_chain: prescaler, buffer and counter with the modulus loop closed
*------------------------------------------------------------------------------
* div23_chain.sp   Divider chain ratio with the real counter
*------------------------------------------------------------------------------

.param fin   = 2.44e9
.param swing = 0.6
.param rsrc  = 150
.param b0    = 1
.param b1    = 0
.param b2    = 0
.param b3    = 1
.param b4    = 1

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
vdiv    vdd_div  0  {vdd}
vbuf    vdd_buf  0  {vdd}
vcount  vdd_cnt  0  {vdd}
vlog    vdd_log  0  {vdd}
vss     vss      0  0
iibd    vdd_log  ib_div  20u
iibb    vdd_log  ib_buf  20u

*------------------------------------------------------------------------------
* Oscillator primary, centred on vdd, through the tank's impedance
*------------------------------------------------------------------------------
vlop    src_p  0  sin({vdd} {swing} {fin} 0 0 0)
vlon    src_n  0  sin({vdd} {swing} {fin} 0 0 180)
rlop    src_p  lo_p  {rsrc}
rlon    src_n  lo_n  {rsrc}

*------------------------------------------------------------------------------
* Ratio bits and counter enable through kit buffers
*------------------------------------------------------------------------------
vn0     n0_src  0  {b0*vdd}
vn1     n1_src  0  {b1*vdd}
vn2     n2_src  0  {b2*vdd}
vn3     n3_src  0  {b3*vdd}
vn4     n4_src  0  {b4*vdd}
xbn0    n0_src  vss  vss  vdd_log  vdd_log  n0  sky130_fd_sc_hd__buf_2
xbn1    n1_src  vss  vss  vdd_log  vdd_log  n1  sky130_fd_sc_hd__buf_2
xbn2    n2_src  vss  vss  vdd_log  vdd_log  n2  sky130_fd_sc_hd__buf_2
xbn3    n3_src  vss  vss  vdd_log  vdd_log  n3  sky130_fd_sc_hd__buf_2
xbn4    n4_src  vss  vss  vdd_log  vdd_log  n4  sky130_fd_sc_hd__buf_2
ven     en_src  0  pwl(0 0 3n 0 3.05n {vdd})
xben    en_src  vss  vss  vdd_log  vdd_log  en_cnt  sky130_fd_sc_hd__buf_2
vendiv  en      0  {vdd}

*------------------------------------------------------------------------------
* Divider chain
*------------------------------------------------------------------------------
xdiv    vdd_div  vss  lo_p  lo_n  mc  pre_p  pre_n  ib_div  en  div23
xbuf    vdd_buf  vss  pre_p pre_n clk ib_buf en  cml2cmos
xcount  vdd_cnt  vss  clk  n0 n1 n2 n3 n4  mc  divout  win  en_cnt  counter

* PFD input and the DAC window
cpfd    divout  0  10f
cwin    win     0  20f

.options method=trap

.control
set num_threads=1

* vectors kept across runs must exist before the first one
let tin     = 1/2.44e9
let fails   = 0
let ratio   = 0
let ratio_n21 = 0
let ratio_n25 = 0

* four divout periods after 12 ns, for 21 (10101) and 25 (11001)
foreach nratio 21 25
  if $nratio = 21
    alterparam b1 = 0
    alterparam b2 = 1
    alterparam b3 = 0
  else
    alterparam b1 = 0
    alterparam b2 = 0
    alterparam b3 = 1
  end
  reset
  let tstop = 12n + 4.5*$nratio*tin
  tran 5p $&tstop 0 5p

  let vmid = 0.5*v(vdd_div)[0]
  let nt   = length(time)
  let ta   = time[0,nt-2]
  let tb   = time[1,nt-1]
  let da   = v(divout)[0,nt-2] - vmid
  let db   = v(divout)[1,nt-1] - vmid
  let up   = (da lt 0) * (db ge 0)
  let den  = up*(db - da) + (1 - up)
  let tc   = ta - da*(tb - ta)/den
  let sel  = up * (ta ge 12n)
  let count = mean(sel)*length(sel)
  let first = vecmin(tc*sel + (1 - sel))
  let last  = vecmax(tc*sel)
  if count lt 4
    echo "error: $&count divout edges with ratio $nratio, 4 expected"
    let fails = fails + 1
  else
    let ratio = (last - first)/(count - 1)/tin
  end
  if $nratio = 21
    let ratio_n21 = ratio
  else
    let ratio_n25 = ratio
  end
end

if fails = 0
  print ratio_n21 ratio_n25
else
  echo "error: $&fails chain runs failed, no figures printed"
end
.endc

.end
