tx_ser84 bench
* -----------------------------------------------------------------------------
* tx_ser84.sp   8 to 4 stage margins, q timing and energy
* -----------------------------------------------------------------------------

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

.option method=gear
.tran 0.5p {tfirst+36*ui}

* supplies
Vdd  vdd  0 {vdd}
Vser vser 0 {vdd}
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

* the bit's own divider, which abuts the ser84
Xdiv ck4_0 rst_n ck2 ck2b vdd vss tx_div2g

* words change 1 UI before each ck4_0 edge that raises ck2
Vd0 s0 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0)
Vd1 s1 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0 {tword+24*ui-tdat/2} 0 {tword+24*ui+tdat/2} {vdd})
Vd2 s2 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0)
Vd3 s3 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0 {tword+16*ui-tdat/2} 0 {tword+16*ui+tdat/2} {vdd})
Vd4 s4 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0 {tword+16*ui-tdat/2} 0 {tword+16*ui+tdat/2} {vdd} {tword+24*ui-tdat/2} {vdd}
+ {tword+24*ui+tdat/2} 0)
Vd5 s5 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+16*ui-tdat/2} {vdd}
+ {tword+16*ui+tdat/2} 0)
Vd6 s6 0 pwl(0 0 {tword-tdat/2} 0 {tword+tdat/2} {vdd} {tword+8*ui-tdat/2} {vdd}
+ {tword+8*ui+tdat/2} 0)
Vd7 s7 0 pwl(0 0 {tword+24*ui-tdat/2} 0 {tword+24*ui+tdat/2} {vdd})
Rd0 s0 d0 {rsrc}
Rd1 s1 d1 {rsrc}
Rd2 s2 d2 {rsrc}
Rd3 s3 d3 {rsrc}
Rd4 s4 d4 {rsrc}
Rd5 s5 d5 {rsrc}
Rd6 s6 d6 {rsrc}
Rd7 s7 d7 {rsrc}

* device under test and its load
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vser vss tx_ser84
Xrt q0 q1 q2 q3 ck4_0 ck4_90 ck4_180 ck4_270 dout vdd vss tx_ser41
Cdout dout 0 0.5f

* ============================================================================
* measurements
* ============================================================================

* q sampled mid-window against the words sent
.meas tran ve000 find v(q0) at={tfirst+2.5*ui}
.meas tran e000 param='(ve000 < vhalf)'
.meas tran ve001 find v(q1) at={tfirst+2.5*ui}
.meas tran e001 param='(ve001 < vhalf)'
.meas tran ve002 find v(q2) at={tfirst+2.5*ui}
.meas tran e002 param='(ve002 < vhalf)'
.meas tran ve003 find v(q3) at={tfirst+2.5*ui}
.meas tran e003 param='(ve003 < vhalf)'
.meas tran ve010 find v(q0) at={tfirst+6.5*ui}
.meas tran e010 param='(ve010 < vhalf)'
.meas tran ve011 find v(q1) at={tfirst+6.5*ui}
.meas tran e011 param='(ve011 < vhalf)'
.meas tran ve012 find v(q2) at={tfirst+6.5*ui}
.meas tran e012 param='(ve012 < vhalf)'
.meas tran ve013 find v(q3) at={tfirst+6.5*ui}
.meas tran e013 param='(ve013 > vhalf)'
.meas tran ve100 find v(q0) at={tfirst+10.5*ui}
.meas tran e100 param='(ve100 > vhalf)'
.meas tran ve101 find v(q1) at={tfirst+10.5*ui}
.meas tran e101 param='(ve101 > vhalf)'
.meas tran ve102 find v(q2) at={tfirst+10.5*ui}
.meas tran e102 param='(ve102 > vhalf)'
.meas tran ve103 find v(q3) at={tfirst+10.5*ui}
.meas tran e103 param='(ve103 > vhalf)'
.meas tran ve110 find v(q0) at={tfirst+14.5*ui}
.meas tran e110 param='(ve110 > vhalf)'
.meas tran ve111 find v(q1) at={tfirst+14.5*ui}
.meas tran e111 param='(ve111 < vhalf)'
.meas tran ve112 find v(q2) at={tfirst+14.5*ui}
.meas tran e112 param='(ve112 > vhalf)'
.meas tran ve113 find v(q3) at={tfirst+14.5*ui}
.meas tran e113 param='(ve113 > vhalf)'
.meas tran ve200 find v(q0) at={tfirst+18.5*ui}
.meas tran e200 param='(ve200 > vhalf)'
.meas tran ve201 find v(q1) at={tfirst+18.5*ui}
.meas tran e201 param='(ve201 > vhalf)'
.meas tran ve202 find v(q2) at={tfirst+18.5*ui}
.meas tran e202 param='(ve202 > vhalf)'
.meas tran ve203 find v(q3) at={tfirst+18.5*ui}
.meas tran e203 param='(ve203 < vhalf)'
.meas tran ve210 find v(q0) at={tfirst+22.5*ui}
.meas tran e210 param='(ve210 < vhalf)'
.meas tran ve211 find v(q1) at={tfirst+22.5*ui}
.meas tran e211 param='(ve211 > vhalf)'
.meas tran ve212 find v(q2) at={tfirst+22.5*ui}
.meas tran e212 param='(ve212 > vhalf)'
.meas tran ve213 find v(q3) at={tfirst+22.5*ui}
.meas tran e213 param='(ve213 > vhalf)'
.meas tran ve300 find v(q0) at={tfirst+26.5*ui}
.meas tran e300 param='(ve300 > vhalf)'
.meas tran ve301 find v(q1) at={tfirst+26.5*ui}
.meas tran e301 param='(ve301 < vhalf)'
.meas tran ve302 find v(q2) at={tfirst+26.5*ui}
.meas tran e302 param='(ve302 > vhalf)'
.meas tran ve303 find v(q3) at={tfirst+26.5*ui}
.meas tran e303 param='(ve303 < vhalf)'
.meas tran ve310 find v(q0) at={tfirst+30.5*ui}
.meas tran e310 param='(ve310 > vhalf)'
.meas tran ve311 find v(q1) at={tfirst+30.5*ui}
.meas tran e311 param='(ve311 > vhalf)'
.meas tran ve312 find v(q2) at={tfirst+30.5*ui}
.meas tran e312 param='(ve312 > vhalf)'
.meas tran ve313 find v(q3) at={tfirst+30.5*ui}
.meas tran e313 param='(ve313 < vhalf)'
.meas tran esum0 param='e000+e001+e002+e003+e010+e011+e012+e013'
.meas tran esum1 param='e100+e101+e102+e103+e110+e111+e112+e113'
.meas tran esum2 param='e200+e201+e202+e203+e210+e211+e212+e213'
.meas tran esum3 param='e300+e301+e302+e303+e310+e311+e312+e313'
.meas tran q_errors param='esum0+esum1+esum2+esum3'

* ck4_0 to q
.meas tran tck_a when v(ck4_0)=vhalf rise=1 from={tfirst+7*ui}
.meas tran tq_f  when v(q0)=vhalf fall=1 from={tfirst+7*ui}
.meas tran tck_b when v(ck4_0)=vhalf rise=1 from={tfirst+19*ui}
.meas tran tq_r  when v(q0)=vhalf rise=1 from={tfirst+19*ui}
.meas tran tq_fall_ps param='(tq_f-tck_a)*1e12'
.meas tran tq_rise_ps param='(tq_r-tck_b)*1e12'

* q0 valid window, 90 % settled to 90 % departed
.param vhi = {0.9*vdd}
.meas tran tv_start when v(q0)=vhi rise=1 from={tfirst+19*ui}
.meas tran tv_end   when v(q0)=vhi fall=1 from={tfirst+23*ui}
.meas tran q_valid_ps param='(tv_end-tv_start)*1e12'

* margins of the lane 0 latches at the nominal word timing
.meas tran tx_a   when v(xser.xlane0.xa)=vhalf fall=1 from={tfirst+4*ui}
.meas tran tcap_a when v(ck2)=vhalf rise=1 from={tfirst+7*ui}
.meas tran setup_margin_ps param='(tcap_a-tx_a)*1e12'
.meas tran tcap_b when v(ck2)=vhalf fall=1 from={tfirst+3*ui}
.meas tran td4    when v(d4)=vhalf fall=1 from={tfirst+3*ui}
.meas tran hold_margin_ps param='(td4-tcap_b)*1e12'

* supply energy per serial bit
.meas tran qser integ i(Vser) from={tfirst} to={tfirst+32*ui}
.meas tran energy_pj_per_bit param='-qser*vdd/32*1e12'

.end
