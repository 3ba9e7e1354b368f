rx_div2g bench
* -----------------------------------------------------------------------------
* rx_div2g.sp   2 GHz divider: period, duty, skew, delay
* -----------------------------------------------------------------------------

.param tp   = {4n/gbps}
.param edge = 12p
.param trst = {4*tp}

* -----------------------------------------------------------------------------
* 4 GHz phase through its source resistance, reset from logic
* -----------------------------------------------------------------------------
Vdd     vdd    0    {vdd}
Vss     vss    0    0
Vp0     p0s    0    pulse(0 {vdd} {tp/2} {edge} {edge} {tp/2-edge} {tp})
Rp0     p0s    p0   100
Vrst    rsts   0    pwl(0 0 {trst} 0 {trst+15p} {vdd})
Rrst    rsts   rst_n 200

* divider and the tree inputs it drives
Xdut    p0 rst_n c2 c2b vdd vss rx_div2g
Cc2     c2     vss  {1.3f+0.15f*wire_scale}
Cc2b    c2b    vss  {1.3f+0.15f*wire_scale}

.option method=gear
.tran 1p {trst+12*tp} 0 2p

* -----------------------------------------------------------------------------
* Measures, after four input periods
* -----------------------------------------------------------------------------
.param tm = {trst+4*tp}
.param per = {2*tp}
.meas tran tc2a   when v(c2)={vdd/2}  rise=1 td=tm
.meas tran tc2b   when v(c2)={vdd/2}  rise=2 td=tm
.meas tran vc2    avg v(c2) from=tm to={tm+4*per}
.meas tran skew   trig v(c2) val={vdd/2} cross=1 td=tm targ v(c2b) val={vdd/2} cross=1 td=tm
.meas tran dly    trig v(p0) val={vdd/2} rise=1 td=tm targ v(c2) val={vdd/2} cross=1 td=tm
.meas tran period_ps      param='1e12*(tc2b-tc2a)'
.meas tran duty_c2_pct    param='100*vc2/vdd'
.meas tran c2_c2b_skew_ps param='1e12*skew'
.meas tran p0_c2_ps       param='1e12*dly'
.meas tran ivdd avg i(Vdd) from=tm to={tm+4*per}
.meas tran current_ua     param='-1e6*ivdd'
.end
