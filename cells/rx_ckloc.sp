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

* lc2 retiming
* tc2 is sampled on lp270, three quarters of a 4 GHz cycle after the t0 edge that
* moved it, so lc2 follows the local phases and not the c2 route, and its edge lands
* about a quarter cycle after r changes at the demux. Sampling on lp0 would leave the
* flop only the divider's delay of hold, and lp180 would race the retimer's r.
Nn_rk_b        rkb lp270 vss vss        nmos_lvt  l=20n nfin=4   $ local flop clock
Np_rk_b        rkb lp270 vdd vdd        pmos_lvt  l=20n nfin=5
Nn_rk          rk rkb vss vss           nmos_lvt  l=20n nfin=4
Np_rk          rk rkb vdd vdd           pmos_lvt  l=20n nfin=5

* master, open while rk is low
Nmp_a          mu tc2 vdd vdd           pmos_lvt  l=20n nfin=3
Nmp_b          m rk mu vdd              pmos_lvt  l=20n nfin=3
Nmn_b          m rkb mw vss             nmos_lvt  l=20n nfin=2
Nmn_a          mw tc2 vss vss           nmos_lvt  l=20n nfin=2
Nmbp_a         mbu tc2b vdd vdd         pmos_lvt  l=20n nfin=3
Nmbp_b         mb rk mbu vdd            pmos_lvt  l=20n nfin=3
Nmbn_b         mb rkb mbw vss           nmos_lvt  l=20n nfin=2
Nmbn_a         mbw tc2b vss vss         nmos_lvt  l=20n nfin=2
Nmk_ap         m mb vdd vdd             pmos_lvt  l=20n nfin=1
Nmk_an         m mb vss vss             nmos_lvt  l=20n nfin=1
Nmk_bp         mb m vdd vdd             pmos_lvt  l=20n nfin=1
Nmk_bn         mb m vss vss             nmos_lvt  l=20n nfin=1

* slave, open while rk is high
Nsp_a          su m vdd vdd             pmos_lvt  l=20n nfin=6   $ drives the lc2 first stage
Nsp_b          s rkb su vdd             pmos_lvt  l=20n nfin=6
Nsn_b          s rk sw vss              nmos_lvt  l=20n nfin=4
Nsn_a          sw m vss vss             nmos_lvt  l=20n nfin=4
Nsbp_a         sbu mb vdd vdd           pmos_lvt  l=20n nfin=6
Nsbp_b         sb rkb sbu vdd           pmos_lvt  l=20n nfin=6
Nsbn_b         sb rk sbw vss            nmos_lvt  l=20n nfin=4
Nsbn_a         sbw mb vss vss           nmos_lvt  l=20n nfin=4
Nsk_ap         s sb vdd vdd             pmos_lvt  l=20n nfin=1
Nsk_an         s sb vss vss             nmos_lvt  l=20n nfin=1
Nsk_bp         sb s vdd vdd             pmos_lvt  l=20n nfin=1
Nsk_bn         sb s vss vss             nmos_lvt  l=20n nfin=1
Cw_rkb         rkb vss                  {0.15f*wire_scale}
Cw_rk          rk vss                   {0.15f*wire_scale}
Cw_mu          mu vss                   {0.15f*wire_scale}
Cw_m           m vss                    {0.15f*wire_scale}
Cw_mw          mw vss                   {0.15f*wire_scale}
Cw_mbu         mbu vss                  {0.15f*wire_scale}
Cw_mb          mb vss                   {0.15f*wire_scale}
Cw_mbw         mbw vss                  {0.15f*wire_scale}
Cw_su          su vss                   {0.15f*wire_scale}
Cw_s           s vss                    {0.15f*wire_scale}
Cw_sw          sw vss                   {0.15f*wire_scale}
Cw_sbu         sbu vss                  {0.15f*wire_scale}
Cw_sb          sb vss                   {0.15f*wire_scale}
Cw_sbw         sbw vss                  {0.15f*wire_scale}

* lc2
Nn_lc2_in      lc2_in s vss vss         nmos_slvt l=20n nfin=20
Np_lc2_in      lc2_in s vdd vdd         pmos_slvt l=20n nfin=24
Nn_lc2_drv     lc2 lc2_in vss vss       nmos_slvt l=20n nfin=96  $ five demuxes over 50 um M4
Np_lc2_drv     lc2 lc2_in vdd vdd       pmos_slvt l=20n nfin=112 $ p/n for equal edges
Cw_lc2_in      lc2_in vss               {0.15f*wire_scale}
Cw_lc2         lc2 vss                  {0.15f*wire_scale}

* lc2b
Nn_lc2b_in     lc2b_in sb vss vss       nmos_slvt l=20n nfin=20
Np_lc2b_in     lc2b_in sb vdd vdd       pmos_slvt l=20n nfin=24
Nn_lc2b_drv    lc2b lc2b_in vss vss     nmos_slvt l=20n nfin=96  $ five demuxes over 50 um M4
Np_lc2b_drv    lc2b lc2b_in vdd vdd     pmos_slvt l=20n nfin=112 $ p/n for equal edges
Cw_lc2b_in     lc2b_in vss              {0.15f*wire_scale}
Cw_lc2b        lc2b vss                 {0.15f*wire_scale}

.ends rx_ckloc
