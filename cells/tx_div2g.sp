* -----------------------------------------------------------------------------
* tx_div2g.sp   4 GHz to 2 GHz divider with reset
* -----------------------------------------------------------------------------
.subckt tx_div2g ck4_0 rst_n ck2 ck2b vdd vss

* clock buffers
Nmn1 ckb  ck4_0 vss vss nmos_lvt l=20n nfin=2  $ one gate load on ck4_0
Nmp1 ckb  ck4_0 vdd vdd pmos_lvt l=20n nfin=3  $ balances the weaker PMOS
Nmn2 ckd  ckb   vss vss nmos_lvt l=20n nfin=2  $ drives four clock gates
Nmp2 ckd  ckb   vdd vdd pmos_lvt l=20n nfin=3  $ balances the weaker PMOS

* master latch, open while ck4_0 is low
Nmn3 m    ckb   s    vss nmos_lvt l=20n nfin=2  $ pass gate
Nmp3 m    ckd   s    vdd pmos_lvt l=20n nfin=2  $ pass gate
Nmn4 mb   m     x1   vss nmos_lvt l=20n nfin=2  $ reset NAND, stacked pair
Nmn5 x1   rst_n vss  vss nmos_lvt l=20n nfin=2  $ reset NAND, stacked pair
Nmp4 mb   m     vdd  vdd pmos_lvt l=20n nfin=2  $ reset NAND pull-up
Nmp5 mb   rst_n vdd  vdd pmos_lvt l=20n nfin=1  $ reset only, speed not needed
Nmp6 x2   mb    vdd  vdd pmos_lvt l=20n nfin=1  $ weak keeper
Nmp7 m    ckb   x2   vdd pmos_lvt l=20n nfin=1  $ weak keeper
Nmn6 x3   mb    vss  vss nmos_lvt l=20n nfin=1  $ weak keeper
Nmn7 m    ckd   x3   vss nmos_lvt l=20n nfin=1  $ weak keeper

* slave latch, open while ck4_0 is high
Nmn8 s    ckd   mb   vss nmos_lvt l=20n nfin=2  $ pass gate
Nmp8 s    ckb   mb   vdd pmos_lvt l=20n nfin=2  $ pass gate
Nmn9 sb   s     vss  vss nmos_lvt l=20n nfin=3  $ drives keeper and ck2b buffer
Nmp9 sb   s     vdd  vdd pmos_lvt l=20n nfin=4  $ balances the weaker PMOS
Nmp10 x4  sb    vdd  vdd pmos_lvt l=20n nfin=1  $ weak keeper
Nmp11 s   ckd   x4   vdd pmos_lvt l=20n nfin=1  $ weak keeper
Nmn10 x5  sb    vss  vss nmos_lvt l=20n nfin=1  $ weak keeper
Nmn11 s   ckb   x5   vss nmos_lvt l=20n nfin=1  $ weak keeper

* output buffers
Nmn12 ck2  s    vss  vss nmos_lvt l=20n nfin=8  $ drives the ser84 clock gates and the pair
Nmp12 ck2  s    vdd  vdd pmos_lvt l=20n nfin=10 $ drives the ser84 clock gates and the pair
Nmn13 ck2b sb   vss  vss nmos_lvt l=20n nfin=8  $ drives the ser84 clock gates and the pair
Nmp13 ck2b sb   vdd  vdd pmos_lvt l=20n nfin=10 $ drives the ser84 clock gates and the pair

* ck2b comes one gate later than ck2, so a weak cross-coupled pair pulls
* the two edges together.
Nmn14 ck2  ck2b vss  vss nmos_lvt l=20n nfin=2
Nmp14 ck2  ck2b vdd  vdd pmos_lvt l=20n nfin=3
Nmn15 ck2b ck2  vss  vss nmos_lvt l=20n nfin=2
Nmp15 ck2b ck2  vdd  vdd pmos_lvt l=20n nfin=3

* wire loads
Cw_ckb  ckb  vss {0.15f*wire_scale}
Cw_ckd  ckd  vss {0.15f*wire_scale}
Cw_m    m    vss {0.15f*wire_scale}
Cw_mb   mb   vss {0.15f*wire_scale}
Cw_s    s    vss {0.15f*wire_scale}
Cw_sb   sb   vss {0.15f*wire_scale}
Cw_x1   x1   vss {0.15f*wire_scale}
Cw_x2   x2   vss {0.15f*wire_scale}
Cw_x3   x3   vss {0.15f*wire_scale}
Cw_x4   x4   vss {0.15f*wire_scale}
Cw_x5   x5   vss {0.15f*wire_scale}
Cw_ck2  ck2  vss {0.15f*wire_scale}
Cw_ck2b ck2b vss {0.15f*wire_scale}
.ends tx_div2g
