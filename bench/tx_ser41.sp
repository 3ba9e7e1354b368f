tx_ser41 bench
* -----------------------------------------------------------------------------
* tx_ser41.sp   4 to 1 mux delay, edges, clock-pattern duty, energy
* -----------------------------------------------------------------------------

.param ui     = {1n/gbps}
.param tck    = {12p}
.param tdat   = {15p}
.param t0     = {4*ui}
.param tfirst = {t0+12*ui}
.param tq     = {70p}
.param tsamp  = {0.5*ui+25p}
.param rsrc   = 100
.param vhalf  = {vdd/2}

* The plain Newton start of the operating point can flag a singular matrix at
* the thermal nodes of the large output switches, so go straight to gmin
* stepping, with a 1 Gohm shunt on every node to hold the idle ones.
.option method=gear noopiter rshunt=1e9 itl1=400
.tran 0.5p {tfirst+40*ui}

* supplies
Vdd  vdd  0 {vdd}
Vmux vmux 0 {vdd}
Vclk vclk 0 {vdd}
Vss  vss  0 0

* quarter-rate phases, ck4_0 first rises at t0
Vck0   c0   0 pulse(0 {vdd} {t0-tck/2}      {tck} {tck} {2*ui-tck} {4*ui})
Vck90  c90  0 pulse(0 {vdd} {t0+ui-tck/2}   {tck} {tck} {2*ui-tck} {4*ui})
Vck180 c180 0 pulse({vdd} 0 {t0-tck/2}      {tck} {tck} {2*ui-tck} {4*ui})
Vck270 c270 0 pulse({vdd} 0 {t0+ui-tck/2}   {tck} {tck} {2*ui-tck} {4*ui})
Rck0   c0   ck4_0   {rsrc}
Rck90  c90  ck4_90  {rsrc}
Rck180 c180 ck4_180 {rsrc}
Rck270 c270 ck4_270 {rsrc}

* the same phases, separate sources for the clock-lane copy
Vkk0   k0   0 pulse(0 {vdd} {t0-tck/2}      {tck} {tck} {2*ui-tck} {4*ui})
Vkk90  k90  0 pulse(0 {vdd} {t0+ui-tck/2}   {tck} {tck} {2*ui-tck} {4*ui})
Vkk180 k180 0 pulse({vdd} 0 {t0-tck/2}      {tck} {tck} {2*ui-tck} {4*ui})
Vkk270 k270 0 pulse({vdd} 0 {t0+ui-tck/2}   {tck} {tck} {2*ui-tck} {4*ui})
Rkk0   k0   kk4_0   {rsrc}
Rkk90  k90  kk4_90  {rsrc}
Rkk180 k180 kk4_180 {rsrc}
Rkk270 k270 kk4_270 {rsrc}

* q streams as ser84 delivers them, tq after each ck4_0 edge that toggles ck2
Vq0 s0 0 pwl(0 0 {tfirst+0*ui+tq-tdat/2} 0 {tfirst+0*ui+tq+tdat/2} {vdd}
+ {tfirst+8*ui+tq-tdat/2} {vdd} {tfirst+8*ui+tq+tdat/2} 0 {tfirst+20*ui+tq-tdat/2} 0
+ {tfirst+20*ui+tq+tdat/2} {vdd} {tfirst+24*ui+tq-tdat/2} {vdd} {tfirst+24*ui+tq+tdat/2} 0)
Vq1 s1 0 pwl(0 0 {tfirst+0*ui+tq-tdat/2} 0 {tfirst+0*ui+tq+tdat/2} {vdd}
+ {tfirst+8*ui+tq-tdat/2} {vdd} {tfirst+8*ui+tq+tdat/2} 0 {tfirst+12*ui+tq-tdat/2} 0
+ {tfirst+12*ui+tq+tdat/2} {vdd} {tfirst+16*ui+tq-tdat/2} {vdd} {tfirst+16*ui+tq+tdat/2} 0
+ {tfirst+24*ui+tq-tdat/2} 0 {tfirst+24*ui+tq+tdat/2} {vdd} {tfirst+28*ui+tq-tdat/2} {vdd}
+ {tfirst+28*ui+tq+tdat/2} 0)
Vq2 s2 0 pwl(0 0 {tfirst+0*ui+tq-tdat/2} 0 {tfirst+0*ui+tq+tdat/2} {vdd}
+ {tfirst+8*ui+tq-tdat/2} {vdd} {tfirst+8*ui+tq+tdat/2} 0)
Vq3 s3 0 pwl(0 0 {tfirst+0*ui+tq-tdat/2} 0 {tfirst+0*ui+tq+tdat/2} {vdd}
+ {tfirst+4*ui+tq-tdat/2} {vdd} {tfirst+4*ui+tq+tdat/2} 0 {tfirst+16*ui+tq-tdat/2} 0
+ {tfirst+16*ui+tq+tdat/2} {vdd} {tfirst+20*ui+tq-tdat/2} {vdd} {tfirst+20*ui+tq+tdat/2} 0
+ {tfirst+24*ui+tq-tdat/2} 0 {tfirst+24*ui+tq+tdat/2} {vdd})
Rq0 s0 q0 {rsrc}
Rq1 s1 q1 {rsrc}
Rq2 s2 q2 {rsrc}
Rq3 s3 q3 {rsrc}

* data mux under test, with the driver and pad as load
Xmux q0 q1 q2 q3 ck4_0 ck4_90 ck4_180 ck4_270 dout vmux vss tx_ser41
Xdrv dout pad vdd vss tx_drv
Cpad pad 0 {120f*cscale}
Rterm pad 0 {50*rscale}

* clock-lane copy with its q tied 1 0 1 0 through tie cells
Nthn th  th  vss vss nmos_lvt l=20n nfin=1  $ tie high
Nthp hi  th  vdd vdd pmos_lvt l=20n nfin=2  $ tie high
Ntlp tl  tl  vdd vdd pmos_lvt l=20n nfin=1  $ tie low
Ntln lo  tl  vss vss nmos_lvt l=20n nfin=2  $ tie low
Xclk hi lo hi lo kk4_0 kk4_90 kk4_180 kk4_270 cout vclk vss tx_ser41
Xcdrv cout cpad vdd vss tx_drv
Ccpad cpad 0 {120f*cscale}
Rcterm cpad 0 {50*rscale}

* static driver held high, its half level is the pad threshold
Vref  vref  0 {vdd}
Vhold dhold 0 {vdd}
Xref dhold padref vref vss tx_drv
Cref padref 0 {120f*cscale}
Rref padref 0 {50*rscale}
Bmid padmid 0 v=0.5*v(padref)

* ============================================================================
* measurements
* ============================================================================

* dout sampled against the serial pattern
.meas tran ve00 find v(dout) at={tfirst+3*ui+tsamp}
.meas tran e00 param='(ve00 < vhalf)'
.meas tran ve01 find v(dout) at={tfirst+4*ui+tsamp}
.meas tran e01 param='(ve01 < vhalf)'
.meas tran ve02 find v(dout) at={tfirst+5*ui+tsamp}
.meas tran e02 param='(ve02 < vhalf)'
.meas tran ve03 find v(dout) at={tfirst+6*ui+tsamp}
.meas tran e03 param='(ve03 < vhalf)'
.meas tran ve04 find v(dout) at={tfirst+7*ui+tsamp}
.meas tran e04 param='(ve04 < vhalf)'
.meas tran ve05 find v(dout) at={tfirst+8*ui+tsamp}
.meas tran e05 param='(ve05 < vhalf)'
.meas tran ve06 find v(dout) at={tfirst+9*ui+tsamp}
.meas tran e06 param='(ve06 < vhalf)'
.meas tran ve07 find v(dout) at={tfirst+10*ui+tsamp}
.meas tran e07 param='(ve07 > vhalf)'
.meas tran ve08 find v(dout) at={tfirst+11*ui+tsamp}
.meas tran e08 param='(ve08 > vhalf)'
.meas tran ve09 find v(dout) at={tfirst+12*ui+tsamp}
.meas tran e09 param='(ve09 > vhalf)'
.meas tran ve10 find v(dout) at={tfirst+13*ui+tsamp}
.meas tran e10 param='(ve10 > vhalf)'
.meas tran ve11 find v(dout) at={tfirst+14*ui+tsamp}
.meas tran e11 param='(ve11 > vhalf)'
.meas tran ve12 find v(dout) at={tfirst+15*ui+tsamp}
.meas tran e12 param='(ve12 > vhalf)'
.meas tran ve13 find v(dout) at={tfirst+16*ui+tsamp}
.meas tran e13 param='(ve13 < vhalf)'
.meas tran ve14 find v(dout) at={tfirst+17*ui+tsamp}
.meas tran e14 param='(ve14 > vhalf)'
.meas tran ve15 find v(dout) at={tfirst+18*ui+tsamp}
.meas tran e15 param='(ve15 > vhalf)'
.meas tran ve16 find v(dout) at={tfirst+19*ui+tsamp}
.meas tran e16 param='(ve16 > vhalf)'
.meas tran ve17 find v(dout) at={tfirst+20*ui+tsamp}
.meas tran e17 param='(ve17 > vhalf)'
.meas tran ve18 find v(dout) at={tfirst+21*ui+tsamp}
.meas tran e18 param='(ve18 > vhalf)'
.meas tran ve19 find v(dout) at={tfirst+22*ui+tsamp}
.meas tran e19 param='(ve19 < vhalf)'
.meas tran ve20 find v(dout) at={tfirst+23*ui+tsamp}
.meas tran e20 param='(ve20 < vhalf)'
.meas tran ve21 find v(dout) at={tfirst+24*ui+tsamp}
.meas tran e21 param='(ve21 > vhalf)'
.meas tran ve22 find v(dout) at={tfirst+25*ui+tsamp}
.meas tran e22 param='(ve22 > vhalf)'
.meas tran ve23 find v(dout) at={tfirst+26*ui+tsamp}
.meas tran e23 param='(ve23 > vhalf)'
.meas tran ve24 find v(dout) at={tfirst+27*ui+tsamp}
.meas tran e24 param='(ve24 > vhalf)'
.meas tran ve25 find v(dout) at={tfirst+28*ui+tsamp}
.meas tran e25 param='(ve25 < vhalf)'
.meas tran ve26 find v(dout) at={tfirst+29*ui+tsamp}
.meas tran e26 param='(ve26 > vhalf)'
.meas tran ve27 find v(dout) at={tfirst+30*ui+tsamp}
.meas tran e27 param='(ve27 < vhalf)'
.meas tran ve28 find v(dout) at={tfirst+31*ui+tsamp}
.meas tran e28 param='(ve28 > vhalf)'
.meas tran ve29 find v(dout) at={tfirst+32*ui+tsamp}
.meas tran e29 param='(ve29 > vhalf)'
.meas tran ve30 find v(dout) at={tfirst+33*ui+tsamp}
.meas tran e30 param='(ve30 > vhalf)'
.meas tran ve31 find v(dout) at={tfirst+34*ui+tsamp}
.meas tran e31 param='(ve31 < vhalf)'
.meas tran esum0 param='e00+e01+e02+e03+e04+e05+e06+e07'
.meas tran esum1 param='e08+e09+e10+e11+e12+e13+e14+e15'
.meas tran esum2 param='e16+e17+e18+e19+e20+e21+e22+e23'
.meas tran esum3 param='e24+e25+e26+e27+e28+e29+e30+e31'
.meas tran dout_errors param='esum0+esum1+esum2+esum3'

* clock edge to dout, from the clock lane
.meas tran tc90  when v(kk4_90)=vhalf  rise=1 from={tfirst+16*ui}
.meas tran tcr   when v(cout)=vhalf    rise=1 from={tfirst+16*ui}
.meas tran tc180 when v(kk4_180)=vhalf rise=1 from={tfirst+16*ui}
.meas tran tcf   when v(cout)=vhalf    fall=1 from={tfirst+17.5*ui}
.meas tran delay_rise_ps param='(tcr-tc90)*1e12'
.meas tran delay_fall_ps param='(tcf-tc180)*1e12'
.meas tran delay_ps      param='(delay_rise_ps+delay_fall_ps)/2'

* dout edges, 20 to 80 %
.param v20 = {0.2*vdd}
.param v80 = {0.8*vdd}
.meas tran tr20 when v(cout)=v20 rise=1 from={tfirst+16*ui}
.meas tran tr80 when v(cout)=v80 rise=1 from={tfirst+16*ui}
.meas tran tf80 when v(cout)=v80 fall=1 from={tfirst+17.5*ui}
.meas tran tf20 when v(cout)=v20 fall=1 from={tfirst+17.5*ui}
.meas tran rise_ps param='(tr80-tr20)*1e12'
.meas tran fall_ps param='(tf20-tf80)*1e12'

* duty of the 1010 pattern at dout and at the pad
.meas tran tdr1 when v(cout)=vhalf rise=1 from={tfirst+17*ui}
.meas tran tdf1 when v(cout)=vhalf fall=1 from={tfirst+17*ui}
.meas tran tdr2 when v(cout)=vhalf rise=2 from={tfirst+17*ui}
.meas tran dcd_ps param='((tdf1-tdr1)-(tdr2-tdf1))/2*1e12'
.meas tran tpr1 when v(cpad)=v(padmid) rise=1 from={tfirst+17*ui}
.meas tran tpf1 when v(cpad)=v(padmid) fall=1 from={tfirst+17*ui}
.meas tran tpr2 when v(cpad)=v(padmid) rise=2 from={tfirst+17*ui}
.meas tran dcd_pad_ps param='((tpf1-tpr1)-(tpr2-tpf1))/2*1e12'

* supply energy per serial bit, data pattern and 1010
.meas tran qmux integ i(Vmux) from={tfirst} to={tfirst+32*ui}
.meas tran energy_pj_per_bit param='-qmux*vdd/32*1e12'
.meas tran qclk integ i(Vclk) from={tfirst} to={tfirst+32*ui}
.meas tran energy_clock_pj_per_bit param='-qclk*vdd/32*1e12'
* clock pin capacitance from the charge of one rising edge, energy as C V^2 a cycle
.meas tran qin0   integ i(Vck0)   from={tfirst+15.5*ui} to={tfirst+16.5*ui}
.meas tran qin90  integ i(Vck90)  from={tfirst+16.5*ui} to={tfirst+17.5*ui}
.meas tran qin180 integ i(Vck180) from={tfirst+17.5*ui} to={tfirst+18.5*ui}
.meas tran qin270 integ i(Vck270) from={tfirst+18.5*ui} to={tfirst+19.5*ui}
.meas tran cin_ck_ff param='-(qin0+qin90+qin180+qin270)/4/vdd*1e15'
.meas tran energy_clock_pins_pj_per_bit param='cin_ck_ff*1e-15*vdd*vdd*1e12'

.end
