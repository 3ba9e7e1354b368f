model slicer aperture bench
* -----------------------------------------------------------------------------
* model_aperture.sp   slicer sampling weight of a short pulse
* -----------------------------------------------------------------------------

.param tclk    = {4n/gbps}
.param tedge   = 12p
.param tfirst  = {tclk/2}

* search, as in model_slicer.sp but two decisions longer, so that it ends
* within 0.03 mV
.param ndec    = 12
.param s0      = 64m
.param force   = 100m
.param twait   = 25p
.param twin    = 60p
.param wedge   = 10p
.param cx      = 1p
.param tstop   = {tfirst + 2*ndec*tclk}

* pulse on in, every clock cycle, centred tau after the source clock's 50 %
* point: 2 ps edges and a 2 ps top hold 4 ps of area
.param amp     = 50m
.param pedge   = 2p
.param ptop    = 2p
.param cm      = 0.2

Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vclk   ckdrv  0  pulse(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vforce low    0  pulse(0 1 {tfirst-tclk/2+twait} {wedge} {wedge} {tclk-wedge} {2*tclk})
Vwin   win    0  pulse(0 1 {tfirst+1.5*tclk+twait} {wedge} {wedge} {twin} {2*tclk})

* =============================================================================
* rig
* =============================================================================
* The trip point is searched with the pulse present, so the search settles
* where the pulse's sampled weight balances x, and the slicer decides near its
* balance point, where it is linear. Trim code 32, ref at cm. scripts/model.py
* takes each rig's x at the end against the rig without a pulse.
.subckt rigpulse ckdrv low win q vdd vss tau=0 height=0
Vpls   pls    vss  pulse(0 1 {tfirst+tau-pedge-ptop/2} {pedge} {pedge} {ptop} {tclk})
Bin    ins    vss  v={cm + v(x) - force*v(low) + height*v(pls)}
Rin    ins    in   {25*rscale}
Vref   refs   vss  {cm}
Rref   refs   ref  {5k*rscale}
Cref   ref    vss  {0.5p*cscale}
Rclk   ckdrv  clk  {200*rscale}
Xdut   in ref clk vss vss vss vss vss vdd q qb vdd vss rx_slicer
Cq     q      vss  {1.3f+0.15f*wire_scale}
Cqb    qb     vss  {1.3f+0.15f*wire_scale}
Cx     x      vss  {cx}
Rx     x      vss  1e15
Bx     vss    x    i={-cx*s0/(twin+wedge) * pow(0.5, floor((time-tfirst-tclk)/(2*tclk)))
+                     * v(win) * (v(q)-v(qb))/vdd}
.ends rigpulse

* =============================================================================
* pulse positions
* =============================================================================
Xnone  ckdrv low win q_none vdd vss rigpulse tau=0    height=0
Xm06   ckdrv low win q_m06  vdd vss rigpulse tau=-6p  height={amp}
Xm03   ckdrv low win q_m03  vdd vss rigpulse tau=-3p  height={amp}
Xp00   ckdrv low win q_p00  vdd vss rigpulse tau=0    height={amp}
Xp03   ckdrv low win q_p03  vdd vss rigpulse tau=3p   height={amp}
Xp06   ckdrv low win q_p06  vdd vss rigpulse tau=6p   height={amp}
Xp09   ckdrv low win q_p09  vdd vss rigpulse tau=9p   height={amp}
Xp12   ckdrv low win q_p12  vdd vss rigpulse tau=12p  height={amp}
Xp15   ckdrv low win q_p15  vdd vss rigpulse tau=15p  height={amp}
Xp18   ckdrv low win q_p18  vdd vss rigpulse tau=18p  height={amp}
Xp21   ckdrv low win q_p21  vdd vss rigpulse tau=21p  height={amp}
Xp24   ckdrv low win q_p24  vdd vss rigpulse tau=24p  height={amp}
Xp27   ckdrv low win q_p27  vdd vss rigpulse tau=27p  height={amp}
Xp30   ckdrv low win q_p30  vdd vss rigpulse tau=30p  height={amp}
Xp33   ckdrv low win q_p33  vdd vss rigpulse tau=33p  height={amp}
Xp36   ckdrv low win q_p36  vdd vss rigpulse tau=36p  height={amp}

.tran 1p {tstop} 0 2p
.save time v(xnone.clk) v(xnone.x) v(xm06.x) v(xm03.x) v(xp00.x) v(xp03.x) v(xp06.x)
+ v(xp09.x) v(xp12.x) v(xp15.x) v(xp18.x) v(xp21.x) v(xp24.x) v(xp27.x) v(xp30.x)
+ v(xp33.x) v(xp36.x)
.end
