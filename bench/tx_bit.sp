tx_bit bench
* -----------------------------------------------------------------------------
* tx_bit.sp   transmit bit from reset and ck4 phases to the pad
* -----------------------------------------------------------------------------

* lane/tx_bit.sp comes with the hierarchy files that the runner includes.

.param ui     = {1n/gbps}
.param tck    = {12p}
.param tdat   = {15p}
.param t0     = {4*ui}
.param trel   = {t0+11*ui}
.param tfirst = {t0+20*ui}
.param dshift = 0
.param tword  = {tfirst-ui+dshift}
.param rsrc   = 100
.param vhalf  = {vdd/2}

* The plain Newton start of the operating point can flag a singular matrix at
* the thermal nodes of the large output switches, so go straight to gmin
* stepping, with a 1 Gohm shunt on every node to hold the idle ones.
.option method=gear noopiter rshunt=1e9 itl1=400
.tran 0.5p {tfirst+69*ui}

* supplies
Vdd  vdd  0 {vdd}
Vsync vsync 0 {vdd}
Vtx  vtx  0 {vdd}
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

* reset released 3 UI after a ck4_0 rising edge
Vrst r0 0 pwl(0 0 {trel-7.5p} 0 {trel+7.5p} {vdd})
Rrst r0 rst_n {rsrc}

* reset synchroniser and its matched tree, shared by sixteen bits
Xsync ck4_0 ck4_180 rst_n rst_leaf vsync vss tx_rstsync

* words change 1 UI before each ck4_0 edge that raises ck2
Vd0 s0 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0 {tword+32*ui-tdat/2} 0 {tword+32*ui+tdat/2} {vdd} {tword+40*ui-tdat/2} {vdd}
+ {tword+40*ui+tdat/2} 0)
Vd1 s1 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0 {tword+24*ui-tdat/2} 0 {tword+24*ui+tdat/2} {vdd} {tword+40*ui-tdat/2} {vdd}
+ {tword+40*ui+tdat/2} 0 {tword+56*ui-tdat/2} 0 {tword+56*ui+tdat/2} {vdd})
Vd2 s2 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0 {tword+32*ui-tdat/2} 0 {tword+32*ui+tdat/2} {vdd} {tword+40*ui-tdat/2} {vdd}
+ {tword+40*ui+tdat/2} 0)
Vd3 s3 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0 {tword+16*ui-tdat/2} 0 {tword+16*ui+tdat/2} {vdd} {tword+40*ui-tdat/2} {vdd}
+ {tword+40*ui+tdat/2} 0 {tword+48*ui-tdat/2} 0 {tword+48*ui+tdat/2} {vdd})
Vd4 s4 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0 {tword+16*ui-tdat/2} 0 {tword+16*ui+tdat/2} {vdd} {tword+24*ui-tdat/2} {vdd}
+ {tword+24*ui+tdat/2} 0 {tword+32*ui-tdat/2} 0 {tword+32*ui+tdat/2} {vdd} {tword+40*ui-tdat/2} {vdd}
+ {tword+40*ui+tdat/2} 0 {tword+48*ui-tdat/2} 0 {tword+48*ui+tdat/2} {vdd} {tword+56*ui-tdat/2} {vdd}
+ {tword+56*ui+tdat/2} 0)
Vd5 s5 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+16*ui-tdat/2} {vdd}
+ {tword+16*ui+tdat/2} 0 {tword+32*ui-tdat/2} 0 {tword+32*ui+tdat/2} {vdd} {tword+48*ui-tdat/2} {vdd}
+ {tword+48*ui+tdat/2} 0)
Vd6 s6 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0 {tword+32*ui-tdat/2} 0 {tword+32*ui+tdat/2} {vdd} {tword+40*ui-tdat/2} {vdd}
+ {tword+40*ui+tdat/2} 0)
Vd7 s7 0 pwl(0 0 {tword+24*ui-tdat/2} 0 {tword+24*ui+tdat/2} {vdd} {tword+32*ui-tdat/2} {vdd}
+ {tword+32*ui+tdat/2} 0 {tword+56*ui-tdat/2} 0 {tword+56*ui+tdat/2} {vdd})
Rd0 s0 d0 {rsrc}
Rd1 s1 d1 {rsrc}
Rd2 s2 d2 {rsrc}
Rd3 s3 d3 {rsrc}
Rd4 s4 d4 {rsrc}
Rd5 s5 d5 {rsrc}
Rd6 s6 d6 {rsrc}
Rd7 s7 d7 {rsrc}

* data bit under test
Xbit d0 d1 d2 d3 d4 d5 d6 d7 rst_leaf ck4_0 ck4_90 ck4_180 ck4_270 pad vtx vss tx_bit
Cpad pad 0 {120f*cscale}
Rterm pad 0 {50*rscale}

* clock lane, delayed half a UI by an ideal line to strobe the data pad
Xclk ck4_0 ck4_90 ck4_180 ck4_270 cpad vdd vss tx_clklane
Ccpad cpad 0 {120f*cscale}
Tdel cpad 0 strobe 0 z0={50*rscale} td={0.5*ui}
Rstrobe strobe 0 {50*rscale}

* static driver held high, its half level is the pad threshold
Vref  vref  0 {vdd}
Vhold hsrc 0 {vdd}
Rhold hsrc dhold {rsrc}
Xref dhold padref vref vss tx_drv
Cref padref 0 {120f*cscale}
Rref padref 0 {50*rscale}
Bmid padmid 0 v=0.5*v(padref)
.meas tran vmid find v(padmid) at={tfirst}

* ============================================================================
* measurements
* ============================================================================

* pad sampled at the strobe against the bits sent
.meas tran ve00 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+3*ui+0.8*ui}
.meas tran e00 param='(ve00 < vmid)'
.meas tran ve01 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+4*ui+0.8*ui}
.meas tran e01 param='(ve01 < vmid)'
.meas tran ve02 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+5*ui+0.8*ui}
.meas tran e02 param='(ve02 < vmid)'
.meas tran ve03 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+6*ui+0.8*ui}
.meas tran e03 param='(ve03 < vmid)'
.meas tran ve04 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+7*ui+0.8*ui}
.meas tran e04 param='(ve04 < vmid)'
.meas tran ve05 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+8*ui+0.8*ui}
.meas tran e05 param='(ve05 < vmid)'
.meas tran ve06 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+9*ui+0.8*ui}
.meas tran e06 param='(ve06 < vmid)'
.meas tran ve07 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+10*ui+0.8*ui}
.meas tran e07 param='(ve07 > vmid)'
.meas tran ve08 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+11*ui+0.8*ui}
.meas tran e08 param='(ve08 > vmid)'
.meas tran ve09 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+12*ui+0.8*ui}
.meas tran e09 param='(ve09 > vmid)'
.meas tran ve10 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+13*ui+0.8*ui}
.meas tran e10 param='(ve10 > vmid)'
.meas tran ve11 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+14*ui+0.8*ui}
.meas tran e11 param='(ve11 > vmid)'
.meas tran ve12 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+15*ui+0.8*ui}
.meas tran e12 param='(ve12 > vmid)'
.meas tran ve13 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+16*ui+0.8*ui}
.meas tran e13 param='(ve13 < vmid)'
.meas tran ve14 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+17*ui+0.8*ui}
.meas tran e14 param='(ve14 > vmid)'
.meas tran ve15 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+18*ui+0.8*ui}
.meas tran e15 param='(ve15 > vmid)'
.meas tran ve16 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+19*ui+0.8*ui}
.meas tran e16 param='(ve16 > vmid)'
.meas tran ve17 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+20*ui+0.8*ui}
.meas tran e17 param='(ve17 > vmid)'
.meas tran ve18 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+21*ui+0.8*ui}
.meas tran e18 param='(ve18 > vmid)'
.meas tran ve19 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+22*ui+0.8*ui}
.meas tran e19 param='(ve19 < vmid)'
.meas tran ve20 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+23*ui+0.8*ui}
.meas tran e20 param='(ve20 < vmid)'
.meas tran ve21 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+24*ui+0.8*ui}
.meas tran e21 param='(ve21 > vmid)'
.meas tran ve22 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+25*ui+0.8*ui}
.meas tran e22 param='(ve22 > vmid)'
.meas tran ve23 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+26*ui+0.8*ui}
.meas tran e23 param='(ve23 > vmid)'
.meas tran ve24 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+27*ui+0.8*ui}
.meas tran e24 param='(ve24 > vmid)'
.meas tran ve25 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+28*ui+0.8*ui}
.meas tran e25 param='(ve25 < vmid)'
.meas tran ve26 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+29*ui+0.8*ui}
.meas tran e26 param='(ve26 > vmid)'
.meas tran ve27 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+30*ui+0.8*ui}
.meas tran e27 param='(ve27 < vmid)'
.meas tran ve28 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+31*ui+0.8*ui}
.meas tran e28 param='(ve28 > vmid)'
.meas tran ve29 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+32*ui+0.8*ui}
.meas tran e29 param='(ve29 > vmid)'
.meas tran ve30 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+33*ui+0.8*ui}
.meas tran e30 param='(ve30 > vmid)'
.meas tran ve31 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+34*ui+0.8*ui}
.meas tran e31 param='(ve31 < vmid)'
.meas tran ve32 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+35*ui+0.8*ui}
.meas tran e32 param='(ve32 < vmid)'
.meas tran ve33 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+36*ui+0.8*ui}
.meas tran e33 param='(ve33 < vmid)'
.meas tran ve34 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+37*ui+0.8*ui}
.meas tran e34 param='(ve34 < vmid)'
.meas tran ve35 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+38*ui+0.8*ui}
.meas tran e35 param='(ve35 < vmid)'
.meas tran ve36 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+39*ui+0.8*ui}
.meas tran e36 param='(ve36 < vmid)'
.meas tran ve37 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+40*ui+0.8*ui}
.meas tran e37 param='(ve37 < vmid)'
.meas tran ve38 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+41*ui+0.8*ui}
.meas tran e38 param='(ve38 < vmid)'
.meas tran ve39 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+42*ui+0.8*ui}
.meas tran e39 param='(ve39 > vmid)'
.meas tran ve40 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+43*ui+0.8*ui}
.meas tran e40 param='(ve40 > vmid)'
.meas tran ve41 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+44*ui+0.8*ui}
.meas tran e41 param='(ve41 > vmid)'
.meas tran ve42 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+45*ui+0.8*ui}
.meas tran e42 param='(ve42 > vmid)'
.meas tran ve43 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+46*ui+0.8*ui}
.meas tran e43 param='(ve43 > vmid)'
.meas tran ve44 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+47*ui+0.8*ui}
.meas tran e44 param='(ve44 > vmid)'
.meas tran ve45 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+48*ui+0.8*ui}
.meas tran e45 param='(ve45 < vmid)'
.meas tran ve46 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+49*ui+0.8*ui}
.meas tran e46 param='(ve46 > vmid)'
.meas tran ve47 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+50*ui+0.8*ui}
.meas tran e47 param='(ve47 > vmid)'
.meas tran ve48 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+51*ui+0.8*ui}
.meas tran e48 param='(ve48 > vmid)'
.meas tran ve49 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+52*ui+0.8*ui}
.meas tran e49 param='(ve49 > vmid)'
.meas tran ve50 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+53*ui+0.8*ui}
.meas tran e50 param='(ve50 > vmid)'
.meas tran ve51 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+54*ui+0.8*ui}
.meas tran e51 param='(ve51 < vmid)'
.meas tran ve52 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+55*ui+0.8*ui}
.meas tran e52 param='(ve52 < vmid)'
.meas tran ve53 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+56*ui+0.8*ui}
.meas tran e53 param='(ve53 > vmid)'
.meas tran ve54 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+57*ui+0.8*ui}
.meas tran e54 param='(ve54 > vmid)'
.meas tran ve55 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+58*ui+0.8*ui}
.meas tran e55 param='(ve55 > vmid)'
.meas tran ve56 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+59*ui+0.8*ui}
.meas tran e56 param='(ve56 > vmid)'
.meas tran ve57 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+60*ui+0.8*ui}
.meas tran e57 param='(ve57 < vmid)'
.meas tran ve58 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+61*ui+0.8*ui}
.meas tran e58 param='(ve58 > vmid)'
.meas tran ve59 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+62*ui+0.8*ui}
.meas tran e59 param='(ve59 < vmid)'
.meas tran ve60 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+63*ui+0.8*ui}
.meas tran e60 param='(ve60 > vmid)'
.meas tran ve61 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+64*ui+0.8*ui}
.meas tran e61 param='(ve61 > vmid)'
.meas tran ve62 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+65*ui+0.8*ui}
.meas tran e62 param='(ve62 > vmid)'
.meas tran ve63 find v(pad) when v(strobe)=v(padmid) cross=1 from={tfirst+66*ui+0.8*ui}
.meas tran e63 param='(ve63 < vmid)'
.meas tran esum0 param='e00+e01+e02+e03+e04+e05+e06+e07'
.meas tran esum1 param='e08+e09+e10+e11+e12+e13+e14+e15'
.meas tran esum2 param='e16+e17+e18+e19+e20+e21+e22+e23'
.meas tran esum3 param='e24+e25+e26+e27+e28+e29+e30+e31'
.meas tran esum4 param='e32+e33+e34+e35+e36+e37+e38+e39'
.meas tran esum5 param='e40+e41+e42+e43+e44+e45+e46+e47'
.meas tran esum6 param='e48+e49+e50+e51+e52+e53+e54+e55'
.meas tran esum7 param='e56+e57+e58+e59+e60+e61+e62+e63'
.meas tran pattern_errors param='esum0+esum1+esum2+esum3+esum4+esum5+esum6+esum7'
.meas tran bits_checked param='64+0*vmid'

* ck4_0 rising edge to the centre of the bit its window carries
.meas tran tck_r  when v(ck4_0)=vhalf rise=1 from={tfirst+15.5*ui}
.meas tran tpad_r when v(pad)=v(padmid) rise=1 from={tfirst+15.5*ui}
.meas tran tck_f  when v(ck4_0)=vhalf rise=1 from={tfirst+23.5*ui}
.meas tran tpad_f when v(pad)=v(padmid) fall=1 from={tfirst+23.5*ui}
.meas tran ck_to_edge_rise_ps param='(tpad_r-tck_r)*1e12'
.meas tran ck_to_edge_fall_ps param='(tpad_f-tck_f)*1e12'
.meas tran eye_centre_ps param='(ck_to_edge_rise_ps+ck_to_edge_fall_ps)/2+0.5*ui*1e12'

* strobe timing against the data edges
.meas tran tstr when v(strobe)=v(padmid) cross=1 from={tfirst+16.8*ui}
.meas tran strobe_offset_ps param='(tstr-tpad_r)*1e12-0.5*ui*1e12'

* reset release at the bit's divider
.meas tran tleaf   when v(rst_leaf)=vhalf rise=1 from={trel}
.meas tran tsample when v(ck4_0)=vhalf rise=1 from={tfirst-0.5*ui}
.meas tran rst_setup_ps param='(tsample-tleaf)*1e12'
.meas tran rst_hold_ps  param='(tleaf-tsample)*1e12+4*ui*1e12'
.meas tran ck2_before find v(xbit.ck2) at={tfirst-ui}
.meas tran ck2_after  find v(xbit.ck2) at={tfirst+2*ui}
.meas tran release_ok param='(ck2_before < vhalf) && (ck2_after > vhalf)'

* q changes against the closing edges of the ser41 latches
* q0 is held by a latch that closes on ck4_90 at 3 UI, q1 to q3 by latches
* that close on ck4_180 at 4 UI, both counted from the ck4_0 edge that moved q.
.meas tran t90f  when v(ck4_90)=vhalf fall=1 from={tfirst+2*ui}
.meas tran t180f when v(ck4_180)=vhalf fall=1 from={tfirst+3*ui}
.meas tran off90  param='t90f-tfirst-3*ui'
.meas tran off180 param='t180f-tfirst-4*ui'
.meas tran tq0h02 when v(xbit.q0)=vhalf cross=1 from={tfirst+8*ui} to={tfirst+12*ui}
.meas tran dq0h02 param='tq0h02-tfirst-8*ui'
.meas tran sq0h02 param='3*ui+off90-dq0h02'
.meas tran hq0h02 param='dq0h02+ui-off90'
.meas tran tq0h05 when v(xbit.q0)=vhalf cross=1 from={tfirst+20*ui} to={tfirst+24*ui}
.meas tran dq0h05 param='tq0h05-tfirst-20*ui'
.meas tran sq0h05 param='3*ui+off90-dq0h05'
.meas tran hq0h05 param='dq0h05+ui-off90'
.meas tran tq0h06 when v(xbit.q0)=vhalf cross=1 from={tfirst+24*ui} to={tfirst+28*ui}
.meas tran dq0h06 param='tq0h06-tfirst-24*ui'
.meas tran sq0h06 param='3*ui+off90-dq0h06'
.meas tran hq0h06 param='dq0h06+ui-off90'
.meas tran tq0h08 when v(xbit.q0)=vhalf cross=1 from={tfirst+32*ui} to={tfirst+36*ui}
.meas tran dq0h08 param='tq0h08-tfirst-32*ui'
.meas tran sq0h08 param='3*ui+off90-dq0h08'
.meas tran hq0h08 param='dq0h08+ui-off90'
.meas tran tq0h10 when v(xbit.q0)=vhalf cross=1 from={tfirst+40*ui} to={tfirst+44*ui}
.meas tran dq0h10 param='tq0h10-tfirst-40*ui'
.meas tran sq0h10 param='3*ui+off90-dq0h10'
.meas tran hq0h10 param='dq0h10+ui-off90'
.meas tran tq0h13 when v(xbit.q0)=vhalf cross=1 from={tfirst+52*ui} to={tfirst+56*ui}
.meas tran dq0h13 param='tq0h13-tfirst-52*ui'
.meas tran sq0h13 param='3*ui+off90-dq0h13'
.meas tran hq0h13 param='dq0h13+ui-off90'
.meas tran tq0h14 when v(xbit.q0)=vhalf cross=1 from={tfirst+56*ui} to={tfirst+60*ui}
.meas tran dq0h14 param='tq0h14-tfirst-56*ui'
.meas tran sq0h14 param='3*ui+off90-dq0h14'
.meas tran hq0h14 param='dq0h14+ui-off90'
.meas tran tq1h02 when v(xbit.q1)=vhalf cross=1 from={tfirst+8*ui} to={tfirst+12*ui}
.meas tran dq1h02 param='tq1h02-tfirst-8*ui'
.meas tran sq1h02 param='4*ui+off180-dq1h02'
.meas tran hq1h02 param='dq1h02-off180'
.meas tran tq1h03 when v(xbit.q1)=vhalf cross=1 from={tfirst+12*ui} to={tfirst+16*ui}
.meas tran dq1h03 param='tq1h03-tfirst-12*ui'
.meas tran sq1h03 param='4*ui+off180-dq1h03'
.meas tran hq1h03 param='dq1h03-off180'
.meas tran tq1h04 when v(xbit.q1)=vhalf cross=1 from={tfirst+16*ui} to={tfirst+20*ui}
.meas tran dq1h04 param='tq1h04-tfirst-16*ui'
.meas tran sq1h04 param='4*ui+off180-dq1h04'
.meas tran hq1h04 param='dq1h04-off180'
.meas tran tq1h06 when v(xbit.q1)=vhalf cross=1 from={tfirst+24*ui} to={tfirst+28*ui}
.meas tran dq1h06 param='tq1h06-tfirst-24*ui'
.meas tran sq1h06 param='4*ui+off180-dq1h06'
.meas tran hq1h06 param='dq1h06-off180'
.meas tran tq1h07 when v(xbit.q1)=vhalf cross=1 from={tfirst+28*ui} to={tfirst+32*ui}
.meas tran dq1h07 param='tq1h07-tfirst-28*ui'
.meas tran sq1h07 param='4*ui+off180-dq1h07'
.meas tran hq1h07 param='dq1h07-off180'
.meas tran tq1h08 when v(xbit.q1)=vhalf cross=1 from={tfirst+32*ui} to={tfirst+36*ui}
.meas tran dq1h08 param='tq1h08-tfirst-32*ui'
.meas tran sq1h08 param='4*ui+off180-dq1h08'
.meas tran hq1h08 param='dq1h08-off180'
.meas tran tq1h10 when v(xbit.q1)=vhalf cross=1 from={tfirst+40*ui} to={tfirst+44*ui}
.meas tran dq1h10 param='tq1h10-tfirst-40*ui'
.meas tran sq1h10 param='4*ui+off180-dq1h10'
.meas tran hq1h10 param='dq1h10-off180'
.meas tran tq1h11 when v(xbit.q1)=vhalf cross=1 from={tfirst+44*ui} to={tfirst+48*ui}
.meas tran dq1h11 param='tq1h11-tfirst-44*ui'
.meas tran sq1h11 param='4*ui+off180-dq1h11'
.meas tran hq1h11 param='dq1h11-off180'
.meas tran tq1h12 when v(xbit.q1)=vhalf cross=1 from={tfirst+48*ui} to={tfirst+52*ui}
.meas tran dq1h12 param='tq1h12-tfirst-48*ui'
.meas tran sq1h12 param='4*ui+off180-dq1h12'
.meas tran hq1h12 param='dq1h12-off180'
.meas tran tq1h14 when v(xbit.q1)=vhalf cross=1 from={tfirst+56*ui} to={tfirst+60*ui}
.meas tran dq1h14 param='tq1h14-tfirst-56*ui'
.meas tran sq1h14 param='4*ui+off180-dq1h14'
.meas tran hq1h14 param='dq1h14-off180'
.meas tran tq1h15 when v(xbit.q1)=vhalf cross=1 from={tfirst+60*ui} to={tfirst+64*ui}
.meas tran dq1h15 param='tq1h15-tfirst-60*ui'
.meas tran sq1h15 param='4*ui+off180-dq1h15'
.meas tran hq1h15 param='dq1h15-off180'
.meas tran tq2h02 when v(xbit.q2)=vhalf cross=1 from={tfirst+8*ui} to={tfirst+12*ui}
.meas tran dq2h02 param='tq2h02-tfirst-8*ui'
.meas tran sq2h02 param='4*ui+off180-dq2h02'
.meas tran hq2h02 param='dq2h02-off180'
.meas tran tq2h08 when v(xbit.q2)=vhalf cross=1 from={tfirst+32*ui} to={tfirst+36*ui}
.meas tran dq2h08 param='tq2h08-tfirst-32*ui'
.meas tran sq2h08 param='4*ui+off180-dq2h08'
.meas tran hq2h08 param='dq2h08-off180'
.meas tran tq2h10 when v(xbit.q2)=vhalf cross=1 from={tfirst+40*ui} to={tfirst+44*ui}
.meas tran dq2h10 param='tq2h10-tfirst-40*ui'
.meas tran sq2h10 param='4*ui+off180-dq2h10'
.meas tran hq2h10 param='dq2h10-off180'
.meas tran tq3h01 when v(xbit.q3)=vhalf cross=1 from={tfirst+4*ui} to={tfirst+8*ui}
.meas tran dq3h01 param='tq3h01-tfirst-4*ui'
.meas tran sq3h01 param='4*ui+off180-dq3h01'
.meas tran hq3h01 param='dq3h01-off180'
.meas tran tq3h04 when v(xbit.q3)=vhalf cross=1 from={tfirst+16*ui} to={tfirst+20*ui}
.meas tran dq3h04 param='tq3h04-tfirst-16*ui'
.meas tran sq3h04 param='4*ui+off180-dq3h04'
.meas tran hq3h04 param='dq3h04-off180'
.meas tran tq3h05 when v(xbit.q3)=vhalf cross=1 from={tfirst+20*ui} to={tfirst+24*ui}
.meas tran dq3h05 param='tq3h05-tfirst-20*ui'
.meas tran sq3h05 param='4*ui+off180-dq3h05'
.meas tran hq3h05 param='dq3h05-off180'
.meas tran tq3h06 when v(xbit.q3)=vhalf cross=1 from={tfirst+24*ui} to={tfirst+28*ui}
.meas tran dq3h06 param='tq3h06-tfirst-24*ui'
.meas tran sq3h06 param='4*ui+off180-dq3h06'
.meas tran hq3h06 param='dq3h06-off180'
.meas tran tq3h09 when v(xbit.q3)=vhalf cross=1 from={tfirst+36*ui} to={tfirst+40*ui}
.meas tran dq3h09 param='tq3h09-tfirst-36*ui'
.meas tran sq3h09 param='4*ui+off180-dq3h09'
.meas tran hq3h09 param='dq3h09-off180'
.meas tran tq3h12 when v(xbit.q3)=vhalf cross=1 from={tfirst+48*ui} to={tfirst+52*ui}
.meas tran dq3h12 param='tq3h12-tfirst-48*ui'
.meas tran sq3h12 param='4*ui+off180-dq3h12'
.meas tran hq3h12 param='dq3h12-off180'
.meas tran tq3h13 when v(xbit.q3)=vhalf cross=1 from={tfirst+52*ui} to={tfirst+56*ui}
.meas tran dq3h13 param='tq3h13-tfirst-52*ui'
.meas tran sq3h13 param='4*ui+off180-dq3h13'
.meas tran hq3h13 param='dq3h13-off180'
.meas tran tq3h14 when v(xbit.q3)=vhalf cross=1 from={tfirst+56*ui} to={tfirst+60*ui}
.meas tran dq3h14 param='tq3h14-tfirst-56*ui'
.meas tran sq3h14 param='4*ui+off180-dq3h14'
.meas tran hq3h14 param='dq3h14-off180'
.meas tran smin00 param='min(sq0h02,sq0h05)'
.meas tran smin01 param='min(smin00,sq0h06)'
.meas tran smin02 param='min(smin01,sq0h08)'
.meas tran smin03 param='min(smin02,sq0h10)'
.meas tran smin04 param='min(smin03,sq0h13)'
.meas tran smin05 param='min(smin04,sq0h14)'
.meas tran smin06 param='min(smin05,sq1h02)'
.meas tran smin07 param='min(smin06,sq1h03)'
.meas tran smin08 param='min(smin07,sq1h04)'
.meas tran smin09 param='min(smin08,sq1h06)'
.meas tran smin10 param='min(smin09,sq1h07)'
.meas tran smin11 param='min(smin10,sq1h08)'
.meas tran smin12 param='min(smin11,sq1h10)'
.meas tran smin13 param='min(smin12,sq1h11)'
.meas tran smin14 param='min(smin13,sq1h12)'
.meas tran smin15 param='min(smin14,sq1h14)'
.meas tran smin16 param='min(smin15,sq1h15)'
.meas tran smin17 param='min(smin16,sq2h02)'
.meas tran smin18 param='min(smin17,sq2h08)'
.meas tran smin19 param='min(smin18,sq2h10)'
.meas tran smin20 param='min(smin19,sq3h01)'
.meas tran smin21 param='min(smin20,sq3h04)'
.meas tran smin22 param='min(smin21,sq3h05)'
.meas tran smin23 param='min(smin22,sq3h06)'
.meas tran smin24 param='min(smin23,sq3h09)'
.meas tran smin25 param='min(smin24,sq3h12)'
.meas tran smin26 param='min(smin25,sq3h13)'
.meas tran smin27 param='min(smin26,sq3h14)'
.meas tran ser41_setup_ps param='smin27*1e12'
.meas tran hmin00 param='min(hq0h02,hq0h05)'
.meas tran hmin01 param='min(hmin00,hq0h06)'
.meas tran hmin02 param='min(hmin01,hq0h08)'
.meas tran hmin03 param='min(hmin02,hq0h10)'
.meas tran hmin04 param='min(hmin03,hq0h13)'
.meas tran hmin05 param='min(hmin04,hq0h14)'
.meas tran hmin06 param='min(hmin05,hq1h02)'
.meas tran hmin07 param='min(hmin06,hq1h03)'
.meas tran hmin08 param='min(hmin07,hq1h04)'
.meas tran hmin09 param='min(hmin08,hq1h06)'
.meas tran hmin10 param='min(hmin09,hq1h07)'
.meas tran hmin11 param='min(hmin10,hq1h08)'
.meas tran hmin12 param='min(hmin11,hq1h10)'
.meas tran hmin13 param='min(hmin12,hq1h11)'
.meas tran hmin14 param='min(hmin13,hq1h12)'
.meas tran hmin15 param='min(hmin14,hq1h14)'
.meas tran hmin16 param='min(hmin15,hq1h15)'
.meas tran hmin17 param='min(hmin16,hq2h02)'
.meas tran hmin18 param='min(hmin17,hq2h08)'
.meas tran hmin19 param='min(hmin18,hq2h10)'
.meas tran hmin20 param='min(hmin19,hq3h01)'
.meas tran hmin21 param='min(hmin20,hq3h04)'
.meas tran hmin22 param='min(hmin21,hq3h05)'
.meas tran hmin23 param='min(hmin22,hq3h06)'
.meas tran hmin24 param='min(hmin23,hq3h09)'
.meas tran hmin25 param='min(hmin24,hq3h12)'
.meas tran hmin26 param='min(hmin25,hq3h13)'
.meas tran hmin27 param='min(hmin26,hq3h14)'
.meas tran ser41_hold_ps param='hmin27*1e12'
.meas tran qmin00 param='min(dq0h02,dq0h05)'
.meas tran qmin01 param='min(qmin00,dq0h06)'
.meas tran qmin02 param='min(qmin01,dq0h08)'
.meas tran qmin03 param='min(qmin02,dq0h10)'
.meas tran qmin04 param='min(qmin03,dq0h13)'
.meas tran qmin05 param='min(qmin04,dq0h14)'
.meas tran qmin06 param='min(qmin05,dq1h02)'
.meas tran qmin07 param='min(qmin06,dq1h03)'
.meas tran qmin08 param='min(qmin07,dq1h04)'
.meas tran qmin09 param='min(qmin08,dq1h06)'
.meas tran qmin10 param='min(qmin09,dq1h07)'
.meas tran qmin11 param='min(qmin10,dq1h08)'
.meas tran qmin12 param='min(qmin11,dq1h10)'
.meas tran qmin13 param='min(qmin12,dq1h11)'
.meas tran qmin14 param='min(qmin13,dq1h12)'
.meas tran qmin15 param='min(qmin14,dq1h14)'
.meas tran qmin16 param='min(qmin15,dq1h15)'
.meas tran qmin17 param='min(qmin16,dq2h02)'
.meas tran qmin18 param='min(qmin17,dq2h08)'
.meas tran qmin19 param='min(qmin18,dq2h10)'
.meas tran qmin20 param='min(qmin19,dq3h01)'
.meas tran qmin21 param='min(qmin20,dq3h04)'
.meas tran qmin22 param='min(qmin21,dq3h05)'
.meas tran qmin23 param='min(qmin22,dq3h06)'
.meas tran qmin24 param='min(qmin23,dq3h09)'
.meas tran qmin25 param='min(qmin24,dq3h12)'
.meas tran qmin26 param='min(qmin25,dq3h13)'
.meas tran qmin27 param='min(qmin26,dq3h14)'
.meas tran tq_min_ps param='qmin27*1e12'
.meas tran qmax00 param='max(dq0h02,dq0h05)'
.meas tran qmax01 param='max(qmax00,dq0h06)'
.meas tran qmax02 param='max(qmax01,dq0h08)'
.meas tran qmax03 param='max(qmax02,dq0h10)'
.meas tran qmax04 param='max(qmax03,dq0h13)'
.meas tran qmax05 param='max(qmax04,dq0h14)'
.meas tran qmax06 param='max(qmax05,dq1h02)'
.meas tran qmax07 param='max(qmax06,dq1h03)'
.meas tran qmax08 param='max(qmax07,dq1h04)'
.meas tran qmax09 param='max(qmax08,dq1h06)'
.meas tran qmax10 param='max(qmax09,dq1h07)'
.meas tran qmax11 param='max(qmax10,dq1h08)'
.meas tran qmax12 param='max(qmax11,dq1h10)'
.meas tran qmax13 param='max(qmax12,dq1h11)'
.meas tran qmax14 param='max(qmax13,dq1h12)'
.meas tran qmax15 param='max(qmax14,dq1h14)'
.meas tran qmax16 param='max(qmax15,dq1h15)'
.meas tran qmax17 param='max(qmax16,dq2h02)'
.meas tran qmax18 param='max(qmax17,dq2h08)'
.meas tran qmax19 param='max(qmax18,dq2h10)'
.meas tran qmax20 param='max(qmax19,dq3h01)'
.meas tran qmax21 param='max(qmax20,dq3h04)'
.meas tran qmax22 param='max(qmax21,dq3h05)'
.meas tran qmax23 param='max(qmax22,dq3h06)'
.meas tran qmax24 param='max(qmax23,dq3h09)'
.meas tran qmax25 param='max(qmax24,dq3h12)'
.meas tran qmax26 param='max(qmax25,dq3h13)'
.meas tran qmax27 param='max(qmax26,dq3h14)'
.meas tran tq_max_ps param='qmax27*1e12'

* supply energy per bit over the second pass, divider now in the bit
.meas tran qtx  integ i(Vtx)  from={tfirst+32*ui} to={tfirst+64*ui}
.meas tran energy_bit_pj_per_bit param='-qtx*vdd/32*1e12'

.end
