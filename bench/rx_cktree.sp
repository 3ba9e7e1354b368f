rx_cktree bench
* -----------------------------------------------------------------------------
* rx_cktree.sp   tree skew, delay, duty and phase spacing
* -----------------------------------------------------------------------------

* =============================================================================
* Bit loads
* =============================================================================
* The 50 um M4 route of the bit is driven from its centre, 25 um each way. The far end of the
* heavier side is the measured node.

* Clock pin loads of rx_slicer, rx_dfemux, rx_retime and rx_demux, taken as the charge
* each pin draws on a rising edge at tt and rounded up. They do not scale with cscale.
.param slicer=0.45f mux=0.4f retime_a=1.0f retime_b=0.5f demux_a=0.35f demux_b=0.45f

.subckt bench_m4 a b vss
R1      a  m   {20.3*12.5*wire_scale}
R2      m  b   {20.3*12.5*wire_scale}
Ca      a  vss {0.18f*6.25*wire_scale}
Cm      m  vss {0.18f*12.5*wire_scale}
Cb      b  vss {0.18f*6.25*wire_scale}
.ends bench_m4

.subckt bench_bitload a far vss cfar=1f cnear=1f
X1      a  far   vss  bench_m4
X2      a  near  vss  bench_m4
Cfar    far   vss  {cfar}
Cnear   near  vss  {cnear}
.ends bench_bitload

.subckt bench_bit t0 t90 t180 t270 tc2 tc2b vdd vss
Xloc    t0 t90 t180 t270 tc2 tc2b lp0 lp90 lp180 lp270 lc2 lc2b vdd vss  rx_ckloc
Xlp0    lp0 lp0_far vss  bench_bitload cfar={3*slicer + retime_a} cnear={2*slicer + mux}
Xlp90   lp90 lp90_far vss  bench_bitload cfar={2*slicer + mux} cnear={2*slicer + retime_b}
Xlp180  lp180 lp180_far vss  bench_bitload cfar={2*slicer + retime_a} cnear={2*slicer + mux}
Xlp270  lp270 lp270_far vss  bench_bitload cfar={2*slicer + mux} cnear={2*slicer + retime_b}
Xlc2    lc2 lc2_far vss  bench_bitload cfar={3*demux_a} cnear={2*demux_a}
Xlc2b   lc2b lc2b_far vss  bench_bitload cfar={3*demux_b} cnear={2*demux_b}
.ends bench_bit

* =============================================================================
* Full tree, one clock
* =============================================================================
* Same sizes as rx_cktree, every branch built, all sixteen leaves brought out. Leaves l1
* to l8 sit 25 um to 375 um left of the clock bit and r1 to r8 as far right, so r8 is the
* lane bit and l1 and r1 are the nearest.
.subckt bench_inv a y vdd vss nn=1 np=1
Nn      y a vss vss  nmos_slvt l=20n nfin=nn
Np      y a vdd vdd  pmos_slvt l=20n nfin=np
Cw      y vss        {0.15f*wire_scale}
.ends bench_inv

.subckt bench_b3 a y1 y2 vdd vss
X1      a b3 vdd vss  bench_inv nn=32 np=38
X2      b3 y1 vss  rx_cktree_w25
X3      b3 y2 vss  rx_cktree_w25
Cw1     y1 vss  {0.15f*wire_scale}
Cw2     y2 vss  {0.15f*wire_scale}
.ends bench_b3

.subckt bench_b2 a y1 y2 y3 y4 vdd vss
X1      a b2 vdd vss  bench_inv nn=48 np=57
X2      b2 m1 vss  rx_cktree_w50
X3      b2 m2 vss  rx_cktree_w50
X4      m1 y1 y2 vdd vss  bench_b3
X5      m2 y3 y4 vdd vss  bench_b3
Cw1     m1 vss  {0.15f*wire_scale}
Cw2     m2 vss  {0.15f*wire_scale}
.ends bench_b2

.subckt bench_m3 a y1 y2 y3 y4 vdd vss
X1      a m3 vdd vss  bench_inv nn=32 np=38
X2      m3 b2_in vss  rx_cktree_w50
X3      b2_in y1 y2 y3 y4 vdd vss  bench_b2
Cw1     b2_in vss  {0.15f*wire_scale}
.ends bench_m3

.subckt bench_side a y1 y2 y3 y4 y5 y6 y7 y8 vdd vss
X1      a r1_in vss  rx_cktree_w75
X2      r1_in r1 vdd vss  bench_inv nn=40 np=48
X3      r1 r2_in vss  rx_cktree_w75
X4      r2_in r2 vdd vss  bench_inv nn=40 np=48
X5      r2 b1_in vss  rx_cktree_w50
X6      b1_in b1 vdd vss  bench_inv nn=64 np=76
X7      b1 m1 vss  rx_cktree_w50
X8      b1 m2 vss  rx_cktree_w50
X9      m1 y1 y2 y3 y4 vdd vss  bench_m3
X10     m2 y5 y6 y7 y8 vdd vss  bench_m3
Cw_r1_in r1_in vss  {0.15f*wire_scale}
Cw_r2_in r2_in vss  {0.15f*wire_scale}
Cw_b1_in b1_in vss  {0.15f*wire_scale}
Cw_m1   m1 vss  {0.15f*wire_scale}
Cw_m2   m2 vss  {0.15f*wire_scale}
.ends bench_side

.subckt bench_tree a l1 l2 l3 l4 l5 l6 l7 l8 r1 r2 r3 r4 r5 r6 r7 r8 vdd vss
X1      a drv vdd vss  bench_inv nn=12 np=14
X2      drv spine vdd vss  bench_inv nn=64 np=76
X3      spine l1 l2 l3 l4 l5 l6 l7 l8 vdd vss  bench_side
X4      spine r1 r2 r3 r4 r5 r6 r7 r8 vdd vss  bench_side
.ends bench_tree

* =============================================================================
* Supplies and clock sources
* =============================================================================
.param per={4n/gbps} ui={1n/gbps} edge=12p start=50p rsrc={200*rscale}
.param settle={start + 4*per}

Vtree   vdd_tree  0  {vdd}
Vloc    vdd_loc   0  {vdd}
Vfull   vdd_full  0  {vdd}
Vbits   vdd_bits  0  {vdd}
Vss     vss       0  0

Vp0     src_p0    0  pulse(0 {vdd} {start + 0} {edge} {edge} {per/2 - edge} {per})
Vp90    src_p90   0  pulse(0 {vdd} {start + ui} {edge} {edge} {per/2 - edge} {per})
Vp180   src_p180  0  pulse(0 {vdd} {start + 2*ui} {edge} {edge} {per/2 - edge} {per})
Vp270   src_p270  0  pulse(0 {vdd} {start + 3*ui} {edge} {edge} {per/2 - edge} {per})
Vc2     src_c2    0  pulse(0 {vdd} {start + 0} {edge} {edge} {2*per/2 - edge} {2*per})
Vc2b    src_c2b   0  pulse(0 {vdd} {start + per} {edge} {edge} {2*per/2 - edge} {2*per})

* each view has its own source resistor so the views do not load each other
Rc_p0    src_p0    p0       {rsrc}
Rf_p0    src_p0    fp0      {rsrc}
Rc_p90   src_p90   p90      {rsrc}
Rf_p90   src_p90   fp90     {rsrc}
Rc_p180  src_p180  p180     {rsrc}
Rf_p180  src_p180  fp180    {rsrc}
Rc_p270  src_p270  p270     {rsrc}
Rf_p270  src_p270  fp270    {rsrc}
Rc_c2    src_c2    c2       {rsrc}
Rf_c2    src_c2    fc2      {rsrc}
Rc_c2b   src_c2b   c2b      {rsrc}
Rf_c2b   src_c2b   fc2b     {rsrc}

* =============================================================================
* Cell view with the lane bit
* =============================================================================
Xtree   p0 p90 p180 p270 c2 c2b t0 t90 t180 t270 tc2 tc2b vdd_tree vss  rx_cktree
Xbit    t0 t90 t180 t270 tc2 tc2b vdd_loc vss  bench_bit

* =============================================================================
* Full view, sixteen bits
* =============================================================================
Xf_p0    fp0    p0_l1 p0_l2 p0_l3 p0_l4 p0_l5 p0_l6 p0_l7 p0_l8 p0_r1 p0_r2 p0_r3 p0_r4 p0_r5 p0_r6 p0_r7 p0_r8  vdd_full vss  bench_tree
Xf_p90   fp90   p90_l1 p90_l2 p90_l3 p90_l4 p90_l5 p90_l6 p90_l7 p90_l8 p90_r1 p90_r2 p90_r3 p90_r4 p90_r5 p90_r6 p90_r7 p90_r8  vdd_full vss  bench_tree
Xf_p180  fp180  p180_l1 p180_l2 p180_l3 p180_l4 p180_l5 p180_l6 p180_l7 p180_l8 p180_r1 p180_r2 p180_r3 p180_r4 p180_r5 p180_r6 p180_r7 p180_r8  vdd_full vss  bench_tree
Xf_p270  fp270  p270_l1 p270_l2 p270_l3 p270_l4 p270_l5 p270_l6 p270_l7 p270_l8 p270_r1 p270_r2 p270_r3 p270_r4 p270_r5 p270_r6 p270_r7 p270_r8  vdd_full vss  bench_tree
Xf_c2    fc2    c2_l1 c2_l2 c2_l3 c2_l4 c2_l5 c2_l6 c2_l7 c2_l8 c2_r1 c2_r2 c2_r3 c2_r4 c2_r5 c2_r6 c2_r7 c2_r8  vdd_full vss  bench_tree
Xf_c2b   fc2b   c2b_l1 c2b_l2 c2b_l3 c2b_l4 c2b_l5 c2b_l6 c2b_l7 c2b_l8 c2b_r1 c2b_r2 c2b_r3 c2b_r4 c2b_r5 c2b_r6 c2b_r7 c2b_r8  vdd_full vss  bench_tree

Xb_l1    p0_l1 p90_l1 p180_l1 p270_l1 c2_l1 c2b_l1  vdd_bits vss  bench_bit
Xb_l2    p0_l2 p90_l2 p180_l2 p270_l2 c2_l2 c2b_l2  vdd_bits vss  bench_bit
Xb_l3    p0_l3 p90_l3 p180_l3 p270_l3 c2_l3 c2b_l3  vdd_bits vss  bench_bit
Xb_l4    p0_l4 p90_l4 p180_l4 p270_l4 c2_l4 c2b_l4  vdd_bits vss  bench_bit
Xb_l5    p0_l5 p90_l5 p180_l5 p270_l5 c2_l5 c2b_l5  vdd_bits vss  bench_bit
Xb_l6    p0_l6 p90_l6 p180_l6 p270_l6 c2_l6 c2b_l6  vdd_bits vss  bench_bit
Xb_l7    p0_l7 p90_l7 p180_l7 p270_l7 c2_l7 c2b_l7  vdd_bits vss  bench_bit
Xb_l8    p0_l8 p90_l8 p180_l8 p270_l8 c2_l8 c2b_l8  vdd_bits vss  bench_bit
Xb_r1    p0_r1 p90_r1 p180_r1 p270_r1 c2_r1 c2b_r1  vdd_bits vss  bench_bit
Xb_r2    p0_r2 p90_r2 p180_r2 p270_r2 c2_r2 c2b_r2  vdd_bits vss  bench_bit
Xb_r3    p0_r3 p90_r3 p180_r3 p270_r3 c2_r3 c2b_r3  vdd_bits vss  bench_bit
Xb_r4    p0_r4 p90_r4 p180_r4 p270_r4 c2_r4 c2b_r4  vdd_bits vss  bench_bit
Xb_r5    p0_r5 p90_r5 p180_r5 p270_r5 c2_r5 c2b_r5  vdd_bits vss  bench_bit
Xb_r6    p0_r6 p90_r6 p180_r6 p270_r6 c2_r6 c2b_r6  vdd_bits vss  bench_bit
Xb_r7    p0_r7 p90_r7 p180_r7 p270_r7 c2_r7 c2b_r7  vdd_bits vss  bench_bit
Xb_r8    p0_r8 p90_r8 p180_r8 p270_r8 c2_r8 c2b_r8  vdd_bits vss  bench_bit

* =============================================================================
* Transient
* =============================================================================
* Gmin stepping meets a singular device node at ss, so the operating point uses source stepping,
* which needs a shunt on every node to converge at 0 degrees C.
.option method=gear gminsteps=0 rshunt=1e9
.tran 0.5p {start + 8*per}

* =============================================================================
* Arrivals
* =============================================================================
* Every clock starts low and every path is non-inverting, so the n-th edge at a leaf
* belongs to the n-th edge at the input whatever the delay. Edges are taken after two
* 2 GHz periods.

* p0
.meas tran in_p0_r    when v(p0)={vdd/2} rise=5
.meas tran fin_p0_r   when v(fp0)={vdd/2} rise=5
.meas tran cell_p0_r  when v(t0)={vdd/2} rise=5
.meas tran l1_p0_r    when v(p0_l1)={vdd/2} rise=5
.meas tran l2_p0_r    when v(p0_l2)={vdd/2} rise=5
.meas tran l3_p0_r    when v(p0_l3)={vdd/2} rise=5
.meas tran l4_p0_r    when v(p0_l4)={vdd/2} rise=5
.meas tran l5_p0_r    when v(p0_l5)={vdd/2} rise=5
.meas tran l6_p0_r    when v(p0_l6)={vdd/2} rise=5
.meas tran l7_p0_r    when v(p0_l7)={vdd/2} rise=5
.meas tran l8_p0_r    when v(p0_l8)={vdd/2} rise=5
.meas tran r1_p0_r    when v(p0_r1)={vdd/2} rise=5
.meas tran r2_p0_r    when v(p0_r2)={vdd/2} rise=5
.meas tran r3_p0_r    when v(p0_r3)={vdd/2} rise=5
.meas tran r4_p0_r    when v(p0_r4)={vdd/2} rise=5
.meas tran r5_p0_r    when v(p0_r5)={vdd/2} rise=5
.meas tran r6_p0_r    when v(p0_r6)={vdd/2} rise=5
.meas tran r7_p0_r    when v(p0_r7)={vdd/2} rise=5
.meas tran r8_p0_r    when v(p0_r8)={vdd/2} rise=5
.meas tran in_p0_f    when v(p0)={vdd/2} fall=5
.meas tran fin_p0_f   when v(fp0)={vdd/2} fall=5
.meas tran cell_p0_f  when v(t0)={vdd/2} fall=5
.meas tran l1_p0_f    when v(p0_l1)={vdd/2} fall=5
.meas tran l2_p0_f    when v(p0_l2)={vdd/2} fall=5
.meas tran l3_p0_f    when v(p0_l3)={vdd/2} fall=5
.meas tran l4_p0_f    when v(p0_l4)={vdd/2} fall=5
.meas tran l5_p0_f    when v(p0_l5)={vdd/2} fall=5
.meas tran l6_p0_f    when v(p0_l6)={vdd/2} fall=5
.meas tran l7_p0_f    when v(p0_l7)={vdd/2} fall=5
.meas tran l8_p0_f    when v(p0_l8)={vdd/2} fall=5
.meas tran r1_p0_f    when v(p0_r1)={vdd/2} fall=5
.meas tran r2_p0_f    when v(p0_r2)={vdd/2} fall=5
.meas tran r3_p0_f    when v(p0_r3)={vdd/2} fall=5
.meas tran r4_p0_f    when v(p0_r4)={vdd/2} fall=5
.meas tran r5_p0_f    when v(p0_r5)={vdd/2} fall=5
.meas tran r6_p0_f    when v(p0_r6)={vdd/2} fall=5
.meas tran r7_p0_f    when v(p0_r7)={vdd/2} fall=5
.meas tran r8_p0_f    when v(p0_r8)={vdd/2} fall=5

* p90
.meas tran in_p90_r    when v(p90)={vdd/2} rise=5
.meas tran fin_p90_r   when v(fp90)={vdd/2} rise=5
.meas tran cell_p90_r  when v(t90)={vdd/2} rise=5
.meas tran l1_p90_r    when v(p90_l1)={vdd/2} rise=5
.meas tran l2_p90_r    when v(p90_l2)={vdd/2} rise=5
.meas tran l3_p90_r    when v(p90_l3)={vdd/2} rise=5
.meas tran l4_p90_r    when v(p90_l4)={vdd/2} rise=5
.meas tran l5_p90_r    when v(p90_l5)={vdd/2} rise=5
.meas tran l6_p90_r    when v(p90_l6)={vdd/2} rise=5
.meas tran l7_p90_r    when v(p90_l7)={vdd/2} rise=5
.meas tran l8_p90_r    when v(p90_l8)={vdd/2} rise=5
.meas tran r1_p90_r    when v(p90_r1)={vdd/2} rise=5
.meas tran r2_p90_r    when v(p90_r2)={vdd/2} rise=5
.meas tran r3_p90_r    when v(p90_r3)={vdd/2} rise=5
.meas tran r4_p90_r    when v(p90_r4)={vdd/2} rise=5
.meas tran r5_p90_r    when v(p90_r5)={vdd/2} rise=5
.meas tran r6_p90_r    when v(p90_r6)={vdd/2} rise=5
.meas tran r7_p90_r    when v(p90_r7)={vdd/2} rise=5
.meas tran r8_p90_r    when v(p90_r8)={vdd/2} rise=5
.meas tran in_p90_f    when v(p90)={vdd/2} fall=5
.meas tran fin_p90_f   when v(fp90)={vdd/2} fall=5
.meas tran cell_p90_f  when v(t90)={vdd/2} fall=5
.meas tran l1_p90_f    when v(p90_l1)={vdd/2} fall=5
.meas tran l2_p90_f    when v(p90_l2)={vdd/2} fall=5
.meas tran l3_p90_f    when v(p90_l3)={vdd/2} fall=5
.meas tran l4_p90_f    when v(p90_l4)={vdd/2} fall=5
.meas tran l5_p90_f    when v(p90_l5)={vdd/2} fall=5
.meas tran l6_p90_f    when v(p90_l6)={vdd/2} fall=5
.meas tran l7_p90_f    when v(p90_l7)={vdd/2} fall=5
.meas tran l8_p90_f    when v(p90_l8)={vdd/2} fall=5
.meas tran r1_p90_f    when v(p90_r1)={vdd/2} fall=5
.meas tran r2_p90_f    when v(p90_r2)={vdd/2} fall=5
.meas tran r3_p90_f    when v(p90_r3)={vdd/2} fall=5
.meas tran r4_p90_f    when v(p90_r4)={vdd/2} fall=5
.meas tran r5_p90_f    when v(p90_r5)={vdd/2} fall=5
.meas tran r6_p90_f    when v(p90_r6)={vdd/2} fall=5
.meas tran r7_p90_f    when v(p90_r7)={vdd/2} fall=5
.meas tran r8_p90_f    when v(p90_r8)={vdd/2} fall=5

* p180
.meas tran in_p180_r    when v(p180)={vdd/2} rise=5
.meas tran fin_p180_r   when v(fp180)={vdd/2} rise=5
.meas tran cell_p180_r  when v(t180)={vdd/2} rise=5
.meas tran l1_p180_r    when v(p180_l1)={vdd/2} rise=5
.meas tran l2_p180_r    when v(p180_l2)={vdd/2} rise=5
.meas tran l3_p180_r    when v(p180_l3)={vdd/2} rise=5
.meas tran l4_p180_r    when v(p180_l4)={vdd/2} rise=5
.meas tran l5_p180_r    when v(p180_l5)={vdd/2} rise=5
.meas tran l6_p180_r    when v(p180_l6)={vdd/2} rise=5
.meas tran l7_p180_r    when v(p180_l7)={vdd/2} rise=5
.meas tran l8_p180_r    when v(p180_l8)={vdd/2} rise=5
.meas tran r1_p180_r    when v(p180_r1)={vdd/2} rise=5
.meas tran r2_p180_r    when v(p180_r2)={vdd/2} rise=5
.meas tran r3_p180_r    when v(p180_r3)={vdd/2} rise=5
.meas tran r4_p180_r    when v(p180_r4)={vdd/2} rise=5
.meas tran r5_p180_r    when v(p180_r5)={vdd/2} rise=5
.meas tran r6_p180_r    when v(p180_r6)={vdd/2} rise=5
.meas tran r7_p180_r    when v(p180_r7)={vdd/2} rise=5
.meas tran r8_p180_r    when v(p180_r8)={vdd/2} rise=5
.meas tran in_p180_f    when v(p180)={vdd/2} fall=5
.meas tran fin_p180_f   when v(fp180)={vdd/2} fall=5
.meas tran cell_p180_f  when v(t180)={vdd/2} fall=5
.meas tran l1_p180_f    when v(p180_l1)={vdd/2} fall=5
.meas tran l2_p180_f    when v(p180_l2)={vdd/2} fall=5
.meas tran l3_p180_f    when v(p180_l3)={vdd/2} fall=5
.meas tran l4_p180_f    when v(p180_l4)={vdd/2} fall=5
.meas tran l5_p180_f    when v(p180_l5)={vdd/2} fall=5
.meas tran l6_p180_f    when v(p180_l6)={vdd/2} fall=5
.meas tran l7_p180_f    when v(p180_l7)={vdd/2} fall=5
.meas tran l8_p180_f    when v(p180_l8)={vdd/2} fall=5
.meas tran r1_p180_f    when v(p180_r1)={vdd/2} fall=5
.meas tran r2_p180_f    when v(p180_r2)={vdd/2} fall=5
.meas tran r3_p180_f    when v(p180_r3)={vdd/2} fall=5
.meas tran r4_p180_f    when v(p180_r4)={vdd/2} fall=5
.meas tran r5_p180_f    when v(p180_r5)={vdd/2} fall=5
.meas tran r6_p180_f    when v(p180_r6)={vdd/2} fall=5
.meas tran r7_p180_f    when v(p180_r7)={vdd/2} fall=5
.meas tran r8_p180_f    when v(p180_r8)={vdd/2} fall=5

* p270
.meas tran in_p270_r    when v(p270)={vdd/2} rise=5
.meas tran fin_p270_r   when v(fp270)={vdd/2} rise=5
.meas tran cell_p270_r  when v(t270)={vdd/2} rise=5
.meas tran l1_p270_r    when v(p270_l1)={vdd/2} rise=5
.meas tran l2_p270_r    when v(p270_l2)={vdd/2} rise=5
.meas tran l3_p270_r    when v(p270_l3)={vdd/2} rise=5
.meas tran l4_p270_r    when v(p270_l4)={vdd/2} rise=5
.meas tran l5_p270_r    when v(p270_l5)={vdd/2} rise=5
.meas tran l6_p270_r    when v(p270_l6)={vdd/2} rise=5
.meas tran l7_p270_r    when v(p270_l7)={vdd/2} rise=5
.meas tran l8_p270_r    when v(p270_l8)={vdd/2} rise=5
.meas tran r1_p270_r    when v(p270_r1)={vdd/2} rise=5
.meas tran r2_p270_r    when v(p270_r2)={vdd/2} rise=5
.meas tran r3_p270_r    when v(p270_r3)={vdd/2} rise=5
.meas tran r4_p270_r    when v(p270_r4)={vdd/2} rise=5
.meas tran r5_p270_r    when v(p270_r5)={vdd/2} rise=5
.meas tran r6_p270_r    when v(p270_r6)={vdd/2} rise=5
.meas tran r7_p270_r    when v(p270_r7)={vdd/2} rise=5
.meas tran r8_p270_r    when v(p270_r8)={vdd/2} rise=5
.meas tran in_p270_f    when v(p270)={vdd/2} fall=5
.meas tran fin_p270_f   when v(fp270)={vdd/2} fall=5
.meas tran cell_p270_f  when v(t270)={vdd/2} fall=5
.meas tran l1_p270_f    when v(p270_l1)={vdd/2} fall=5
.meas tran l2_p270_f    when v(p270_l2)={vdd/2} fall=5
.meas tran l3_p270_f    when v(p270_l3)={vdd/2} fall=5
.meas tran l4_p270_f    when v(p270_l4)={vdd/2} fall=5
.meas tran l5_p270_f    when v(p270_l5)={vdd/2} fall=5
.meas tran l6_p270_f    when v(p270_l6)={vdd/2} fall=5
.meas tran l7_p270_f    when v(p270_l7)={vdd/2} fall=5
.meas tran l8_p270_f    when v(p270_l8)={vdd/2} fall=5
.meas tran r1_p270_f    when v(p270_r1)={vdd/2} fall=5
.meas tran r2_p270_f    when v(p270_r2)={vdd/2} fall=5
.meas tran r3_p270_f    when v(p270_r3)={vdd/2} fall=5
.meas tran r4_p270_f    when v(p270_r4)={vdd/2} fall=5
.meas tran r5_p270_f    when v(p270_r5)={vdd/2} fall=5
.meas tran r6_p270_f    when v(p270_r6)={vdd/2} fall=5
.meas tran r7_p270_f    when v(p270_r7)={vdd/2} fall=5
.meas tran r8_p270_f    when v(p270_r8)={vdd/2} fall=5

* c2
.meas tran in_c2_r    when v(c2)={vdd/2} rise=3
.meas tran fin_c2_r   when v(fc2)={vdd/2} rise=3
.meas tran cell_c2_r  when v(tc2)={vdd/2} rise=3
.meas tran l1_c2_r    when v(c2_l1)={vdd/2} rise=3
.meas tran l2_c2_r    when v(c2_l2)={vdd/2} rise=3
.meas tran l3_c2_r    when v(c2_l3)={vdd/2} rise=3
.meas tran l4_c2_r    when v(c2_l4)={vdd/2} rise=3
.meas tran l5_c2_r    when v(c2_l5)={vdd/2} rise=3
.meas tran l6_c2_r    when v(c2_l6)={vdd/2} rise=3
.meas tran l7_c2_r    when v(c2_l7)={vdd/2} rise=3
.meas tran l8_c2_r    when v(c2_l8)={vdd/2} rise=3
.meas tran r1_c2_r    when v(c2_r1)={vdd/2} rise=3
.meas tran r2_c2_r    when v(c2_r2)={vdd/2} rise=3
.meas tran r3_c2_r    when v(c2_r3)={vdd/2} rise=3
.meas tran r4_c2_r    when v(c2_r4)={vdd/2} rise=3
.meas tran r5_c2_r    when v(c2_r5)={vdd/2} rise=3
.meas tran r6_c2_r    when v(c2_r6)={vdd/2} rise=3
.meas tran r7_c2_r    when v(c2_r7)={vdd/2} rise=3
.meas tran r8_c2_r    when v(c2_r8)={vdd/2} rise=3
.meas tran in_c2_f    when v(c2)={vdd/2} fall=3
.meas tran fin_c2_f   when v(fc2)={vdd/2} fall=3
.meas tran cell_c2_f  when v(tc2)={vdd/2} fall=3
.meas tran l1_c2_f    when v(c2_l1)={vdd/2} fall=3
.meas tran l2_c2_f    when v(c2_l2)={vdd/2} fall=3
.meas tran l3_c2_f    when v(c2_l3)={vdd/2} fall=3
.meas tran l4_c2_f    when v(c2_l4)={vdd/2} fall=3
.meas tran l5_c2_f    when v(c2_l5)={vdd/2} fall=3
.meas tran l6_c2_f    when v(c2_l6)={vdd/2} fall=3
.meas tran l7_c2_f    when v(c2_l7)={vdd/2} fall=3
.meas tran l8_c2_f    when v(c2_l8)={vdd/2} fall=3
.meas tran r1_c2_f    when v(c2_r1)={vdd/2} fall=3
.meas tran r2_c2_f    when v(c2_r2)={vdd/2} fall=3
.meas tran r3_c2_f    when v(c2_r3)={vdd/2} fall=3
.meas tran r4_c2_f    when v(c2_r4)={vdd/2} fall=3
.meas tran r5_c2_f    when v(c2_r5)={vdd/2} fall=3
.meas tran r6_c2_f    when v(c2_r6)={vdd/2} fall=3
.meas tran r7_c2_f    when v(c2_r7)={vdd/2} fall=3
.meas tran r8_c2_f    when v(c2_r8)={vdd/2} fall=3

* c2b
.meas tran in_c2b_r    when v(c2b)={vdd/2} rise=3
.meas tran fin_c2b_r   when v(fc2b)={vdd/2} rise=3
.meas tran cell_c2b_r  when v(tc2b)={vdd/2} rise=3
.meas tran l1_c2b_r    when v(c2b_l1)={vdd/2} rise=3
.meas tran l2_c2b_r    when v(c2b_l2)={vdd/2} rise=3
.meas tran l3_c2b_r    when v(c2b_l3)={vdd/2} rise=3
.meas tran l4_c2b_r    when v(c2b_l4)={vdd/2} rise=3
.meas tran l5_c2b_r    when v(c2b_l5)={vdd/2} rise=3
.meas tran l6_c2b_r    when v(c2b_l6)={vdd/2} rise=3
.meas tran l7_c2b_r    when v(c2b_l7)={vdd/2} rise=3
.meas tran l8_c2b_r    when v(c2b_l8)={vdd/2} rise=3
.meas tran r1_c2b_r    when v(c2b_r1)={vdd/2} rise=3
.meas tran r2_c2b_r    when v(c2b_r2)={vdd/2} rise=3
.meas tran r3_c2b_r    when v(c2b_r3)={vdd/2} rise=3
.meas tran r4_c2b_r    when v(c2b_r4)={vdd/2} rise=3
.meas tran r5_c2b_r    when v(c2b_r5)={vdd/2} rise=3
.meas tran r6_c2b_r    when v(c2b_r6)={vdd/2} rise=3
.meas tran r7_c2b_r    when v(c2b_r7)={vdd/2} rise=3
.meas tran r8_c2b_r    when v(c2b_r8)={vdd/2} rise=3
.meas tran in_c2b_f    when v(c2b)={vdd/2} fall=3
.meas tran fin_c2b_f   when v(fc2b)={vdd/2} fall=3
.meas tran cell_c2b_f  when v(tc2b)={vdd/2} fall=3
.meas tran l1_c2b_f    when v(c2b_l1)={vdd/2} fall=3
.meas tran l2_c2b_f    when v(c2b_l2)={vdd/2} fall=3
.meas tran l3_c2b_f    when v(c2b_l3)={vdd/2} fall=3
.meas tran l4_c2b_f    when v(c2b_l4)={vdd/2} fall=3
.meas tran l5_c2b_f    when v(c2b_l5)={vdd/2} fall=3
.meas tran l6_c2b_f    when v(c2b_l6)={vdd/2} fall=3
.meas tran l7_c2b_f    when v(c2b_l7)={vdd/2} fall=3
.meas tran l8_c2b_f    when v(c2b_l8)={vdd/2} fall=3
.meas tran r1_c2b_f    when v(c2b_r1)={vdd/2} fall=3
.meas tran r2_c2b_f    when v(c2b_r2)={vdd/2} fall=3
.meas tran r3_c2b_f    when v(c2b_r3)={vdd/2} fall=3
.meas tran r4_c2b_f    when v(c2b_r4)={vdd/2} fall=3
.meas tran r5_c2b_f    when v(c2b_r5)={vdd/2} fall=3
.meas tran r6_c2b_f    when v(c2b_r6)={vdd/2} fall=3
.meas tran r7_c2b_f    when v(c2b_r7)={vdd/2} fall=3
.meas tran r8_c2b_f    when v(c2b_r8)={vdd/2} fall=3

* =============================================================================
* Figures
* =============================================================================

* p0
.meas tran d_p0_r param='(cell_p0_r - in_p0_r)*1e12'
.meas tran d_l1_p0_r param='(l1_p0_r - fin_p0_r)*1e12'
.meas tran d_l2_p0_r param='(l2_p0_r - fin_p0_r)*1e12'
.meas tran d_l3_p0_r param='(l3_p0_r - fin_p0_r)*1e12'
.meas tran d_l4_p0_r param='(l4_p0_r - fin_p0_r)*1e12'
.meas tran d_l5_p0_r param='(l5_p0_r - fin_p0_r)*1e12'
.meas tran d_l6_p0_r param='(l6_p0_r - fin_p0_r)*1e12'
.meas tran d_l7_p0_r param='(l7_p0_r - fin_p0_r)*1e12'
.meas tran d_l8_p0_r param='(l8_p0_r - fin_p0_r)*1e12'
.meas tran d_r1_p0_r param='(r1_p0_r - fin_p0_r)*1e12'
.meas tran d_r2_p0_r param='(r2_p0_r - fin_p0_r)*1e12'
.meas tran d_r3_p0_r param='(r3_p0_r - fin_p0_r)*1e12'
.meas tran d_r4_p0_r param='(r4_p0_r - fin_p0_r)*1e12'
.meas tran d_r5_p0_r param='(r5_p0_r - fin_p0_r)*1e12'
.meas tran d_r6_p0_r param='(r6_p0_r - fin_p0_r)*1e12'
.meas tran d_r7_p0_r param='(r7_p0_r - fin_p0_r)*1e12'
.meas tran d_r8_p0_r param='(r8_p0_r - fin_p0_r)*1e12'
.meas tran hi_p0_r param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_p0_r,d_l1_p0_r),d_l2_p0_r),d_l3_p0_r),d_l4_p0_r),d_l5_p0_r),d_l6_p0_r),d_l7_p0_r),d_l8_p0_r),d_r1_p0_r),d_r2_p0_r),d_r3_p0_r),d_r4_p0_r),d_r5_p0_r),d_r6_p0_r),d_r7_p0_r),d_r8_p0_r)'
.meas tran lo_p0_r param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_p0_r,d_l1_p0_r),d_l2_p0_r),d_l3_p0_r),d_l4_p0_r),d_l5_p0_r),d_l6_p0_r),d_l7_p0_r),d_l8_p0_r),d_r1_p0_r),d_r2_p0_r),d_r3_p0_r),d_r4_p0_r),d_r5_p0_r),d_r6_p0_r),d_r7_p0_r),d_r8_p0_r)'
.meas tran d_p0_f param='(cell_p0_f - in_p0_f)*1e12'
.meas tran d_l1_p0_f param='(l1_p0_f - fin_p0_f)*1e12'
.meas tran d_l2_p0_f param='(l2_p0_f - fin_p0_f)*1e12'
.meas tran d_l3_p0_f param='(l3_p0_f - fin_p0_f)*1e12'
.meas tran d_l4_p0_f param='(l4_p0_f - fin_p0_f)*1e12'
.meas tran d_l5_p0_f param='(l5_p0_f - fin_p0_f)*1e12'
.meas tran d_l6_p0_f param='(l6_p0_f - fin_p0_f)*1e12'
.meas tran d_l7_p0_f param='(l7_p0_f - fin_p0_f)*1e12'
.meas tran d_l8_p0_f param='(l8_p0_f - fin_p0_f)*1e12'
.meas tran d_r1_p0_f param='(r1_p0_f - fin_p0_f)*1e12'
.meas tran d_r2_p0_f param='(r2_p0_f - fin_p0_f)*1e12'
.meas tran d_r3_p0_f param='(r3_p0_f - fin_p0_f)*1e12'
.meas tran d_r4_p0_f param='(r4_p0_f - fin_p0_f)*1e12'
.meas tran d_r5_p0_f param='(r5_p0_f - fin_p0_f)*1e12'
.meas tran d_r6_p0_f param='(r6_p0_f - fin_p0_f)*1e12'
.meas tran d_r7_p0_f param='(r7_p0_f - fin_p0_f)*1e12'
.meas tran d_r8_p0_f param='(r8_p0_f - fin_p0_f)*1e12'
.meas tran hi_p0_f param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_p0_f,d_l1_p0_f),d_l2_p0_f),d_l3_p0_f),d_l4_p0_f),d_l5_p0_f),d_l6_p0_f),d_l7_p0_f),d_l8_p0_f),d_r1_p0_f),d_r2_p0_f),d_r3_p0_f),d_r4_p0_f),d_r5_p0_f),d_r6_p0_f),d_r7_p0_f),d_r8_p0_f)'
.meas tran lo_p0_f param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_p0_f,d_l1_p0_f),d_l2_p0_f),d_l3_p0_f),d_l4_p0_f),d_l5_p0_f),d_l6_p0_f),d_l7_p0_f),d_l8_p0_f),d_r1_p0_f),d_r2_p0_f),d_r3_p0_f),d_r4_p0_f),d_r5_p0_f),d_r6_p0_f),d_r7_p0_f),d_r8_p0_f)'
.meas tran skew_p0_ps param='max(hi_p0_r - lo_p0_r, hi_p0_f - lo_p0_f)'
.meas tran delay_p0_ps param='d_p0_r'
.meas tran duty_p0_pct param='100*(cell_p0_f - cell_p0_r)/(per)'
.meas tran near_far_p0_ps param='d_r8_p0_r - d_r1_p0_r'
.meas tran cell_full_p0_ps param='d_p0_r - d_r8_p0_r'

* p90
.meas tran d_p90_r param='(cell_p90_r - in_p90_r)*1e12'
.meas tran d_l1_p90_r param='(l1_p90_r - fin_p90_r)*1e12'
.meas tran d_l2_p90_r param='(l2_p90_r - fin_p90_r)*1e12'
.meas tran d_l3_p90_r param='(l3_p90_r - fin_p90_r)*1e12'
.meas tran d_l4_p90_r param='(l4_p90_r - fin_p90_r)*1e12'
.meas tran d_l5_p90_r param='(l5_p90_r - fin_p90_r)*1e12'
.meas tran d_l6_p90_r param='(l6_p90_r - fin_p90_r)*1e12'
.meas tran d_l7_p90_r param='(l7_p90_r - fin_p90_r)*1e12'
.meas tran d_l8_p90_r param='(l8_p90_r - fin_p90_r)*1e12'
.meas tran d_r1_p90_r param='(r1_p90_r - fin_p90_r)*1e12'
.meas tran d_r2_p90_r param='(r2_p90_r - fin_p90_r)*1e12'
.meas tran d_r3_p90_r param='(r3_p90_r - fin_p90_r)*1e12'
.meas tran d_r4_p90_r param='(r4_p90_r - fin_p90_r)*1e12'
.meas tran d_r5_p90_r param='(r5_p90_r - fin_p90_r)*1e12'
.meas tran d_r6_p90_r param='(r6_p90_r - fin_p90_r)*1e12'
.meas tran d_r7_p90_r param='(r7_p90_r - fin_p90_r)*1e12'
.meas tran d_r8_p90_r param='(r8_p90_r - fin_p90_r)*1e12'
.meas tran hi_p90_r param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_p90_r,d_l1_p90_r),d_l2_p90_r),d_l3_p90_r),d_l4_p90_r),d_l5_p90_r),d_l6_p90_r),d_l7_p90_r),d_l8_p90_r),d_r1_p90_r),d_r2_p90_r),d_r3_p90_r),d_r4_p90_r),d_r5_p90_r),d_r6_p90_r),d_r7_p90_r),d_r8_p90_r)'
.meas tran lo_p90_r param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_p90_r,d_l1_p90_r),d_l2_p90_r),d_l3_p90_r),d_l4_p90_r),d_l5_p90_r),d_l6_p90_r),d_l7_p90_r),d_l8_p90_r),d_r1_p90_r),d_r2_p90_r),d_r3_p90_r),d_r4_p90_r),d_r5_p90_r),d_r6_p90_r),d_r7_p90_r),d_r8_p90_r)'
.meas tran d_p90_f param='(cell_p90_f - in_p90_f)*1e12'
.meas tran d_l1_p90_f param='(l1_p90_f - fin_p90_f)*1e12'
.meas tran d_l2_p90_f param='(l2_p90_f - fin_p90_f)*1e12'
.meas tran d_l3_p90_f param='(l3_p90_f - fin_p90_f)*1e12'
.meas tran d_l4_p90_f param='(l4_p90_f - fin_p90_f)*1e12'
.meas tran d_l5_p90_f param='(l5_p90_f - fin_p90_f)*1e12'
.meas tran d_l6_p90_f param='(l6_p90_f - fin_p90_f)*1e12'
.meas tran d_l7_p90_f param='(l7_p90_f - fin_p90_f)*1e12'
.meas tran d_l8_p90_f param='(l8_p90_f - fin_p90_f)*1e12'
.meas tran d_r1_p90_f param='(r1_p90_f - fin_p90_f)*1e12'
.meas tran d_r2_p90_f param='(r2_p90_f - fin_p90_f)*1e12'
.meas tran d_r3_p90_f param='(r3_p90_f - fin_p90_f)*1e12'
.meas tran d_r4_p90_f param='(r4_p90_f - fin_p90_f)*1e12'
.meas tran d_r5_p90_f param='(r5_p90_f - fin_p90_f)*1e12'
.meas tran d_r6_p90_f param='(r6_p90_f - fin_p90_f)*1e12'
.meas tran d_r7_p90_f param='(r7_p90_f - fin_p90_f)*1e12'
.meas tran d_r8_p90_f param='(r8_p90_f - fin_p90_f)*1e12'
.meas tran hi_p90_f param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_p90_f,d_l1_p90_f),d_l2_p90_f),d_l3_p90_f),d_l4_p90_f),d_l5_p90_f),d_l6_p90_f),d_l7_p90_f),d_l8_p90_f),d_r1_p90_f),d_r2_p90_f),d_r3_p90_f),d_r4_p90_f),d_r5_p90_f),d_r6_p90_f),d_r7_p90_f),d_r8_p90_f)'
.meas tran lo_p90_f param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_p90_f,d_l1_p90_f),d_l2_p90_f),d_l3_p90_f),d_l4_p90_f),d_l5_p90_f),d_l6_p90_f),d_l7_p90_f),d_l8_p90_f),d_r1_p90_f),d_r2_p90_f),d_r3_p90_f),d_r4_p90_f),d_r5_p90_f),d_r6_p90_f),d_r7_p90_f),d_r8_p90_f)'
.meas tran skew_p90_ps param='max(hi_p90_r - lo_p90_r, hi_p90_f - lo_p90_f)'
.meas tran delay_p90_ps param='d_p90_r'
.meas tran duty_p90_pct param='100*(cell_p90_f - cell_p90_r)/(per)'
.meas tran near_far_p90_ps param='d_r8_p90_r - d_r1_p90_r'
.meas tran cell_full_p90_ps param='d_p90_r - d_r8_p90_r'

* p180
.meas tran d_p180_r param='(cell_p180_r - in_p180_r)*1e12'
.meas tran d_l1_p180_r param='(l1_p180_r - fin_p180_r)*1e12'
.meas tran d_l2_p180_r param='(l2_p180_r - fin_p180_r)*1e12'
.meas tran d_l3_p180_r param='(l3_p180_r - fin_p180_r)*1e12'
.meas tran d_l4_p180_r param='(l4_p180_r - fin_p180_r)*1e12'
.meas tran d_l5_p180_r param='(l5_p180_r - fin_p180_r)*1e12'
.meas tran d_l6_p180_r param='(l6_p180_r - fin_p180_r)*1e12'
.meas tran d_l7_p180_r param='(l7_p180_r - fin_p180_r)*1e12'
.meas tran d_l8_p180_r param='(l8_p180_r - fin_p180_r)*1e12'
.meas tran d_r1_p180_r param='(r1_p180_r - fin_p180_r)*1e12'
.meas tran d_r2_p180_r param='(r2_p180_r - fin_p180_r)*1e12'
.meas tran d_r3_p180_r param='(r3_p180_r - fin_p180_r)*1e12'
.meas tran d_r4_p180_r param='(r4_p180_r - fin_p180_r)*1e12'
.meas tran d_r5_p180_r param='(r5_p180_r - fin_p180_r)*1e12'
.meas tran d_r6_p180_r param='(r6_p180_r - fin_p180_r)*1e12'
.meas tran d_r7_p180_r param='(r7_p180_r - fin_p180_r)*1e12'
.meas tran d_r8_p180_r param='(r8_p180_r - fin_p180_r)*1e12'
.meas tran hi_p180_r param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_p180_r,d_l1_p180_r),d_l2_p180_r),d_l3_p180_r),d_l4_p180_r),d_l5_p180_r),d_l6_p180_r),d_l7_p180_r),d_l8_p180_r),d_r1_p180_r),d_r2_p180_r),d_r3_p180_r),d_r4_p180_r),d_r5_p180_r),d_r6_p180_r),d_r7_p180_r),d_r8_p180_r)'
.meas tran lo_p180_r param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_p180_r,d_l1_p180_r),d_l2_p180_r),d_l3_p180_r),d_l4_p180_r),d_l5_p180_r),d_l6_p180_r),d_l7_p180_r),d_l8_p180_r),d_r1_p180_r),d_r2_p180_r),d_r3_p180_r),d_r4_p180_r),d_r5_p180_r),d_r6_p180_r),d_r7_p180_r),d_r8_p180_r)'
.meas tran d_p180_f param='(cell_p180_f - in_p180_f)*1e12'
.meas tran d_l1_p180_f param='(l1_p180_f - fin_p180_f)*1e12'
.meas tran d_l2_p180_f param='(l2_p180_f - fin_p180_f)*1e12'
.meas tran d_l3_p180_f param='(l3_p180_f - fin_p180_f)*1e12'
.meas tran d_l4_p180_f param='(l4_p180_f - fin_p180_f)*1e12'
.meas tran d_l5_p180_f param='(l5_p180_f - fin_p180_f)*1e12'
.meas tran d_l6_p180_f param='(l6_p180_f - fin_p180_f)*1e12'
.meas tran d_l7_p180_f param='(l7_p180_f - fin_p180_f)*1e12'
.meas tran d_l8_p180_f param='(l8_p180_f - fin_p180_f)*1e12'
.meas tran d_r1_p180_f param='(r1_p180_f - fin_p180_f)*1e12'
.meas tran d_r2_p180_f param='(r2_p180_f - fin_p180_f)*1e12'
.meas tran d_r3_p180_f param='(r3_p180_f - fin_p180_f)*1e12'
.meas tran d_r4_p180_f param='(r4_p180_f - fin_p180_f)*1e12'
.meas tran d_r5_p180_f param='(r5_p180_f - fin_p180_f)*1e12'
.meas tran d_r6_p180_f param='(r6_p180_f - fin_p180_f)*1e12'
.meas tran d_r7_p180_f param='(r7_p180_f - fin_p180_f)*1e12'
.meas tran d_r8_p180_f param='(r8_p180_f - fin_p180_f)*1e12'
.meas tran hi_p180_f param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_p180_f,d_l1_p180_f),d_l2_p180_f),d_l3_p180_f),d_l4_p180_f),d_l5_p180_f),d_l6_p180_f),d_l7_p180_f),d_l8_p180_f),d_r1_p180_f),d_r2_p180_f),d_r3_p180_f),d_r4_p180_f),d_r5_p180_f),d_r6_p180_f),d_r7_p180_f),d_r8_p180_f)'
.meas tran lo_p180_f param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_p180_f,d_l1_p180_f),d_l2_p180_f),d_l3_p180_f),d_l4_p180_f),d_l5_p180_f),d_l6_p180_f),d_l7_p180_f),d_l8_p180_f),d_r1_p180_f),d_r2_p180_f),d_r3_p180_f),d_r4_p180_f),d_r5_p180_f),d_r6_p180_f),d_r7_p180_f),d_r8_p180_f)'
.meas tran skew_p180_ps param='max(hi_p180_r - lo_p180_r, hi_p180_f - lo_p180_f)'
.meas tran delay_p180_ps param='d_p180_r'
.meas tran duty_p180_pct param='100*(cell_p180_f - cell_p180_r)/(per)'
.meas tran near_far_p180_ps param='d_r8_p180_r - d_r1_p180_r'
.meas tran cell_full_p180_ps param='d_p180_r - d_r8_p180_r'

* p270
.meas tran d_p270_r param='(cell_p270_r - in_p270_r)*1e12'
.meas tran d_l1_p270_r param='(l1_p270_r - fin_p270_r)*1e12'
.meas tran d_l2_p270_r param='(l2_p270_r - fin_p270_r)*1e12'
.meas tran d_l3_p270_r param='(l3_p270_r - fin_p270_r)*1e12'
.meas tran d_l4_p270_r param='(l4_p270_r - fin_p270_r)*1e12'
.meas tran d_l5_p270_r param='(l5_p270_r - fin_p270_r)*1e12'
.meas tran d_l6_p270_r param='(l6_p270_r - fin_p270_r)*1e12'
.meas tran d_l7_p270_r param='(l7_p270_r - fin_p270_r)*1e12'
.meas tran d_l8_p270_r param='(l8_p270_r - fin_p270_r)*1e12'
.meas tran d_r1_p270_r param='(r1_p270_r - fin_p270_r)*1e12'
.meas tran d_r2_p270_r param='(r2_p270_r - fin_p270_r)*1e12'
.meas tran d_r3_p270_r param='(r3_p270_r - fin_p270_r)*1e12'
.meas tran d_r4_p270_r param='(r4_p270_r - fin_p270_r)*1e12'
.meas tran d_r5_p270_r param='(r5_p270_r - fin_p270_r)*1e12'
.meas tran d_r6_p270_r param='(r6_p270_r - fin_p270_r)*1e12'
.meas tran d_r7_p270_r param='(r7_p270_r - fin_p270_r)*1e12'
.meas tran d_r8_p270_r param='(r8_p270_r - fin_p270_r)*1e12'
.meas tran hi_p270_r param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_p270_r,d_l1_p270_r),d_l2_p270_r),d_l3_p270_r),d_l4_p270_r),d_l5_p270_r),d_l6_p270_r),d_l7_p270_r),d_l8_p270_r),d_r1_p270_r),d_r2_p270_r),d_r3_p270_r),d_r4_p270_r),d_r5_p270_r),d_r6_p270_r),d_r7_p270_r),d_r8_p270_r)'
.meas tran lo_p270_r param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_p270_r,d_l1_p270_r),d_l2_p270_r),d_l3_p270_r),d_l4_p270_r),d_l5_p270_r),d_l6_p270_r),d_l7_p270_r),d_l8_p270_r),d_r1_p270_r),d_r2_p270_r),d_r3_p270_r),d_r4_p270_r),d_r5_p270_r),d_r6_p270_r),d_r7_p270_r),d_r8_p270_r)'
.meas tran d_p270_f param='(cell_p270_f - in_p270_f)*1e12'
.meas tran d_l1_p270_f param='(l1_p270_f - fin_p270_f)*1e12'
.meas tran d_l2_p270_f param='(l2_p270_f - fin_p270_f)*1e12'
.meas tran d_l3_p270_f param='(l3_p270_f - fin_p270_f)*1e12'
.meas tran d_l4_p270_f param='(l4_p270_f - fin_p270_f)*1e12'
.meas tran d_l5_p270_f param='(l5_p270_f - fin_p270_f)*1e12'
.meas tran d_l6_p270_f param='(l6_p270_f - fin_p270_f)*1e12'
.meas tran d_l7_p270_f param='(l7_p270_f - fin_p270_f)*1e12'
.meas tran d_l8_p270_f param='(l8_p270_f - fin_p270_f)*1e12'
.meas tran d_r1_p270_f param='(r1_p270_f - fin_p270_f)*1e12'
.meas tran d_r2_p270_f param='(r2_p270_f - fin_p270_f)*1e12'
.meas tran d_r3_p270_f param='(r3_p270_f - fin_p270_f)*1e12'
.meas tran d_r4_p270_f param='(r4_p270_f - fin_p270_f)*1e12'
.meas tran d_r5_p270_f param='(r5_p270_f - fin_p270_f)*1e12'
.meas tran d_r6_p270_f param='(r6_p270_f - fin_p270_f)*1e12'
.meas tran d_r7_p270_f param='(r7_p270_f - fin_p270_f)*1e12'
.meas tran d_r8_p270_f param='(r8_p270_f - fin_p270_f)*1e12'
.meas tran hi_p270_f param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_p270_f,d_l1_p270_f),d_l2_p270_f),d_l3_p270_f),d_l4_p270_f),d_l5_p270_f),d_l6_p270_f),d_l7_p270_f),d_l8_p270_f),d_r1_p270_f),d_r2_p270_f),d_r3_p270_f),d_r4_p270_f),d_r5_p270_f),d_r6_p270_f),d_r7_p270_f),d_r8_p270_f)'
.meas tran lo_p270_f param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_p270_f,d_l1_p270_f),d_l2_p270_f),d_l3_p270_f),d_l4_p270_f),d_l5_p270_f),d_l6_p270_f),d_l7_p270_f),d_l8_p270_f),d_r1_p270_f),d_r2_p270_f),d_r3_p270_f),d_r4_p270_f),d_r5_p270_f),d_r6_p270_f),d_r7_p270_f),d_r8_p270_f)'
.meas tran skew_p270_ps param='max(hi_p270_r - lo_p270_r, hi_p270_f - lo_p270_f)'
.meas tran delay_p270_ps param='d_p270_r'
.meas tran duty_p270_pct param='100*(cell_p270_f - cell_p270_r)/(per)'
.meas tran near_far_p270_ps param='d_r8_p270_r - d_r1_p270_r'
.meas tran cell_full_p270_ps param='d_p270_r - d_r8_p270_r'

* c2
.meas tran d_c2_r param='(cell_c2_r - in_c2_r)*1e12'
.meas tran d_l1_c2_r param='(l1_c2_r - fin_c2_r)*1e12'
.meas tran d_l2_c2_r param='(l2_c2_r - fin_c2_r)*1e12'
.meas tran d_l3_c2_r param='(l3_c2_r - fin_c2_r)*1e12'
.meas tran d_l4_c2_r param='(l4_c2_r - fin_c2_r)*1e12'
.meas tran d_l5_c2_r param='(l5_c2_r - fin_c2_r)*1e12'
.meas tran d_l6_c2_r param='(l6_c2_r - fin_c2_r)*1e12'
.meas tran d_l7_c2_r param='(l7_c2_r - fin_c2_r)*1e12'
.meas tran d_l8_c2_r param='(l8_c2_r - fin_c2_r)*1e12'
.meas tran d_r1_c2_r param='(r1_c2_r - fin_c2_r)*1e12'
.meas tran d_r2_c2_r param='(r2_c2_r - fin_c2_r)*1e12'
.meas tran d_r3_c2_r param='(r3_c2_r - fin_c2_r)*1e12'
.meas tran d_r4_c2_r param='(r4_c2_r - fin_c2_r)*1e12'
.meas tran d_r5_c2_r param='(r5_c2_r - fin_c2_r)*1e12'
.meas tran d_r6_c2_r param='(r6_c2_r - fin_c2_r)*1e12'
.meas tran d_r7_c2_r param='(r7_c2_r - fin_c2_r)*1e12'
.meas tran d_r8_c2_r param='(r8_c2_r - fin_c2_r)*1e12'
.meas tran hi_c2_r param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_c2_r,d_l1_c2_r),d_l2_c2_r),d_l3_c2_r),d_l4_c2_r),d_l5_c2_r),d_l6_c2_r),d_l7_c2_r),d_l8_c2_r),d_r1_c2_r),d_r2_c2_r),d_r3_c2_r),d_r4_c2_r),d_r5_c2_r),d_r6_c2_r),d_r7_c2_r),d_r8_c2_r)'
.meas tran lo_c2_r param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_c2_r,d_l1_c2_r),d_l2_c2_r),d_l3_c2_r),d_l4_c2_r),d_l5_c2_r),d_l6_c2_r),d_l7_c2_r),d_l8_c2_r),d_r1_c2_r),d_r2_c2_r),d_r3_c2_r),d_r4_c2_r),d_r5_c2_r),d_r6_c2_r),d_r7_c2_r),d_r8_c2_r)'
.meas tran d_c2_f param='(cell_c2_f - in_c2_f)*1e12'
.meas tran d_l1_c2_f param='(l1_c2_f - fin_c2_f)*1e12'
.meas tran d_l2_c2_f param='(l2_c2_f - fin_c2_f)*1e12'
.meas tran d_l3_c2_f param='(l3_c2_f - fin_c2_f)*1e12'
.meas tran d_l4_c2_f param='(l4_c2_f - fin_c2_f)*1e12'
.meas tran d_l5_c2_f param='(l5_c2_f - fin_c2_f)*1e12'
.meas tran d_l6_c2_f param='(l6_c2_f - fin_c2_f)*1e12'
.meas tran d_l7_c2_f param='(l7_c2_f - fin_c2_f)*1e12'
.meas tran d_l8_c2_f param='(l8_c2_f - fin_c2_f)*1e12'
.meas tran d_r1_c2_f param='(r1_c2_f - fin_c2_f)*1e12'
.meas tran d_r2_c2_f param='(r2_c2_f - fin_c2_f)*1e12'
.meas tran d_r3_c2_f param='(r3_c2_f - fin_c2_f)*1e12'
.meas tran d_r4_c2_f param='(r4_c2_f - fin_c2_f)*1e12'
.meas tran d_r5_c2_f param='(r5_c2_f - fin_c2_f)*1e12'
.meas tran d_r6_c2_f param='(r6_c2_f - fin_c2_f)*1e12'
.meas tran d_r7_c2_f param='(r7_c2_f - fin_c2_f)*1e12'
.meas tran d_r8_c2_f param='(r8_c2_f - fin_c2_f)*1e12'
.meas tran hi_c2_f param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_c2_f,d_l1_c2_f),d_l2_c2_f),d_l3_c2_f),d_l4_c2_f),d_l5_c2_f),d_l6_c2_f),d_l7_c2_f),d_l8_c2_f),d_r1_c2_f),d_r2_c2_f),d_r3_c2_f),d_r4_c2_f),d_r5_c2_f),d_r6_c2_f),d_r7_c2_f),d_r8_c2_f)'
.meas tran lo_c2_f param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_c2_f,d_l1_c2_f),d_l2_c2_f),d_l3_c2_f),d_l4_c2_f),d_l5_c2_f),d_l6_c2_f),d_l7_c2_f),d_l8_c2_f),d_r1_c2_f),d_r2_c2_f),d_r3_c2_f),d_r4_c2_f),d_r5_c2_f),d_r6_c2_f),d_r7_c2_f),d_r8_c2_f)'
.meas tran skew_c2_ps param='max(hi_c2_r - lo_c2_r, hi_c2_f - lo_c2_f)'
.meas tran delay_c2_ps param='d_c2_r'
.meas tran duty_c2_pct param='100*(cell_c2_f - cell_c2_r)/(2*per)'
.meas tran near_far_c2_ps param='d_r8_c2_r - d_r1_c2_r'
.meas tran cell_full_c2_ps param='d_c2_r - d_r8_c2_r'

* c2b
.meas tran d_c2b_r param='(cell_c2b_r - in_c2b_r)*1e12'
.meas tran d_l1_c2b_r param='(l1_c2b_r - fin_c2b_r)*1e12'
.meas tran d_l2_c2b_r param='(l2_c2b_r - fin_c2b_r)*1e12'
.meas tran d_l3_c2b_r param='(l3_c2b_r - fin_c2b_r)*1e12'
.meas tran d_l4_c2b_r param='(l4_c2b_r - fin_c2b_r)*1e12'
.meas tran d_l5_c2b_r param='(l5_c2b_r - fin_c2b_r)*1e12'
.meas tran d_l6_c2b_r param='(l6_c2b_r - fin_c2b_r)*1e12'
.meas tran d_l7_c2b_r param='(l7_c2b_r - fin_c2b_r)*1e12'
.meas tran d_l8_c2b_r param='(l8_c2b_r - fin_c2b_r)*1e12'
.meas tran d_r1_c2b_r param='(r1_c2b_r - fin_c2b_r)*1e12'
.meas tran d_r2_c2b_r param='(r2_c2b_r - fin_c2b_r)*1e12'
.meas tran d_r3_c2b_r param='(r3_c2b_r - fin_c2b_r)*1e12'
.meas tran d_r4_c2b_r param='(r4_c2b_r - fin_c2b_r)*1e12'
.meas tran d_r5_c2b_r param='(r5_c2b_r - fin_c2b_r)*1e12'
.meas tran d_r6_c2b_r param='(r6_c2b_r - fin_c2b_r)*1e12'
.meas tran d_r7_c2b_r param='(r7_c2b_r - fin_c2b_r)*1e12'
.meas tran d_r8_c2b_r param='(r8_c2b_r - fin_c2b_r)*1e12'
.meas tran hi_c2b_r param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_c2b_r,d_l1_c2b_r),d_l2_c2b_r),d_l3_c2b_r),d_l4_c2b_r),d_l5_c2b_r),d_l6_c2b_r),d_l7_c2b_r),d_l8_c2b_r),d_r1_c2b_r),d_r2_c2b_r),d_r3_c2b_r),d_r4_c2b_r),d_r5_c2b_r),d_r6_c2b_r),d_r7_c2b_r),d_r8_c2b_r)'
.meas tran lo_c2b_r param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_c2b_r,d_l1_c2b_r),d_l2_c2b_r),d_l3_c2b_r),d_l4_c2b_r),d_l5_c2b_r),d_l6_c2b_r),d_l7_c2b_r),d_l8_c2b_r),d_r1_c2b_r),d_r2_c2b_r),d_r3_c2b_r),d_r4_c2b_r),d_r5_c2b_r),d_r6_c2b_r),d_r7_c2b_r),d_r8_c2b_r)'
.meas tran d_c2b_f param='(cell_c2b_f - in_c2b_f)*1e12'
.meas tran d_l1_c2b_f param='(l1_c2b_f - fin_c2b_f)*1e12'
.meas tran d_l2_c2b_f param='(l2_c2b_f - fin_c2b_f)*1e12'
.meas tran d_l3_c2b_f param='(l3_c2b_f - fin_c2b_f)*1e12'
.meas tran d_l4_c2b_f param='(l4_c2b_f - fin_c2b_f)*1e12'
.meas tran d_l5_c2b_f param='(l5_c2b_f - fin_c2b_f)*1e12'
.meas tran d_l6_c2b_f param='(l6_c2b_f - fin_c2b_f)*1e12'
.meas tran d_l7_c2b_f param='(l7_c2b_f - fin_c2b_f)*1e12'
.meas tran d_l8_c2b_f param='(l8_c2b_f - fin_c2b_f)*1e12'
.meas tran d_r1_c2b_f param='(r1_c2b_f - fin_c2b_f)*1e12'
.meas tran d_r2_c2b_f param='(r2_c2b_f - fin_c2b_f)*1e12'
.meas tran d_r3_c2b_f param='(r3_c2b_f - fin_c2b_f)*1e12'
.meas tran d_r4_c2b_f param='(r4_c2b_f - fin_c2b_f)*1e12'
.meas tran d_r5_c2b_f param='(r5_c2b_f - fin_c2b_f)*1e12'
.meas tran d_r6_c2b_f param='(r6_c2b_f - fin_c2b_f)*1e12'
.meas tran d_r7_c2b_f param='(r7_c2b_f - fin_c2b_f)*1e12'
.meas tran d_r8_c2b_f param='(r8_c2b_f - fin_c2b_f)*1e12'
.meas tran hi_c2b_f param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_c2b_f,d_l1_c2b_f),d_l2_c2b_f),d_l3_c2b_f),d_l4_c2b_f),d_l5_c2b_f),d_l6_c2b_f),d_l7_c2b_f),d_l8_c2b_f),d_r1_c2b_f),d_r2_c2b_f),d_r3_c2b_f),d_r4_c2b_f),d_r5_c2b_f),d_r6_c2b_f),d_r7_c2b_f),d_r8_c2b_f)'
.meas tran lo_c2b_f param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(d_c2b_f,d_l1_c2b_f),d_l2_c2b_f),d_l3_c2b_f),d_l4_c2b_f),d_l5_c2b_f),d_l6_c2b_f),d_l7_c2b_f),d_l8_c2b_f),d_r1_c2b_f),d_r2_c2b_f),d_r3_c2b_f),d_r4_c2b_f),d_r5_c2b_f),d_r6_c2b_f),d_r7_c2b_f),d_r8_c2b_f)'
.meas tran skew_c2b_ps param='max(hi_c2b_r - lo_c2b_r, hi_c2b_f - lo_c2b_f)'
.meas tran delay_c2b_ps param='d_c2b_r'
.meas tran duty_c2b_pct param='100*(cell_c2b_f - cell_c2b_r)/(2*per)'
.meas tran near_far_c2b_ps param='d_r8_c2b_r - d_r1_c2b_r'
.meas tran cell_full_c2b_ps param='d_c2b_r - d_r8_c2b_r'

* worst of the six clocks
.meas tran skew_ps param='max(max(max(max(max(skew_p0_ps,skew_p90_ps),skew_p180_ps),skew_p270_ps),skew_c2_ps),skew_c2b_ps)'
.meas tran delay_ps param='delay_p0_ps'
.meas tran delay_max_ps param='max(max(max(max(max(delay_p0_ps,delay_p90_ps),delay_p180_ps),delay_p270_ps),delay_c2_ps),delay_c2b_ps)'

* phase spacing at the lane leaf against the input spacing
.meas tran space_t0_t90_ps param='(cell_p90_r - cell_p0_r)*1e12'
.meas tran space_err_t0_t90_ps param='(cell_p90_r - cell_p0_r - in_p90_r + in_p0_r)*1e12'
.meas tran space_t90_t180_ps param='(cell_p180_r - cell_p90_r)*1e12'
.meas tran space_err_t90_t180_ps param='(cell_p180_r - cell_p90_r - in_p180_r + in_p90_r)*1e12'
.meas tran space_t180_t270_ps param='(cell_p270_r - cell_p180_r)*1e12'
.meas tran space_err_t180_t270_ps param='(cell_p270_r - cell_p180_r - in_p270_r + in_p180_r)*1e12'

* leaf edge, 20 to 80 %
* Each edge is read from two starts half a period apart. A start inside an edge gives a
* negative time, so the larger of the two is the edge.
.meas tran edge_r1 trig v(t0) val={0.2*vdd} rise=1 td={settle} targ v(t0) val={0.8*vdd} rise=1 td={settle}
.meas tran edge_r2 trig v(t0) val={0.2*vdd} rise=1 td={settle + per/2} targ v(t0) val={0.8*vdd} rise=1 td={settle + per/2}
.meas tran edge_f1 trig v(t0) val={0.8*vdd} fall=1 td={settle} targ v(t0) val={0.2*vdd} fall=1 td={settle}
.meas tran edge_f2 trig v(t0) val={0.8*vdd} fall=1 td={settle + per/2} targ v(t0) val={0.2*vdd} fall=1 td={settle + per/2}
.meas tran edge_t0_rise_ps param='max(edge_r1, edge_r2)*1e12'
.meas tran edge_t0_fall_ps param='max(edge_f1, edge_f2)*1e12'

* supply over one 2 GHz period
.meas tran i_tree_full avg i(Vfull) from={settle} to={settle + 2*per}
.meas tran i_bits avg i(Vbits) from={settle} to={settle + 2*per}
.meas tran i_tree_ua param='-i_tree_full*1e6'
.meas tran i_bits_ua param='-i_bits*1e6'
.meas tran e_tree_share_pj param='-i_tree_full*vdd/16/(gbps*1e9)*1e12'
.meas tran e_clock_pj param='-(i_tree_full + i_bits)*vdd/16/(gbps*1e9)*1e12'

.end
