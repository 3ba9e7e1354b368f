* -----------------------------------------------------------------------------
* rx_retime.sp   1:4 retimer of the phase decisions
* -----------------------------------------------------------------------------

.subckt rx_retime d0 d1 d2 d3 m lp0 lp90 lp180 lp270 r0 r1 r2 r3 rm vdd vss

* Every latch takes the opposite phase as its complement clock (lp0 with lp180,
* lp90 with lp270), so the cell needs no clock inverters. Each stream closes its
* first latch three UI after its own sampling edge and leaves through a flop on
* the lp180 rising edge. Odd chains start with an inverter to keep the sense.

* -----------------------------------------------------------------------------
* Stream r0, bit on p0
* -----------------------------------------------------------------------------

* r0 input inverter
Nr0i_p      r0i     d0      vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0i_n      r0i     d0      vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI

* r0l1, open while lp90 is high
Nr0l1_tn    r0i     lp90    r0l1x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l1_tp    r0i     lp270   r0l1x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l1_ip    r0q1    r0l1x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l1_in    r0q1    r0l1x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l1_kc    r0l1kp  lp90    vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l1_kp    r0l1x   r0q1    r0l1kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l1_kn    r0l1x   r0q1    r0l1kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr0l1_kd    r0l1kn  lp270   vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r0l2, open while lp180 is high
Nr0l2_tn    r0q1    lp180   r0l2x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l2_tp    r0q1    lp0     r0l2x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l2_ip    r0q2    r0l2x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l2_in    r0q2    r0l2x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l2_kc    r0l2kp  lp180   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l2_kp    r0l2x   r0q2    r0l2kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l2_kn    r0l2x   r0q2    r0l2kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr0l2_kd    r0l2kn  lp0     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r0l3, open while lp270 is high
Nr0l3_tn    r0q2    lp270   r0l3x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l3_tp    r0q2    lp90    r0l3x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l3_ip    r0q3    r0l3x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l3_in    r0q3    r0l3x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l3_kc    r0l3kp  lp270   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l3_kp    r0l3x   r0q3    r0l3kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l3_kn    r0l3x   r0q3    r0l3kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr0l3_kd    r0l3kn  lp90    vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r0l4, open while lp0 is high
Nr0l4_tn    r0q3    lp0     r0l4x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l4_tp    r0q3    lp180   r0l4x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l4_ip    r0q4    r0l4x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l4_in    r0q4    r0l4x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l4_kc    r0l4kp  lp0     vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l4_kp    r0l4x   r0q4    r0l4kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l4_kn    r0l4x   r0q4    r0l4kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr0l4_kd    r0l4kn  lp180   vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r0l5, open while lp180 is high
Nr0l5_tn    r0q4    lp180   r0l5x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l5_tp    r0q4    lp0     r0l5x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr0l5_ip    r0      r0l5x   vdd     vdd  pmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nr0l5_in    r0      r0l5x   vss     vss  nmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nr0l5_kc    r0l5kp  lp180   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l5_kp    r0l5x   r0      r0l5kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr0l5_kn    r0l5x   r0      r0l5kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr0l5_kd    r0l5kn  lp0     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* -----------------------------------------------------------------------------
* Stream r1, bit on p90
* -----------------------------------------------------------------------------

* r1l1, open while lp180 is high
Nr1l1_tn    d1      lp180   r1l1x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l1_tp    d1      lp0     r1l1x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l1_ip    r1q1    r1l1x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l1_in    r1q1    r1l1x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l1_kc    r1l1kp  lp180   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr1l1_kp    r1l1x   r1q1    r1l1kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr1l1_kn    r1l1x   r1q1    r1l1kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr1l1_kd    r1l1kn  lp0     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r1l2, open while lp270 is high
Nr1l2_tn    r1q1    lp270   r1l2x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l2_tp    r1q1    lp90    r1l2x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l2_ip    r1q2    r1l2x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l2_in    r1q2    r1l2x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l2_kc    r1l2kp  lp270   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr1l2_kp    r1l2x   r1q2    r1l2kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr1l2_kn    r1l2x   r1q2    r1l2kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr1l2_kd    r1l2kn  lp90    vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r1l3, open while lp0 is high
Nr1l3_tn    r1q2    lp0     r1l3x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l3_tp    r1q2    lp180   r1l3x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l3_ip    r1q3    r1l3x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l3_in    r1q3    r1l3x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l3_kc    r1l3kp  lp0     vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr1l3_kp    r1l3x   r1q3    r1l3kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr1l3_kn    r1l3x   r1q3    r1l3kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr1l3_kd    r1l3kn  lp180   vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r1l4, open while lp180 is high
Nr1l4_tn    r1q3    lp180   r1l4x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l4_tp    r1q3    lp0     r1l4x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr1l4_ip    r1      r1l4x   vdd     vdd  pmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nr1l4_in    r1      r1l4x   vss     vss  nmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nr1l4_kc    r1l4kp  lp180   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr1l4_kp    r1l4x   r1      r1l4kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr1l4_kn    r1l4x   r1      r1l4kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr1l4_kd    r1l4kn  lp0     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* -----------------------------------------------------------------------------
* Stream r2, bit on p180
* -----------------------------------------------------------------------------

* r2 input inverter
Nr2i_p      r2i     d2      vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2i_n      r2i     d2      vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI

* r2l1, open while lp270 is high
Nr2l1_tn    r2i     lp270   r2l1x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l1_tp    r2i     lp90    r2l1x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l1_ip    r2q1    r2l1x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l1_in    r2q1    r2l1x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l1_kc    r2l1kp  lp270   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr2l1_kp    r2l1x   r2q1    r2l1kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr2l1_kn    r2l1x   r2q1    r2l1kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr2l1_kd    r2l1kn  lp90    vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r2l2, open while lp0 is high
Nr2l2_tn    r2q1    lp0     r2l2x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l2_tp    r2q1    lp180   r2l2x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l2_ip    r2q2    r2l2x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l2_in    r2q2    r2l2x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l2_kc    r2l2kp  lp0     vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr2l2_kp    r2l2x   r2q2    r2l2kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr2l2_kn    r2l2x   r2q2    r2l2kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr2l2_kd    r2l2kn  lp180   vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r2l3, open while lp180 is high
Nr2l3_tn    r2q2    lp180   r2l3x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l3_tp    r2q2    lp0     r2l3x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr2l3_ip    r2      r2l3x   vdd     vdd  pmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nr2l3_in    r2      r2l3x   vss     vss  nmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nr2l3_kc    r2l3kp  lp180   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr2l3_kp    r2l3x   r2      r2l3kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr2l3_kn    r2l3x   r2      r2l3kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr2l3_kd    r2l3kn  lp0     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* -----------------------------------------------------------------------------
* Stream r3, bit on p270
* -----------------------------------------------------------------------------

* r3l1, open while lp0 is high
Nr3l1_tn    d3      lp0     r3l1x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr3l1_tp    d3      lp180   r3l1x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr3l1_ip    r3q1    r3l1x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr3l1_in    r3q1    r3l1x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr3l1_kc    r3l1kp  lp0     vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr3l1_kp    r3l1x   r3q1    r3l1kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr3l1_kn    r3l1x   r3q1    r3l1kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr3l1_kd    r3l1kn  lp180   vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* r3l2, open while lp180 is high
Nr3l2_tn    r3q1    lp180   r3l2x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr3l2_tp    r3q1    lp0     r3l2x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nr3l2_ip    r3      r3l2x   vdd     vdd  pmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nr3l2_in    r3      r3l2x   vss     vss  nmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nr3l2_kc    r3l2kp  lp180   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr3l2_kp    r3l2x   r3      r3l2kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nr3l2_kn    r3l2x   r3      r3l2kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nr3l2_kd    r3l2kn  lp0     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* -----------------------------------------------------------------------------
* Stream rm, monitor on p0
* -----------------------------------------------------------------------------

* rm input inverter
Nrmi_p      rmi     m       vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrmi_n      rmi     m       vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI

* rml1, open while lp90 is high
Nrml1_tn    rmi     lp90    rml1x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml1_tp    rmi     lp270   rml1x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml1_ip    rmq1    rml1x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml1_in    rmq1    rml1x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml1_kc    rml1kp  lp90    vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml1_kp    rml1x   rmq1    rml1kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml1_kn    rml1x   rmq1    rml1kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nrml1_kd    rml1kn  lp270   vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* rml2, open while lp180 is high
Nrml2_tn    rmq1    lp180   rml2x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml2_tp    rmq1    lp0     rml2x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml2_ip    rmq2    rml2x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml2_in    rmq2    rml2x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml2_kc    rml2kp  lp180   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml2_kp    rml2x   rmq2    rml2kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml2_kn    rml2x   rmq2    rml2kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nrml2_kd    rml2kn  lp0     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* rml3, open while lp270 is high
Nrml3_tn    rmq2    lp270   rml3x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml3_tp    rmq2    lp90    rml3x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml3_ip    rmq3    rml3x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml3_in    rmq3    rml3x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml3_kc    rml3kp  lp270   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml3_kp    rml3x   rmq3    rml3kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml3_kn    rml3x   rmq3    rml3kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nrml3_kd    rml3kn  lp90    vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* rml4, open while lp0 is high
Nrml4_tn    rmq3    lp0     rml4x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml4_tp    rmq3    lp180   rml4x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml4_ip    rmq4    rml4x   vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml4_in    rmq4    rml4x   vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml4_kc    rml4kp  lp0     vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml4_kp    rml4x   rmq4    rml4kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml4_kn    rml4x   rmq4    rml4kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nrml4_kd    rml4kn  lp180   vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* rml5, open while lp180 is high
Nrml5_tn    rmq4    lp180   rml5x   vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml5_tp    rmq4    lp0     rml5x   vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nrml5_ip    rm      rml5x   vdd     vdd  pmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nrml5_in    rm      rml5x   vss     vss  nmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nrml5_kc    rml5kp  lp180   vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml5_kp    rml5x   rm      rml5kp  vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nrml5_kn    rml5x   rm      rml5kn  vss  nmos_rvt l=20n nfin=1  $ keeper only
Nrml5_kd    rml5kn  lp0     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cw_r0i      r0i     vss    {0.15f*wire_scale}
Cw_r0l1x    r0l1x   vss    {0.15f*wire_scale}
Cw_r0l1kp   r0l1kp  vss    {0.15f*wire_scale}
Cw_r0l1kn   r0l1kn  vss    {0.15f*wire_scale}
Cw_r0q1     r0q1    vss    {0.15f*wire_scale}
Cw_r0l2x    r0l2x   vss    {0.15f*wire_scale}
Cw_r0l2kp   r0l2kp  vss    {0.15f*wire_scale}
Cw_r0l2kn   r0l2kn  vss    {0.15f*wire_scale}
Cw_r0q2     r0q2    vss    {0.15f*wire_scale}
Cw_r0l3x    r0l3x   vss    {0.15f*wire_scale}
Cw_r0l3kp   r0l3kp  vss    {0.15f*wire_scale}
Cw_r0l3kn   r0l3kn  vss    {0.15f*wire_scale}
Cw_r0q3     r0q3    vss    {0.15f*wire_scale}
Cw_r0l4x    r0l4x   vss    {0.15f*wire_scale}
Cw_r0l4kp   r0l4kp  vss    {0.15f*wire_scale}
Cw_r0l4kn   r0l4kn  vss    {0.15f*wire_scale}
Cw_r0q4     r0q4    vss    {0.15f*wire_scale}
Cw_r0l5x    r0l5x   vss    {0.15f*wire_scale}
Cw_r0l5kp   r0l5kp  vss    {0.15f*wire_scale}
Cw_r0l5kn   r0l5kn  vss    {0.15f*wire_scale}
Cw_r1l1x    r1l1x   vss    {0.15f*wire_scale}
Cw_r1l1kp   r1l1kp  vss    {0.15f*wire_scale}
Cw_r1l1kn   r1l1kn  vss    {0.15f*wire_scale}
Cw_r1q1     r1q1    vss    {0.15f*wire_scale}
Cw_r1l2x    r1l2x   vss    {0.15f*wire_scale}
Cw_r1l2kp   r1l2kp  vss    {0.15f*wire_scale}
Cw_r1l2kn   r1l2kn  vss    {0.15f*wire_scale}
Cw_r1q2     r1q2    vss    {0.15f*wire_scale}
Cw_r1l3x    r1l3x   vss    {0.15f*wire_scale}
Cw_r1l3kp   r1l3kp  vss    {0.15f*wire_scale}
Cw_r1l3kn   r1l3kn  vss    {0.15f*wire_scale}
Cw_r1q3     r1q3    vss    {0.15f*wire_scale}
Cw_r1l4x    r1l4x   vss    {0.15f*wire_scale}
Cw_r1l4kp   r1l4kp  vss    {0.15f*wire_scale}
Cw_r1l4kn   r1l4kn  vss    {0.15f*wire_scale}
Cw_r2i      r2i     vss    {0.15f*wire_scale}
Cw_r2l1x    r2l1x   vss    {0.15f*wire_scale}
Cw_r2l1kp   r2l1kp  vss    {0.15f*wire_scale}
Cw_r2l1kn   r2l1kn  vss    {0.15f*wire_scale}
Cw_r2q1     r2q1    vss    {0.15f*wire_scale}
Cw_r2l2x    r2l2x   vss    {0.15f*wire_scale}
Cw_r2l2kp   r2l2kp  vss    {0.15f*wire_scale}
Cw_r2l2kn   r2l2kn  vss    {0.15f*wire_scale}
Cw_r2q2     r2q2    vss    {0.15f*wire_scale}
Cw_r2l3x    r2l3x   vss    {0.15f*wire_scale}
Cw_r2l3kp   r2l3kp  vss    {0.15f*wire_scale}
Cw_r2l3kn   r2l3kn  vss    {0.15f*wire_scale}
Cw_r3l1x    r3l1x   vss    {0.15f*wire_scale}
Cw_r3l1kp   r3l1kp  vss    {0.15f*wire_scale}
Cw_r3l1kn   r3l1kn  vss    {0.15f*wire_scale}
Cw_r3q1     r3q1    vss    {0.15f*wire_scale}
Cw_r3l2x    r3l2x   vss    {0.15f*wire_scale}
Cw_r3l2kp   r3l2kp  vss    {0.15f*wire_scale}
Cw_r3l2kn   r3l2kn  vss    {0.15f*wire_scale}
Cw_rmi      rmi     vss    {0.15f*wire_scale}
Cw_rml1x    rml1x   vss    {0.15f*wire_scale}
Cw_rml1kp   rml1kp  vss    {0.15f*wire_scale}
Cw_rml1kn   rml1kn  vss    {0.15f*wire_scale}
Cw_rmq1     rmq1    vss    {0.15f*wire_scale}
Cw_rml2x    rml2x   vss    {0.15f*wire_scale}
Cw_rml2kp   rml2kp  vss    {0.15f*wire_scale}
Cw_rml2kn   rml2kn  vss    {0.15f*wire_scale}
Cw_rmq2     rmq2    vss    {0.15f*wire_scale}
Cw_rml3x    rml3x   vss    {0.15f*wire_scale}
Cw_rml3kp   rml3kp  vss    {0.15f*wire_scale}
Cw_rml3kn   rml3kn  vss    {0.15f*wire_scale}
Cw_rmq3     rmq3    vss    {0.15f*wire_scale}
Cw_rml4x    rml4x   vss    {0.15f*wire_scale}
Cw_rml4kp   rml4kp  vss    {0.15f*wire_scale}
Cw_rml4kn   rml4kn  vss    {0.15f*wire_scale}
Cw_rmq4     rmq4    vss    {0.15f*wire_scale}
Cw_rml5x    rml5x   vss    {0.15f*wire_scale}
Cw_rml5kp   rml5kp  vss    {0.15f*wire_scale}
Cw_rml5kn   rml5kn  vss    {0.15f*wire_scale}
Cw_r0       r0      vss    {0.15f*wire_scale}
Cw_r1       r1      vss    {0.15f*wire_scale}
Cw_r2       r2      vss    {0.15f*wire_scale}
Cw_r3       r3      vss    {0.15f*wire_scale}
Cw_rm       rm      vss    {0.15f*wire_scale}

.ends rx_retime
