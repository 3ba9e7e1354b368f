rx_dly code table bench
* -----------------------------------------------------------------------------
* rx_dly_table.sp   delay of five codes for the lane
* -----------------------------------------------------------------------------

.option rshunt=1e9 itl1=400
.param edge=15p half={0.5/(gbps/2)*1n}

* -----------------------------------------------------------------------------
* Clock through its own buffer for each line
* -----------------------------------------------------------------------------
Vdd       vdd      0        {vdd}
Vss       vss      0        0
Vhi       hi       0        {vdd}
Vclk      src      0        pulse(0 {vdd} 50p {edge} {edge} {half-edge} {2*half})
Vupd      upd      0        pwl(0 {vdd} 100p {vdd} 120p 0)

.subckt line src fine0 fine1 fine2 fine3 fine4 coarse0 coarse1 upd ck8 vdd vss
Rclk      src      clk      100
Ndrp      m        clk      vdd      vdd  pmos_rvt l=20n nfin=3
Ndrn      m        clk      vss      vss  nmos_rvt l=20n nfin=2
Ndsp      ckb      m        vdd      vdd  pmos_rvt l=20n nfin=6
Ndsn      ckb      m        vss      vss  nmos_rvt l=20n nfin=4
Xd        ckb fine0 fine1 fine2 fine3 fine4 coarse0 coarse1 upd ck8 ck8b vdd vss rx_dly
Cck8      ck8      vss      3f
Cck8b     ck8b     vss      3f
.ends line

* fine code first, LSB first, then coarse0 coarse1
Xc0f0     src vss vss vss vss vss vss vss upd ck_c0f0  vdd vss line
Xc0f31    src hi  hi  hi  hi  hi  vss vss upd ck_c0f31 vdd vss line
Xc1f0     src vss vss vss vss vss hi  vss upd ck_c1f0  vdd vss line
Xc2f0     src vss vss vss vss vss vss hi  upd ck_c2f0  vdd vss line
Xc3f0     src vss vss vss vss vss hi  hi  upd ck_c3f0  vdd vss line

* The coarse loads share stages with the fine units, so the fine range is read at
* every coarse code (at ss it is 90.9 ps at coarse 0 and 97.3 ps at coarse 2).
Xc1f31    src hi  hi  hi  hi  hi  hi  vss upd ck_c1f31 vdd vss line
Xc2f31    src hi  hi  hi  hi  hi  vss hi  upd ck_c2f31 vdd vss line
Xc3f31    src hi  hi  hi  hi  hi  hi  hi  upd ck_c3f31 vdd vss line

.option method=gear
.tran 1p {tstop} 0 2p

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------
* The first edges out of the chain come up to 23 ps early and settle over the
* next few periods, so the lines are timed on their first edge after tset. That
* lies within 0.15 ps of the settled delay at ss. settle_ps is the largest change
* of a line's period over the last cycle. Differences are taken modulo the clock
* period, since the whole range exceeds one period.
.param per   = {2*half}
.param tset  = {1.1n*wire_scale}
.param tstop = {tset + 1.2*per}
.meas tran t00 when v(ck_c0f0)={vdd/2}  rise=1 td=tset
.meas tran t31 when v(ck_c0f31)={vdd/2} rise=1 td=tset
.meas tran t10 when v(ck_c1f0)={vdd/2}  rise=1 td=tset
.meas tran t20 when v(ck_c2f0)={vdd/2}  rise=1 td=tset
.meas tran t30 when v(ck_c3f0)={vdd/2}  rise=1 td=tset
.meas tran t131 when v(ck_c1f31)={vdd/2} rise=1 td=tset
.meas tran t231 when v(ck_c2f31)={vdd/2} rise=1 td=tset
.meas tran t331 when v(ck_c3f31)={vdd/2} rise=1 td=tset
.meas tran e00 when v(ck_c0f0)={vdd/2}  rise=1 td={tset-per}
.meas tran e31 when v(ck_c0f31)={vdd/2} rise=1 td={tset-per}
.meas tran e10 when v(ck_c1f0)={vdd/2}  rise=1 td={tset-per}
.meas tran e20 when v(ck_c2f0)={vdd/2}  rise=1 td={tset-per}
.meas tran e30 when v(ck_c3f0)={vdd/2}  rise=1 td={tset-per}
.meas tran e131 when v(ck_c1f31)={vdd/2} rise=1 td={tset-per}
.meas tran e231 when v(ck_c2f31)={vdd/2} rise=1 td={tset-per}
.meas tran e331 when v(ck_c3f31)={vdd/2} rise=1 td={tset-per}
.meas tran settle_ps param='1e12*max(abs(t00-e00-per), max(abs(t31-e31-per),
+ max(abs(t10-e10-per), max(abs(t20-e20-per), max(abs(t30-e30-per),
+ max(abs(t131-e131-per), max(abs(t231-e231-per), abs(t331-e331-per))))))))'
.meas tran coarse1_ps   param='1e12*((t10-t00) - per*floor((t10-t00)/per))'
.meas tran coarse2_ps   param='1e12*((t20-t10) - per*floor((t20-t10)/per))'
.meas tran coarse3_ps   param='1e12*((t30-t20) - per*floor((t30-t20)/per))'
.meas tran step_mean_ps param='1e12*((t31-t00) - per*floor((t31-t00)/per))/31'
.meas tran fine31_c1_ps param='1e12*((t131-t10) - per*floor((t131-t10)/per))'
.meas tran fine31_c2_ps param='1e12*((t231-t20) - per*floor((t231-t20)/per))'
.meas tran fine31_c3_ps param='1e12*((t331-t30) - per*floor((t331-t30)/per))'
.end
