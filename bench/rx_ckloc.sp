rx_ckloc bench
* -----------------------------------------------------------------------------
* rx_ckloc.sp   bit phase buffers fed by the tree leaf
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

Vtree   vdd_tree  0  {vdd}
Vloc    vdd_loc   0  {vdd}
Vss     vss       0  0

Vp0     src_p0    0  pulse(0 {vdd} {start + 0} {edge} {edge} {per/2 - edge} {per})
Rp0     src_p0    p0    {rsrc}
Vp90    src_p90   0  pulse(0 {vdd} {start + ui} {edge} {edge} {per/2 - edge} {per})
Rp90    src_p90   p90   {rsrc}
Vp180   src_p180  0  pulse(0 {vdd} {start + 2*ui} {edge} {edge} {per/2 - edge} {per})
Rp180   src_p180  p180  {rsrc}
Vp270   src_p270  0  pulse(0 {vdd} {start + 3*ui} {edge} {edge} {per/2 - edge} {per})
Rp270   src_p270  p270  {rsrc}
Vc2     src_c2    0  pulse(0 {vdd} {start + 0} {edge} {edge} {2*per/2 - edge} {2*per})
Rc2     src_c2    c2    {rsrc}
Vc2b    src_c2b   0  pulse(0 {vdd} {start + per} {edge} {edge} {2*per/2 - edge} {2*per})
Rc2b    src_c2b   c2b   {rsrc}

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

* =============================================================================
* Transient
* =============================================================================
* Gmin stepping meets a singular device node at ss, so the operating point uses source stepping.
.option method=gear gminsteps=0
.tran 0.5p {start + 8*per}

* =============================================================================
* Arrivals
* =============================================================================
* Every clock starts low and every path is non-inverting, so the n-th edge at a load
* belongs to the n-th edge at the leaf whatever the delay.

* p0
.meas tran leaf_p0_r  when v(t0)={vdd/2} rise=5
.meas tran far_p0_r   when v(lp0_far)={vdd/2} rise=5
.meas tran leaf_p0_f  when v(t0)={vdd/2} fall=5
.meas tran far_p0_f   when v(lp0_far)={vdd/2} fall=5
.meas tran e28_p0_r trig v(lp0_far) val={0.2*vdd} rise=5 targ v(lp0_far) val={0.8*vdd} rise=5
.meas tran e28_p0_f trig v(lp0_far) val={0.8*vdd} fall=5 targ v(lp0_far) val={0.2*vdd} fall=5
.meas tran e19_p0_r trig v(lp0_far) val={0.1*vdd} rise=5 targ v(lp0_far) val={0.9*vdd} rise=5
.meas tran e19_p0_f trig v(lp0_far) val={0.9*vdd} fall=5 targ v(lp0_far) val={0.1*vdd} fall=5

* p90
.meas tran leaf_p90_r  when v(t90)={vdd/2} rise=5
.meas tran far_p90_r   when v(lp90_far)={vdd/2} rise=5
.meas tran leaf_p90_f  when v(t90)={vdd/2} fall=5
.meas tran far_p90_f   when v(lp90_far)={vdd/2} fall=5
.meas tran e28_p90_r trig v(lp90_far) val={0.2*vdd} rise=5 targ v(lp90_far) val={0.8*vdd} rise=5
.meas tran e28_p90_f trig v(lp90_far) val={0.8*vdd} fall=5 targ v(lp90_far) val={0.2*vdd} fall=5
.meas tran e19_p90_r trig v(lp90_far) val={0.1*vdd} rise=5 targ v(lp90_far) val={0.9*vdd} rise=5
.meas tran e19_p90_f trig v(lp90_far) val={0.9*vdd} fall=5 targ v(lp90_far) val={0.1*vdd} fall=5

* p180
.meas tran leaf_p180_r  when v(t180)={vdd/2} rise=5
.meas tran far_p180_r   when v(lp180_far)={vdd/2} rise=5
.meas tran leaf_p180_f  when v(t180)={vdd/2} fall=5
.meas tran far_p180_f   when v(lp180_far)={vdd/2} fall=5
.meas tran e28_p180_r trig v(lp180_far) val={0.2*vdd} rise=5 targ v(lp180_far) val={0.8*vdd} rise=5
.meas tran e28_p180_f trig v(lp180_far) val={0.8*vdd} fall=5 targ v(lp180_far) val={0.2*vdd} fall=5
.meas tran e19_p180_r trig v(lp180_far) val={0.1*vdd} rise=5 targ v(lp180_far) val={0.9*vdd} rise=5
.meas tran e19_p180_f trig v(lp180_far) val={0.9*vdd} fall=5 targ v(lp180_far) val={0.1*vdd} fall=5

* p270
.meas tran leaf_p270_r  when v(t270)={vdd/2} rise=5
.meas tran far_p270_r   when v(lp270_far)={vdd/2} rise=5
.meas tran leaf_p270_f  when v(t270)={vdd/2} fall=5
.meas tran far_p270_f   when v(lp270_far)={vdd/2} fall=5
.meas tran e28_p270_r trig v(lp270_far) val={0.2*vdd} rise=5 targ v(lp270_far) val={0.8*vdd} rise=5
.meas tran e28_p270_f trig v(lp270_far) val={0.8*vdd} fall=5 targ v(lp270_far) val={0.2*vdd} fall=5
.meas tran e19_p270_r trig v(lp270_far) val={0.1*vdd} rise=5 targ v(lp270_far) val={0.9*vdd} rise=5
.meas tran e19_p270_f trig v(lp270_far) val={0.9*vdd} fall=5 targ v(lp270_far) val={0.1*vdd} fall=5

* c2
.meas tran leaf_c2_r  when v(tc2)={vdd/2} rise=3
.meas tran far_c2_r   when v(lc2_far)={vdd/2} rise=3
.meas tran leaf_c2_f  when v(tc2)={vdd/2} fall=3
.meas tran far_c2_f   when v(lc2_far)={vdd/2} fall=3
.meas tran e28_c2_r trig v(lc2_far) val={0.2*vdd} rise=3 targ v(lc2_far) val={0.8*vdd} rise=3
.meas tran e28_c2_f trig v(lc2_far) val={0.8*vdd} fall=3 targ v(lc2_far) val={0.2*vdd} fall=3
.meas tran e19_c2_r trig v(lc2_far) val={0.1*vdd} rise=3 targ v(lc2_far) val={0.9*vdd} rise=3
.meas tran e19_c2_f trig v(lc2_far) val={0.9*vdd} fall=3 targ v(lc2_far) val={0.1*vdd} fall=3

* c2b
.meas tran leaf_c2b_r  when v(tc2b)={vdd/2} rise=3
.meas tran far_c2b_r   when v(lc2b_far)={vdd/2} rise=3
.meas tran leaf_c2b_f  when v(tc2b)={vdd/2} fall=3
.meas tran far_c2b_f   when v(lc2b_far)={vdd/2} fall=3
.meas tran e28_c2b_r trig v(lc2b_far) val={0.2*vdd} rise=3 targ v(lc2b_far) val={0.8*vdd} rise=3
.meas tran e28_c2b_f trig v(lc2b_far) val={0.8*vdd} fall=3 targ v(lc2b_far) val={0.2*vdd} fall=3
.meas tran e19_c2b_r trig v(lc2b_far) val={0.1*vdd} rise=3 targ v(lc2b_far) val={0.9*vdd} rise=3
.meas tran e19_c2b_f trig v(lc2b_far) val={0.9*vdd} fall=3 targ v(lc2b_far) val={0.1*vdd} fall=3

* =============================================================================
* Figures
* =============================================================================

* lp0
.meas tran delay_lp0_ps     param='(far_p0_r - leaf_p0_r)*1e12'
.meas tran delay_lp0_f_ps   param='(far_p0_f - leaf_p0_f)*1e12'
.meas tran duty_lp0_pct     param='100*(far_p0_f - far_p0_r)/(per)'
.meas tran duty_t0_pct     param='100*(leaf_p0_f - leaf_p0_r)/(per)'
.meas tran rise_lp0_ps      param='e28_p0_r*1e12'
.meas tran fall_lp0_ps      param='e28_p0_f*1e12'
.meas tran rise90_lp0_ps    param='e19_p0_r*1e12'
.meas tran fall90_lp0_ps    param='e19_p0_f*1e12'

* lp90
.meas tran delay_lp90_ps     param='(far_p90_r - leaf_p90_r)*1e12'
.meas tran delay_lp90_f_ps   param='(far_p90_f - leaf_p90_f)*1e12'
.meas tran duty_lp90_pct     param='100*(far_p90_f - far_p90_r)/(per)'
.meas tran duty_t90_pct     param='100*(leaf_p90_f - leaf_p90_r)/(per)'
.meas tran rise_lp90_ps      param='e28_p90_r*1e12'
.meas tran fall_lp90_ps      param='e28_p90_f*1e12'
.meas tran rise90_lp90_ps    param='e19_p90_r*1e12'
.meas tran fall90_lp90_ps    param='e19_p90_f*1e12'

* lp180
.meas tran delay_lp180_ps     param='(far_p180_r - leaf_p180_r)*1e12'
.meas tran delay_lp180_f_ps   param='(far_p180_f - leaf_p180_f)*1e12'
.meas tran duty_lp180_pct     param='100*(far_p180_f - far_p180_r)/(per)'
.meas tran duty_t180_pct     param='100*(leaf_p180_f - leaf_p180_r)/(per)'
.meas tran rise_lp180_ps      param='e28_p180_r*1e12'
.meas tran fall_lp180_ps      param='e28_p180_f*1e12'
.meas tran rise90_lp180_ps    param='e19_p180_r*1e12'
.meas tran fall90_lp180_ps    param='e19_p180_f*1e12'

* lp270
.meas tran delay_lp270_ps     param='(far_p270_r - leaf_p270_r)*1e12'
.meas tran delay_lp270_f_ps   param='(far_p270_f - leaf_p270_f)*1e12'
.meas tran duty_lp270_pct     param='100*(far_p270_f - far_p270_r)/(per)'
.meas tran duty_t270_pct     param='100*(leaf_p270_f - leaf_p270_r)/(per)'
.meas tran rise_lp270_ps      param='e28_p270_r*1e12'
.meas tran fall_lp270_ps      param='e28_p270_f*1e12'
.meas tran rise90_lp270_ps    param='e19_p270_r*1e12'
.meas tran fall90_lp270_ps    param='e19_p270_f*1e12'

* lc2
.meas tran delay_lc2_ps     param='(far_c2_r - leaf_c2_r)*1e12'
.meas tran delay_lc2_f_ps   param='(far_c2_f - leaf_c2_f)*1e12'
.meas tran duty_lc2_pct     param='100*(far_c2_f - far_c2_r)/(2*per)'
.meas tran duty_tc2_pct     param='100*(leaf_c2_f - leaf_c2_r)/(2*per)'
.meas tran rise_lc2_ps      param='e28_c2_r*1e12'
.meas tran fall_lc2_ps      param='e28_c2_f*1e12'
.meas tran rise90_lc2_ps    param='e19_c2_r*1e12'
.meas tran fall90_lc2_ps    param='e19_c2_f*1e12'

* lc2b
.meas tran delay_lc2b_ps     param='(far_c2b_r - leaf_c2b_r)*1e12'
.meas tran delay_lc2b_f_ps   param='(far_c2b_f - leaf_c2b_f)*1e12'
.meas tran duty_lc2b_pct     param='100*(far_c2b_f - far_c2b_r)/(2*per)'
.meas tran duty_tc2b_pct     param='100*(leaf_c2b_f - leaf_c2b_r)/(2*per)'
.meas tran rise_lc2b_ps      param='e28_c2b_r*1e12'
.meas tran fall_lc2b_ps      param='e28_c2b_f*1e12'
.meas tran rise90_lc2b_ps    param='e19_c2b_r*1e12'
.meas tran fall90_lc2b_ps    param='e19_c2b_f*1e12'

* phase spacing at the loads against the spacing at the leaf
.meas tran space_lp0_lp90_ps param='(far_p90_r - far_p0_r)*1e12'
.meas tran space_err_lp0_lp90_ps param='(far_p90_r - far_p0_r - leaf_p90_r + leaf_p0_r)*1e12'
.meas tran space_lp90_lp180_ps param='(far_p180_r - far_p90_r)*1e12'
.meas tran space_err_lp90_lp180_ps param='(far_p180_r - far_p90_r - leaf_p180_r + leaf_p90_r)*1e12'
.meas tran space_lp180_lp270_ps param='(far_p270_r - far_p180_r)*1e12'
.meas tran space_err_lp180_lp270_ps param='(far_p270_r - far_p180_r - leaf_p270_r + leaf_p180_r)*1e12'
.meas tran space_lp0_lp180_ps param='(far_p180_r - far_p0_r)*1e12'
.meas tran space_err_lp0_lp180_ps param='(far_p180_r - far_p0_r - leaf_p180_r + leaf_p0_r)*1e12'
.meas tran space_err_lc2_lc2b_ps param='(far_c2b_r - far_c2_f - leaf_c2b_r + leaf_c2_f)*1e12'

* supply over one 2 GHz period
.meas tran i_loc avg i(Vloc) from={settle} to={settle + 2*per}
.meas tran i_tree avg i(Vtree) from={settle} to={settle + 2*per}
.meas tran i_loc_ua param='-i_loc*1e6'
.meas tran i_tree_path_ua param='-i_tree*1e6'
.meas tran e_loc_pj param='-i_loc*vdd/(gbps*1e9)*1e12'

.end
