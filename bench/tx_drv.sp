tx_drv bench
* -----------------------------------------------------------------------------
* tx_drv.sp   SST driver output resistance, edges, swing, energy
* -----------------------------------------------------------------------------

.param ui    = {1n/gbps}
.param tedge = {0.24*ui}
.param rsrc  = 200
.param vhalf = {vdd/2}

* The plain Newton start of the operating point can flag a singular matrix at
* the thermal nodes of the large output switches, so go straight to gmin
* stepping, with a 1 Gohm shunt on every node to hold the idle ones.
.option method=gear noopiter rshunt=1e9 itl1=400
.tran 0.5p {72*ui}

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* data: 8 UI idle, 32 bits at 50 % density, 16 ones, 16 zeros
Vdin dsrc 0 pwl(
+ 0 0 {8*ui-tedge/2} 0 {8*ui+tedge/2} {vdd} {10*ui-tedge/2} {vdd} {10*ui+tedge/2} 0 {11*ui-tedge/2} 0
+ {11*ui+tedge/2} {vdd} {12*ui-tedge/2} {vdd} {12*ui+tedge/2} 0 {14*ui-tedge/2} 0
+ {14*ui+tedge/2} {vdd} {15*ui-tedge/2} {vdd} {15*ui+tedge/2} 0 {16*ui-tedge/2} 0
+ {16*ui+tedge/2} {vdd} {18*ui-tedge/2} {vdd} {18*ui+tedge/2} 0 {19*ui-tedge/2} 0
+ {19*ui+tedge/2} {vdd} {20*ui-tedge/2} {vdd} {20*ui+tedge/2} 0 {22*ui-tedge/2} 0
+ {22*ui+tedge/2} {vdd} {23*ui-tedge/2} {vdd} {23*ui+tedge/2} 0 {24*ui-tedge/2} 0
+ {24*ui+tedge/2} {vdd} {26*ui-tedge/2} {vdd} {26*ui+tedge/2} 0 {27*ui-tedge/2} 0
+ {27*ui+tedge/2} {vdd} {28*ui-tedge/2} {vdd} {28*ui+tedge/2} 0 {30*ui-tedge/2} 0
+ {30*ui+tedge/2} {vdd} {31*ui-tedge/2} {vdd} {31*ui+tedge/2} 0 {32*ui-tedge/2} 0
+ {32*ui+tedge/2} {vdd} {34*ui-tedge/2} {vdd} {34*ui+tedge/2} 0 {35*ui-tedge/2} 0
+ {35*ui+tedge/2} {vdd} {36*ui-tedge/2} {vdd} {36*ui+tedge/2} 0 {38*ui-tedge/2} 0
+ {38*ui+tedge/2} {vdd} {39*ui-tedge/2} {vdd} {39*ui+tedge/2} 0 {40*ui-tedge/2} 0
+ {40*ui+tedge/2} {vdd} {56*ui-tedge/2} {vdd} {56*ui+tedge/2} 0)
Rdin dsrc din {rsrc}

* small-signal test current into the pad, +0.5 mA then -0.5 mA in each state
Itest 0 pad pwl(0 0 {46*ui} 0 {46*ui+5p} 0.5m {50*ui} 0.5m {50*ui+5p} -0.5m {54*ui} -0.5m {54*ui+5p} 0
+ {62*ui} 0 {62*ui+5p} 0.5m {66*ui} 0.5m {66*ui+5p} -0.5m {70*ui} -0.5m {70*ui+5p} 0)

* device under test
Xdrv din pad vdd vss tx_drv

* pad and far-end termination
Cpad pad 0 {120f*cscale}
Rterm pad 0 {50*rscale}

* static copy held high, gives the settled high level for the edge thresholds
Vhold dhold 0 {vdd}
Vddref vddref 0 {vdd}
Xref dhold padref vddref vss tx_drv
Cref padref 0 {120f*cscale}
Rref padref 0 {50*rscale}
B20 lvl20 0 v=0.2*v(padref)
B50 lvl50 0 v=0.5*v(padref)
B80 lvl80 0 v=0.8*v(padref)

* ============================================================================
* measurements
* ============================================================================
.meas tran vhigh_p  find v(pad) at={49.5*ui}
.meas tran vhigh_m  find v(pad) at={53.5*ui}
.meas tran vlow_p   find v(pad) at={65.5*ui}
.meas tran vlow_m   find v(pad) at={69.5*ui}
.meas tran rpar_high param='(vhigh_p-vhigh_m)/1m'
.meas tran rpar_low  param='(vlow_p-vlow_m)/1m'
.meas tran rout_high_ohm param='1/(1/rpar_high-1/(50*rscale))'
.meas tran rout_low_ohm  param='1/(1/rpar_low-1/(50*rscale))'

.meas tran vhigh find v(pad) at={45.5*ui}
.meas tran vlow  find v(pad) at={61.5*ui}
.meas tran swing_mv param='(vhigh-vlow)*1e3'

.meas tran t20r when v(pad)=v(lvl20) rise=1 from={39*ui}
.meas tran t80r when v(pad)=v(lvl80) rise=1 from={39*ui}
.meas tran t20f when v(pad)=v(lvl20) fall=1 from={55*ui}
.meas tran t80f when v(pad)=v(lvl80) fall=1 from={55*ui}
.meas tran rise_ps param='(t80r-t20r)*1e12'
.meas tran fall_ps param='(t20f-t80f)*1e12'

.meas tran tdin_r when v(din)=vhalf rise=1 from={39*ui}
.meas tran tpad_r when v(pad)=v(lvl50) rise=1 from={39*ui}
.meas tran tdin_f when v(din)=vhalf fall=1 from={55*ui}
.meas tran tpad_f when v(pad)=v(lvl50) fall=1 from={55*ui}
.meas tran delay_rise_ps param='(tpad_r-tdin_r)*1e12'
.meas tran delay_fall_ps param='(tpad_f-tdin_f)*1e12'

.meas tran qdd integ i(Vdd) from={8*ui} to={40*ui}
.meas tran energy_pj_per_bit param='-qdd*vdd/32*1e12'

.end
