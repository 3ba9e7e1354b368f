model delay table bench
* -----------------------------------------------------------------------------
* model_dly.sp   delay of eight codes on settled load gates
* -----------------------------------------------------------------------------

* The load gates' plates float behind their off switches, so the lines'
* operating point needs gmin stepping at every corner; noopiter goes to it at
* once, where a first direct attempt can meet a singular matrix.
.option rshunt=1e9 itl1=400 noopiter
.param edge=15p half={0.5/(gbps/2)*1n}

* -----------------------------------------------------------------------------
* Clock through its own buffer for each line
* -----------------------------------------------------------------------------
Vdd       vdd      0        {vdd}
Vss       vss      0        0
Vhi       hi       0        {vdd}
Vclk      src      0        pulse(0 {vdd} 50p {edge} {edge} {half-edge} {2*half})

* rx_dly_loads is rx_dly as scripts/model.py derives it from the cells. The code
* latches and the thermometer decoder hold one code through the run, so they are
* left out, and each load gate's ramp resistor (gt1 to gt15, gf4, gc0 to gc2) is
* driven from the rail that the code settles it to. That takes 138 of the 300
* devices out of every line.
.subckt line src fine coarse1 coarse2 coarse3 ck8 vdd vss
Rclk      src      clk      100
Ndrp      m        clk      vdd      vdd  pmos_rvt l=20n nfin=3
Ndrn      m        clk      vss      vss  nmos_rvt l=20n nfin=2
Ndsp      ckb      m        vdd      vdd  pmos_rvt l=20n nfin=6
Ndsn      ckb      m        vss      vss  nmos_rvt l=20n nfin=4
Xd        ckb fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine
+         fine coarse1 coarse2 coarse3 ck8i ck8bi vdd vss rx_dly_loads
Xdcc      ck8i ck8bi vss vss vss vss vss vdd ck8 ck8b vdd vss rx_dcc
Cck8      ck8      vss      3f
Cck8b     ck8b     vss      3f
.ends line

* fine 0 or 31, then the coarse thermometer gc0 to gc2
Xc0f0     src vss vss vss vss ck_c0f0  vdd vss line
Xc0f31    src hi  vss vss vss ck_c0f31 vdd vss line
Xc1f0     src vss hi  vss vss ck_c1f0  vdd vss line
Xc2f0     src vss hi  hi  vss ck_c2f0  vdd vss line
Xc3f0     src vss hi  hi  hi  ck_c3f0  vdd vss line

* The coarse loads share stages with the fine units, so the fine range is read at
* every coarse code (at ss it is 90.9 ps at coarse 0 and 97.3 ps at coarse 2).
Xc1f31    src hi  hi  vss vss ck_c1f31 vdd vss line
Xc2f31    src hi  hi  hi  vss ck_c2f31 vdd vss line
Xc3f31    src hi  hi  hi  hi  ck_c3f31 vdd vss line

* rx_dcc's ladder node of each line starts at its settled level for code 32.
.ic v(xc0f0.xdcc.l5)={0.4879*vdd} v(xc0f31.xdcc.l5)={0.4879*vdd} v(xc1f0.xdcc.l5)={0.4879*vdd} v(xc2f0.xdcc.l5)={0.4879*vdd} v(xc3f0.xdcc.l5)={0.4879*vdd} v(xc1f31.xdcc.l5)={0.4879*vdd} v(xc2f31.xdcc.l5)={0.4879*vdd} v(xc3f31.xdcc.l5)={0.4879*vdd}
.option method=gear
.tran 1p {tstop} 0 2p

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The first edges out of the chain come up to 23 ps early and settle over the
* next few periods. rx_dcc adds about 60 ps to every line, which at 1.1 ns left
* the slowest line's period 1.55 ps from settled at ss, so tset is 1.4 ns. scripts/model.py times each line on the saved
* waveforms, by its first rising edge after tset and the one before, because a
* .meas crossing in the time step that straddles its td is misplaced by up to
* 0.3 ps and at ff two lines cross within 2 ps of tset.
.param per   = {2*half}
.param tset  = {1.4n*wire_scale}
.param tstop = {tset + 1.2*per}
.save time v(ck_c0f0) v(ck_c0f31) v(ck_c1f0) v(ck_c2f0) v(ck_c3f0) v(ck_c1f31) v(ck_c2f31)
+     v(ck_c3f31)
.end
