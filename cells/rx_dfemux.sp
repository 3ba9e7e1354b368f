* -----------------------------------------------------------------------------
* rx_dfemux.sp   DFE candidate mux with latched selects
* -----------------------------------------------------------------------------

.subckt rx_dfemux s11 s10 s01 s00 dm1 dm2 force sel1 sel0 d db ck vdd vss

* The latch sits on the two selects, so the mux behind it is static and dm1
* reaches d through two gates and the output driver. Candidates do not need
* latching, because each slicer holds its decision until the next lp edge of its
* phase, when this latch is open again.

* -----------------------------------------------------------------------------
* Clocks and force
* -----------------------------------------------------------------------------

Nforce_p   forceb force  vdd    vdd  pmos_rvt l=20n nfin=1  $ static level
Nforce_n   forceb force  vss    vss  nmos_rvt l=20n nfin=1  $ static level
Nck_p      ckb    ck     vdd    vdd  pmos_rvt l=20n nfin=1  $ keeper and tap 2 gate only
Nck_n      ckb    ck     vss    vss  nmos_rvt l=20n nfin=1  $ keeper and tap 2 gate only

* tap 1 gate, high while ck is high and force is low
Ngt_pa     gb     ck     vdd    vdd  pmos_lvt l=20n nfin=2  $ opens before dm1 arrives
Ngt_pb     gb     forceb vdd    vdd  pmos_lvt l=20n nfin=2
Ngt_na     gb     ck     gm     vss  nmos_lvt l=20n nfin=2  $ opens before dm1 arrives
Ngt_nb     gm     forceb vss    vss  nmos_lvt l=20n nfin=2
Ngi_p      g      gb     vdd    vdd  pmos_lvt l=20n nfin=3  $ drives the 6-fin pass gate
Ngi_n      g      gb     vss    vss  nmos_lvt l=20n nfin=3  $ drives the 6-fin pass gate

* -----------------------------------------------------------------------------
* Tap 1 select, latched
* -----------------------------------------------------------------------------

Nsa1_dn    dm1    g      a1     vss  nmos_lvt l=20n nfin=6  $ hand-off path, a1 carries 28 fins
Nsa1_dp    dm1    gb     a1     vdd  pmos_lvt l=20n nfin=6  $ hand-off path, a1 carries 28 fins
Nsa1_cn    sel1   force  a1     vss  nmos_lvt l=20n nfin=2  $ outruns the keeper in bypass
Nsa1_cp    sel1   forceb a1     vdd  pmos_lvt l=20n nfin=2  $ outruns the keeper in bypass
Nia1_p     a1b    a1     vdd    vdd  pmos_lvt l=20n nfin=6  $ hand-off path, two 8-fin gates
Nia1_n     a1b    a1     vss    vss  nmos_lvt l=20n nfin=6  $ hand-off path, two 8-fin gates

* keeper, on while ck is low
Nka1_p     ka1p   a1b    vdd    vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nka1_c     a1     ck     ka1p   vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nka1_d     a1     ckb    ka1n   vss  nmos_rvt l=20n nfin=1  $ keeper only
Nka1_n     ka1n   a1b    vss    vss  nmos_rvt l=20n nfin=1  $ keeper only

* -----------------------------------------------------------------------------
* Tap 2 select, latched
* -----------------------------------------------------------------------------

* dm2 moves on the edge that closes this latch (phase k-2 opens as phase k
* closes), so its pass gate is switched by ck itself, one gate ahead of g, and
* kept small and slow.
Nsa2_dn    dm2    ck     m2     vss  nmos_rvt l=20n nfin=2  $ one UI early, slow for hold
Nsa2_dp    dm2    ckb    m2     vdd  pmos_rvt l=20n nfin=2  $ one UI early, slow for hold
Nsa2_fn    m2     forceb a2     vss  nmos_rvt l=20n nfin=2  $ one UI early, slow for hold
Nsa2_fp    m2     force  a2     vdd  pmos_rvt l=20n nfin=2  $ one UI early, slow for hold
Nsa2_cn    sel0   force  a2     vss  nmos_rvt l=20n nfin=1  $ static select
Nsa2_cp    sel0   forceb a2     vdd  pmos_rvt l=20n nfin=1  $ static select
Nia2_p     a2b    a2     vdd    vdd  pmos_lvt l=20n nfin=3  $ light select load
Nia2_n     a2b    a2     vss    vss  nmos_lvt l=20n nfin=3  $ light select load

* keeper, on while ck is low
Nka2_p     ka2p   a2b    vdd    vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nka2_c     a2     ck     ka2p   vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nka2_d     a2     ckb    ka2n   vss  nmos_rvt l=20n nfin=1  $ keeper only
Nka2_n     ka2n   a2b    vss    vss  nmos_rvt l=20n nfin=1  $ keeper only

* -----------------------------------------------------------------------------
* Tap 2 mux
* -----------------------------------------------------------------------------

* dm1 = 1 branch
Nx1_11n    s11    a2     x1     vss  nmos_lvt l=20n nfin=2  $ drives two 8-fin gates, ahead of dm1
Nx1_11p    s11    a2b    x1     vdd  pmos_lvt l=20n nfin=2  $ drives two 8-fin gates, ahead of dm1
Nx1_10n    s10    a2b    x1     vss  nmos_lvt l=20n nfin=2  $ drives two 8-fin gates, ahead of dm1
Nx1_10p    s10    a2     x1     vdd  pmos_lvt l=20n nfin=2  $ drives two 8-fin gates, ahead of dm1

* dm1 = 0 branch
Nx0_01n    s01    a2     x0     vss  nmos_lvt l=20n nfin=2  $ drives two 8-fin gates, ahead of dm1
Nx0_01p    s01    a2b    x0     vdd  pmos_lvt l=20n nfin=2  $ drives two 8-fin gates, ahead of dm1
Nx0_00n    s00    a2b    x0     vss  nmos_lvt l=20n nfin=2  $ drives two 8-fin gates, ahead of dm1
Nx0_00p    s00    a2     x0     vdd  pmos_lvt l=20n nfin=2  $ drives two 8-fin gates, ahead of dm1

* -----------------------------------------------------------------------------
* Tap 1 mux and output driver
* -----------------------------------------------------------------------------

* dm1 = 1 branch, select next to the output because dm1 is the late input
Nb1_xp     p1     x1     vdd    vdd  pmos_lvt l=20n nfin=8  $ two-high stack into 40 fins
Nb1_ap     db     a1b    p1     vdd  pmos_lvt l=20n nfin=8  $ two-high stack into 40 fins
Nb1_an     db     a1     n1     vss  nmos_lvt l=20n nfin=8  $ two-high stack into 40 fins
Nb1_xn     n1     x1     vss    vss  nmos_lvt l=20n nfin=8  $ two-high stack into 40 fins

* dm1 = 0 branch
Nb0_xp     p0     x0     vdd    vdd  pmos_lvt l=20n nfin=8  $ two-high stack into 40 fins
Nb0_ap     db     a1     p0     vdd  pmos_lvt l=20n nfin=8  $ two-high stack into 40 fins
Nb0_an     db     a1b    n0     vss  nmos_lvt l=20n nfin=8  $ two-high stack into 40 fins
Nb0_xn     n0     x0     vss    vss  nmos_lvt l=20n nfin=8  $ two-high stack into 40 fins

Nout_p     d      db     vdd    vdd  pmos_lvt l=20n nfin=20 $ 62.5 um of M4 and three inputs
Nout_n     d      db     vss    vss  nmos_lvt l=20n nfin=20 $ 62.5 um of M4 and three inputs

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cw_forceb  forceb vss    {0.15f*wire_scale}
Cw_ckb     ckb    vss    {0.15f*wire_scale}
Cw_gb      gb     vss    {0.15f*wire_scale}
Cw_gm      gm     vss    {0.15f*wire_scale}
Cw_g       g      vss    {0.15f*wire_scale}
Cw_a1      a1     vss    {0.15f*wire_scale}
Cw_a1b     a1b    vss    {0.15f*wire_scale}
Cw_ka1p    ka1p   vss    {0.15f*wire_scale}
Cw_ka1n    ka1n   vss    {0.15f*wire_scale}
Cw_m2      m2     vss    {0.15f*wire_scale}
Cw_a2      a2     vss    {0.15f*wire_scale}
Cw_a2b     a2b    vss    {0.15f*wire_scale}
Cw_ka2p    ka2p   vss    {0.15f*wire_scale}
Cw_ka2n    ka2n   vss    {0.15f*wire_scale}
Cw_x1      x1     vss    {0.15f*wire_scale}
Cw_x0      x0     vss    {0.15f*wire_scale}
Cw_p1      p1     vss    {0.15f*wire_scale}
Cw_n1      n1     vss    {0.15f*wire_scale}
Cw_p0      p0     vss    {0.15f*wire_scale}
Cw_n0      n0     vss    {0.15f*wire_scale}
Cw_db      db     vss    {0.15f*wire_scale}
Cw_d       d      vss    {0.15f*wire_scale}

.ends rx_dfemux
