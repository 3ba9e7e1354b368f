rx_retime bench
* -----------------------------------------------------------------------------
* rx_retime.sp   retimer sequence, timing slack and energy
* -----------------------------------------------------------------------------

.param ui    = '1e-9/gbps'
.param tck   = 15p
.param t0    = 300p
.param tsl   = 45p
.param tedge = 10p

.option method=gear

.subckt bench_inv a y vdd vss nfin=1
Nbp y a vdd vdd pmos_rvt l=20n nfin={nfin}
Nbn y a vss vss nmos_rvt l=20n nfin={nfin}
.ends bench_inv

* input of one rx_demux, two transmission gates and an inverter
.subckt bench_dmload a vdd vss
Nbt1n a vdd x1 vss nmos_rvt l=20n nfin=1
Nbt1p a vss x1 vdd pmos_rvt l=20n nfin=1
Nbip  y a vdd vdd pmos_rvt l=20n nfin=1
Nbin  y a vss vss nmos_rvt l=20n nfin=1
Cbx1  x1 vss {0.3f*wire_scale}
Cby   y  vss {0.3f*wire_scale}
.ends bench_dmload

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* Supplies ramp from zero because the run starts from uic.
Vdd     vdd     0  pwl(0 0 50p {vdd})
Vrt     vrt     0  pwl(0 0 50p {vdd})

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------

Vlp0    lp0s 0 pulse(0 {vdd} {t0+0*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp0    lp0s lp0 {100*rscale}
Vlp90   lp90s 0 pulse(0 {vdd} {t0+1*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp90   lp90s lp90 {100*rscale}
Vlp180  lp180s 0 pulse(0 {vdd} {t0+2*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp180  lp180s lp180 {100*rscale}
Vlp270  lp270s 0 pulse(0 {vdd} {t0+3*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp270  lp270s lp270 {100*rscale}

* the retimer has its own copies of the phases to measure its clock load
Vlp0r lp0rs 0 pulse(0 {vdd} {t0+0*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp0r lp0rs lp0r {100*rscale}
Vlp90r lp90rs 0 pulse(0 {vdd} {t0+1*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp90r lp90rs lp90r {100*rscale}
Vlp180r lp180rs 0 pulse(0 {vdd} {t0+2*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp180r lp180rs lp180r {100*rscale}
Vlp270r lp270rs 0 pulse(0 {vdd} {t0+3*ui-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rlp270r lp270rs lp270r {100*rscale}

* -----------------------------------------------------------------------------
* Decisions from forced muxes
* -----------------------------------------------------------------------------

* slicer outputs change tsl after their edge, through inverters as strong as
* a slicer output
Vs0 s0i 0 pwl(0 {vdd} {t0+0*ui+tsl-tedge} {vdd} {t0+0*ui+tsl} {0} {t0+16*ui+tsl-tedge} {0} {t0+16*ui+tsl} {vdd} {t0+20*ui+tsl-tedge} {vdd} {t0+20*ui+tsl} {0} {t0+24*ui+tsl-tedge} {0} {t0+24*ui+tsl} {vdd} {t0+40*ui+tsl-tedge} {vdd} {t0+40*ui+tsl} {0} {t0+52*ui+tsl-tedge} {0} {t0+52*ui+tsl} {vdd} {t0+64*ui+tsl-tedge} {vdd} {t0+64*ui+tsl} {0} {t0+68*ui+tsl-tedge} {0} {t0+68*ui+tsl} {vdd} {t0+76*ui+tsl-tedge} {vdd} {t0+76*ui+tsl} {0})
Xs0 s0i s0 vdd 0 bench_inv nfin=2
Vs1 s1i 0 pwl(0 {vdd} {t0+5*ui+tsl-tedge} {vdd} {t0+5*ui+tsl} {0} {t0+21*ui+tsl-tedge} {0} {t0+21*ui+tsl} {vdd} {t0+25*ui+tsl-tedge} {vdd} {t0+25*ui+tsl} {0} {t0+33*ui+tsl-tedge} {0} {t0+33*ui+tsl} {vdd} {t0+45*ui+tsl-tedge} {vdd} {t0+45*ui+tsl} {0} {t0+53*ui+tsl-tedge} {0} {t0+53*ui+tsl} {vdd} {t0+57*ui+tsl-tedge} {vdd} {t0+57*ui+tsl} {0} {t0+61*ui+tsl-tedge} {0} {t0+61*ui+tsl} {vdd} {t0+69*ui+tsl-tedge} {vdd} {t0+69*ui+tsl} {0} {t0+73*ui+tsl-tedge} {0} {t0+73*ui+tsl} {vdd} {t0+77*ui+tsl-tedge} {vdd} {t0+77*ui+tsl} {0})
Xs1 s1i s1 vdd 0 bench_inv nfin=2
Vs2 s2i 0 pwl(0 {vdd} {t0+2*ui+tsl-tedge} {vdd} {t0+2*ui+tsl} {0} {t0+6*ui+tsl-tedge} {0} {t0+6*ui+tsl} {vdd} {t0+10*ui+tsl-tedge} {vdd} {t0+10*ui+tsl} {0} {t0+14*ui+tsl-tedge} {0} {t0+14*ui+tsl} {vdd} {t0+18*ui+tsl-tedge} {vdd} {t0+18*ui+tsl} {0} {t0+22*ui+tsl-tedge} {0} {t0+22*ui+tsl} {vdd} {t0+26*ui+tsl-tedge} {vdd} {t0+26*ui+tsl} {0} {t0+54*ui+tsl-tedge} {0} {t0+54*ui+tsl} {vdd} {t0+78*ui+tsl-tedge} {vdd} {t0+78*ui+tsl} {0})
Xs2 s2i s2 vdd 0 bench_inv nfin=2
Vs3 s3i 0 pwl(0 {vdd} {t0+7*ui+tsl-tedge} {vdd} {t0+7*ui+tsl} {0} {t0+11*ui+tsl-tedge} {0} {t0+11*ui+tsl} {vdd} {t0+23*ui+tsl-tedge} {vdd} {t0+23*ui+tsl} {0} {t0+39*ui+tsl-tedge} {0} {t0+39*ui+tsl} {vdd} {t0+47*ui+tsl-tedge} {vdd} {t0+47*ui+tsl} {0} {t0+51*ui+tsl-tedge} {0} {t0+51*ui+tsl} {vdd} {t0+63*ui+tsl-tedge} {vdd} {t0+63*ui+tsl} {0} {t0+67*ui+tsl-tedge} {0} {t0+67*ui+tsl} {vdd} {t0+71*ui+tsl-tedge} {vdd} {t0+71*ui+tsl} {0} {t0+79*ui+tsl-tedge} {0} {t0+79*ui+tsl} {vdd})
Xs3 s3i s3 vdd 0 bench_inv nfin=2
Vm mi 0 pwl(0 {vdd} {t0+0*ui+tsl-tedge} {vdd} {t0+0*ui+tsl} {0} {t0+8*ui+tsl-tedge} {0} {t0+8*ui+tsl} {vdd} {t0+32*ui+tsl-tedge} {vdd} {t0+32*ui+tsl} {0} {t0+36*ui+tsl-tedge} {0} {t0+36*ui+tsl} {vdd} {t0+56*ui+tsl-tedge} {vdd} {t0+56*ui+tsl} {0} {t0+64*ui+tsl-tedge} {0} {t0+64*ui+tsl} {vdd})
Xm mi m vdd 0 bench_inv nfin=2

* muxes forced onto s11
Xm0 s0 0 0 0 0 0 vdd vdd vdd d0 db0 lp0 vdd 0 rx_dfemux
Xm1 s1 0 0 0 0 0 vdd vdd vdd d1 db1 lp90 vdd 0 rx_dfemux
Xm2 s2 0 0 0 0 0 vdd vdd vdd d2 db2 lp180 vdd 0 rx_dfemux
Xm3 s3 0 0 0 0 0 vdd vdd vdd d3 db3 lp270 vdd 0 rx_dfemux

* 10 um routes into the retimer
Rrt_d0 d0 d0w {462*wire_scale}
Crt_d0a d0 0 {0.9f*wire_scale}
Crt_d0b d0w 0 {0.9f*wire_scale}
Rrt_d1 d1 d1w {462*wire_scale}
Crt_d1a d1 0 {0.9f*wire_scale}
Crt_d1b d1w 0 {0.9f*wire_scale}
Rrt_d2 d2 d2w {462*wire_scale}
Crt_d2a d2 0 {0.9f*wire_scale}
Crt_d2b d2w 0 {0.9f*wire_scale}
Rrt_d3 d3 d3w {462*wire_scale}
Crt_d3a d3 0 {0.9f*wire_scale}
Crt_d3b d3w 0 {0.9f*wire_scale}
Rrt_m m mw {462*wire_scale}
Crt_ma m 0 {0.9f*wire_scale}
Crt_mb mw 0 {0.9f*wire_scale}

* -----------------------------------------------------------------------------
* Retimer and demux loads
* -----------------------------------------------------------------------------

Xdut d0w d1w d2w d3w mw lp0r lp90r lp180r lp270r r0 r1 r2 r3 rm vrt 0 rx_retime
Rrt_r0 r0 r0w {462*wire_scale}
Crt_r0a r0 0 {0.9f*wire_scale}
Crt_r0b r0w 0 {0.9f*wire_scale}
Xld_r0 r0w vdd 0 bench_dmload
Rrt_r1 r1 r1w {462*wire_scale}
Crt_r1a r1 0 {0.9f*wire_scale}
Crt_r1b r1w 0 {0.9f*wire_scale}
Xld_r1 r1w vdd 0 bench_dmload
Rrt_r2 r2 r2w {462*wire_scale}
Crt_r2a r2 0 {0.9f*wire_scale}
Crt_r2b r2w 0 {0.9f*wire_scale}
Xld_r2 r2w vdd 0 bench_dmload
Rrt_r3 r3 r3w {462*wire_scale}
Crt_r3a r3 0 {0.9f*wire_scale}
Crt_r3b r3w 0 {0.9f*wire_scale}
Xld_r3 r3w vdd 0 bench_dmload
Rrt_rm rm rmw {462*wire_scale}
Crt_rma rm 0 {0.9f*wire_scale}
Crt_rmb rmw 0 {0.9f*wire_scale}
Xld_rm rmw vdd 0 bench_dmload

.tran 0.5p {t0+76*ui} uic

* -----------------------------------------------------------------------------
* Sequence
* -----------------------------------------------------------------------------

* Frame f holds bits 4f to 4f+3 and leaves after the lp180 rising edge at
* t0 + (4f+6) UI. Each output must hold from 1 UI to 4 UI after that edge.
.meas tran r0f1 min v(r0) from='t0+10*ui+ui' to='t0+14*ui'
.meas tran r1f1 min v(r1) from='t0+10*ui+ui' to='t0+14*ui'
.meas tran r2f1 max v(r2) from='t0+10*ui+ui' to='t0+14*ui'
.meas tran r3f1 min v(r3) from='t0+10*ui+ui' to='t0+14*ui'
.meas tran rmf1 min v(rm) from='t0+10*ui+ui' to='t0+14*ui'
.meas tran r0f2 min v(r0) from='t0+14*ui+ui' to='t0+18*ui'
.meas tran r1f2 min v(r1) from='t0+14*ui+ui' to='t0+18*ui'
.meas tran r2f2 min v(r2) from='t0+14*ui+ui' to='t0+18*ui'
.meas tran r3f2 max v(r3) from='t0+14*ui+ui' to='t0+18*ui'
.meas tran rmf2 max v(rm) from='t0+14*ui+ui' to='t0+18*ui'
.meas tran r0f3 min v(r0) from='t0+18*ui+ui' to='t0+22*ui'
.meas tran r1f3 min v(r1) from='t0+18*ui+ui' to='t0+22*ui'
.meas tran r2f3 max v(r2) from='t0+18*ui+ui' to='t0+22*ui'
.meas tran r3f3 max v(r3) from='t0+18*ui+ui' to='t0+22*ui'
.meas tran rmf3 max v(rm) from='t0+18*ui+ui' to='t0+22*ui'
.meas tran r0f4 max v(r0) from='t0+22*ui+ui' to='t0+26*ui'
.meas tran r1f4 min v(r1) from='t0+22*ui+ui' to='t0+26*ui'
.meas tran r2f4 min v(r2) from='t0+22*ui+ui' to='t0+26*ui'
.meas tran r3f4 max v(r3) from='t0+22*ui+ui' to='t0+26*ui'
.meas tran rmf4 max v(rm) from='t0+22*ui+ui' to='t0+26*ui'
.meas tran r0f5 min v(r0) from='t0+26*ui+ui' to='t0+30*ui'
.meas tran r1f5 max v(r1) from='t0+26*ui+ui' to='t0+30*ui'
.meas tran r2f5 max v(r2) from='t0+26*ui+ui' to='t0+30*ui'
.meas tran r3f5 min v(r3) from='t0+26*ui+ui' to='t0+30*ui'
.meas tran rmf5 max v(rm) from='t0+26*ui+ui' to='t0+30*ui'
.meas tran r0f6 max v(r0) from='t0+30*ui+ui' to='t0+34*ui'
.meas tran r1f6 min v(r1) from='t0+30*ui+ui' to='t0+34*ui'
.meas tran r2f6 min v(r2) from='t0+30*ui+ui' to='t0+34*ui'
.meas tran r3f6 min v(r3) from='t0+30*ui+ui' to='t0+34*ui'
.meas tran rmf6 max v(rm) from='t0+30*ui+ui' to='t0+34*ui'
.meas tran r0f7 max v(r0) from='t0+34*ui+ui' to='t0+38*ui'
.meas tran r1f7 min v(r1) from='t0+34*ui+ui' to='t0+38*ui'
.meas tran r2f7 min v(r2) from='t0+34*ui+ui' to='t0+38*ui'
.meas tran r3f7 min v(r3) from='t0+34*ui+ui' to='t0+38*ui'
.meas tran rmf7 max v(rm) from='t0+34*ui+ui' to='t0+38*ui'
.meas tran r0f8 max v(r0) from='t0+38*ui+ui' to='t0+42*ui'
.meas tran r1f8 max v(r1) from='t0+38*ui+ui' to='t0+42*ui'
.meas tran r2f8 min v(r2) from='t0+38*ui+ui' to='t0+42*ui'
.meas tran r3f8 min v(r3) from='t0+38*ui+ui' to='t0+42*ui'
.meas tran rmf8 min v(rm) from='t0+38*ui+ui' to='t0+42*ui'
.meas tran r0f9 max v(r0) from='t0+42*ui+ui' to='t0+46*ui'
.meas tran r1f9 max v(r1) from='t0+42*ui+ui' to='t0+46*ui'
.meas tran r2f9 min v(r2) from='t0+42*ui+ui' to='t0+46*ui'
.meas tran r3f9 max v(r3) from='t0+42*ui+ui' to='t0+46*ui'
.meas tran rmf9 max v(rm) from='t0+42*ui+ui' to='t0+46*ui'
.meas tran r0f10 min v(r0) from='t0+46*ui+ui' to='t0+50*ui'
.meas tran r1f10 max v(r1) from='t0+46*ui+ui' to='t0+50*ui'
.meas tran r2f10 min v(r2) from='t0+46*ui+ui' to='t0+50*ui'
.meas tran r3f10 max v(r3) from='t0+46*ui+ui' to='t0+50*ui'
.meas tran rmf10 max v(rm) from='t0+46*ui+ui' to='t0+50*ui'
.meas tran r0f11 min v(r0) from='t0+50*ui+ui' to='t0+54*ui'
.meas tran r1f11 min v(r1) from='t0+50*ui+ui' to='t0+54*ui'
.meas tran r2f11 min v(r2) from='t0+50*ui+ui' to='t0+54*ui'
.meas tran r3f11 min v(r3) from='t0+50*ui+ui' to='t0+54*ui'
.meas tran rmf11 max v(rm) from='t0+50*ui+ui' to='t0+54*ui'
.meas tran r0f12 min v(r0) from='t0+54*ui+ui' to='t0+58*ui'
.meas tran r1f12 min v(r1) from='t0+54*ui+ui' to='t0+58*ui'
.meas tran r2f12 min v(r2) from='t0+54*ui+ui' to='t0+58*ui'
.meas tran r3f12 max v(r3) from='t0+54*ui+ui' to='t0+58*ui'
.meas tran rmf12 max v(rm) from='t0+54*ui+ui' to='t0+58*ui'
.meas tran r0f13 max v(r0) from='t0+58*ui+ui' to='t0+62*ui'
.meas tran r1f13 max v(r1) from='t0+58*ui+ui' to='t0+62*ui'
.meas tran r2f13 max v(r2) from='t0+58*ui+ui' to='t0+62*ui'
.meas tran r3f13 max v(r3) from='t0+58*ui+ui' to='t0+62*ui'
.meas tran rmf13 max v(rm) from='t0+58*ui+ui' to='t0+62*ui'
.meas tran r0f14 max v(r0) from='t0+62*ui+ui' to='t0+66*ui'
.meas tran r1f14 min v(r1) from='t0+62*ui+ui' to='t0+66*ui'
.meas tran r2f14 max v(r2) from='t0+62*ui+ui' to='t0+66*ui'
.meas tran r3f14 max v(r3) from='t0+62*ui+ui' to='t0+66*ui'
.meas tran rmf14 min v(rm) from='t0+62*ui+ui' to='t0+66*ui'
.meas tran r0f15 max v(r0) from='t0+66*ui+ui' to='t0+70*ui'
.meas tran r1f15 max v(r1) from='t0+66*ui+ui' to='t0+70*ui'
.meas tran r2f15 max v(r2) from='t0+66*ui+ui' to='t0+70*ui'
.meas tran r3f15 min v(r3) from='t0+66*ui+ui' to='t0+70*ui'
.meas tran rmf15 min v(rm) from='t0+66*ui+ui' to='t0+70*ui'
.meas tran r0f16 min v(r0) from='t0+70*ui+ui' to='t0+74*ui'
.meas tran r1f16 max v(r1) from='t0+70*ui+ui' to='t0+74*ui'
.meas tran r2f16 max v(r2) from='t0+70*ui+ui' to='t0+74*ui'
.meas tran r3f16 max v(r3) from='t0+70*ui+ui' to='t0+74*ui'
.meas tran rmf16 max v(rm) from='t0+70*ui+ui' to='t0+74*ui'
.meas tran se0 param='(r0f1<vdd/2)+(r1f1<vdd/2)+(r2f1>vdd/2)+(r3f1<vdd/2)+(rmf1<vdd/2)+(r0f2<vdd/2)+(r1f2<vdd/2)+(r2f2<vdd/2)+(r3f2>vdd/2)+(rmf2>vdd/2)'
.meas tran se1 param='(r0f3<vdd/2)+(r1f3<vdd/2)+(r2f3>vdd/2)+(r3f3>vdd/2)+(rmf3>vdd/2)+(r0f4>vdd/2)+(r1f4<vdd/2)+(r2f4<vdd/2)+(r3f4>vdd/2)+(rmf4>vdd/2)'
.meas tran se2 param='(r0f5<vdd/2)+(r1f5>vdd/2)+(r2f5>vdd/2)+(r3f5<vdd/2)+(rmf5>vdd/2)+(r0f6>vdd/2)+(r1f6<vdd/2)+(r2f6<vdd/2)+(r3f6<vdd/2)+(rmf6>vdd/2)'
.meas tran se3 param='(r0f7>vdd/2)+(r1f7<vdd/2)+(r2f7<vdd/2)+(r3f7<vdd/2)+(rmf7>vdd/2)+(r0f8>vdd/2)+(r1f8>vdd/2)+(r2f8<vdd/2)+(r3f8<vdd/2)+(rmf8<vdd/2)'
.meas tran se4 param='(r0f9>vdd/2)+(r1f9>vdd/2)+(r2f9<vdd/2)+(r3f9>vdd/2)+(rmf9>vdd/2)+(r0f10<vdd/2)+(r1f10>vdd/2)+(r2f10<vdd/2)+(r3f10>vdd/2)+(rmf10>vdd/2)'
.meas tran se5 param='(r0f11<vdd/2)+(r1f11<vdd/2)+(r2f11<vdd/2)+(r3f11<vdd/2)+(rmf11>vdd/2)+(r0f12<vdd/2)+(r1f12<vdd/2)+(r2f12<vdd/2)+(r3f12>vdd/2)+(rmf12>vdd/2)'
.meas tran se6 param='(r0f13>vdd/2)+(r1f13>vdd/2)+(r2f13>vdd/2)+(r3f13>vdd/2)+(rmf13>vdd/2)+(r0f14>vdd/2)+(r1f14<vdd/2)+(r2f14>vdd/2)+(r3f14>vdd/2)+(rmf14<vdd/2)'
.meas tran se7 param='(r0f15>vdd/2)+(r1f15>vdd/2)+(r2f15>vdd/2)+(r3f15<vdd/2)+(rmf15<vdd/2)+(r0f16<vdd/2)+(r1f16>vdd/2)+(r2f16>vdd/2)+(r3f16>vdd/2)+(rmf16>vdd/2)'
.meas tran retime_errors param='se0+se1+se2+se3+se4+se5+se6+se7'

* -----------------------------------------------------------------------------
* Output timing
* -----------------------------------------------------------------------------

* delay from the lp180 rising edge to each output, at its first change
.meas tran dl_r0 trig v(lp180r) val='vdd/2' rise=1 td='t0+22*ui-ui' targ v(r0) val='vdd/2' cross=1 td='t0+22*ui-ui'
.meas tran dl_r1 trig v(lp180r) val='vdd/2' rise=1 td='t0+10*ui-ui' targ v(r1) val='vdd/2' cross=1 td='t0+10*ui-ui'
.meas tran dl_r2 trig v(lp180r) val='vdd/2' rise=1 td='t0+10*ui-ui' targ v(r2) val='vdd/2' cross=1 td='t0+10*ui-ui'
.meas tran dl_r3 trig v(lp180r) val='vdd/2' rise=1 td='t0+10*ui-ui' targ v(r3) val='vdd/2' cross=1 td='t0+10*ui-ui'
.meas tran dl_rm trig v(lp180r) val='vdd/2' rise=1 td='t0+14*ui-ui' targ v(rm) val='vdd/2' cross=1 td='t0+14*ui-ui'
.meas tran r_delay_max_ps param='1e12*max(max(max(dl_r0,dl_r1),max(dl_r2,dl_r3)),dl_rm)'
.meas tran r_delay_min_ps param='1e12*min(min(min(dl_r0,dl_r1),min(dl_r2,dl_r3)),dl_rm)'

* -----------------------------------------------------------------------------
* Input slack
* -----------------------------------------------------------------------------

* The first latch of each stream closes three UI after the sampling
* edge. Setup slack is that edge less the latest input change, and hold slack
* the next input change less that edge, taken at two changes of every input.
.meas tran dd_d0_0 trig v(lp0) val='vdd/2' rise=1 td='t0+16*ui-ui/2' targ v(d0w) val='vdd/2' cross=1 td='t0+16*ui'
.meas tran dd_d0_1 trig v(lp0) val='vdd/2' rise=1 td='t0+20*ui-ui/2' targ v(d0w) val='vdd/2' cross=1 td='t0+20*ui'
.meas tran dd_d1_0 trig v(lp90) val='vdd/2' rise=1 td='t0+5*ui-ui/2' targ v(d1w) val='vdd/2' cross=1 td='t0+5*ui'
.meas tran dd_d1_1 trig v(lp90) val='vdd/2' rise=1 td='t0+21*ui-ui/2' targ v(d1w) val='vdd/2' cross=1 td='t0+21*ui'
.meas tran dd_d2_0 trig v(lp180) val='vdd/2' rise=1 td='t0+6*ui-ui/2' targ v(d2w) val='vdd/2' cross=1 td='t0+6*ui'
.meas tran dd_d2_1 trig v(lp180) val='vdd/2' rise=1 td='t0+10*ui-ui/2' targ v(d2w) val='vdd/2' cross=1 td='t0+10*ui'
.meas tran dd_d3_0 trig v(lp270) val='vdd/2' rise=1 td='t0+7*ui-ui/2' targ v(d3w) val='vdd/2' cross=1 td='t0+7*ui'
.meas tran dd_d3_1 trig v(lp270) val='vdd/2' rise=1 td='t0+11*ui-ui/2' targ v(d3w) val='vdd/2' cross=1 td='t0+11*ui'
.meas tran dd_m_0 trig v(lp0) val='vdd/2' rise=1 td='t0+8*ui-ui/2' targ v(mw) val='vdd/2' cross=1 td='t0+8*ui'
.meas tran dd_m_1 trig v(lp0) val='vdd/2' rise=1 td='t0+32*ui-ui/2' targ v(mw) val='vdd/2' cross=1 td='t0+32*ui'
.meas tran dec_max param='max(dd_d0_0,max(dd_d0_1,max(dd_d1_0,max(dd_d1_1,max(dd_d2_0,max(dd_d2_1,max(dd_d3_0,max(dd_d3_1,max(dd_m_0,dd_m_1)))))))))'
.meas tran dec_min param='min(dd_d0_0,min(dd_d0_1,min(dd_d1_0,min(dd_d1_1,min(dd_d2_0,min(dd_d2_1,min(dd_d3_0,min(dd_d3_1,min(dd_m_0,dd_m_1)))))))))'
.meas tran dec_max_ps param='1e12*dec_max'
.meas tran setup_ps param='1e12*(3*ui-dec_max)'
.meas tran hold_ps param='1e12*(ui+dec_min)'

* -----------------------------------------------------------------------------
* Energy and clock load
* -----------------------------------------------------------------------------

.meas tran irt avg i(Vrt) from='t0+4*ui' to='t0+64*ui'
.meas tran energy_fj_per_bit param='-irt*vdd*ui*1e15'
.meas tran qlp0 integ i(Vlp0r) from='t0+12*ui-ui' to='t0+12*ui+ui'
.meas tran lp0_pin_ff param='-qlp0/vdd*1e15'
.meas tran qlp90 integ i(Vlp90r) from='t0+13*ui-ui' to='t0+13*ui+ui'
.meas tran lp90_pin_ff param='-qlp90/vdd*1e15'
.meas tran qlp180 integ i(Vlp180r) from='t0+14*ui-ui' to='t0+14*ui+ui'
.meas tran lp180_pin_ff param='-qlp180/vdd*1e15'
.meas tran qlp270 integ i(Vlp270r) from='t0+15*ui-ui' to='t0+15*ui+ui'
.meas tran lp270_pin_ff param='-qlp270/vdd*1e15'
