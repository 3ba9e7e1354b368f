model slicer bench
* -----------------------------------------------------------------------------
* model_slicer.sp   slicer offset, trim law and clk to q
* -----------------------------------------------------------------------------

.param tclk    = {4n/gbps}
.param tedge   = 12p
.param tfirst  = {tclk/2}
.param odsmall = 5m

* search
* Search decision n moves x by s0/2^n, so a search reaches x0 +- 2 s0 and ends
* within s0/2^(ndec-1) of the trip point. scripts/model.py holds the same reach.
.param ndec    = 10
.param s0      = 64m
.param xlo     = -100m
.param xhi     = 100m
.param force   = 100m
.param twait   = 25p
.param twin    = 60p
.param wedge   = 10p
.param cx      = 1p
.param tstop   = {tfirst + 2*ndec*tclk}

Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vhi    hi     0  {vdd}
Vclk   ckdrv  0  pulse(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vforce low    0  pulse(0 1 {tfirst-tclk/2+twait} {wedge} {wedge} {tclk-wedge} {2*tclk})
Vwin   win    0  pulse(0 1 {tfirst+1.5*tclk+twait} {wedge} {wedge} {twin} {2*tclk})

* =============================================================================
* rigs
* =============================================================================
* Source impedances and q loads are those of the slicer's own testbench: 25 ohm
* on in, 5 kohm and 0.5 pF on ref, one rx_dfemux input and 0.15 fF of wire on q.

* Every search decision follows a decision forced low by the force parameter,
* because the trip point at code 63 moves by up to 9 mV at ss with the decisions
* before it. A slow ramp from below meets the same history.
* x moves while clk is low and the NAND latch holds the search decision, by a
* step signed by q - qb, so a decision that has not resolved moves x less.
.subckt rigsearch ckdrv low win t0 t1 t2 t3 t4 t5 q vdd vss cm=0.2 x0=0
Bin    ins    vss  v={cm + x0 + v(x) - force*v(low)}
Rin    ins    in   {25*rscale}
Vref   refs   vss  {cm}
Rref   refs   ref  {5k*rscale}
Cref   ref    vss  {0.5p*cscale}
Rclk   ckdrv  clk  {200*rscale}
Xdut   in ref clk t0 t1 t2 t3 t4 t5 q qb vdd vss rx_slicer
Cq     q      vss  {1.3f+0.15f*wire_scale}
Cqb    qb     vss  {1.3f+0.15f*wire_scale}

* Rx only gives x a path for the operating point.
Cx     x      vss  {cx}
Rx     x      vss  1e15
Bx     vss    x    i={-cx*s0/(twin+wedge) * pow(0.5, floor((time-tfirst-tclk)/(2*tclk)))
+                     * v(win) * (v(q)-v(qb))/vdd}
.ends rigsearch

* in steps between trip - od and trip + od on alternate cycles, changing while clk
* is low. The trip point is the offset search's x, which is within 1 mV of the
* slicer's own trip point by tq, so od is the overdrive even where the offset
* exceeds it (at wire_scale 2).
.subckt rigtoggle ckdrv xoff t0 t1 t2 t3 t4 t5 q in clk vdd vss cm=0.2 od=5m
Vsq    sq     vss  pulse(-1 1 {tclk/4} 10p 10p {tclk-10p} {2*tclk})
Bin    ins    vss  v={cm + v(xoff) + od*v(sq)}
Rin    ins    in   {25*rscale}
Vref   refs   vss  {cm}
Rref   refs   ref  {5k*rscale}
Cref   ref    vss  {0.5p*cscale}
Rclk   ckdrv  clk  {200*rscale}
Xdut   in ref clk t0 t1 t2 t3 t4 t5 q qb vdd vss rx_slicer
Cq     q      vss  {1.3f+0.15f*wire_scale}
Cqb    qb     vss  {1.3f+0.15f*wire_scale}
.ends rigtoggle

* =============================================================================
* trip points
* =============================================================================
* trim code LSB first, code 32 then codes 0 and 63 at each level
Xoff200 ckdrv low win vss vss vss vss vss hi  q_off200 vdd vss rigsearch cm=0.2  x0=0
Xlo200  ckdrv low win vss vss vss vss vss vss q_lo200  vdd vss rigsearch cm=0.2  x0={xlo}
Xhi200  ckdrv low win hi  hi  hi  hi  hi  hi  q_hi200  vdd vss rigsearch cm=0.2  x0={xhi}
Xlo50   ckdrv low win vss vss vss vss vss vss q_lo50   vdd vss rigsearch cm=0.05 x0={xlo}
Xhi50   ckdrv low win hi  hi  hi  hi  hi  hi  q_hi50   vdd vss rigsearch cm=0.05 x0={xhi}
Xlo370  ckdrv low win vss vss vss vss vss vss q_lo370  vdd vss rigsearch cm=0.37 x0={xlo}
Xhi370  ckdrv low win hi  hi  hi  hi  hi  hi  q_hi370  vdd vss rigsearch cm=0.37 x0={xhi}

* =============================================================================
* clock to q
* =============================================================================
Xs200   ckdrv xoff200.x vss vss vss vss vss hi  q_s200   in_s200 clk_s200 vdd vss rigtoggle cm=0.2 od={odsmall}

* A 2 ps step moves the trim steps by less than 0.05 mV and the spans by 0.5 mV
* from a 1 ps step at ss.
.tran 1p {tstop} 0 2p

* =============================================================================
* measures
* =============================================================================
.param tend = {tstop - 5p}
.meas tran x_off200 find v(xoff200.x) at={tend}
.meas tran x_lo200  find v(xlo200.x)  at={tend}
.meas tran x_hi200  find v(xhi200.x)  at={tend}
.meas tran x_lo50   find v(xlo50.x)   at={tend}
.meas tran x_hi50   find v(xhi50.x)   at={tend}
.meas tran x_lo370  find v(xlo370.x)  at={tend}
.meas tran x_hi370  find v(xhi370.x)  at={tend}

.meas tran offset_mv        param='1e3*x_off200'
.meas tran trip_lo200_mv    param='1e3*(x_lo200 + xlo)'
.meas tran trip_hi200_mv    param='1e3*(x_hi200 + xhi)'
.meas tran trip_lo50_mv     param='1e3*(x_lo50 + xlo)'
.meas tran trip_hi50_mv     param='1e3*(x_hi50 + xhi)'
.meas tran trip_lo370_mv    param='1e3*(x_lo370 + xlo)'
.meas tran trip_hi370_mv    param='1e3*(x_hi370 + xhi)'

* steps are the mean over the 63 codes, as the model's trim law takes them
.meas tran trim_span_lo_mv  param='trip_lo200_mv - offset_mv'
.meas tran trim_span_hi_mv  param='trip_hi200_mv - offset_mv'
.meas tran trim_step_50_mv  param='(trip_hi50_mv - trip_lo50_mv)/63'
.meas tran trim_step_200_mv param='(trip_hi200_mv - trip_lo200_mv)/63'
.meas tran trim_step_370_mv param='(trip_hi370_mv - trip_lo370_mv)/63'

* both edges of q, after the first few cycles
.param tq = {14*tclk}
.meas tran tr_s200  trig v(clk_s200) val={vdd/2} rise=1 td=tq targ v(q_s200) val={vdd/2} rise=1 td=tq
.meas tran tf_s200  trig v(clk_s200) val={vdd/2} rise=2 td=tq targ v(q_s200) val={vdd/2} fall=1 td=tq
.meas tran clk_q_ps param='1e12*max(tr_s200, tf_s200)'

.end
