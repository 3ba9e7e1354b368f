* -----------------------------------------------------------------------------
* rx_ckloc.sp   per-bit clock phase buffers at a tree leaf
* -----------------------------------------------------------------------------

.subckt rx_ckloc t0 t90 t180 t270 tc2 tc2b lp0 lp90 lp180 lp270 lc2 lc2b vdd vss

* Spare: per-bit phase trim is not required now and is not fitted.

* lp0
Nn_lp0_in      lp0_in t0 vss vss        nmos_slvt l=20n nfin=20  $ light load on the tree leaf
Np_lp0_in      lp0_in t0 vdd vdd        pmos_slvt l=20n nfin=24  $ p/n for equal edges
Nn_lp0_drv     lp0 lp0_in vss vss       nmos_slvt l=20n nfin=88  $ below lp90 so its delay matches under five slicers
Np_lp0_drv     lp0 lp0_in vdd vdd       pmos_slvt l=20n nfin=102 $ p/n for equal edges
Cw_lp0_in      lp0_in vss               {0.15f*wire_scale}
Cw_lp0         lp0 vss                  {0.15f*wire_scale}

* lp90
Nn_lp90_in     lp90_in t90 vss vss      nmos_slvt l=20n nfin=20  $ light load on the tree leaf
Np_lp90_in     lp90_in t90 vdd vdd      pmos_slvt l=20n nfin=24  $ p/n for equal edges
Nn_lp90_drv    lp90 lp90_in vss vss     nmos_slvt l=20n nfin=96  $ four slicers, mux latch, retimer over 50 um M4
Np_lp90_drv    lp90 lp90_in vdd vdd     pmos_slvt l=20n nfin=112 $ p/n for equal edges
Cw_lp90_in     lp90_in vss              {0.15f*wire_scale}
Cw_lp90        lp90 vss                 {0.15f*wire_scale}

* lp180
Nn_lp180_in    lp180_in t180 vss vss    nmos_slvt l=20n nfin=20  $ light load on the tree leaf
Np_lp180_in    lp180_in t180 vdd vdd    pmos_slvt l=20n nfin=24  $ p/n for equal edges
Nn_lp180_drv   lp180 lp180_in vss vss   nmos_slvt l=20n nfin=96  $ four slicers, mux latch, retimer over 50 um M4
Np_lp180_drv   lp180 lp180_in vdd vdd   pmos_slvt l=20n nfin=112 $ p/n for equal edges
Cw_lp180_in    lp180_in vss             {0.15f*wire_scale}
Cw_lp180       lp180 vss                {0.15f*wire_scale}

* lp270
Nn_lp270_in    lp270_in t270 vss vss    nmos_slvt l=20n nfin=20  $ light load on the tree leaf
Np_lp270_in    lp270_in t270 vdd vdd    pmos_slvt l=20n nfin=24  $ p/n for equal edges
Nn_lp270_drv   lp270 lp270_in vss vss   nmos_slvt l=20n nfin=96  $ four slicers, mux latch, retimer over 50 um M4
Np_lp270_drv   lp270 lp270_in vdd vdd   pmos_slvt l=20n nfin=112 $ p/n for equal edges
Cw_lp270_in    lp270_in vss             {0.15f*wire_scale}
Cw_lp270       lp270 vss                {0.15f*wire_scale}

* lc2
Nn_lc2_in      lc2_in tc2 vss vss       nmos_slvt l=20n nfin=20  $ light load on the tree leaf
Np_lc2_in      lc2_in tc2 vdd vdd       pmos_slvt l=20n nfin=24  $ p/n for equal edges
Nn_lc2_drv     lc2 lc2_in vss vss       nmos_slvt l=20n nfin=96  $ five demuxes over 50 um M4
Np_lc2_drv     lc2 lc2_in vdd vdd       pmos_slvt l=20n nfin=112 $ p/n for equal edges
Cw_lc2_in      lc2_in vss               {0.15f*wire_scale}
Cw_lc2         lc2 vss                  {0.15f*wire_scale}

* lc2b
Nn_lc2b_in     lc2b_in tc2b vss vss     nmos_slvt l=20n nfin=20  $ light load on the tree leaf
Np_lc2b_in     lc2b_in tc2b vdd vdd     pmos_slvt l=20n nfin=24  $ p/n for equal edges
Nn_lc2b_drv    lc2b lc2b_in vss vss     nmos_slvt l=20n nfin=96  $ five demuxes over 50 um M4
Np_lc2b_drv    lc2b lc2b_in vdd vdd     pmos_slvt l=20n nfin=112 $ p/n for equal edges
Cw_lc2b_in     lc2b_in vss              {0.15f*wire_scale}
Cw_lc2b        lc2b vss                 {0.15f*wire_scale}

.ends rx_ckloc
