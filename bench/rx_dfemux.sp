rx_dfemux bench
* -----------------------------------------------------------------------------
* rx_dfemux.sp   DFE mux hand-off and four-phase ring
* -----------------------------------------------------------------------------

.param ui    = '1e-9/gbps'
.param tck   = 15p
.param tsl   = 25p
.param tedge = 10p
.param t0    = 300p
.param th    = 250p

.option method=gear

* input of one retimer stream, a transmission gate and an inverter
.subckt bench_rtload a vdd vss
Nbtn a vdd x vss nmos_rvt l=20n nfin=1
Nbtp a vss x vdd pmos_rvt l=20n nfin=1
Nbip y a vdd vdd pmos_rvt l=20n nfin=1
Nbin y a vss vss nmos_rvt l=20n nfin=1
Cbx x vss {0.3f*wire_scale}
Cby y vss {0.3f*wire_scale}
.ends bench_rtload

.subckt bench_inv a y vdd vss nfin=1
Nbp y a vdd vdd pmos_rvt l=20n nfin={nfin}
Nbn y a vss vss nmos_rvt l=20n nfin={nfin}
.ends bench_inv

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* Supplies ramp from zero because the run starts from uic; the latch loops
* have no operating point that the solver finds.
Vdd     vdd     0  pwl(0 0 50p {vdd})
Vmux    vmux    0  pwl(0 0 50p {vdd})
Vdut    vdut    0  pwl(0 0 50p {vdd})

* -----------------------------------------------------------------------------
* Ring of four phases
* -----------------------------------------------------------------------------

* phase clocks, rising at t0 + k UI
Vlp0    lp0s 0 pulse(0 {vdd} {t0+0*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp0    lp0s lp0 {100*rscale}
Vlp90   lp90s 0 pulse(0 {vdd} {t0+1*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp90   lp90s lp90 {100*rscale}
Vlp180  lp180s 0 pulse(0 {vdd} {t0+2*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp180  lp180s lp180 {100*rscale}
Vlp270  lp270s 0 pulse(0 {vdd} {t0+3*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp270  lp270s lp270 {100*rscale}

* Candidate s(a,b) of bit n is 1 when c0(2u(n)-1) + h1(2u(n-1)-1) + h2(2u(n-2)-1)
* exceeds h1(2a-1) + h2(2b-1), for PRBS7 bits u with c0 = 1, h1 = 0.6, h2 = 0.35. The
* first four bits have equal candidates to start the ring. Each output changes
* tsl after t0 + n UI, driven through an inverter.
Vs0_11 s0_11i 0 pwl(0 {vdd} {t0+0*ui+tsl-tedge} {vdd} {t0+0*ui+tsl} 0 {t0+4*ui+tsl-tedge} 0 {t0+4*ui+tsl} {vdd} {t0+8*ui+tsl-tedge} {vdd} {t0+8*ui+tsl} 0 {t0+12*ui+tsl-tedge} 0 {t0+12*ui+tsl} {vdd})
Xs0_11 s0_11i s0_11 vdd 0 bench_inv
Vs0_10 s0_10i 0 pwl(0 {vdd} {t0+0*ui+tsl-tedge} {vdd} {t0+0*ui+tsl} 0 {t0+16*ui+tsl-tedge} 0 {t0+16*ui+tsl} {vdd} {t0+20*ui+tsl-tedge} {vdd} {t0+20*ui+tsl} 0 {t0+24*ui+tsl-tedge} 0 {t0+24*ui+tsl} {vdd} {t0+40*ui+tsl-tedge} {vdd} {t0+40*ui+tsl} 0)
Xs0_10 s0_10i s0_10 vdd 0 bench_inv
Vs0_01 s0_01i 0 pwl(0 {vdd} {t0+0*ui+tsl-tedge} {vdd} {t0+0*ui+tsl} 0 {t0+16*ui+tsl-tedge} 0 {t0+16*ui+tsl} {vdd} {t0+20*ui+tsl-tedge} {vdd} {t0+20*ui+tsl} 0 {t0+24*ui+tsl-tedge} 0 {t0+24*ui+tsl} {vdd} {t0+28*ui+tsl-tedge} {vdd} {t0+28*ui+tsl} 0)
Xs0_01 s0_01i s0_01 vdd 0 bench_inv
Vs0_00 s0_00i 0 pwl(0 {vdd} {t0+0*ui+tsl-tedge} {vdd} {t0+0*ui+tsl} 0 {t0+16*ui+tsl-tedge} 0 {t0+16*ui+tsl} {vdd} {t0+20*ui+tsl-tedge} {vdd} {t0+20*ui+tsl} 0)
Xs0_00 s0_00i s0_00 vdd 0 bench_inv
Vs1_11 s1_11i 0 pwl(0 {vdd} {t0+5*ui+tsl-tedge} {vdd} {t0+5*ui+tsl} 0 {t0+17*ui+tsl-tedge} 0 {t0+17*ui+tsl} {vdd})
Xs1_11 s1_11i s1_11 vdd 0 bench_inv
Vs1_10 s1_10i 0 pwl(0 {vdd} {t0+5*ui+tsl-tedge} {vdd} {t0+5*ui+tsl} 0 {t0+17*ui+tsl-tedge} 0 {t0+17*ui+tsl} {vdd} {t0+25*ui+tsl-tedge} {vdd} {t0+25*ui+tsl} 0 {t0+33*ui+tsl-tedge} 0 {t0+33*ui+tsl} {vdd})
Xs1_10 s1_10i s1_10 vdd 0 bench_inv
Vs1_01 s1_01i 0 pwl(0 {vdd} {t0+5*ui+tsl-tedge} {vdd} {t0+5*ui+tsl} 0 {t0+21*ui+tsl-tedge} 0 {t0+21*ui+tsl} {vdd} {t0+25*ui+tsl-tedge} {vdd} {t0+25*ui+tsl} 0 {t0+33*ui+tsl-tedge} 0 {t0+33*ui+tsl} {vdd})
Xs1_01 s1_01i s1_01 vdd 0 bench_inv
Vs1_00 s1_00i 0 pwl(0 {vdd} {t0+5*ui+tsl-tedge} {vdd} {t0+5*ui+tsl} 0 {t0+33*ui+tsl-tedge} 0 {t0+33*ui+tsl} {vdd} {t0+41*ui+tsl-tedge} {vdd} {t0+41*ui+tsl} 0)
Xs1_00 s1_00i s1_00 vdd 0 bench_inv
Vs2_11 s2_11i 0 pwl(0 {vdd} {t0+2*ui+tsl-tedge} {vdd} {t0+2*ui+tsl} 0 {t0+6*ui+tsl-tedge} 0 {t0+6*ui+tsl} {vdd} {t0+10*ui+tsl-tedge} {vdd} {t0+10*ui+tsl} 0 {t0+14*ui+tsl-tedge} 0 {t0+14*ui+tsl} {vdd} {t0+18*ui+tsl-tedge} {vdd} {t0+18*ui+tsl} 0 {t0+22*ui+tsl-tedge} 0 {t0+22*ui+tsl} {vdd} {t0+26*ui+tsl-tedge} {vdd} {t0+26*ui+tsl} 0 {t0+34*ui+tsl-tedge} 0 {t0+34*ui+tsl} {vdd})
Xs2_11 s2_11i s2_11 vdd 0 bench_inv
Vs2_10 s2_10i 0 pwl(0 {vdd} {t0+2*ui+tsl-tedge} {vdd} {t0+2*ui+tsl} 0 {t0+6*ui+tsl-tedge} 0 {t0+6*ui+tsl} {vdd} {t0+10*ui+tsl-tedge} {vdd} {t0+10*ui+tsl} 0 {t0+14*ui+tsl-tedge} 0 {t0+14*ui+tsl} {vdd} {t0+18*ui+tsl-tedge} {vdd} {t0+18*ui+tsl} 0 {t0+22*ui+tsl-tedge} 0 {t0+22*ui+tsl} {vdd} {t0+26*ui+tsl-tedge} {vdd} {t0+26*ui+tsl} 0 {t0+34*ui+tsl-tedge} 0 {t0+34*ui+tsl} {vdd} {t0+42*ui+tsl-tedge} {vdd} {t0+42*ui+tsl} 0)
Xs2_10 s2_10i s2_10 vdd 0 bench_inv
Vs2_01 s2_01i 0 pwl(0 {vdd} {t0+2*ui+tsl-tedge} {vdd} {t0+2*ui+tsl} 0 {t0+22*ui+tsl-tedge} 0 {t0+22*ui+tsl} {vdd} {t0+26*ui+tsl-tedge} {vdd} {t0+26*ui+tsl} 0)
Xs2_01 s2_01i s2_01 vdd 0 bench_inv
Vs2_00 s2_00i 0 pwl(0 {vdd} {t0+2*ui+tsl-tedge} {vdd} {t0+2*ui+tsl} 0 {t0+22*ui+tsl-tedge} 0 {t0+22*ui+tsl} {vdd} {t0+26*ui+tsl-tedge} {vdd} {t0+26*ui+tsl} 0)
Xs2_00 s2_00i s2_00 vdd 0 bench_inv
Vs3_11 s3_11i 0 pwl(0 {vdd} {t0+27*ui+tsl-tedge} {vdd} {t0+27*ui+tsl} 0 {t0+39*ui+tsl-tedge} 0 {t0+39*ui+tsl} {vdd})
Xs3_11 s3_11i s3_11 vdd 0 bench_inv
Vs3_10 s3_10i 0 pwl(0 {vdd} {t0+7*ui+tsl-tedge} {vdd} {t0+7*ui+tsl} 0 {t0+11*ui+tsl-tedge} 0 {t0+11*ui+tsl} {vdd} {t0+27*ui+tsl-tedge} {vdd} {t0+27*ui+tsl} 0 {t0+39*ui+tsl-tedge} 0 {t0+39*ui+tsl} {vdd})
Xs3_10 s3_10i s3_10 vdd 0 bench_inv
Vs3_01 s3_01i 0 pwl(0 {vdd} {t0+7*ui+tsl-tedge} {vdd} {t0+7*ui+tsl} 0 {t0+15*ui+tsl-tedge} 0 {t0+15*ui+tsl} {vdd} {t0+19*ui+tsl-tedge} {vdd} {t0+19*ui+tsl} 0 {t0+39*ui+tsl-tedge} 0 {t0+39*ui+tsl} {vdd})
Xs3_01 s3_01i s3_01 vdd 0 bench_inv
Vs3_00 s3_00i 0 pwl(0 {vdd} {t0+7*ui+tsl-tedge} {vdd} {t0+7*ui+tsl} 0 {t0+15*ui+tsl-tedge} 0 {t0+15*ui+tsl} {vdd} {t0+19*ui+tsl-tedge} {vdd} {t0+19*ui+tsl} 0)
Xs3_00 s3_00i s3_00 vdd 0 bench_inv

* muxes, dm1 from the phase before and dm2 from two before
Xm0 s0_11 s0_10 s0_01 s0_00 d3_m1 d2_m2 0 0 0 d0 db0 lp0 vmux 0 rx_dfemux
Xm1 s1_11 s1_10 s1_01 s1_00 d0_m1 d3_m2 0 0 0 d1 db1 lp90 vmux 0 rx_dfemux
Xm2 s2_11 s2_10 s2_01 s2_00 d1_m1 d0_m2 0 0 0 d2 db2 lp180 vmux 0 rx_dfemux
Xm3 s3_11 s3_10 s3_01 s3_00 d2_m1 d1_m2 0 0 0 d3 db3 lp270 vmux 0 rx_dfemux

* decision routes as in rx_bit: 12.5 um of M4 a phase along the mux row, 25 um
* down into the retimer
Rd0em10 d0 d0em1_1 {126.9*wire_scale}
Cd0em10 d0em1_1 0 {1.125f*wire_scale}
Rd0em11 d0em1_1 d0_m1 {126.9*wire_scale}
Cd0em11 d0_m1 0 {1.125f*wire_scale}
Rd0em20 d0_m1 d0em2_1 {126.9*wire_scale}
Cd0em20 d0em2_1 0 {1.125f*wire_scale}
Rd0em21 d0em2_1 d0_m2 {126.9*wire_scale}
Cd0em21 d0_m2 0 {1.125f*wire_scale}
Rd0rt0 d0 d0rt_1 {253.8*wire_scale}
Cd0rt0 d0rt_1 0 {2.25f*wire_scale}
Rd0rt1 d0rt_1 d0_rt {253.8*wire_scale}
Cd0rt1 d0_rt 0 {2.25f*wire_scale}
Rd1em10 d1 d1em1_1 {126.9*wire_scale}
Cd1em10 d1em1_1 0 {1.125f*wire_scale}
Rd1em11 d1em1_1 d1_m1 {126.9*wire_scale}
Cd1em11 d1_m1 0 {1.125f*wire_scale}
Rd1em20 d1_m1 d1em2_1 {126.9*wire_scale}
Cd1em20 d1em2_1 0 {1.125f*wire_scale}
Rd1em21 d1em2_1 d1_m2 {126.9*wire_scale}
Cd1em21 d1_m2 0 {1.125f*wire_scale}
Rd1rt0 d1 d1rt_1 {253.8*wire_scale}
Cd1rt0 d1rt_1 0 {2.25f*wire_scale}
Rd1rt1 d1rt_1 d1_rt {253.8*wire_scale}
Cd1rt1 d1_rt 0 {2.25f*wire_scale}
Rd2em10 d2 d2em1_1 {126.9*wire_scale}
Cd2em10 d2em1_1 0 {1.125f*wire_scale}
Rd2em11 d2em1_1 d2_m1 {126.9*wire_scale}
Cd2em11 d2_m1 0 {1.125f*wire_scale}
Rd2wm20 d2 d2wm2_1 {253.8*wire_scale}
Cd2wm20 d2wm2_1 0 {2.25f*wire_scale}
Rd2wm21 d2wm2_1 d2_m2 {253.8*wire_scale}
Cd2wm21 d2_m2 0 {2.25f*wire_scale}
Rd2rt0 d2 d2rt_1 {253.8*wire_scale}
Cd2rt0 d2rt_1 0 {2.25f*wire_scale}
Rd2rt1 d2rt_1 d2_rt {253.8*wire_scale}
Cd2rt1 d2_rt 0 {2.25f*wire_scale}
Rd3wm20 d3 d3wm2_1 {253.8*wire_scale}
Cd3wm20 d3wm2_1 0 {2.25f*wire_scale}
Rd3wm21 d3wm2_1 d3_m2 {253.8*wire_scale}
Cd3wm21 d3_m2 0 {2.25f*wire_scale}
Rd3wm10 d3_m2 d3wm1_1 {126.9*wire_scale}
Cd3wm10 d3wm1_1 0 {1.125f*wire_scale}
Rd3wm11 d3wm1_1 d3_m1 {126.9*wire_scale}
Cd3wm11 d3_m1 0 {1.125f*wire_scale}
Rd3rt0 d3 d3rt_1 {253.8*wire_scale}
Cd3rt0 d3rt_1 0 {2.25f*wire_scale}
Rd3rt1 d3rt_1 d3_rt {253.8*wire_scale}
Cd3rt1 d3_rt 0 {2.25f*wire_scale}
Xrt d0_rt d1_rt d2_rt d3_rt 0 lp0 lp90 lp180 lp270 r0 r1 r2 r3 rm vdd 0 rx_retime

* -----------------------------------------------------------------------------
* Hand-off, force and decision delay
* -----------------------------------------------------------------------------

* The DUT clock is high from th to th + 2 UI in every 4 UI cycle, and each
* test edge falls 30 ps into the high phase.
Vckh  ckhs  0 pulse(0 {vdd} {th-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rckh  ckhs  ckh {100*rscale}
Vckl  ckls  0 pulse(0 {vdd} {th-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rckl  ckls  ckl {100*rscale}

* candidates s11 = 0 until cycle 11, s10 = 1, s01 = 1, s00 = 0, through inverters
* as strong as a slicer output
Vh11  h11i  0 pwl(0 {vdd} {th+11*4*ui+tsl-tedge} {vdd} {th+11*4*ui+tsl} 0)
Xh11  h11i  h11 vdd 0 bench_inv nfin=2
Xh10  0     h10 vdd 0 bench_inv nfin=2
Xh01  0     h01 vdd 0 bench_inv nfin=2
Xh00  vdd   h00 vdd 0 bench_inv nfin=2

* dm1 comes from a forced mux, the same output stage as the phase before. It
* toggles in cycles 1, 2, 4 and 5; dm2 falls as cycle 2 closes, and the mux
* takes it when cycle 3 opens, which carries no dm1 edge.
Vpsel  psel  0 pwl(0 {0} {th+1*4*ui+30p-tedge} {0} {th+1*4*ui+30p} {vdd} {th+2*4*ui+30p-tedge} {vdd} {th+2*4*ui+30p} {0} {th+4*4*ui+30p-tedge} {0} {th+4*4*ui+30p} {vdd} {th+5*4*ui+30p-tedge} {vdd} {th+5*4*ui+30p} {0} {th+10*4*ui+30p-tedge} {0} {th+10*4*ui+30p} {vdd})
Xprev  vdd vdd 0 0 0 0 vdd psel 0 dm1p dm1pb vdd vdd 0 rx_dfemux
* d270's route, west 25 um past the p90 mux's dm2 and 12.5 um on to this dm1,
* and 25 um into the retimer
Rpt0   dm1p pt1  {253.75*wire_scale}
Cpt0   pt1  0    {2.25f*wire_scale}
Rpt1   pt1  pt90 {253.75*wire_scale}
Cpt1   pt90 0    {2.25f*wire_scale}
Rpt2   pt90 pt2  {126.9*wire_scale}
Cpt2   pt2  0    {1.125f*wire_scale}
Rpt3   pt2  dm1  {126.9*wire_scale}
Cpt3   dm1  0    {1.125f*wire_scale}
Rpr0   dm1p pr1  {253.75*wire_scale}
Cpr0   pr1  0    {2.25f*wire_scale}
Rpr1   pr1  prt  {253.75*wire_scale}
Cpr1   prt  0    {2.25f*wire_scale}
Xprt   prt  vdd 0 bench_rtload
Vdm2   dm2i  0 pwl(0 {0} {th+3*4*ui-2*ui-tedge} {0} {th+3*4*ui-2*ui} {vdd} {th+10*4*ui-2*ui-tedge} {vdd} {th+10*4*ui-2*ui} {0})
Xdm2   dm2i dm2 vdd 0 bench_inv nfin=3
* force and selects are static levels, so they move while the latch is closed
Vforce force 0 pwl(0 {0} {th+6*4*ui-2*ui-tedge} {0} {th+6*4*ui-2*ui} {vdd} {th+10*4*ui-2*ui-tedge} {vdd} {th+10*4*ui-2*ui} {0})
Vsel1  sel1  0 pwl(0 {0} {th+6*4*ui-2*ui-tedge} {0} {th+6*4*ui-2*ui} {vdd} {th+8*4*ui-2*ui-tedge} {vdd} {th+8*4*ui-2*ui} {0})
Vsel0  sel0  0 pwl(0 {0} {th+6*4*ui-2*ui-tedge} {0} {th+6*4*ui-2*ui} {vdd} {th+7*4*ui-2*ui-tedge} {vdd} {th+7*4*ui-2*ui} {0} {th+8*4*ui-2*ui-tedge} {0} {th+8*4*ui-2*ui} {vdd} {th+9*4*ui-2*ui-tedge} {vdd} {th+9*4*ui-2*ui} {0})

Xdut  h11 h10 h01 h00 dm1 dm2 force sel1 sel0 dh dhb ckh vdut 0 rx_dfemux

* load: d0's route, east 12.5 um to the next phase's dm1 and 12.5 um on to the
* dm2 of the one after, and 25 um into the retimer
Rht0  dh    ht1   {126.9*wire_scale}
Cht0  ht1   0     {1.125f*wire_scale}
Rht1  ht1   ht90  {126.9*wire_scale}
Cht1  ht90  0     {1.125f*wire_scale}
Rht2  ht90  ht2   {126.9*wire_scale}
Cht2  ht2   0     {1.125f*wire_scale}
Rht3  ht2   ht180 {126.9*wire_scale}
Cht3  ht180 0     {1.125f*wire_scale}
Rhr0  dh    hr1   {253.75*wire_scale}
Chr0  hr1   0     {2.25f*wire_scale}
Rhr1  hr1   hrt   {253.75*wire_scale}
Chr1  hrt   0     {2.25f*wire_scale}
Xnx1  0 vdd vdd 0 ht90 pt90 0 0 0 nx1 nx1b ckl vdd 0 rx_dfemux
Xnx2  0 vdd vdd 0 0 ht180 0 0 0 nx2 nx2b ckl vdd 0 rx_dfemux
Xnrt  hrt vdd 0 bench_rtload

.tran 0.5p {max(th+4*ui*12,t0+44*ui)} uic

* -----------------------------------------------------------------------------
* Hand-off
* -----------------------------------------------------------------------------

.meas tran ho_a trig v(dm1) val='vdd/2' cross=1 td='th+1*4*ui' targ v(dh) val='vdd/2' fall=1 td='th+1*4*ui+40p'
.meas tran ho_b trig v(dm1) val='vdd/2' cross=1 td='th+2*4*ui' targ v(dh) val='vdd/2' rise=1 td='th+2*4*ui+40p'
.meas tran ho_c trig v(dm1) val='vdd/2' cross=1 td='th+4*4*ui' targ v(dh) val='vdd/2' rise=1 td='th+4*4*ui+40p'
.meas tran ho_d trig v(dm1) val='vdd/2' cross=1 td='th+5*4*ui' targ v(dh) val='vdd/2' fall=1 td='th+5*4*ui+40p'
.meas tran handoff_ps param='1e12*max(max(ho_a,ho_b),max(ho_c,ho_d))'

* settled within 10 % of the rail
.meas tran hs_a trig v(dm1) val='vdd/2' cross=1 td='th+1*4*ui' targ v(dh) val='0.1*vdd' fall=1 td='th+1*4*ui+40p'
.meas tran hs_b trig v(dm1) val='vdd/2' cross=1 td='th+2*4*ui' targ v(dh) val='0.9*vdd' rise=1 td='th+2*4*ui+40p'
.meas tran hs_c trig v(dm1) val='vdd/2' cross=1 td='th+4*4*ui' targ v(dh) val='0.9*vdd' rise=1 td='th+4*4*ui+40p'
.meas tran hs_d trig v(dm1) val='vdd/2' cross=1 td='th+5*4*ui' targ v(dh) val='0.1*vdd' fall=1 td='th+5*4*ui+40p'
.meas tran handoff_settle_ps param='1e12*max(max(hs_a,hs_b),max(hs_c,hs_d))'

* -----------------------------------------------------------------------------
* Force and decision delay
* -----------------------------------------------------------------------------

.meas tran fv6 find v(dh) at='th+6*4*ui+1.5*ui'
.meas tran fv7 find v(dh) at='th+7*4*ui+1.5*ui'
.meas tran fv8 find v(dh) at='th+8*4*ui+1.5*ui'
.meas tran fv9 find v(dh) at='th+9*4*ui+1.5*ui'
.meas tran force_errors param='(fv6>vdd/2)+(fv7<vdd/2)+(fv8<vdd/2)+(fv9>vdd/2)'
* s to d with the latch open, and ck to d when the latch opens on new data
.meas tran sd trig v(h11) val='vdd/2' rise=1 td='th+11*4*ui' targ v(dh) val='vdd/2' rise=1 td='th+11*4*ui'
.meas tran sd_ps param='sd*1e12'
.meas tran ckd trig v(ckh) val='vdd/2' rise=1 td='th+3*4*ui-ui' targ v(dh) val='vdd/2' cross=1 td='th+3*4*ui-ui'
.meas tran ckd_ps param='ckd*1e12'

* -----------------------------------------------------------------------------
* Ring check
* -----------------------------------------------------------------------------

* d of bit n must hold its value from 1.5 UI to 3.9 UI after its edge
.meas tran rb4 min v(d0) from='t0+4*ui+1.5*ui' to='t0+4*ui+3.9*ui'
.meas tran rb5 min v(d1) from='t0+5*ui+1.5*ui' to='t0+5*ui+3.9*ui'
.meas tran rb6 max v(d2) from='t0+6*ui+1.5*ui' to='t0+6*ui+3.9*ui'
.meas tran rb7 min v(d3) from='t0+7*ui+1.5*ui' to='t0+7*ui+3.9*ui'
.meas tran rb8 min v(d0) from='t0+8*ui+1.5*ui' to='t0+8*ui+3.9*ui'
.meas tran rb9 min v(d1) from='t0+9*ui+1.5*ui' to='t0+9*ui+3.9*ui'
.meas tran rb10 min v(d2) from='t0+10*ui+1.5*ui' to='t0+10*ui+3.9*ui'
.meas tran rb11 max v(d3) from='t0+11*ui+1.5*ui' to='t0+11*ui+3.9*ui'
.meas tran rb12 min v(d0) from='t0+12*ui+1.5*ui' to='t0+12*ui+3.9*ui'
.meas tran rb13 min v(d1) from='t0+13*ui+1.5*ui' to='t0+13*ui+3.9*ui'
.meas tran rb14 max v(d2) from='t0+14*ui+1.5*ui' to='t0+14*ui+3.9*ui'
.meas tran rb15 max v(d3) from='t0+15*ui+1.5*ui' to='t0+15*ui+3.9*ui'
.meas tran rb16 max v(d0) from='t0+16*ui+1.5*ui' to='t0+16*ui+3.9*ui'
.meas tran rb17 min v(d1) from='t0+17*ui+1.5*ui' to='t0+17*ui+3.9*ui'
.meas tran rb18 min v(d2) from='t0+18*ui+1.5*ui' to='t0+18*ui+3.9*ui'
.meas tran rb19 max v(d3) from='t0+19*ui+1.5*ui' to='t0+19*ui+3.9*ui'
.meas tran rb20 min v(d0) from='t0+20*ui+1.5*ui' to='t0+20*ui+3.9*ui'
.meas tran rb21 max v(d1) from='t0+21*ui+1.5*ui' to='t0+21*ui+3.9*ui'
.meas tran rb22 max v(d2) from='t0+22*ui+1.5*ui' to='t0+22*ui+3.9*ui'
.meas tran rb23 min v(d3) from='t0+23*ui+1.5*ui' to='t0+23*ui+3.9*ui'
.meas tran rb24 max v(d0) from='t0+24*ui+1.5*ui' to='t0+24*ui+3.9*ui'
.meas tran rb25 min v(d1) from='t0+25*ui+1.5*ui' to='t0+25*ui+3.9*ui'
.meas tran rb26 min v(d2) from='t0+26*ui+1.5*ui' to='t0+26*ui+3.9*ui'
.meas tran rb27 min v(d3) from='t0+27*ui+1.5*ui' to='t0+27*ui+3.9*ui'
.meas tran rb28 max v(d0) from='t0+28*ui+1.5*ui' to='t0+28*ui+3.9*ui'
.meas tran rb29 min v(d1) from='t0+29*ui+1.5*ui' to='t0+29*ui+3.9*ui'
.meas tran rb30 min v(d2) from='t0+30*ui+1.5*ui' to='t0+30*ui+3.9*ui'
.meas tran rb31 min v(d3) from='t0+31*ui+1.5*ui' to='t0+31*ui+3.9*ui'
.meas tran rb32 max v(d0) from='t0+32*ui+1.5*ui' to='t0+32*ui+3.9*ui'
.meas tran rb33 max v(d1) from='t0+33*ui+1.5*ui' to='t0+33*ui+3.9*ui'
.meas tran rb34 min v(d2) from='t0+34*ui+1.5*ui' to='t0+34*ui+3.9*ui'
.meas tran rb35 min v(d3) from='t0+35*ui+1.5*ui' to='t0+35*ui+3.9*ui'
.meas tran rb36 max v(d0) from='t0+36*ui+1.5*ui' to='t0+36*ui+3.9*ui'
.meas tran rb37 max v(d1) from='t0+37*ui+1.5*ui' to='t0+37*ui+3.9*ui'
.meas tran rb38 min v(d2) from='t0+38*ui+1.5*ui' to='t0+38*ui+3.9*ui'
.meas tran rb39 max v(d3) from='t0+39*ui+1.5*ui' to='t0+39*ui+3.9*ui'
.meas tran re0 param='(rb4<vdd/2)+(rb5<vdd/2)+(rb6>vdd/2)+(rb7<vdd/2)+(rb8<vdd/2)+(rb9<vdd/2)+(rb10<vdd/2)+(rb11>vdd/2)+(rb12<vdd/2)+(rb13<vdd/2)'
.meas tran re1 param='(rb14>vdd/2)+(rb15>vdd/2)+(rb16>vdd/2)+(rb17<vdd/2)+(rb18<vdd/2)+(rb19>vdd/2)+(rb20<vdd/2)+(rb21>vdd/2)+(rb22>vdd/2)+(rb23<vdd/2)'
.meas tran re2 param='(rb24>vdd/2)+(rb25<vdd/2)+(rb26<vdd/2)+(rb27<vdd/2)+(rb28>vdd/2)+(rb29<vdd/2)+(rb30<vdd/2)+(rb31<vdd/2)+(rb32>vdd/2)+(rb33>vdd/2)'
.meas tran re3 param='(rb34<vdd/2)+(rb35<vdd/2)+(rb36>vdd/2)+(rb37>vdd/2)+(rb38<vdd/2)+(rb39>vdd/2)'
.meas tran ring_errors param='re0+re1+re2+re3'

* -----------------------------------------------------------------------------
* Energy and clock load
* -----------------------------------------------------------------------------

.meas tran imux avg i(Vmux) from='t0+4*ui' to='t0+40*ui'
.meas tran energy_fj_per_bit param='-imux*vdd*ui*1e15'
* charge into a candidate input, s11 selected and the latch open, for the slicer
* decks' q load
Vpin  pin  0 pwl(0 0 200p 0 220p {vdd})
Xpin  pin 0 0 0 vdd vdd 0 0 0 dpin dpinb vdd vdd 0 rx_dfemux
.meas tran qpin integ i(Vpin) from=190p to=350p
.meas tran s_pin_ff param='-qpin/vdd*1e15'

* clock charge in cycle 8, where d does not move at the opening edge
.meas tran qck integ i(Vckh) from='th+4*ui*8-ui' to='th+4*ui*8+ui'
.meas tran ck_pin_ff param='-qck/vdd*1e15'

.end
