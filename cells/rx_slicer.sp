* -----------------------------------------------------------------------------
* rx_slicer.sp   PMOS-input StrongARM slicer with offset trim
* -----------------------------------------------------------------------------

.subckt rx_slicer in ref clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* clock inverter
Nckp   clkb    clk    vdd     vdd  pmos_lvt  l=20n nfin=3  $ restores resets, not timing critical
Nckn   clkb    clk    vss     vss  nmos_slvt l=20n nfin=4  $ clkb fall turns the tail on

* tail and input pair
Ntail  tail    clkb   vdd     vdd  pmos_slvt l=20n nfin=12 $ headroom at 370 mV common mode
Nin    din     in     tail    vdd  pmos_slvt l=20n nfin=10 $ offset sigma and gm
Nref   dref    ref    tail    vdd  pmos_slvt l=20n nfin=10 $ matches Nin

* regenerative pairs
Npin   lin     lref   din     vdd  pmos_slvt l=20n nfin=4  $ regeneration speed
Npref  lref    lin    dref    vdd  pmos_slvt l=20n nfin=4  $ matches Npin
Nnin   lin     lref   vss     vss  nmos_slvt l=20n nfin=2  $ holds the losing side low
Nnref  lref    lin    vss     vss  nmos_slvt l=20n nfin=2  $ matches Nnin

* reset during clk low
Nrdin  din     clkb   vss     vss  nmos_rvt  l=20n nfin=1  $ 125 ps to reset
Nrdref dref    clkb   vss     vss  nmos_rvt  l=20n nfin=1  $ matches Nrdin
Nrlin  lin     clkb   vss     vss  nmos_rvt  l=20n nfin=1  $ 125 ps to reset
Nrlref lref    clkb   vss     vss  nmos_rvt  l=20n nfin=1  $ matches Nrlin

* offset trim
* A high bit grounds the far plate of its cap on dref, which slows the ref side and
* raises the trip point. din carries the code 32 load. The trip point follows the log
* of the dref to din load ratio, so the step shrinks as the code rises.
Nt0    ct0     trim0  vss     vss  nmos_lvt  l=20n nfin=1  $ switch, ground side
Nt1    ct1     trim1  vss     vss  nmos_lvt  l=20n nfin=1  $ switch, ground side
Nt2    ct2     trim2  vss     vss  nmos_lvt  l=20n nfin=1  $ switch, ground side
Nt3    ct3     trim3  vss     vss  nmos_lvt  l=20n nfin=2  $ keeps the cap within its RC
Nt4    ct4     trim4  vss     vss  nmos_lvt  l=20n nfin=4  $ keeps the cap within its RC
Nt5    ct5     trim5  vss     vss  nmos_lvt  l=20n nfin=8  $ keeps the cap within its RC
Ntfix  ctfix   vdd    vss     vss  nmos_lvt  l=20n nfin=8  $ dummy of Nt5, always on
Ct0    dref    ct0    {0.1049f*cscale}
Ct1    dref    ct1    {0.1633f*cscale}
Ct2    dref    ct2    {0.2633f*cscale}
Ct3    dref    ct3    {0.4428f*cscale}
Ct4    dref    ct4    {0.7796f*cscale}
Ct5    dref    ct5    {1.4320f*cscale}
Ctfix  din     ctfix  {1.4320f*cscale}
Ctoff  din     vss    {0.5139f*cscale}

* output inverters
Nsinp  sin     lin    vdd     vdd  pmos_rvt  l=20n nfin=1  $ only restores high in reset
Nsinn  sin     lin    vss     vss  nmos_slvt l=20n nfin=2  $ decision edge is the fall
Nsrefp sref    lref   vdd     vdd  pmos_rvt  l=20n nfin=1  $ only restores high in reset
Nsrefn sref    lref   vss     vss  nmos_slvt l=20n nfin=2  $ decision edge is the fall

* NAND latch
* Nqdir and Nqbdir clear q and qb straight from lin and lref, one gate after the decision.
Nqp1   q       sref   vdd     vdd  pmos_lvt  l=20n nfin=2  $ sets q, decision path
Nqp2   q       qb     vdd     vdd  pmos_rvt  l=20n nfin=1  $ hold only, loses to Nqdir
Nqn1   q       qb     qmid    vss  nmos_lvt  l=20n nfin=1  $ hold only
Nqn2   qmid    sref   vss     vss  nmos_lvt  l=20n nfin=1  $ hold only
Nqdir  q       lin    vss     vss  nmos_slvt l=20n nfin=2  $ direct clear of q
Nqbp1  qb      sin    vdd     vdd  pmos_lvt  l=20n nfin=2  $ sets qb
Nqbp2  qb      q      vdd     vdd  pmos_rvt  l=20n nfin=1  $ hold only
Nqbn1  qb      q      qbmid   vss  nmos_lvt  l=20n nfin=1  $ hold only
Nqbn2  qbmid   sin    vss     vss  nmos_lvt  l=20n nfin=1  $ hold only
Nqbdir qb      lref   vss     vss  nmos_slvt l=20n nfin=2  $ balances the load on lin

* wire loads
Cw_clkb   clkb   vss {0.15f*wire_scale}
Cw_tail   tail   vss {0.15f*wire_scale}
Cw_din    din    vss {0.15f*wire_scale}
Cw_dref   dref   vss {0.15f*wire_scale}
Cw_lin    lin    vss {0.15f*wire_scale}
Cw_lref   lref   vss {0.15f*wire_scale}
Cw_ct0    ct0    vss {0.15f*wire_scale}
Cw_ct1    ct1    vss {0.15f*wire_scale}
Cw_ct2    ct2    vss {0.15f*wire_scale}
Cw_ct3    ct3    vss {0.15f*wire_scale}
Cw_ct4    ct4    vss {0.15f*wire_scale}
Cw_ct5    ct5    vss {0.15f*wire_scale}
Cw_ctfix  ctfix  vss {0.15f*wire_scale}
Cw_sin    sin    vss {0.15f*wire_scale}
Cw_sref   sref   vss {0.15f*wire_scale}
Cw_qmid   qmid   vss {0.15f*wire_scale}
Cw_qbmid  qbmid  vss {0.15f*wire_scale}
Cw_q      q      vss {0.15f*wire_scale}
Cw_qb     qb     vss {0.15f*wire_scale}
.ends rx_slicer
