rx_div4p bench
* -----------------------------------------------------------------------------
* rx_div4p.sp   quadrature divider: spacing, duty, delay, current
* -----------------------------------------------------------------------------

.param tck  = {1n/(gbps/2)}
.param edge = 12p
.param trst = {6*tck}

* -----------------------------------------------------------------------------
* Complementary 8 GHz clock through its source resistance, reset from logic
* -----------------------------------------------------------------------------
Vdd     vdd    0    {vdd}
Vss     vss    0    0
Vck     cks    0    pulse(0 {vdd} {tck/2} {edge} {edge} {tck/2-edge} {tck})
Vckb    ckbs   0    pulse({vdd} 0 {tck/2} {edge} {edge} {tck/2-edge} {tck})
Rck     cks    ck8  100
Rckb    ckbs   ck8b 100
Vrst    rsts   0    pwl(0 0 {trst} 0 {trst+15p} {vdd})
Rrst    rsts   rst_n 200

* divider and the tree inputs it drives
Xdut    ck8 ck8b rst_n p0 p90 p180 p270 vdd vss rx_div4p
Cp0     p0     vss  {1.3f+0.15f*wire_scale}
Cp90    p90    vss  {1.3f+0.15f*wire_scale}
Cp180   p180   vss  {1.3f+0.15f*wire_scale}
Cp270   p270   vss  {1.3f+0.15f*wire_scale}

.option method=gear
.tran 1p {trst+16*tck} 0 2p

* -----------------------------------------------------------------------------
* Measures, after eight clock periods
* -----------------------------------------------------------------------------
.param tm = {trst+8*tck}
.param per = {2*tck}
.meas tran tp0a   when v(p0)={vdd/2}   rise=1 td=tm
.meas tran tp0b   when v(p0)={vdd/2}   rise=2 td=tm
.meas tran tp90   when v(p90)={vdd/2}  rise=1 td=tm
.meas tran tp180  when v(p180)={vdd/2} rise=1 td=tm
.meas tran tp270  when v(p270)={vdd/2} rise=1 td=tm
.meas tran tck8   when v(ck8)={vdd/2}  rise=1 td=tm
.meas tran vp0    avg v(p0) from=tm to={tm+4*per}
.meas tran period_ps    param='1e12*(tp0b-tp0a)'
.meas tran p0_p90_ps    param='1e12*((tp90-tp0a) - per*floor((tp90-tp0a)/per))'
.meas tran p90_p180_ps  param='1e12*((tp180-tp90) - per*floor((tp180-tp90)/per))'
.meas tran p180_p270_ps param='1e12*((tp270-tp180) - per*floor((tp270-tp180)/per))'
.meas tran duty_p0_pct  param='100*vp0/vdd'
.meas tran ck8_p0_ps    param='1e12*((tp0a-tck8) - tck*floor((tp0a-tck8)/tck))'
.meas tran ivdd avg i(Vdd) from=tm to={tm+4*per}
.meas tran current_ua   param='-1e6*ivdd'
.end
