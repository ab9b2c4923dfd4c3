*------------------------------------------------------------------------------
* counter.spice   TSPC pulse-swallow counter after the prescaler
*------------------------------------------------------------------------------
* n4 is set for every ratio from 21 to 28, so it is not used.

.subckt counter vdd vss clk n0 n1 n2 n3 n4 mc divout win en

*------------------------------
* clock gate and enable
*------------------------------
* A low en stops the clock and holds tc high, so the first clock edge after
* release loads the ratio without raising divout.
xm1   gclk_b      clk         gate_s      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2   gate_s      en          vss         vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3   gclk_b      clk         vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4   gclk_b      en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm5   gclk        gclk_b      vss         vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sharp edges for nine flip-flops
xm6   gclk        gclk_b      vdd         vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm7   en_b        en          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm8   en_b        en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm9   n3_b        n3          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm10  n3_b        n3          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

*------------------------------
* program counter
*------------------------------
* Each flip-flop is a TSPC stage with its logic in the input stage, so its
* output is the complement of that logic one period later.
* The register shifts from q0 to q3 with ~(q2 | q3) fed back. The load
* picks the start state from P, so pre_tc is high in the second-to-last
* period and tc in the last.

* q3_b = ~(tc ? (n3 ? n2 : n1) : q2)
xm11  q3_x        tc          q3_a1       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm12  q3_a1       n2          q3_a2       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm13  q3_a2       n3          vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm14  q3_a1       n1          q3_a3       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm15  q3_a3       n3_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm16  q3_x        tc_b        q3_b1       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm17  q3_b1       q2          vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm18  vdd         tc          q3_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm19  vdd         n2          q3_u3       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm20  vdd         n3          q3_u3       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm21  q3_u3       n1          q3_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm22  q3_u3       n3_b        q3_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm23  q3_u2       tc_b        q3_u1       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ select next to X, stack above stays charged
xm24  q3_u2       q2          q3_u1       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm25  q3_u1       gclk        q3_x        vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm26  q3_y        gclk        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ slow precharge, Q holds as the clock falls
xm27  q3_y        q3_x        q3_z        vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide, Y falls before Q can dip
xm28  q3_z        gclk        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm29  q3_b        q3_y        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm30  q3_b        gclk        q3_w        vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm31  q3_w        q3_y        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm32  q3_b        en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ held high while disabled

* q2 = tc ? ~(n1 | n2 & n3) : q1
xm33  q2_x        tc          q2_a1       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm34  q2_a1       n1          vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm35  q2_a1       n2          q2_a2       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm36  q2_a2       n3          vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm37  q2_x        tc_b        q2_b1       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm38  q2_b1       q1_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm39  vdd         tc          q2_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm40  vdd         n1          q2_u3       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm41  q2_u3       n2          q2_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm42  q2_u3       n3          q2_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm43  q2_u2       tc_b        q2_u1       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm44  q2_u2       q1_b        q2_u1       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm45  q2_u1       gclk        q2_x        vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm46  q2_y        gclk        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm47  q2_y        q2_x        q2_z        vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm48  q2_z        gclk        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm49  q2          q2_y        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm50  q2          gclk        q2_w        vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm51  q2_w        q2_y        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm52  q2          en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* q1_b = ~(tc ? n1 : q0)
xm53  q1_x        tc          q1_a1       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm54  q1_a1       n1          vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm55  q1_x        tc_b        q1_b1       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm56  q1_b1       q0          vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm57  vdd         tc          q1_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm58  vdd         n1          q1_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm59  q1_u2       tc_b        q1_u1       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm60  q1_u2       q0          q1_u1       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm61  q1_u1       gclk        q1_x        vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm62  q1_y        gclk        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm63  q1_y        q1_x        q1_z        vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm64  q1_z        gclk        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm65  q1_b        q1_y        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm66  q1_b        gclk        q1_w        vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm67  q1_w        q1_y        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm68  q1_b        en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* q0 = tc ? ~(n1 | ~n3) : ~(q2 | q3)
xm69  q0_x        tc          q0_a1       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm70  q0_a1       n1          vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm71  q0_a1       n3_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm72  q0_x        tc_b        q0_b1       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm73  q0_b1       q2          vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm74  q0_b1       q3          vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm75  vdd         tc          q0_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm76  vdd         n1          q0_u3       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm77  q0_u3       n3_b        q0_u2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm78  q0_u2       tc_b        q0_u1       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm79  q0_u2       q2          q0_u4       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm80  q0_u4       q3          q0_u1       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm81  q0_u1       gclk        q0_x        vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm82  q0_y        gclk        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm83  q0_y        q0_x        q0_z        vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm84  q0_z        gclk        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm85  q0          q0_y        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm86  q0          gclk        q0_w        vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm87  q0_w        q0_y        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm88  q0          en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decode polarities
xm89  q3          q3_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm90  q3          q3_b        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm91  q2_b        q2          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm92  q2_b        q2          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm93  q1          q1_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm94  q1          q1_b        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

*------------------------------
* terminal count
*------------------------------

* pre_tc = q3 & q2 & ~q1, one period ahead
xm95  pre_tc_x    q3_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm96  pre_tc_x    q2_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm97  pre_tc_x    q1          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm98  pre_tc_x    gclk        pre_tc_u1   vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ four-high stack, X rises within the low phase
xm99  pre_tc_u2   q3_b        pre_tc_u1   vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm100 pre_tc_u3   q2_b        pre_tc_u2   vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm101 vdd         q1          pre_tc_u3   vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm102 pre_tc_y    gclk        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm103 pre_tc_y    pre_tc_x    pre_tc_z    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm104 pre_tc_z    gclk        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm105 pre_tc      pre_tc_y    vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm106 pre_tc      gclk        pre_tc_w    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm107 pre_tc_w    pre_tc_y    vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm108 pre_tc      en_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ held low while disabled
xm109 pre_tc_b    pre_tc      vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm110 pre_tc_b    pre_tc      vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tc
xm111 tc_x        pre_tc_b    vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm112 tc_u1       gclk        tc_x        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm113 vdd         pre_tc_b    tc_u1       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm114 tc_y        gclk        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm115 tc_y        tc_x        tc_z        vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm116 tc_z        gclk        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm117 tc          tc_y        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm118 tc          gclk        tc_w        vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm119 tc_w        tc_y        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm120 tc          en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm121 tc_b        tc          vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ select of four multiplexers
xm122 tc_b        tc          vdd         vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------
* swallow bit
*------------------------------

* transparent while tc is high
* The node holds by charge for one divider period at most. Standby holds tc
* high, so it is static then.
xm123 n0_b        n0          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm124 n0_b        n0          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm125 sw_u1       n0_b        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm126 swallow     tc_b        sw_u1       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm127 swallow     tc          sw_d1       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm128 sw_d1       n0_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* modulus control
* mc is high in the second-to-last period, and the prescaler stretches the
* last one, so the swallowed cycle ends at the divider edge and the DAC window
* after it holds exactly 8 VCO periods.
xm129 mc_b        pre_tc      mc_d1       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm130 mc_d1       swallow     vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm131 mc_b        pre_tc      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm132 mc_b        swallow     vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm133 mc          mc_b        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 15 fF to the prescaler
xm134 mc          mc_b        vdd         vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------
* output window
*------------------------------

* a = b
xm135 wa_x        wb_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm136 wa_u1       gclk        wa_x        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm137 vdd         wb_b        wa_u1       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm138 wa_y        gclk        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm139 wa_y        wa_x        wa_z        vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm140 wa_z        gclk        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm141 wa          wa_y        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm142 wa          gclk        wa_w        vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm143 wa_w        wa_y        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm144 wa          en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm145 wa_b        wa          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm146 wa_b        wa          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* b_b = ~(window & ~a)
xm147 wb_x        window      wb_a1       vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm148 wb_a1       wa_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm149 wb_x        gclk        wb_u1       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm150 vdd         window      wb_u1       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm151 vdd         wa_b        wb_u1       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm152 wb_y        gclk        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm153 wb_y        wb_x        wb_z        vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm154 wb_z        gclk        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm155 wb_b        wb_y        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm156 wb_b        gclk        wb_w        vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm157 wb_w        wb_y        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm158 wb_b        en          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* window = ~a & (tc | window) | b
xm159 wd_x        wb_b        wd_a1       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm160 wd_a1       wa          vss         vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm161 wd_a1       tc_b        wd_a2       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm162 wd_a2       window_b    vss         vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm163 wd_x        gclk        wd_u1       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm164 vdd         wb_b        wd_u1       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm165 wd_u2       wa          wd_u1       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm166 vdd         tc_b        wd_u2       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm167 vdd         window_b    wd_u2       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm168 wd_y        gclk        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm169 wd_y        wd_x        wd_z        vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm170 wd_z        gclk        vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm171 window      wd_y        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm172 window      gclk        wd_w        vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm173 wd_w        wd_y        vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm174 window      en_b        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm175 window_b    window      vss         vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm176 window_b    window      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

*------------------------------
* output drivers
*------------------------------
xm177 divout      window_b    vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PFD input and modulator clock
xm178 divout      window_b    vdd         vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm179 win         window_b    vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ DAC window switches and latches
xm180 win         window_b    vdd         vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------
* wire loads
*------------------------------
cw_gclk_b  gclk_b      vss 1f  $ wire load
cw_gclk    gclk        vss 6f  $ wire load
cw_en_b    en_b        vss 2f  $ wire load
cw_n3_b    n3_b        vss 2f  $ wire load
cw_q3_x    q3_x        vss 1f  $ wire load
cw_q3_y    q3_y        vss 1f  $ wire load
cw_q3_b    q3_b        vss 2f  $ wire load
cw_q2_x    q2_x        vss 1f  $ wire load
cw_q2_y    q2_y        vss 1f  $ wire load
cw_q2      q2          vss 2f  $ wire load
cw_q1_x    q1_x        vss 1f  $ wire load
cw_q1_y    q1_y        vss 1f  $ wire load
cw_q1_b    q1_b        vss 2f  $ wire load
cw_q0_x    q0_x        vss 1f  $ wire load
cw_q0_y    q0_y        vss 1f  $ wire load
cw_q0      q0          vss 2f  $ wire load
cw_q3      q3          vss 2f  $ wire load
cw_q2_b    q2_b        vss 2f  $ wire load
cw_q1      q1          vss 2f  $ wire load
cw_pre_tc_x pre_tc_x    vss 1f  $ wire load
cw_pre_tc_y pre_tc_y    vss 1f  $ wire load
cw_pre_tc  pre_tc      vss 2f  $ wire load
cw_pre_tc_b pre_tc_b    vss 2f  $ wire load
cw_tc_x    tc_x        vss 1f  $ wire load
cw_tc_y    tc_y        vss 1f  $ wire load
cw_tc      tc          vss 2f  $ wire load
cw_tc_b    tc_b        vss 4f  $ wire load
cw_n0_b    n0_b        vss 1f  $ wire load
cw_swallow swallow     vss 2f  $ wire load
cw_mc_b    mc_b        vss 2f  $ wire load
cw_mc      mc          vss 3f  $ wire load
cw_wa_x    wa_x        vss 1f  $ wire load
cw_wa_y    wa_y        vss 1f  $ wire load
cw_wa      wa          vss 2f  $ wire load
cw_wa_b    wa_b        vss 1f  $ wire load
cw_wb_x    wb_x        vss 1f  $ wire load
cw_wb_y    wb_y        vss 1f  $ wire load
cw_wb_b    wb_b        vss 2f  $ wire load
cw_wd_x    wd_x        vss 1f  $ wire load
cw_wd_y    wd_y        vss 1f  $ wire load
cw_window  window      vss 2f  $ wire load
cw_window_b window_b    vss 3f  $ wire load
cw_divout  divout      vss 3f  $ wire load
cw_win     win         vss 3f  $ wire load

.ends counter
