* -----------------------------------------------------------------------------
* tx_drv.sp   single-ended SST pad driver with pre-driver
* -----------------------------------------------------------------------------
.subckt tx_drv din pad vdd vss

* pre-driver, fan-out about five
Nmn1 a1 din vss vss nmos_slvt l=20n nfin=4   $ light load on the ser41 output
Nmp1 a1 din vdd vdd pmos_slvt l=20n nfin=5   $ light load on the ser41 output
Nmn2 a2 a1  vss vss nmos_slvt l=20n nfin=20  $ fan-out five
Nmp2 a2 a1  vdd vdd pmos_slvt l=20n nfin=24  $ fan-out five
Nmn3 g  a2  vss vss nmos_slvt l=20n nfin=108 $ fan-out five into the output pair
Nmp3 g  a2  vdd vdd pmos_slvt l=20n nfin=175 $ sized for equal pad rise and fall delays

* output switches and series resistors
* The resistors spread against the switches (low at ss, high at ff), so the
* pull-up is sized with Rup until its ss and ff values straddle 50 ohm. The
* pull-down already does so at its first size.
Nmp4 pu g   vdd vdd pmos_slvt l=20n nfin=890 $ 6 to 13 ohm on, rest in Rup
Nmn4 pd g   vss vss nmos_slvt l=20n nfin=260 $ 15 to 25 ohm on, rest in Rdn
Rup  pu pad {41*rscale}
Rdn  pd pad {30*rscale}

Cw_a1 a1 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_g  g  vss {0.15f*wire_scale}
Cw_pu pu vss {0.15f*wire_scale}
Cw_pd pd vss {0.15f*wire_scale}
Cw_pad pad vss {0.15f*wire_scale}
.ends tx_drv
