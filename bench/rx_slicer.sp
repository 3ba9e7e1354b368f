rx_slicer bench
* -----------------------------------------------------------------------------
* rx_slicer.sp   slicer offset, trim, clk to q, kickback, energy
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
.param tclk   = {4n/gbps}
.param tedge  = 12p
.param tfirst = {tclk/2}
.param ncycle = 48
.param tstop  = {ncycle*tclk}
.param span   = 190m
.param fine   = 12m
.param odsmall = 5m
.param odlarge = 50m

Vdd    vdd    0  {vdd}
Vdde   vdde   0  {vdd}
Vss    vss    0  0
Vhi    hi     0  {vdd}
Vclk   ckdrv  0  pulse(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

* -----------------------------------------------------------------------------
* Rigs: source impedances and next-stage load
* -----------------------------------------------------------------------------
* in ramps from cm + start to cm + stop over the run, slowly enough that each decision
* sees a fixed difference. q and qb each drive one rx_dfemux input (1.3 fF) over 0.15 fF
* of wire.
.subckt rigramp ckdrv t0 t1 t2 t3 t4 t5 q in ref clk vdd vss cm=0.2 start=-10m stop=10m
Vin    ins    vss  pwl(0 {cm+start} {tstop} {cm+stop})
Rin    ins    in   {25*rscale}
Vref   refs   vss  {cm}
Rref   refs   ref  {5k*rscale}
Cref   ref    vss  {0.5p*cscale}
Rclk   ckdrv  clk  {200*rscale}
Xdut   in ref clk t0 t1 t2 t3 t4 t5 q qb vdd vss rx_slicer
Cq     q      vss  {1.3f+0.15f*wire_scale}
Cqb    qb     vss  {1.3f+0.15f*wire_scale}
.ends rigramp

* in steps between cm - od and cm + od on alternate cycles, changing while clk is low
.subckt rigtoggle ckdrv t0 t1 t2 t3 t4 t5 q in ref clk vdd vss cm=0.2 od=5m
Vin    ins    vss  pulse({cm-od} {cm+od} {tclk/4} 10p 10p {tclk-10p} {2*tclk})
Rin    ins    in   {25*rscale}
Vref   refs   vss  {cm}
Rref   refs   ref  {5k*rscale}
Cref   ref    vss  {0.5p*cscale}
Rclk   ckdrv  clk  {200*rscale}
Xdut   in ref clk t0 t1 t2 t3 t4 t5 q qb vdd vss rx_slicer
Cq     q      vss  {1.3f+0.15f*wire_scale}
Cqb    qb     vss  {1.3f+0.15f*wire_scale}
.ends rigtoggle

* -----------------------------------------------------------------------------
* Offset and trim
* -----------------------------------------------------------------------------
Xoff200 ckdrv vss vss vss vss vss hi  q_off200 in1  ref1  clk1  vdd  vss rigramp   cm=0.2  start={-fine}     stop={fine}
Xlo200  ckdrv vss vss vss vss vss vss q_lo200  in4  ref4  clk4  vdd  vss rigramp   cm=0.2  start={-span-10m} stop={-10m}
Xhi200  ckdrv hi  hi  hi  hi  hi  hi  q_hi200  in5  ref5  clk5  vdd  vss rigramp   cm=0.2  start={10m}       stop={span+10m}
Xlo50   ckdrv vss vss vss vss vss vss q_lo50   in6  ref6  clk6  vdd  vss rigramp   cm=0.05 start={-span-10m} stop={-10m}
Xhi50   ckdrv hi  hi  hi  hi  hi  hi  q_hi50   in7  ref7  clk7  vdd  vss rigramp   cm=0.05 start={10m}       stop={span+10m}
Xlo370  ckdrv vss vss vss vss vss vss q_lo370  in8  ref8  clk8  vdd  vss rigramp   cm=0.37 start={-span-10m} stop={-10m}
Xhi370  ckdrv hi  hi  hi  hi  hi  hi  q_hi370  in9  ref9  clk9  vdd  vss rigramp   cm=0.37 start={10m}       stop={span+10m}

* -----------------------------------------------------------------------------
* Clock to q
* -----------------------------------------------------------------------------
Xs200   ckdrv vss vss vss vss vss hi  q_s200   in10 ref10 clk10 vdd  vss rigtoggle cm=0.2  od={odsmall}
Xs50    ckdrv vss vss vss vss vss hi  q_s50    in11 ref11 clk11 vdd  vss rigtoggle cm=0.05 od={odsmall}
Xs370   ckdrv vss vss vss vss vss hi  q_s370   in12 ref12 clk12 vdd  vss rigtoggle cm=0.37 od={odsmall}
Xl200   ckdrv vss vss vss vss vss hi  q_l200   in13 ref13 clk13 vdde vss rigtoggle cm=0.2  od={odlarge}
Xl50    ckdrv vss vss vss vss vss hi  q_l50    in14 ref14 clk14 vdd  vss rigtoggle cm=0.05 od={odlarge}
Xl370   ckdrv vss vss vss vss vss hi  q_l370   in15 ref15 clk15 vdd  vss rigtoggle cm=0.37 od={odlarge}

.tran 0.5p {tstop}

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------
* A ramp slicer flips on the first clock edge after its trip point. The trip is taken
* halfway between that edge and the one before, from the ramp slope.
.param tskip = {tclk}
.meas tran tf_off200 when v(q_off200)={vdd/2} rise=1 td=tskip
.meas tran tf_lo200  when v(q_lo200)={vdd/2}  rise=1 td=tskip
.meas tran tf_hi200  when v(q_hi200)={vdd/2}  rise=1 td=tskip
.meas tran tf_lo50   when v(q_lo50)={vdd/2}   rise=1 td=tskip
.meas tran tf_hi50   when v(q_hi50)={vdd/2}   rise=1 td=tskip
.meas tran tf_lo370  when v(q_lo370)={vdd/2}  rise=1 td=tskip
.meas tran tf_hi370  when v(q_hi370)={vdd/2}  rise=1 td=tskip

.meas tran offset_mv       param='1e3*(-fine + 2*fine/tstop*(tfirst + (floor((tf_off200-tfirst)/tclk) - 0.5)*tclk))'
.meas tran trip_lo200  param='1e3*(-span-10m + span/tstop*(tfirst + (floor((tf_lo200-tfirst)/tclk) - 0.5)*tclk))'
.meas tran trip_hi200  param='1e3*(10m + span/tstop*(tfirst + (floor((tf_hi200-tfirst)/tclk) - 0.5)*tclk))'
.meas tran trip_lo50   param='1e3*(-span-10m + span/tstop*(tfirst + (floor((tf_lo50-tfirst)/tclk) - 0.5)*tclk))'
.meas tran trip_hi50   param='1e3*(10m + span/tstop*(tfirst + (floor((tf_hi50-tfirst)/tclk) - 0.5)*tclk))'
.meas tran trip_lo370  param='1e3*(-span-10m + span/tstop*(tfirst + (floor((tf_lo370-tfirst)/tclk) - 0.5)*tclk))'
.meas tran trip_hi370  param='1e3*(10m + span/tstop*(tfirst + (floor((tf_hi370-tfirst)/tclk) - 0.5)*tclk))'

.meas tran trim_range_lo_mv   param='trip_lo200-offset_mv'
.meas tran trim_range_hi_mv   param='trip_hi200-offset_mv'
.meas tran trim_step_mv       param='(trip_hi200-trip_lo200)/63'
.meas tran trim_step_cm50_mv  param='(trip_hi50-trip_lo50)/63'
.meas tran trim_step_cm370_mv param='(trip_hi370-trip_lo370)/63'

* clk to q, both edges of q, after the first few cycles
.param tq = {8*tclk}
.meas tran tr_s200 trig v(clk10) val={vdd/2} rise=1 td=tq targ v(q_s200) val={vdd/2} rise=1 td=tq
.meas tran tf_s200 trig v(clk10) val={vdd/2} rise=2 td=tq targ v(q_s200) val={vdd/2} fall=1 td=tq
.meas tran tr_s50  trig v(clk11) val={vdd/2} rise=1 td=tq targ v(q_s50)  val={vdd/2} rise=1 td=tq
.meas tran tf_s50  trig v(clk11) val={vdd/2} rise=2 td=tq targ v(q_s50)  val={vdd/2} fall=1 td=tq
.meas tran tr_s370 trig v(clk12) val={vdd/2} rise=1 td=tq targ v(q_s370) val={vdd/2} rise=1 td=tq
.meas tran tf_s370 trig v(clk12) val={vdd/2} rise=2 td=tq targ v(q_s370) val={vdd/2} fall=1 td=tq
.meas tran tr_l200 trig v(clk13) val={vdd/2} rise=1 td=tq targ v(q_l200) val={vdd/2} rise=1 td=tq
.meas tran tf_l200 trig v(clk13) val={vdd/2} rise=2 td=tq targ v(q_l200) val={vdd/2} fall=1 td=tq
.meas tran tr_l50  trig v(clk14) val={vdd/2} rise=1 td=tq targ v(q_l50)  val={vdd/2} rise=1 td=tq
.meas tran tf_l50  trig v(clk14) val={vdd/2} rise=2 td=tq targ v(q_l50)  val={vdd/2} fall=1 td=tq
.meas tran tr_l370 trig v(clk15) val={vdd/2} rise=1 td=tq targ v(q_l370) val={vdd/2} rise=1 td=tq
.meas tran tf_l370 trig v(clk15) val={vdd/2} rise=2 td=tq targ v(q_l370) val={vdd/2} fall=1 td=tq

.meas tran tcq_5mv_ps        param='1e12*max(tr_s200,tf_s200)'
.meas tran tcq_5mv_cm50_ps   param='1e12*max(tr_s50,tf_s50)'
.meas tran tcq_5mv_cm370_ps  param='1e12*max(tr_s370,tf_s370)'
.meas tran tcq_50mv_ps       param='1e12*max(tr_l200,tf_l200)'
.meas tran tcq_50mv_cm50_ps  param='1e12*max(tr_l50,tf_l50)'
.meas tran tcq_50mv_cm370_ps param='1e12*max(tr_l370,tf_l370)'

* kickback on a 0.5 pF reference line through 5 kohm, and on in through 25 ohm, taken
* between two steps of in
.param tk = {24*tclk+tclk/4}
.meas tran ref_max max v(ref10) from={tk+20p} to={tk+tclk-5p}
.meas tran ref_min min v(ref10) from={tk+20p} to={tk+tclk-5p}
.meas tran kickback_ref_mv param='1e3*(ref_max-ref_min)'
.meas tran in_max  max v(in10)  from={tk+20p} to={tk+tclk-5p}
.meas tran in_min  min v(in10)  from={tk+20p} to={tk+tclk-5p}
.meas tran kickback_in_mv  param='1e3*(in_max-in_min)'

* pin capacitance: charge through the source resistor for one edge
.meas tran qclk integ par('(v(ckdrv)-v(clk10))/(200*rscale)') from={tk} to={tk+tclk/2}
.meas tran cclk_ff param='1e15*qclk/vdd'
.meas tran qin  integ par('(v(xl200.ins)-v(in13))/(25*rscale)') from={tk-tclk/8} to={tk+tclk/4}
.meas tran cin_ff param='1e15*abs(qin)/(2*odlarge)'

* energy from vdd per decision, alternating 50 mV decisions at 200 mV
.meas tran qdd integ i(vdde) from={tfirst+8*tclk} to={tfirst+40*tclk}
.meas tran energy_fj_per_decision param='-1e15*qdd*vdd/32'

.end
