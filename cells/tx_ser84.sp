* -----------------------------------------------------------------------------
* tx_ser84.sp   8 to 4 latch-mux serializer stage
* -----------------------------------------------------------------------------

* ============================================================================
* static latch, open while en is high
* ============================================================================
.subckt tx_ser84_latch d x en enb vdd vss
Nmn1 x   en  d   vss nmos_lvt l=20n nfin=2  $ pass gate, input comes through the bench R
Nmp1 x   enb d   vdd pmos_lvt l=20n nfin=2  $ pass gate
Nmn2 xb  x   vss vss nmos_lvt l=20n nfin=1  $ keeper inverter
Nmp2 xb  x   vdd vdd pmos_lvt l=20n nfin=1  $ keeper inverter
Nmp3 f1  xb  vdd vdd pmos_lvt l=20n nfin=1  $ weak keeper
Nmp4 x   en  f1  vdd pmos_lvt l=20n nfin=1  $ weak keeper
Nmn3 f2  xb  vss vss nmos_lvt l=20n nfin=1  $ weak keeper
Nmn4 x   enb f2  vss nmos_lvt l=20n nfin=1  $ weak keeper
Cw_xb xb vss {0.15f*wire_scale}
Cw_f1 f1 vss {0.15f*wire_scale}
Cw_f2 f2 vss {0.15f*wire_scale}
.ends tx_ser84_latch

* ============================================================================
* one lane, q = first while ck2 is high, second while ck2 is low
* ============================================================================
.subckt tx_ser84_lane first second ck2 ck2b q vdd vss
Xfirst  first  xa ck2b ck2  vdd vss tx_ser84_latch
Xsecond second xb ck2  ck2b vdd vss tx_ser84_latch

* clocked inverters onto m
Nmp1 a1 xa   vdd vdd pmos_lvt l=20n nfin=2  $ mux branch
Nmp2 m  ck2b a1  vdd pmos_lvt l=20n nfin=2  $ mux branch
Nmn1 m  ck2  a2  vss nmos_lvt l=20n nfin=2  $ mux branch
Nmn2 a2 xa   vss vss nmos_lvt l=20n nfin=2  $ mux branch
Nmp3 b1 xb   vdd vdd pmos_lvt l=20n nfin=2  $ mux branch
Nmp4 m  ck2  b1  vdd pmos_lvt l=20n nfin=2  $ mux branch
Nmn3 m  ck2b b2  vss nmos_lvt l=20n nfin=2  $ mux branch
Nmn4 b2 xb   vss vss nmos_lvt l=20n nfin=2  $ mux branch

* output
Nmn5 q  m    vss vss nmos_lvt l=20n nfin=2  $ drives one ser41 pass gate
Nmp5 q  m    vdd vdd pmos_lvt l=20n nfin=2  $ drives one ser41 pass gate

Cw_xa xa vss {0.15f*wire_scale}
Cw_xb xb vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_m  m  vss {0.15f*wire_scale}
Cw_q  q  vss {0.15f*wire_scale}
.ends tx_ser84_lane

* ============================================================================
* four lanes
* ============================================================================
.subckt tx_ser84 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vdd vss
Xlane0 d0 d4 ck2 ck2b q0 vdd vss tx_ser84_lane
Xlane1 d1 d5 ck2 ck2b q1 vdd vss tx_ser84_lane
Xlane2 d2 d6 ck2 ck2b q2 vdd vss tx_ser84_lane
Xlane3 d3 d7 ck2 ck2b q3 vdd vss tx_ser84_lane
.ends tx_ser84
