rx_dly code table bench
* -----------------------------------------------------------------------------
* rx_dly_table.sp   delay of five codes for the lane
* -----------------------------------------------------------------------------

.option rshunt=1e9 itl1=400
.param edge=15p half={0.5/(gbps/2)*1n}
.param tstop={1n*wire_scale}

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

.option method=gear
.tran 1p {tstop} 0 2p

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------
* Every line is timed on the same numbered edge, which left src as the same
* edge, so the differences are whole delays even where they exceed a period.
* The first edges out of the chain come up to 23 ps early and settle over the
* next few periods. The third lies within 0.15 ps of the settled delay at ss.
.meas tran t00 when v(ck_c0f0)={vdd/2}  rise=3
.meas tran t31 when v(ck_c0f31)={vdd/2} rise=3
.meas tran t10 when v(ck_c1f0)={vdd/2}  rise=3
.meas tran t20 when v(ck_c2f0)={vdd/2}  rise=3
.meas tran t30 when v(ck_c3f0)={vdd/2}  rise=3
.meas tran coarse1_ps   param='1e12*(t10-t00)'
.meas tran coarse2_ps   param='1e12*(t20-t10)'
.meas tran coarse3_ps   param='1e12*(t30-t20)'
.meas tran step_mean_ps param='1e12*(t31-t00)/31'
.end
