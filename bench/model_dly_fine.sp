rx_dly fine law at each coarse code
* -----------------------------------------------------------------------------
* model_dly_fine.sp   rx_dly fine law at coarse codes 1 to 3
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
* The coarse loads share stages with the fine units, so the fine law is read at
* codes 0, 16 and 31 of every coarse code (at coarse 2 and ss, fine 25 gives
* 54 ps against 65 ps at coarse 0).
Xc1f0     src vss vss vss vss vss hi  vss upd ck_c1f0  vdd vss line
Xc1f16    src vss vss vss vss hi  hi  vss upd ck_c1f16 vdd vss line
Xc1f31    src hi  hi  hi  hi  hi  hi  vss upd ck_c1f31 vdd vss line
Xc2f0     src vss vss vss vss vss vss hi  upd ck_c2f0  vdd vss line
Xc2f16    src vss vss vss vss hi  vss hi  upd ck_c2f16 vdd vss line
Xc2f31    src hi  hi  hi  hi  hi  vss hi  upd ck_c2f31 vdd vss line
Xc3f0     src vss vss vss vss vss hi  hi  upd ck_c3f0  vdd vss line
Xc3f16    src vss vss vss vss hi  hi  hi  upd ck_c3f16 vdd vss line
Xc3f31    src hi  hi  hi  hi  hi  hi  hi  upd ck_c3f31 vdd vss line

.option method=gear
.tran 1p 1.0n 0 2p

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------
* The first edge of every line after the strobe has settled; differences are
* taken modulo the clock period.
.param tset = 600p
.param per  = {2*half}
.meas tran t10  when v(ck_c1f0)={vdd/2}  rise=1 td=tset
.meas tran t116 when v(ck_c1f16)={vdd/2} rise=1 td=tset
.meas tran t131 when v(ck_c1f31)={vdd/2} rise=1 td=tset
.meas tran t20  when v(ck_c2f0)={vdd/2}  rise=1 td=tset
.meas tran t216 when v(ck_c2f16)={vdd/2} rise=1 td=tset
.meas tran t231 when v(ck_c2f31)={vdd/2} rise=1 td=tset
.meas tran t30  when v(ck_c3f0)={vdd/2}  rise=1 td=tset
.meas tran t316 when v(ck_c3f16)={vdd/2} rise=1 td=tset
.meas tran t331 when v(ck_c3f31)={vdd/2} rise=1 td=tset
.meas tran fine16_c1_ps param='1e12*((t116-t10) - per*floor((t116-t10)/per))'
.meas tran fine31_c1_ps param='1e12*((t131-t10) - per*floor((t131-t10)/per))'
.meas tran fine16_c2_ps param='1e12*((t216-t20) - per*floor((t216-t20)/per))'
.meas tran fine31_c2_ps param='1e12*((t231-t20) - per*floor((t231-t20)/per))'
.meas tran fine16_c3_ps param='1e12*((t316-t30) - per*floor((t316-t30)/per))'
.meas tran fine31_c3_ps param='1e12*((t331-t30) - per*floor((t331-t30)/per))'
.end
