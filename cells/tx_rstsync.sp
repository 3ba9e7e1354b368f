* -----------------------------------------------------------------------------
* tx_rstsync.sp   transmit reset synchroniser and matched tree
* -----------------------------------------------------------------------------

* ============================================================================
* flop, output low while rst_n is low
* ============================================================================
.subckt tx_rstsync_flop d q ck rst_n rst vdd vss

* clock buffers
Nmn1 ckb ck    vss vss nmos_lvt l=20n nfin=1
Nmp1 ckb ck    vdd vdd pmos_lvt l=20n nfin=2
Nmn2 ckd ckb   vss vss nmos_lvt l=20n nfin=1
Nmp2 ckd ckb   vdd vdd pmos_lvt l=20n nfin=2

* master latch, open while ck is low
Nmn3 m   ckb   d   vss nmos_lvt l=20n nfin=1
Nmp3 m   ckd   d   vdd pmos_lvt l=20n nfin=1
Nmn4 mb  m     x1  vss nmos_lvt l=20n nfin=2
Nmn5 x1  rst_n vss vss nmos_lvt l=20n nfin=2
Nmp4 mb  m     vdd vdd pmos_lvt l=20n nfin=1
Nmp5 mb  rst_n vdd vdd pmos_lvt l=20n nfin=1
Nmp6 x2  mb    vdd vdd pmos_lvt l=20n nfin=1
Nmp7 m   ckb   x2  vdd pmos_lvt l=20n nfin=1
Nmn6 x3  mb    vss vss nmos_lvt l=20n nfin=1
Nmn7 m   ckd   x3  vss nmos_lvt l=20n nfin=1

* slave latch, open while ck is high
Nmn8 s   ckd   mb  vss nmos_lvt l=20n nfin=1
Nmp8 s   ckb   mb  vdd pmos_lvt l=20n nfin=1
Nmp9 x4  s     vdd vdd pmos_lvt l=20n nfin=8  $ series pull-up, drives the root
Nmp10 q  rst   x4  vdd pmos_lvt l=20n nfin=8  $ series pull-up, drives the root
Nmn9 q   s     vss vss nmos_lvt l=20n nfin=4
Nmn10 q  rst   vss vss nmos_lvt l=20n nfin=4
Nmp11 x5 q     vdd vdd pmos_lvt l=20n nfin=1
Nmp12 s  ckd   x5  vdd pmos_lvt l=20n nfin=1
Nmn11 x6 q     vss vss nmos_lvt l=20n nfin=1
Nmn12 s  ckb   x6  vss nmos_lvt l=20n nfin=1

Cw_ckb ckb vss {0.15f*wire_scale}
Cw_ckd ckd vss {0.15f*wire_scale}
Cw_m   m   vss {0.15f*wire_scale}
Cw_mb  mb  vss {0.15f*wire_scale}
Cw_s   s   vss {0.15f*wire_scale}
Cw_q   q   vss {0.15f*wire_scale}
Cw_x1  x1  vss {0.15f*wire_scale}
Cw_x2  x2  vss {0.15f*wire_scale}
Cw_x3  x3  vss {0.15f*wire_scale}
Cw_x4  x4  vss {0.15f*wire_scale}
Cw_x5  x5  vss {0.15f*wire_scale}
Cw_x6  x6  vss {0.15f*wire_scale}
.ends tx_rstsync_flop

* ============================================================================
* M6 route sections, one pi each
* ============================================================================
.subckt tx_rstsync_w25 a b vss
R1 a b   {11.9*25*wire_scale}
Ca a vss {0.18f*12.5*wire_scale}
Cb b vss {0.18f*12.5*wire_scale}
.ends tx_rstsync_w25

.subckt tx_rstsync_w50 a b vss
X1 a m1 vss tx_rstsync_w25
X2 m1 b vss tx_rstsync_w25
.ends tx_rstsync_w50

.subckt tx_rstsync_w45 a b vss
R1 a b   {11.9*45*wire_scale}
Ca a vss {0.18f*22.5*wire_scale}
Cb b vss {0.18f*22.5*wire_scale}
.ends tx_rstsync_w45

* ============================================================================
* synchroniser at the clock bit and tree to the farthest bit
* ============================================================================
.subckt tx_rstsync ck4_0 ck4_180 rst_n rst_leaf vdd vss

* two flops, the second launches on ck4_180
* The release leaves ff2 half a ck4 cycle before a ck4_0 edge and reaches
* the dividers 14 to 83 ps after that edge (ff to ss), so every divider
* toggles first on the ck4_0 edge after it, 8 UI after ff1 sampled. A divider
* takes its release on an edge only if it arrives 10 ps before it, and waits
* a cycle if it arrives up to 2 ps after it. The stacked inverter k1 pads the
* fast corner away from that aperture.
Nmn1 rst rst_n vss vss nmos_lvt l=20n nfin=1
Nmp1 rst rst_n vdd vdd pmos_lvt l=20n nfin=2
Xff1 vdd q1 ck4_0   rst_n rst vdd vss tx_rstsync_flop
Xff2 q1  q2 ck4_180 rst_n rst vdd vss tx_rstsync_flop

* root and spine, 225 um in five 45 um runs
* Every run is short so that the tree delay grows about linearly with
* wire_scale and the release stays inside one ck4 cycle at every corner.
Nmn12 k1 q2  k3  vss nmos_lvt l=20n nfin=1   $ stacked pair, slow on purpose
Nmn14 k3 q2  vss vss nmos_lvt l=20n nfin=1   $ stacked pair, slow on purpose
Nmp12 k1 q2  k4  vdd pmos_lvt l=20n nfin=1   $ stacked pair, slow on purpose
Nmp14 k4 q2  vdd vdd pmos_lvt l=20n nfin=1   $ stacked pair, slow on purpose
Nmn13 k2 k1  vss vss nmos_lvt l=20n nfin=12
Nmp13 k2 k1  vdd vdd pmos_lvt l=20n nfin=15
Nmn2 r0  k2  vss vss nmos_lvt l=20n nfin=32  $ two 45 um runs and two repeaters
Nmp2 r0  k2  vdd vdd pmos_lvt l=20n nfin=40  $ equal edges
Xw1  r0  p1i vss tx_rstsync_w45
Xw2  r0  s0i vss tx_rstsync_w45
Nmn3 p1  p1i vss vss nmos_lvt l=20n nfin=24  $ one 45 um run and a repeater
Nmp3 p1  p1i vdd vdd pmos_lvt l=20n nfin=30  $ equal edges
Xw3  p1  p2i vss tx_rstsync_w45
Nmn4 p2  p2i vss vss nmos_lvt l=20n nfin=24
Nmp4 p2  p2i vdd vdd pmos_lvt l=20n nfin=30
Xw4  p2  p3i vss tx_rstsync_w45
Nmn5 p3  p3i vss vss nmos_lvt l=20n nfin=24
Nmp5 p3  p3i vdd vdd pmos_lvt l=20n nfin=30
Xw5  p3  p4i vss tx_rstsync_w45
Nmn6 p4  p4i vss vss nmos_lvt l=20n nfin=24
Nmp6 p4  p4i vdd vdd pmos_lvt l=20n nfin=30
Xw6  p4  b1i vss tx_rstsync_w45

* b1 at 225 um, two 100 um branches repeated halfway
Nmn7 b1  b1i vss vss nmos_lvt l=20n nfin=32  $ two 50 um runs and two repeaters
Nmp7 b1  b1i vdd vdd pmos_lvt l=20n nfin=40  $ equal edges
Xw7  b1  rpi vss tx_rstsync_w50
Xw8  b1  s1i vss tx_rstsync_w50
Nmn8 rp  rpi vss vss nmos_lvt l=20n nfin=24  $ one 50 um run and b2
Nmp8 rp  rpi vdd vdd pmos_lvt l=20n nfin=30  $ equal edges
Xw9  rp  b2i vss tx_rstsync_w50

* b2 at 325 um, 50 um to a tee and 25 um to each divider
Nmn9 b2  b2i vss vss nmos_lvt l=20n nfin=32  $ 200 um of unbuffered route
Nmp9 b2  b2i vdd vdd pmos_lvt l=20n nfin=40  $ equal edges
Xw10 b2  tee vss tx_rstsync_w50
Xw11 tee rst_leaf vss tx_rstsync_w25
Xw12 tee l1 vss tx_rstsync_w25
Xw13 b2  tee2 vss tx_rstsync_w50
Xw14 tee2 l2 vss tx_rstsync_w25
Xw15 tee2 l3 vss tx_rstsync_w25

* siblings
* The other spine and the other b1 branch end in a buffer of their level,
* loaded by its own wires and the gates it would drive (0.05 fF a fin).
* Each divider's reset input is 3 fins and its local net.
Nmn10 s0 s0i vss vss nmos_lvt l=20n nfin=24
Nmp10 s0 s0i vdd vdd pmos_lvt l=20n nfin=30
Nmn11 s1 s1i vss vss nmos_lvt l=20n nfin=24
Nmp11 s1 s1i vdd vdd pmos_lvt l=20n nfin=30
Cl_s0 s0 vss {8.1f*wire_scale + 2.70f}
Cl_s1 s1 vss {9f*wire_scale + 3.60f}
Cl_l1 l1 vss {0.15f*wire_scale + 0.15f}
Cl_l2 l2 vss {0.15f*wire_scale + 0.15f}
Cl_l3 l3 vss {0.15f*wire_scale + 0.15f}

Cw_rst  rst  vss {0.15f*wire_scale}
Cw_q1   q1   vss {0.15f*wire_scale}
Cw_q2   q2   vss {0.15f*wire_scale}
Cw_k1   k1   vss {0.15f*wire_scale}
Cw_k2   k2   vss {0.15f*wire_scale}
Cw_k3   k3   vss {0.15f*wire_scale}
Cw_k4   k4   vss {0.15f*wire_scale}
Cw_s0i  s0i  vss {0.15f*wire_scale}
Cw_s1i  s1i  vss {0.15f*wire_scale}
Cw_p1i  p1i  vss {0.15f*wire_scale}
Cw_p2i  p2i  vss {0.15f*wire_scale}
Cw_p3i  p3i  vss {0.15f*wire_scale}
Cw_p4i  p4i  vss {0.15f*wire_scale}
Cw_b1i  b1i  vss {0.15f*wire_scale}
Cw_rpi  rpi  vss {0.15f*wire_scale}
Cw_b2i  b2i  vss {0.15f*wire_scale}
.ends tx_rstsync
