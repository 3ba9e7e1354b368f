model clock path bench
* -----------------------------------------------------------------------------
* model_clock.sp   forwarded clock from the TX phases to the tree leaf
* -----------------------------------------------------------------------------

.param ui     = {1n/gbps}
.param per    = {4*ui}
.param edge   = 12p
.param tck0   = 100p
* scripts/model.py takes the leaf edges from three cycles after trst
.param trst   = 1.5n
.param tstop  = {trst + 7*per}
.param rck    = 100
.param rdata  = 200

* Clock pin loads of the bit's blocks, as the charge each pin draws on a rising
* edge at tt (rx_ckloc bench). The leaf delays to lp come from the pulse bench,
* which carries the real bit; these only give rx_ckloc its output load.
.param slicer=0.45f mux=0.65f retime_a=1.0f retime_b=0.5f demux_a=0.35f demux_b=0.45f

.subckt bench_m4 a b vss
R1       a    m    {20.3*12.5*wire_scale}
R2       m    b    {20.3*12.5*wire_scale}
Ca       a    vss  {0.18f*6.25*wire_scale}
Cm       m    vss  {0.18f*12.5*wire_scale}
Cb       b    vss  {0.18f*6.25*wire_scale}
.ends bench_m4

.subckt bench_bitload a vss cfar=1f cnear=1f
X1       a    far  vss  bench_m4
X2       a    near vss  bench_m4
Cfar     far  vss  {cfar}
Cnear    near vss  {cnear}
.ends bench_bitload

* =============================================================================
* supplies, reset and update strobe
* =============================================================================
Vdd      vdd      0   pwl(0 0 50p {vdd})
Vss      vss      0   0
Vrst     rsts     0   pwl(0 0 {trst} 0 {trst+15p} {vdd})
Rrst     rsts     rst_n   {rdata}
Vupd     upds     0   pwl(0 0 50p {vdd} 100p {vdd} 115p 0)
Rupd     upds     upd     {rdata}

* =============================================================================
* transmit clocks and the clock lane
* =============================================================================
Vck0     ck4s_0   0   pulse(0 {vdd} {tck0-edge/2}        {edge} {edge} {per/2-edge} {per})
Rck0     ck4s_0   ck4_0   {rck}
Vck90    ck4s_90  0   pulse(0 {vdd} {tck0+ui-edge/2}     {edge} {edge} {per/2-edge} {per})
Rck90    ck4s_90  ck4_90  {rck}
Vck180   ck4s_180 0   pulse(0 {vdd} {tck0+2*ui-edge/2}   {edge} {edge} {per/2-edge} {per})
Rck180   ck4s_180 ck4_180 {rck}
Vck270   ck4s_270 0   pulse(0 {vdd} {tck0+3*ui-edge/2}   {edge} {edge} {per/2-edge} {per})
Rck270   ck4s_270 ck4_270 {rck}

Xclk     ck4_0 ck4_90 ck4_180 ck4_270 txc vdd vss tx_clklane

* =============================================================================
* package, neighbours quiet
* =============================================================================
Rtxa     txa      0   50
Rtxb     txb      0   50
Xpkg     txc txa txb rxc rxa rxb package
Xterma   rxa vdd vss rx_term
Xtermb   rxb vdd vss rx_term

* =============================================================================
* receive clock path at delay code (0, 0)
* =============================================================================
Xterm    rxc vdd vss rx_term
Xbuf     rxc ckb vdd vss rx_ckbuf
Xdly     ckb vss vss vss vss vss vss vss upd ck8 ck8b vdd vss rx_dly
Xdiv4    ck8 ck8b rst_n p0 p90 p180 p270 vdd vss rx_div4p
Xdiv2    p0 rst_n c2 c2b vdd vss rx_div2g
Xtree    p0 p90 p180 p270 c2 c2b t0 t90 t180 t270 tc2 tc2b vdd vss rx_cktree
Xloc     t0 t90 t180 t270 tc2 tc2b lp0 lp90 lp180 lp270 lc2 lc2b vdd vss rx_ckloc

Xlp0     lp0   vss  bench_bitload cfar={3*slicer + retime_a} cnear={2*slicer + mux}
Xlp90    lp90  vss  bench_bitload cfar={2*slicer + mux}      cnear={2*slicer + retime_b}
Xlp180   lp180 vss  bench_bitload cfar={2*slicer + retime_a} cnear={2*slicer + mux}
Xlp270   lp270 vss  bench_bitload cfar={2*slicer + mux}      cnear={2*slicer + retime_b}
Xlc2     lc2   vss  bench_bitload cfar={3*demux_a}           cnear={2*demux_a}
Xlc2b    lc2b  vss  bench_bitload cfar={3*demux_b}           cnear={2*demux_b}

* =============================================================================
* analysis
* =============================================================================
* The coupling node of rx_ckbuf starts at its self-bias point, so the receiver
* does not spend the run settling from 0 V.
.ic v(xbuf.x)={vdd/2} v(xbuf.y1)={vdd/2}
.option method=gear klu reltol=3e-3 abstol=1e-10 vntol=3e-6
.tran 1p {tstop} 0 2p uic
.save time v(ck4_0) v(txc) v(rxc) v(ckb) v(ck8) v(p0) v(t0) v(t90) v(t180) v(t270)
.end
