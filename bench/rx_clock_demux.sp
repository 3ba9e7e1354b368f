rx_ckloc lc2 timing bench
* -----------------------------------------------------------------------------
* rx_clock_demux.sp   retimed lc2 against the demux data window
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

* =============================================================================
* Supplies and clock sources
* =============================================================================
.param per={4n/gbps} ui={1n/gbps} edge=12p start=50p rsrc={200*rscale}
.param settle={start + 4*per}

Vtree   vdd_tree  0  pwl(0 0 30p {vdd})
Vloc    vdd_loc   0  pwl(0 0 30p {vdd})
Vss     vss       0  0

Vp0     src_p0    0  pulse(0 {vdd} {start + 0} {edge} {edge} {per/2 - edge} {per})
Rp0     src_p0    p0    {rsrc}
Vp90    src_p90   0  pulse(0 {vdd} {start + ui} {edge} {edge} {per/2 - edge} {per})
Rp90    src_p90   p90   {rsrc}
Vp180   src_p180  0  pulse(0 {vdd} {start + 2*ui} {edge} {edge} {per/2 - edge} {per})
Rp180   src_p180  p180  {rsrc}
Vp270   src_p270  0  pulse(0 {vdd} {start + 3*ui} {edge} {edge} {per/2 - edge} {per})
Rp270   src_p270  p270  {rsrc}

* c2 comes from its own divider on p0, so tc2 lags t0 by the divider's delay.
Vrst    rst_n     0  pwl(0 0 {start/2} 0 {start/2+10p} {vdd})
Xdiv    p0 rst_n c2 c2b vdd_tree vss  rx_div2g

* =============================================================================
* Tree leaf, bit buffers and loads
* =============================================================================
Xtree   p0 p90 p180 p270 c2 c2b t0 t90 t180 t270 tc2 tc2b vdd_tree vss  rx_cktree
Xloc    t0 t90 t180 t270 tc2 tc2b lp0 lp90 lp180 lp270 lc2 lc2b vdd_loc vss  rx_ckloc
Xlp0    lp0 lp0_far vss  bench_bitload cfar={3*slicer + retime_a} cnear={2*slicer + mux}
Xlp90   lp90 lp90_far vss  bench_bitload cfar={2*slicer + mux} cnear={2*slicer + retime_b}
Xlp180  lp180 lp180_far vss  bench_bitload cfar={2*slicer + retime_a} cnear={2*slicer + mux}
Xlp270  lp270 lp270_far vss  bench_bitload cfar={2*slicer + mux} cnear={2*slicer + retime_b}
Xlc2    lc2 lc2_far vss  bench_bitload cfar={3*demux_a} cnear={2*demux_a}
Xlc2b   lc2b lc2b_far vss  bench_bitload cfar={3*demux_b} cnear={2*demux_b}

* The operating point of the dividers and the retiming flop did not converge at ss,
* so the run starts from zero with the supplies ramping.
.option method=gear
.tran 1p {start + 10*per} 0 2p uic

* =============================================================================
* lc2 edges against lp180
* =============================================================================
* The retimer's r changes a fixed delay after each lp180 edge. Each lc2 and lc2b
* rising edge is given as its lag behind the lp180 edge before it, once running.
.param tm = {start + 6*per}
.meas tran d2   trig v(lp180_far) val={vdd/2} rise=1 td=tm targ v(lc2_far) val={vdd/2} rise=1 td=tm
.meas tran d2b  trig v(lp180_far) val={vdd/2} rise=1 td=tm targ v(lc2b_far) val={vdd/2} rise=1 td=tm
.meas tran d09  trig v(lp0_far) val={vdd/2} rise=1 td=tm targ v(lp90_far) val={vdd/2} rise=1 td=tm
.meas tran lc2_after_lp180_ps  param='1e12*(d2 - per*floor(d2/per))'
.meas tran lc2b_after_lp180_ps param='1e12*(d2b - per*floor(d2b/per))'
.meas tran lp0_lp90_ps         param='1e12*(d09 - per*floor(d09/per))'
.end
