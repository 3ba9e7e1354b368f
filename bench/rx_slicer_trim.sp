rx_slicer trim bench
* -----------------------------------------------------------------------------
* rx_slicer_trim.sp   slicer trip point around trim code 32
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
.param tclk   = {4n/gbps}
.param tedge  = 12p
.param tfirst = {tclk/2}
.param ncycle = 64
.param tstop  = {ncycle*tclk}
.param fine   = 24m
.param cm     = 0.2

Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vhi    hi     0  {vdd}
Vclk   ckdrv  0  pulse(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

* -----------------------------------------------------------------------------
* Three slicers on one ramp
* -----------------------------------------------------------------------------
* in ramps slowly enough that each decision sees a fixed difference; ref is a
* 0.5 pF line behind 5 kohm, and each output drives one mux input.
Vin    ins    vss  pwl(0 {cm-fine} {tstop} {cm+fine})
Vref   refs   vss  {cm}

.subckt rig ckdrv ins refs t0 t1 t2 t3 t4 t5 q vdd vss
Rin    ins    in   {25*rscale}
Rref   refs   ref  {5k*rscale}
Cref   ref    vss  {0.5p*cscale}
Rclk   ckdrv  clk  {200*rscale}
Xdut   in ref clk t0 t1 t2 t3 t4 t5 q qb vdd vss rx_slicer
Cq     q      vss  {1.3f+0.15f*wire_scale}
Cqb    qb     vss  {1.3f+0.15f*wire_scale}
.ends rig

* codes 31, 32 and 33, trim0 first
X31    ckdrv ins refs hi  hi  hi  hi  hi  vss q31 vdd vss rig
X32    ckdrv ins refs vss vss vss vss vss hi  q32 vdd vss rig
X33    ckdrv ins refs hi  vss vss vss vss hi  q33 vdd vss rig

.option method=gear
.tran 0.5p {tstop}

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------
* A slicer flips on the first clock edge after its trip point, which is taken
* halfway between that edge and the one before.
.param tskip = {tclk}
.meas tran tf31 when v(q31)={vdd/2} rise=1 td=tskip
.meas tran tf32 when v(q32)={vdd/2} rise=1 td=tskip
.meas tran tf33 when v(q33)={vdd/2} rise=1 td=tskip
.meas tran trip31 param='1e3*(-fine + 2*fine/tstop*(tfirst + (floor((tf31-tfirst)/tclk) - 0.5)*tclk))'
.meas tran trip33 param='1e3*(-fine + 2*fine/tstop*(tfirst + (floor((tf33-tfirst)/tclk) - 0.5)*tclk))'
.meas tran offset_mv param='1e3*(-fine + 2*fine/tstop*(tfirst + (floor((tf32-tfirst)/tclk) - 0.5)*tclk))'
.meas tran trim_step_mv param='(trip33-trip31)/2'
.end
