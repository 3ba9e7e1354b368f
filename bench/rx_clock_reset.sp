rx_div4p and rx_div2g reset release bench
* -----------------------------------------------------------------------------
* rx_clock_reset.sp   dividers held in reset, then released
* -----------------------------------------------------------------------------

.option rshunt=1e9 itl1=400
.param tck  = {1n/(gbps/2)}
.param edge = 12p
.param trst = {8*tck+0.3*tck}
.param tree = {1.3f+0.15f*wire_scale}

* ------------------------------------------------------------ clock and reset
* The reset is released at an arbitrary point of the ck8 cycle, as the logic does.
Vdd     vdd    0    {vdd}
Vss     vss    0    0
Vck     cks    0    pulse(0 {vdd} {tck/2} {edge} {edge} {tck/2-edge} {tck})
Vckb    ckbs   0    pulse({vdd} 0 {tck/2} {edge} {edge} {tck/2-edge} {tck})
Rck     cks    ck8  100
Rckb    ckbs   ck8b 100
Vrst    rsts   0    pwl(0 0 {trst} 0 {trst+20p} {vdd})
Rrst    rsts   rst_n 200

* ------------------------------------------------------------ dividers and tree loads
Xp      ck8 ck8b rst_n p0 p90 p180 p270 vdd vss rx_div4p
Xg      p0 rst_n c2 c2b vdd vss rx_div2g
Cp0     p0     vss  {tree}
Cp90    p90    vss  {tree}
Cp180   p180   vss  {tree}
Cp270   p270   vss  {tree}
Cc2     c2     vss  {tree}
Cc2b    c2b    vss  {tree}

.option method=gear
.tran 1p {trst+16*tck} 0 2p

* ------------------------------------------------------------ still in reset
* From the third ck8 cycle to the release, every output must stay at a rail.
.param tq = {2*tck}
.meas tran p0_hi   max v(p0)   from=tq to=trst
.meas tran p0_lo   min v(p0)   from=tq to=trst
.meas tran p90_hi  max v(p90)  from=tq to=trst
.meas tran p90_lo  min v(p90)  from=tq to=trst
.meas tran p180_hi max v(p180) from=tq to=trst
.meas tran p180_lo min v(p180) from=tq to=trst
.meas tran p270_hi max v(p270) from=tq to=trst
.meas tran p270_lo min v(p270) from=tq to=trst
.meas tran c2_hi   max v(c2)   from=tq to=trst
.meas tran c2_lo   min v(c2)   from=tq to=trst
.meas tran c2b_hi  max v(c2b)  from=tq to=trst
.meas tran c2b_lo  min v(c2b)  from=tq to=trst
.meas tran reset_swing_mv param='1e3*max(max(max(p0_hi-p0_lo, p90_hi-p90_lo), max(p180_hi-p180_lo, p270_hi-p270_lo)), max(c2_hi-c2_lo, c2b_hi-c2b_lo))'

* ------------------------------------------------------------ after release
* The first three crossings of every phase and of c2 after the release give the
* first two pulses. Every crossing must be found, so a stuck output fails.
.meas tran xp0_1 when v(p0)={vdd/2} cross=1 td=trst
.meas tran xp0_2 when v(p0)={vdd/2} cross=2 td=trst
.meas tran xp0_3 when v(p0)={vdd/2} cross=3 td=trst
.meas tran xp90_1 when v(p90)={vdd/2} cross=1 td=trst
.meas tran xp90_2 when v(p90)={vdd/2} cross=2 td=trst
.meas tran xp90_3 when v(p90)={vdd/2} cross=3 td=trst
.meas tran xp180_1 when v(p180)={vdd/2} cross=1 td=trst
.meas tran xp180_2 when v(p180)={vdd/2} cross=2 td=trst
.meas tran xp180_3 when v(p180)={vdd/2} cross=3 td=trst
.meas tran xp270_1 when v(p270)={vdd/2} cross=1 td=trst
.meas tran xp270_2 when v(p270)={vdd/2} cross=2 td=trst
.meas tran xp270_3 when v(p270)={vdd/2} cross=3 td=trst
.meas tran xc2_1 when v(c2)={vdd/2} cross=1 td=trst
.meas tran xc2_2 when v(c2)={vdd/2} cross=2 td=trst
.meas tran xc2_3 when v(c2)={vdd/2} cross=3 td=trst
.meas tran phase_pulse_min_ps param='1e12*min(min(min(xp0_2-xp0_1, xp0_3-xp0_2), min(xp90_2-xp90_1, xp90_3-xp90_2)), min(min(xp180_2-xp180_1, xp180_3-xp180_2), min(xp270_2-xp270_1, xp270_3-xp270_2)))'
.meas tran c2_pulse_min_ps param='1e12*min(xc2_2-xc2_1, xc2_3-xc2_2)'
.param tm = {trst+8*tck} per = {2*tck}
.meas tran q09 trig v(p0) val={vdd/2} rise=1 td=tm targ v(p90) val={vdd/2} rise=1 td=tm
.meas tran p0_p90_ps param='1e12*(q09 - per*floor(q09/per))'
.end
