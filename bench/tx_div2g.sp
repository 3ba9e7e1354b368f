tx_div2g bench
* -----------------------------------------------------------------------------
* tx_div2g.sp   divider delay, duty, reset phase and supply energy
* -----------------------------------------------------------------------------

.param ui    = {1n/gbps}
.param tck   = {12p}
.param t0    = {4*ui}
.param trel  = {t0+11*ui}
.param tfirst = {t0+12*ui}
.param rsrc  = 100
.param vhalf = {vdd/2}

.option method=gear
.tran 0.5p {t0+44*ui}

* supply
Vdd  vdd  0 {vdd}
Vdiv vdiv 0 {vdd}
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

* device under test
Xdiv ck4_0 rst_n ck2 ck2b vdiv vss tx_div2g

* the bit's own ser84, which abuts the divider, with a toggling word
Vd0 dd 0 pulse(0 {vdd} {tfirst-2*ui} 15p 15p {8*ui-15p} {16*ui})
Rd0 dd dsh {rsrc}
Xser dsh dsh dsh dsh dsh dsh dsh dsh ck2 ck2b q0 q1 q2 q3 vdd vss tx_ser84
Xrt q0 q1 q2 q3 ck4_0 ck4_90 ck4_180 ck4_270 dout vdd vss tx_ser41
Cdout dout 0 0.5f

* ============================================================================
* measurements
* ============================================================================
.meas tran v_before find v(ck2) at={tfirst-ui}
.meas tran v_after  find v(ck2) at={tfirst+2*ui}
.meas tran reset_phase_ok param='(v_before < vhalf) && (v_after > vhalf)'

.meas tran tck_r when v(ck4_0)=vhalf rise=1 from={tfirst+7*ui}
.meas tran tck_f when v(ck4_0)=vhalf rise=1 from={tfirst+11*ui}
.meas tran t2_r  when v(ck2)=vhalf  rise=1 from={tfirst+7*ui}
.meas tran t2_f  when v(ck2)=vhalf  fall=1 from={tfirst+11*ui}
.meas tran t2b_f when v(ck2b)=vhalf fall=1 from={tfirst+7*ui}
.meas tran t2b_r when v(ck2b)=vhalf rise=1 from={tfirst+11*ui}
.meas tran t2_r2 when v(ck2)=vhalf  rise=1 from={tfirst+15*ui}
.meas tran delay_rise_ps param='(t2_r-tck_r)*1e12'
.meas tran delay_fall_ps param='(t2_f-tck_f)*1e12'
.meas tran delay_ps      param='(delay_rise_ps+delay_fall_ps)/2'
.meas tran skew_ck2b_ps  param='((t2b_f-t2_r)+(t2b_r-t2_f))/2*1e12'
.meas tran duty_pct      param='(t2_f-t2_r)/(t2_r2-t2_r)*100'

.meas tran qdd integ i(Vdiv) from={tfirst+8*ui} to={tfirst+24*ui}
.meas tran current_ua param='-qdd/(16*ui)*1e6'
.meas tran energy_pj_per_bit param='-qdd*vdd/16*1e12'

.end
