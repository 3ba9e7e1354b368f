* -----------------------------------------------------------------------------
* rx_dfemux.sp   DFE candidate mux with phase latch
* -----------------------------------------------------------------------------

.subckt rx_dfemux s11 s10 s01 s00 dm1 dm2 force sel1 sel0 d db ck vdd vss

* -----------------------------------------------------------------------------
* Select steering
* -----------------------------------------------------------------------------

* force inverter
Nforce_p   forceb force  vdd    vdd  pmos_rvt l=20n nfin=1  $ static level
Nforce_n   forceb force  vss    vss  nmos_rvt l=20n nfin=1  $ static level

* tap 1 select, dm1 or sel1
Nsa1_dn    dm1    forceb a1     vss  nmos_lvt l=20n nfin=3  $ hand-off path
Nsa1_dp    dm1    force  a1     vdd  pmos_lvt l=20n nfin=3  $ hand-off path
Nsa1_cn    sel1   force  a1     vss  nmos_rvt l=20n nfin=1  $ static select
Nsa1_cp    sel1   forceb a1     vdd  pmos_rvt l=20n nfin=1  $ static select
Nia1_p     a1b    a1     vdd    vdd  pmos_lvt l=20n nfin=2  $ hand-off path
Nia1_n     a1b    a1     vss    vss  nmos_lvt l=20n nfin=2  $ hand-off path

* tap 2 select, dm2 or sel0
* dm2 moves on the edge that closes this latch (phase k-2 rises as ck falls), so
* this path is left small and slow to hold d through the closing edge.
Nsa2_dn    dm2    forceb a2     vss  nmos_rvt l=20n nfin=1  $ one UI early, slow for hold
Nsa2_dp    dm2    force  a2     vdd  pmos_rvt l=20n nfin=1  $ one UI early, slow for hold
Nsa2_cn    sel0   force  a2     vss  nmos_rvt l=20n nfin=1  $ static select
Nsa2_cp    sel0   forceb a2     vdd  pmos_rvt l=20n nfin=1  $ static select
Nia2_p     a2b    a2     vdd    vdd  pmos_rvt l=20n nfin=1  $ light select load
Nia2_n     a2b    a2     vss    vss  nmos_rvt l=20n nfin=1  $ light select load

* -----------------------------------------------------------------------------
* Tap 2 mux
* -----------------------------------------------------------------------------

* dm1 = 1 branch
Nx1_11n    s11    a2     x1     vss  nmos_lvt l=20n nfin=2  $ drives two 3-fin gates
Nx1_11p    s11    a2b    x1     vdd  pmos_lvt l=20n nfin=2  $ drives two 3-fin gates
Nx1_10n    s10    a2b    x1     vss  nmos_lvt l=20n nfin=2  $ drives two 3-fin gates
Nx1_10p    s10    a2     x1     vdd  pmos_lvt l=20n nfin=2  $ drives two 3-fin gates

* dm1 = 0 branch
Nx0_01n    s01    a2     x0     vss  nmos_lvt l=20n nfin=2  $ drives two 3-fin gates
Nx0_01p    s01    a2b    x0     vdd  pmos_lvt l=20n nfin=2  $ drives two 3-fin gates
Nx0_00n    s00    a2b    x0     vss  nmos_lvt l=20n nfin=2  $ drives two 3-fin gates
Nx0_00p    s00    a2     x0     vdd  pmos_lvt l=20n nfin=2  $ drives two 3-fin gates

* -----------------------------------------------------------------------------
* Tap 1 mux and phase latch
* -----------------------------------------------------------------------------

* The tap 1 stage is a clocked inverting mux, so db holds while ck is low. Without
* the hold the four muxes of a bit form an unclocked ring, and d flips when dm1
* moves on to the next bit three UI later.

* clock inverter
Nck_p      ckb    ck     vdd    vdd  pmos_lvt l=20n nfin=3  $ opens the header with ck
Nck_n      ckb    ck     vss    vss  nmos_lvt l=20n nfin=2  $ opens the header with ck

* shared clock devices
Nhd        ph     ckb    vdd    vdd  pmos_lvt l=20n nfin=6  $ carries either branch
Nft        nf     ck     vss    vss  nmos_lvt l=20n nfin=6  $ carries either branch

* dm1 = 1 branch, select next to the output because dm1 is the late input
Nb1_xp     p1     x1     ph     vdd  pmos_lvt l=20n nfin=3  $ hand-off path
Nb1_ap     db     a1b    p1     vdd  pmos_lvt l=20n nfin=3  $ hand-off path
Nb1_an     db     a1     n1     vss  nmos_lvt l=20n nfin=3  $ hand-off path
Nb1_xn     n1     x1     nf     vss  nmos_lvt l=20n nfin=3  $ hand-off path

* dm1 = 0 branch
Nb0_xp     p0     x0     ph     vdd  pmos_lvt l=20n nfin=3  $ hand-off path
Nb0_ap     db     a1     p0     vdd  pmos_lvt l=20n nfin=3  $ hand-off path
Nb0_an     db     a1b    n0     vss  nmos_lvt l=20n nfin=3  $ hand-off path
Nb0_xn     n0     x0     nf     vss  nmos_lvt l=20n nfin=3  $ hand-off path

* keeper, on while ck is low
Nkp_c      kp     ck     vdd    vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nkp_d      db     d      kp     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nkn_d      db     d      kn     vss  nmos_rvt l=20n nfin=1  $ keeper only
Nkn_c      kn     ckb    vss    vss  nmos_rvt l=20n nfin=1  $ keeper only

* output driver
Nout_p     d      db     vdd    vdd  pmos_lvt l=20n nfin=6  $ drives two muxes and the retimer
Nout_n     d      db     vss    vss  nmos_lvt l=20n nfin=6  $ drives two muxes and the retimer

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cw_forceb  forceb vss    {0.15f*wire_scale}
Cw_a1      a1     vss    {0.15f*wire_scale}
Cw_a1b     a1b    vss    {0.15f*wire_scale}
Cw_a2      a2     vss    {0.15f*wire_scale}
Cw_a2b     a2b    vss    {0.15f*wire_scale}
Cw_x1      x1     vss    {0.15f*wire_scale}
Cw_x0      x0     vss    {0.15f*wire_scale}
Cw_ckb     ckb    vss    {0.15f*wire_scale}
Cw_ph      ph     vss    {0.15f*wire_scale}
Cw_nf      nf     vss    {0.15f*wire_scale}
Cw_p1      p1     vss    {0.15f*wire_scale}
Cw_n1      n1     vss    {0.15f*wire_scale}
Cw_p0      p0     vss    {0.15f*wire_scale}
Cw_n0      n0     vss    {0.15f*wire_scale}
Cw_kp      kp     vss    {0.15f*wire_scale}
Cw_kn      kn     vss    {0.15f*wire_scale}
Cw_db      db     vss    {0.15f*wire_scale}
Cw_d       d      vss    {0.15f*wire_scale}

.ends rx_dfemux
