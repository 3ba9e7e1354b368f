rx_demux bench
* -----------------------------------------------------------------------------
* rx_demux.sp   demux sequence, timing slack and energy
* -----------------------------------------------------------------------------

.param ui    = '1e-9/gbps'
.param tck   = 15p
.param t0    = 300p
.param rdel  = 50p
.param skew  = 3p
.param tedge = 10p

.option method=gear

.subckt bench_inv a y vdd vss nfin=1
Nbp y a vdd vdd pmos_rvt l=20n nfin={nfin}
Nbn y a vss vss nmos_rvt l=20n nfin={nfin}
.ends bench_inv

* -----------------------------------------------------------------------------
* Supplies and clocks
* -----------------------------------------------------------------------------

* Supplies ramp from zero because the run starts from uic.
Vdd     vdd     0  pwl(0 0 50p {vdd})
Vdm     vdm     0  pwl(0 0 50p {vdd})

* lc2 rises with every other lp0 edge, at t0 + 8j UI, skew late
Vlc2   lc2s  0 pulse(0 {vdd} {t0+skew-tck/2} {tck} {tck} {4*ui-tck} {8*ui})
Rlc2   lc2s  lc2 {100*rscale}
Vlc2b  lc2bs 0 pulse({vdd} 0 {t0+skew-tck/2} {tck} {tck} {4*ui-tck} {8*ui})
Rlc2b  lc2bs lc2b {100*rscale}

* -----------------------------------------------------------------------------
* Retimed stream
* -----------------------------------------------------------------------------

* Frame f of r starts rdel after the lp180 edge at t0 + (4f-2) UI, through an
* inverter like the retimer output and a 10 um route.
Vr  ri 0 pwl(0 {vdd} {t0-2*ui+rdel-tedge} {vdd} {t0-2*ui+rdel} {0} {t0+2*ui+rdel-tedge} {0} {t0+2*ui+rdel} {vdd} {t0+6*ui+rdel-tedge} {vdd} {t0+6*ui+rdel} {0} {t0+10*ui+rdel-tedge} {0} {t0+10*ui+rdel} {vdd} {t0+14*ui+rdel-tedge} {vdd} {t0+14*ui+rdel} {0} {t0+22*ui+rdel-tedge} {0} {t0+22*ui+rdel} {vdd} {t0+26*ui+rdel-tedge} {vdd} {t0+26*ui+rdel} {0} {t0+42*ui+rdel-tedge} {0} {t0+42*ui+rdel} {vdd} {t0+46*ui+rdel-tedge} {vdd} {t0+46*ui+rdel} {0} {t0+54*ui+rdel-tedge} {0} {t0+54*ui+rdel} {vdd} {t0+66*ui+rdel-tedge} {vdd} {t0+66*ui+rdel} {0} {t0+74*ui+rdel-tedge} {0} {t0+74*ui+rdel} {vdd} {t0+78*ui+rdel-tedge} {vdd} {t0+78*ui+rdel} {0} {t0+82*ui+rdel-tedge} {0} {t0+82*ui+rdel} {vdd} {t0+90*ui+rdel-tedge} {vdd} {t0+90*ui+rdel} {0})
Xr  ri rd vdd 0 bench_inv nfin=3
Rrt rd r {462*wire_scale}
Crta rd 0 {0.9f*wire_scale}
Crtb r  0 {0.9f*wire_scale}

Xdut r lc2 lc2b e o vdm 0 rx_demux

* word register inputs
Xle e el vdd 0 bench_inv
Xlo o ol vdd 0 bench_inv
Cle e 0 {2f*wire_scale}
Clo o 0 {2f*wire_scale}

.tran 0.5p {t0+81*ui} uic

* -----------------------------------------------------------------------------
* Sequence
* -----------------------------------------------------------------------------

* At the lc2 rising edge at t0 + 8j UI, e takes frame 2j and o frame 2j-1.
* Both must hold from 1 UI to 8 UI after the edge.
.meas tran ep1 min v(e) from='t0+8*ui+ui' to='t0+16*ui'
.meas tran op1 max v(o) from='t0+8*ui+ui' to='t0+16*ui'
.meas tran ep2 min v(e) from='t0+16*ui+ui' to='t0+24*ui'
.meas tran op2 max v(o) from='t0+16*ui+ui' to='t0+24*ui'
.meas tran ep3 max v(e) from='t0+24*ui+ui' to='t0+32*ui'
.meas tran op3 min v(o) from='t0+24*ui+ui' to='t0+32*ui'
.meas tran ep4 min v(e) from='t0+32*ui+ui' to='t0+40*ui'
.meas tran op4 min v(o) from='t0+32*ui+ui' to='t0+40*ui'
.meas tran ep5 min v(e) from='t0+40*ui+ui' to='t0+48*ui'
.meas tran op5 min v(o) from='t0+40*ui+ui' to='t0+48*ui'
.meas tran ep6 min v(e) from='t0+48*ui+ui' to='t0+56*ui'
.meas tran op6 max v(o) from='t0+48*ui+ui' to='t0+56*ui'
.meas tran ep7 max v(e) from='t0+56*ui+ui' to='t0+64*ui'
.meas tran op7 min v(o) from='t0+56*ui+ui' to='t0+64*ui'
.meas tran ep8 max v(e) from='t0+64*ui+ui' to='t0+72*ui'
.meas tran op8 max v(o) from='t0+64*ui+ui' to='t0+72*ui'
.meas tran ep9 min v(e) from='t0+72*ui+ui' to='t0+80*ui'
.meas tran op9 min v(o) from='t0+72*ui+ui' to='t0+80*ui'
.meas tran demux_errors param='(ep1<vdd/2)+(op1>vdd/2)+(ep2<vdd/2)+(op2>vdd/2)+(ep3>vdd/2)+(op3<vdd/2)+(ep4<vdd/2)+(op4<vdd/2)+(ep5<vdd/2)+(op5<vdd/2)+(ep6<vdd/2)+(op6>vdd/2)+(ep7>vdd/2)+(op7<vdd/2)+(ep8>vdd/2)+(op8>vdd/2)+(ep9<vdd/2)+(op9<vdd/2)'

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

.meas tran dl_e trig v(lc2) val='vdd/2' rise=1 td='t0+24*ui-ui' targ v(e) val='vdd/2' cross=1 td='t0+24*ui-ui'
.meas tran dl_o trig v(lc2) val='vdd/2' rise=1 td='t0+8*ui-ui' targ v(o) val='vdd/2' cross=1 td='t0+8*ui-ui'
.meas tran eo_delay_max_ps param='1e12*max(dl_e,dl_o)'
.meas tran eo_skew_ps param='1e12*abs(dl_e-dl_o)'

* r arrival against the capturing edges (lc2 rising for e, falling for o)
.meas tran rsu trig v(r) val='vdd/2' cross=1 td='t0+5*ui' targ v(lc2) val='vdd/2' cross=1 td='t0+5*ui'
.meas tran setup_ps param='1e12*rsu'
* r moves every 4 UI, so hold is the rest of the period
.meas tran hold_ps param='1e12*(4*ui-rsu)'

* -----------------------------------------------------------------------------
* Energy and clock load
* -----------------------------------------------------------------------------

* five demuxes a bit
.meas tran idm avg i(Vdm) from='t0+8*ui' to='t0+72*ui'
.meas tran energy_fj_per_bit param='-5*idm*vdd*ui*1e15'
.meas tran qlc2 integ i(Vlc2) from='t0+16*ui-ui' to='t0+16*ui+ui'
.meas tran lc2_pin_ff param='-qlc2/vdd*1e15'
.meas tran qlc2b integ i(Vlc2b) from='t0+20*ui-ui' to='t0+20*ui+ui'
.meas tran lc2b_pin_ff param='-qlc2b/vdd*1e15'
