* -----------------------------------------------------------------------------
* tx_ser41.sp   4 to 1 quarter-rate mux with retiming latches
* -----------------------------------------------------------------------------

* ============================================================================
* static latch, open while en is high
* ============================================================================
.subckt tx_ser41_latch d x en enb vdd vss
Nmn1 x   en  d   vss nmos_lvt l=20n nfin=2  $ pass gate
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
.ends tx_ser41_latch

* ============================================================================
* window gate, low while data and both clocks are high
* ============================================================================
.subckt tx_ser41_gate data open close y vdd vss
Nmp1 y  data  vdd vdd pmos_lvt l=20n nfin=2  $ pull-up, data side
Nmp2 y  open  vdd vdd pmos_lvt l=20n nfin=2  $ pull-up, window start
Nmp3 y  close vdd vdd pmos_lvt l=20n nfin=2  $ pull-up, window end
Nmn1 y  open  n1  vss nmos_lvt l=20n nfin=3  $ clock next to the output for speed
Nmn2 n1 close n2  vss nmos_lvt l=20n nfin=3  $ three-high stack
Nmn3 n2 data  vss vss nmos_lvt l=20n nfin=3  $ data settles early, bottom of stack
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
.ends tx_ser41_gate

* ============================================================================
* mux
* ============================================================================
.subckt tx_ser41 q0 q1 q2 q3 ck4_0 ck4_90 ck4_180 ck4_270 dout vdd vss

* retiming latches
* Every q changes about 1 UI after the ck4_0 edge that toggles ck2, so q0 is
* sampled at 3 UI and the rest at 4 UI. The q2 and q3 chains then hand the bit
* on one phase at a time until its own window opens.
Xlat0  q0 x0 ck4_90  ck4_270 vdd vss tx_ser41_latch
Xlat1  q1 x1 ck4_180 ck4_0   vdd vss tx_ser41_latch
Xlat2a q2 y2 ck4_180 ck4_0   vdd vss tx_ser41_latch
Xlat2b y2 x2 ck4_270 ck4_90  vdd vss tx_ser41_latch
Xlat3a q3 y3 ck4_180 ck4_0   vdd vss tx_ser41_latch
Xlat3b y3 z3 ck4_270 ck4_90  vdd vss tx_ser41_latch
Xlat3c z3 x3 ck4_0   ck4_180 vdd vss tx_ser41_latch

* one UI windows
Xgate0 x0 ck4_270 ck4_180 g0 vdd vss tx_ser41_gate
Xgate1 x1 ck4_0   ck4_270 g1 vdd vss tx_ser41_gate
Xgate2 x2 ck4_90  ck4_0   g2 vdd vss tx_ser41_gate
Xgate3 x3 ck4_180 ck4_90  g3 vdd vss tx_ser41_gate

* combine
* Two stacks in reverse order give windows 0 and 2 the same fall, so the
* clock lane keeps its duty.
Nmp1 dout g0 vdd vdd pmos_lvt l=20n nfin=4  $ pull-up per window
Nmp2 dout g1 vdd vdd pmos_lvt l=20n nfin=4  $ pull-up per window
Nmp3 dout g2 vdd vdd pmos_lvt l=20n nfin=4  $ pull-up per window
Nmp4 dout g3 vdd vdd pmos_lvt l=20n nfin=4  $ pull-up per window
Nmn1 dout g0 n1  vss nmos_lvt l=20n nfin=3  $ stack A, order 0 1 3 2
Nmn2 n1   g1 n2  vss nmos_lvt l=20n nfin=3  $ stack A
Nmn3 n2   g3 n3  vss nmos_lvt l=20n nfin=3  $ stack A
Nmn4 n3   g2 vss vss nmos_lvt l=20n nfin=3  $ stack A
Nmn5 dout g2 n4  vss nmos_lvt l=20n nfin=3  $ stack B, order reversed
Nmn6 n4   g3 n5  vss nmos_lvt l=20n nfin=3  $ stack B
Nmn7 n5   g1 n6  vss nmos_lvt l=20n nfin=3  $ stack B
Nmn8 n6   g0 vss vss nmos_lvt l=20n nfin=3  $ stack B

Cw_x0 x0 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_y2 y2 vss {0.15f*wire_scale}
Cw_y3 y3 vss {0.15f*wire_scale}
Cw_z3 z3 vss {0.15f*wire_scale}
Cw_g0 g0 vss {0.15f*wire_scale}
Cw_g1 g1 vss {0.15f*wire_scale}
Cw_g2 g2 vss {0.15f*wire_scale}
Cw_g3 g3 vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_n4 n4 vss {0.15f*wire_scale}
Cw_n5 n5 vss {0.15f*wire_scale}
Cw_n6 n6 vss {0.15f*wire_scale}
Cw_dout dout vss {0.15f*wire_scale}
.ends tx_ser41
