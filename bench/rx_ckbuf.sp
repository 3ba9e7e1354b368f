rx_ckbuf bench
* -----------------------------------------------------------------------------
* rx_ckbuf.sp   forwarded clock receiver duty cycle through the package
* -----------------------------------------------------------------------------

.option rshunt=1e8
.param half={0.5/(gbps/2)*1n} tree={4f+0.15f*wire_scale} rt={50*rscale}
.param swing_lo=0.48 swing_hi=0.76 src_mid={0.15*(52.5+50)/50}
.param mid_lo={src_mid*rt/(52.5+rt)} mid_hi={src_mid*rt/(52.5+rt)}
.param t0=3.2n

* ------------------------------------------------------------ supplies
Vdd       vdd      0        {vdd}
Vss       vss      0        0
Vbuf_lo   vbuf_lo  0        {vdd}
Vbuf_hi   vbuf_hi  0        {vdd}
Vdly_lo   vdly_lo  0        {vdd}
Vdly_hi   vdly_hi  0        {vdd}
Vdiv_lo   vdiv_lo  0        {vdd}
Vdiv_hi   vdiv_hi  0        {vdd}
Vupd      upd      0        pwl(0 {vdd} 100p {vdd} 120p 0)
Vrst      rst_n    0        pwl(0 0 200p 0 220p {vdd})

* ------------------------------------------------------------ 1010 sources and package
* Two packages carry the clock at the low and the high pad swing. The neighbours
* are quiet and every line end is terminated in 50 ohm. The sources start at their
* mean, so the AC coupling of the receiver has nothing to settle.
Vsrc_lo   src_lo   0        pwl(0 {src_mid} 50p {src_mid} 51p {src_mid+swing_lo/2} {50p+half} {src_mid+swing_lo/2}
+ {51p+half} {src_mid-swing_lo/2} {50p+2*half} {src_mid-swing_lo/2} {51p+2*half} {src_mid+swing_lo/2}) r=51p
Vsrc_hi   src_hi   0        pwl(0 {src_mid} 50p {src_mid} 51p {src_mid+swing_hi/2} {50p+half} {src_mid+swing_hi/2}
+ {51p+half} {src_mid-swing_hi/2} {50p+2*half} {src_mid-swing_hi/2} {51p+2*half} {src_mid+swing_hi/2}) r=51p
Rsrc_lo   src_lo   txv_lo   50
Rsrc_hi   src_hi   txv_hi   50
Rtxa_lo   txa_lo   0        50
Rtxb_lo   txb_lo   0        50
Rtxa_hi   txa_hi   0        50
Rtxb_hi   txb_hi   0        50
Xpkg_lo   txv_lo txa_lo txb_lo pad_lo rxa_lo rxb_lo package
Xpkg_hi   txv_hi txa_hi txb_hi pad_hi rxa_hi rxb_hi package
Rterm_lo  pad_lo   vss      {rt}
Rterm_hi  pad_hi   vss      {rt}
Rrxa_lo   rxa_lo   vss      {rt}
Rrxb_lo   rxb_lo   vss      {rt}
Rrxa_hi   rxa_hi   vss      {rt}
Rrxb_hi   rxb_hi   vss      {rt}

* ------------------------------------------------------------ receivers, mid code 16 coarse 1, duty code 32
Xbuf_lo   pad_lo ckb_lo vbuf_lo vss rx_ckbuf
Xbuf_hi   pad_hi ckb_hi vbuf_hi vss rx_ckbuf
Xdly_lo   ckb_lo vss vss vss vss vdd vdd vss upd ck8i_lo ck8bi_lo vdly_lo vss rx_dly
Xdly_hi   ckb_hi vss vss vss vss vdd vdd vss upd ck8i_hi ck8bi_hi vdly_hi vss rx_dly
Xdcc_lo   ck8i_lo ck8bi_lo vss vss vss vss vss vdd ck8_lo ck8b_lo vdly_lo vss rx_dcc
Xdcc_hi   ck8i_hi ck8bi_hi vss vss vss vss vss vdd ck8_hi ck8b_hi vdly_hi vss rx_dcc
Xdiv_lo   ck8_lo ck8b_lo rst_n p0_lo p90_lo p180_lo p270_lo vdiv_lo vss rx_div4p
Xdiv_hi   ck8_hi ck8b_hi rst_n p0_hi p90_hi p180_hi p270_hi vdiv_hi vss rx_div4p
Cp0_lo    p0_lo    vss      {tree}
Cp90_lo   p90_lo   vss      {tree}
Cp180_lo  p180_lo  vss      {tree}
Cp270_lo  p270_lo  vss      {tree}
Cp0_hi    p0_hi    vss      {tree}
Cp90_hi   p90_hi   vss      {tree}
Cp180_hi  p180_hi  vss      {tree}
Cp270_hi  p270_hi  vss      {tree}

.tran 0.5p 4.2n uic

* ------------------------------------------------------------ start state
* The operating point of two self-biased receivers feeding long delay lines failed
* to converge at ss and ff, so the run starts from zero with these nodes preset.
.ic v(xdly_lo.gf4)={vdd} v(xdly_lo.gc0)={vdd} v(xdly_hi.gf4)={vdd} v(xdly_hi.gc0)={vdd}
.ic v(xbuf_lo.x)={vdd/2} v(xbuf_lo.y1)={vdd/2} v(xbuf_hi.x)={vdd/2} v(xbuf_hi.y1)={vdd/2}
.ic v(pad_lo)={mid_lo} v(pad_hi)={mid_hi}
.ic v(xdcc_lo.l5)={0.4879*vdd} v(xdcc_hi.l5)={0.4879*vdd}

* ------------------------------------------------------------ pad swing
.meas tran padmax_lo max v(pad_lo) from=t0 to=4.2n
.meas tran padmin_lo min v(pad_lo) from=t0 to=4.2n
.meas tran padmax_hi max v(pad_hi) from=t0 to=4.2n
.meas tran padmin_hi min v(pad_hi) from=t0 to=4.2n
.meas tran pad_pp_lo_mv param='1e3*(padmax_lo-padmin_lo)'
.meas tran pad_pp_hi_mv param='1e3*(padmax_hi-padmin_hi)'
.meas tran pad_mid_lo_mv param='1e3*mid_lo'
.meas tran pad_mid_hi_mv param='1e3*mid_hi'

* ------------------------------------------------------------ duty cycles
.meas tran hb_lo trig v(ckb_lo) val={vdd/2} rise=1 td=t0 targ v(ckb_lo) val={vdd/2} fall=1 td=t0
.meas tran pb_lo trig v(ckb_lo) val={vdd/2} rise=1 td=t0 targ v(ckb_lo) val={vdd/2} rise=5 td=t0
.meas tran hb_hi trig v(ckb_hi) val={vdd/2} rise=1 td=t0 targ v(ckb_hi) val={vdd/2} fall=1 td=t0
.meas tran pb_hi trig v(ckb_hi) val={vdd/2} rise=1 td=t0 targ v(ckb_hi) val={vdd/2} rise=5 td=t0
.meas tran h8_lo trig v(ck8_lo) val={vdd/2} rise=1 td=t0 targ v(ck8_lo) val={vdd/2} fall=1 td=t0
.meas tran h8_hi trig v(ck8_hi) val={vdd/2} rise=1 td=t0 targ v(ck8_hi) val={vdd/2} fall=1 td=t0
.meas tran hp_lo trig v(p0_lo) val={vdd/2} rise=1 td=t0 targ v(p0_lo) val={vdd/2} fall=1 td=t0
.meas tran hp_hi trig v(p0_hi) val={vdd/2} rise=1 td=t0 targ v(p0_hi) val={vdd/2} fall=1 td=t0
.meas tran q_lo trig v(p0_lo) val={vdd/2} rise=1 td=t0 targ v(p90_lo) val={vdd/2} rise=1 td=t0
.meas tran q_hi trig v(p0_hi) val={vdd/2} rise=1 td=t0 targ v(p90_hi) val={vdd/2} rise=1 td=t0
.meas tran duty_ckb_lo_pct param='100*(hb_lo+(hb_lo<0)*pb_lo/4)/(pb_lo/4)'
.meas tran duty_ckb_hi_pct param='100*(hb_hi+(hb_hi<0)*pb_hi/4)/(pb_hi/4)'
.meas tran duty_ck8_lo_pct param='100*(h8_lo+(h8_lo<0)*2*half)/(2*half)'
.meas tran duty_ck8_hi_pct param='100*(h8_hi+(h8_hi<0)*2*half)/(2*half)'
.meas tran duty_p0_lo_pct param='100*(hp_lo+(hp_lo<0)*4*half)/(4*half)'
.meas tran duty_p0_hi_pct param='100*(hp_hi+(hp_hi<0)*4*half)/(4*half)'
.meas tran p0_p90_lo_ps param='1e12*(q_lo+(q_lo<0)*4*half)'
.meas tran p0_p90_hi_ps param='1e12*(q_hi+(q_hi<0)*4*half)'

* ------------------------------------------------------------ delay and supply
.meas tran tpad_lo when v(pad_lo)=mid_lo rise=1 td=t0
.meas tran tckb_lo when v(ckb_lo)={vdd/2} rise=1 td=t0
.meas tran tpad_hi when v(pad_hi)=mid_hi rise=1 td=t0
.meas tran tckb_hi when v(ckb_hi)={vdd/2} rise=1 td=t0
.meas tran delay_lo_ps param='1e12*(tckb_lo-tpad_lo+(tckb_lo<tpad_lo)*2*half)'
.meas tran delay_hi_ps param='1e12*(tckb_hi-tpad_hi+(tckb_hi<tpad_hi)*2*half)'
.meas tran ibuf_lo avg i(Vbuf_lo) from=t0 to=4.2n
.meas tran ibuf_hi avg i(Vbuf_hi) from=t0 to=4.2n
.meas tran idly_hi avg i(Vdly_hi) from=t0 to=4.2n
.meas tran idiv_hi avg i(Vdiv_hi) from=t0 to=4.2n
.meas tran i_ckbuf_lo_ua param='-1e6*ibuf_lo'
.meas tran i_ckbuf_hi_ua param='-1e6*ibuf_hi'
.meas tran i_dly_ua param='-1e6*idly_hi'
.meas tran i_div4p_ua param='-1e6*idiv_hi'

.end
