* -----------------------------------------------------------------------------
* rx_div4p.sp   8 GHz to four 4 GHz quadrature phases
* -----------------------------------------------------------------------------

.subckt rx_div4p ck8 ck8b rst_n p0 p90 p180 p270 vdd vss

* ------------------------------------------------------------ reset synchroniser
* rst_n is retimed by two latches so that the released reset reaches latch B only
* while ck8 is high and B is closed.
Nrip       rstb     rst_n    vdd      vdd  pmos_rvt  l=20n nfin=1  $ reset inverter
Nrin       rstb     rst_n    vss      vss  nmos_rvt  l=20n nfin=1  $ reset inverter
Nu1kap     u1       u1b      vdd      vdd  pmos_rvt  l=20n nfin=1  $ keeper
Nu1kan     u1       u1b      vss      vss  nmos_rvt  l=20n nfin=1  $ keeper
Nu1kbp     u1b      u1       vdd      vdd  pmos_rvt  l=20n nfin=1  $ keeper
Nu1kbn     u1b      u1       vss      vss  nmos_rvt  l=20n nfin=1  $ keeper
Nu1sc      u1b      ck8b     u1s      vss  nmos_rvt  l=20n nfin=2  $ set stack beats keeper
Nu1sd      u1s      rst_n    vss      vss  nmos_rvt  l=20n nfin=2  $ set stack beats keeper
Nu1rc      u1       ck8b     u1r      vss  nmos_rvt  l=20n nfin=2  $ clear stack beats keeper
Nu1rd      u1r      rstb     vss      vss  nmos_rvt  l=20n nfin=2  $ clear stack beats keeper
Nu2kap     rs       rsb      vdd      vdd  pmos_rvt  l=20n nfin=1  $ keeper
Nu2kan     rs       rsb      vss      vss  nmos_rvt  l=20n nfin=1  $ keeper
Nu2kbp     rsb      rs       vdd      vdd  pmos_rvt  l=20n nfin=1  $ keeper
Nu2kbn     rsb      rs       vss      vss  nmos_rvt  l=20n nfin=1  $ keeper
Nu2sc      rsb      ck8      u2s      vss  nmos_rvt  l=20n nfin=2  $ set stack beats keeper
Nu2sd      u2s      u1       vss      vss  nmos_rvt  l=20n nfin=2  $ set stack beats keeper
Nu2rc      rs       ck8      u2r      vss  nmos_rvt  l=20n nfin=2  $ clear stack beats keeper
Nu2rd      u2r      u1b      vss      vss  nmos_rvt  l=20n nfin=2  $ clear stack beats keeper

* ------------------------------------------------------------ latch A, open on ck8
* Clocked inverters drive both edges of every latch node, so each phase keeps a
* 50 % duty cycle. The third device in each stack matches the reset gates in B.
* Stacks and phase drivers are SLVT and the stacks 8/5 fins, because a fast latch
* node turns each device's threshold mismatch into less phase error. Keepers stay
* RVT at one fin so that they fight the transition as little as possible.
Naqpd      aqu      bq       vdd      vdd  pmos_slvt l=20n nfin=8  $ clocked inverter
Naqpc      aqv      ck8b     aqu      vdd  pmos_slvt l=20n nfin=8  $ clocked inverter
Naqpe      aq       vss      aqv      vdd  pmos_slvt l=20n nfin=8  $ matches the reset gate
Naqnc      aq       ck8      aqw      vss  nmos_slvt l=20n nfin=5  $ clocked inverter
Naqnd      aqw      bq       aqz      vss  nmos_slvt l=20n nfin=5  $ clocked inverter
Naqne      aqz      vdd      vss      vss  nmos_slvt l=20n nfin=5  $ matches the reset gate
Naqbpd     aqbu     bqb      vdd      vdd  pmos_slvt l=20n nfin=8  $ clocked inverter
Naqbpc     aqbv     ck8b     aqbu     vdd  pmos_slvt l=20n nfin=8  $ clocked inverter
Naqbpe     aqb      vss      aqbv     vdd  pmos_slvt l=20n nfin=8  $ matches the reset gate
Naqbnc     aqb      ck8      aqbw     vss  nmos_slvt l=20n nfin=5  $ clocked inverter
Naqbnd     aqbw     bqb      aqbz     vss  nmos_slvt l=20n nfin=5  $ clocked inverter
Naqbne     aqbz     vdd      vss      vss  nmos_slvt l=20n nfin=5  $ matches the reset gate
Nakap      aq       aqb      vdd      vdd  pmos_rvt  l=20n nfin=1  $ keeper
Nakan      aq       aqb      vss      vss  nmos_rvt  l=20n nfin=1  $ keeper
Nakbp      aqb      aq       vdd      vdd  pmos_rvt  l=20n nfin=1  $ keeper
Nakbn      aqb      aq       vss      vss  nmos_rvt  l=20n nfin=1  $ keeper
Nadq       aq       vss      vss      vss  nmos_rvt  l=20n nfin=1  $ dummy, matches the reset clear
Nadqb      aqb      vss      vss      vss  nmos_rvt  l=20n nfin=1  $ dummy, matches the reset clear

* ------------------------------------------------------------ latch B, open on ck8b
Nbqpd      bqu      aqb      vdd      vdd  pmos_slvt l=20n nfin=8  $ clocked inverter
Nbqpc      bqv      ck8      bqu      vdd  pmos_slvt l=20n nfin=8  $ clocked inverter
Nbqpe      bq       rsb      bqv      vdd  pmos_slvt l=20n nfin=8  $ pull-up held off in reset
Nbqnc      bq       ck8b     bqw      vss  nmos_slvt l=20n nfin=5  $ clocked inverter
Nbqnd      bqw      aqb      bqz      vss  nmos_slvt l=20n nfin=5  $ clocked inverter
Nbqne      bqz      vdd      vss      vss  nmos_slvt l=20n nfin=5  $ matches the reset gate
Nbqbpd     bqbu     aq       vdd      vdd  pmos_slvt l=20n nfin=8  $ clocked inverter
Nbqbpc     bqbv     ck8      bqbu     vdd  pmos_slvt l=20n nfin=8  $ clocked inverter
Nbqbpe     bqb      vss      bqbv     vdd  pmos_slvt l=20n nfin=8  $ matches the reset gate
Nbqbnc     bqb      ck8b     bqbw     vss  nmos_slvt l=20n nfin=5  $ clocked inverter
Nbqbnd     bqbw     aq       bqbz     vss  nmos_slvt l=20n nfin=5  $ clocked inverter
Nbqbne     bqbz     rs       vss      vss  nmos_slvt l=20n nfin=5  $ pull-down held off in reset
Nbkap      bq       bqb      vdd      vdd  pmos_rvt  l=20n nfin=1  $ keeper
Nbkan      bq       bqb      vss      vss  nmos_rvt  l=20n nfin=1  $ keeper
Nbkbp      bqb      bq       vdd      vdd  pmos_rvt  l=20n nfin=1  $ keeper
Nbkbn      bqb      bq       vss      vss  nmos_rvt  l=20n nfin=1  $ keeper
* Both halves of B are forced in reset, bq low and bqb high, so A settles to the
* matching state and all four phases stay still until the first ck8b edge after release.
Nbfq       bq       rsb      vss      vss  nmos_rvt  l=20n nfin=1  $ holds bq low in reset
Nbdqb      bqb      vss      vss      vss  nmos_rvt  l=20n nfin=1  $ dummy, matches the reset clear
Nbfqb      bqb      rs       vdd      vdd  pmos_rvt  l=20n nfin=1  $ holds bqb high in reset
Nbdq       bq       vdd      vdd      vdd  pmos_rvt  l=20n nfin=1  $ dummy, matches the reset set

* ------------------------------------------------------------ phase drivers
Np0p       p0       aqb      vdd      vdd  pmos_slvt l=20n nfin=6  $ tree input load
Np0n       p0       aqb      vss      vss  nmos_slvt l=20n nfin=4  $ tree input load
Np180p     p180     aq       vdd      vdd  pmos_slvt l=20n nfin=6  $ tree input load
Np180n     p180     aq       vss      vss  nmos_slvt l=20n nfin=4  $ tree input load
Np90p      p90      bqb      vdd      vdd  pmos_slvt l=20n nfin=6  $ tree input load
Np90n      p90      bqb      vss      vss  nmos_slvt l=20n nfin=4  $ tree input load
Np270p     p270     bq       vdd      vdd  pmos_slvt l=20n nfin=6  $ tree input load
Np270n     p270     bq       vss      vss  nmos_slvt l=20n nfin=4  $ tree input load

* ------------------------------------------------------------ wire loads
Cw_rstb     rstb     vss {0.15f*wire_scale}
Cw_u1       u1       vss {0.15f*wire_scale}
Cw_u1b      u1b      vss {0.15f*wire_scale}
Cw_u1s      u1s      vss {0.15f*wire_scale}
Cw_u1r      u1r      vss {0.15f*wire_scale}
Cw_rs       rs       vss {0.15f*wire_scale}
Cw_rsb      rsb      vss {0.15f*wire_scale}
Cw_u2s      u2s      vss {0.15f*wire_scale}
Cw_u2r      u2r      vss {0.15f*wire_scale}
Cw_aqu      aqu      vss {0.15f*wire_scale}
Cw_aqv      aqv      vss {0.15f*wire_scale}
Cw_aqw      aqw      vss {0.15f*wire_scale}
Cw_aqz      aqz      vss {0.15f*wire_scale}
Cw_aqbu     aqbu     vss {0.15f*wire_scale}
Cw_aqbv     aqbv     vss {0.15f*wire_scale}
Cw_aqbw     aqbw     vss {0.15f*wire_scale}
Cw_aqbz     aqbz     vss {0.15f*wire_scale}
Cw_aq       aq       vss {0.15f*wire_scale}
Cw_aqb      aqb      vss {0.15f*wire_scale}
Cw_bqu      bqu      vss {0.15f*wire_scale}
Cw_bqv      bqv      vss {0.15f*wire_scale}
Cw_bqw      bqw      vss {0.15f*wire_scale}
Cw_bqz      bqz      vss {0.15f*wire_scale}
Cw_bqbu     bqbu     vss {0.15f*wire_scale}
Cw_bqbv     bqbv     vss {0.15f*wire_scale}
Cw_bqbw     bqbw     vss {0.15f*wire_scale}
Cw_bqbz     bqbz     vss {0.15f*wire_scale}
Cw_bq       bq       vss {0.15f*wire_scale}
Cw_bqb      bqb      vss {0.15f*wire_scale}
Cw_p0       p0       vss {0.15f*wire_scale}
Cw_p90      p90      vss {0.15f*wire_scale}
Cw_p180     p180     vss {0.15f*wire_scale}
Cw_p270     p270     vss {0.15f*wire_scale}

.ends rx_div4p
