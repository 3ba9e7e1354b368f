tx_bit bench
* -----------------------------------------------------------------------------
* tx_bit.sp   whole transmit bit from ck4 phases to the pad
* -----------------------------------------------------------------------------

* lane/tx_bit.sp comes with the hierarchy files that the runner includes.

.param ui     = {1n/gbps}
.param tck    = {12p}
.param tdat   = {15p}
.param t0     = {4*ui}
.param trel   = {t0+11*ui}
.param tfirst = {t0+12*ui}
.param dshift = 0
.param tword  = {tfirst-ui+dshift}
.param rsrc   = 100
.param vhalf  = {vdd/2}
.param rwire  = {20.3*25*wire_scale}
.param cwire  = {0.18f*25*wire_scale}

* The plain Newton start of the operating point can flag a singular matrix at
* the thermal nodes of the large output switches, so go straight to gmin stepping.
.option method=gear noopiter
.tran 0.5p {tfirst+69*ui}

* supplies
Vdd  vdd  0 {vdd}
Vdiv vdiv 0 {vdd}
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

* shared divider
Xdiv ck4_0 rst_n ck2 ck2b vdiv vss tx_div2g

* 50 um M4 route to tx_bit, two sections each way
Rr1a ck2  r1a  {rwire}
Rr1b r1a  ck2l {rwire}
Cr1a ck2  0 {cwire/2}
Cr1b r1a  0 {cwire}
Cr1c ck2l 0 {cwire/2}
Rr2a ck2b r2a   {rwire}
Rr2b r2a  ck2bl {rwire}
Cr2a ck2b  0 {cwire/2}
Cr2b r2a   0 {cwire}
Cr2c ck2bl 0 {cwire/2}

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
Xbit d0 d1 d2 d3 d4 d5 d6 d7 ck2l ck2bl ck4_0 ck4_90 ck4_180 ck4_270 pad vtx vss tx_bit
Cpad pad 0 {120f*cscale}
Rterm pad 0 {50*rscale}

* clock lane, delayed half a UI by an ideal line to strobe the data pad
Xclk ck4_0 ck4_90 ck4_180 ck4_270 cpad vdd vss tx_clklane
Ccpad cpad 0 {120f*cscale}
Tdel cpad 0 strobe 0 z0={50*rscale} td={0.5*ui}
Rstrobe strobe 0 {50*rscale}

* static driver held high, its half level is the pad threshold
Vref  vref  0 {vdd}
Vhold dhold 0 {vdd}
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

* supply energy per bit over the second pass, divider shared by sixteen
.meas tran qtx  integ i(Vtx)  from={tfirst+32*ui} to={tfirst+64*ui}
.meas tran qdiv integ i(Vdiv) from={tfirst+32*ui} to={tfirst+64*ui}
.meas tran energy_bit_pj_per_bit param='-qtx*vdd/32*1e12'
.meas tran energy_div_pj_per_bit param='-qdiv*vdd/32/16*1e12'
.meas tran energy_total_pj_per_bit param='energy_bit_pj_per_bit+energy_div_pj_per_bit'

.end
