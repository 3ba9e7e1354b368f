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
* edge at tt (rx_ckloc bench). Each leaf route copies rx_bit's own (two M4
* sections of 507.5 ohm and 4.5 fF) with every pin at its far end, where the
* slicers sample.
.param slicer=0.45f mux=0.4f retime_a=1.0f retime_b=0.5f demux_a=0.35f demux_b=0.45f

.subckt bench_leaf a far vss cpin=1f
R1       a    m    {507.5*wire_scale}
Cm       m    vss  {4.5f*wire_scale}
R2       m    far  {507.5*wire_scale}
Cfar     far  vss  {4.5f*wire_scale + cpin}
.ends bench_leaf

* =============================================================================
* supplies, reset and update strobe
* =============================================================================
Vdd      vdd      0   pwl(0 0 50p {vdd})
Vss      vss      0   0

* The receive clock path runs on the clock rails of the bump map, as in the
* lane, with the other fifteen rx_ckloc copying this one (Fleaves). The data
* rails carry the other receivers' current (Bothers, added by scripts/model.py)
* and the leaf loads, and reach the clock path only through the package
* reference. At ss the path moves by about 1.4 ps a mV of supply, so on an ideal
* supply lp0 came out about 10 ps early against the lane.
Xpdnck   vdd_ck   vss_ck   pdn_ck tramp=200p
Xpdnrx   vdd_rx   vss_rx   pdn_rx tramp=200p
Vloc     vdd_ck   vdd_loc  0
Fleaves  vdd_ck   vss_ck   Vloc 15

Vrst     rsts     0   pwl(0 0 {trst} 0 {trst+15p} {vdd})
Rrst     rsts     rst_n   {rdata}
Vupd     upds     0   pwl(0 0 50p {vdd} 100p {vdd} 115p 0)
Rupd     upds     upd     {rdata}
Vduty5   duty5s   0   pwl(0 0 50p {vdd})
Rduty5   duty5s   duty5   {rdata}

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
* receive clock path at delay code (0, 0) and duty code 32
* =============================================================================
Xterm    rxc vdd_ck vss_ck rx_term
Xbuf     rxc ckb vdd_ck vss_ck rx_ckbuf
Xdly     ckb vss vss vss vss vss vss vss upd ck8i ck8bi vdd_ck vss_ck rx_dly
Xdcc     ck8i ck8bi vss vss vss vss vss duty5 ck8 ck8b vdd_ck vss_ck rx_dcc
Xdiv4    ck8 ck8b rst_n p0 p90 p180 p270 vdd_ck vss_ck rx_div4p
Xdcd     p0 p90 p180 p270 vss vss dcd_dec vdd_ck vss_ck rx_dcd
Xdiv2    p0 rst_n c2 c2b vdd_ck vss_ck rx_div2g
Xtree    p0 p90 p180 p270 c2 c2b t0 t90 t180 t270 tc2 tc2b vdd_ck vss_ck rx_cktree
Xloc     t0 t90 t180 t270 tc2 tc2b lp0 lp90 lp180 lp270 lc2 lc2b vdd_loc vss_ck rx_ckloc

Xlp0     lp0   lp0_far   vss_rx bench_leaf cpin={5*slicer + mux + retime_a}
Xlp90    lp90  lp90_far  vss_rx bench_leaf cpin={4*slicer + mux + retime_b}
Xlp180   lp180 lp180_far vss_rx bench_leaf cpin={4*slicer + mux + retime_a}
Xlp270   lp270 lp270_far vss_rx bench_leaf cpin={4*slicer + mux + retime_b}
Xlc2     lc2   lc2_far   vss_rx bench_leaf cpin={5*demux_a}
Xlc2b    lc2b  lc2b_far  vss_rx bench_leaf cpin={5*demux_b}

* =============================================================================
* analysis
* =============================================================================
* The coupling node of rx_ckbuf starts at its self-bias point, so the receiver
* does not spend the run settling from 0 V.
.ic v(xbuf.x)={vdd/2} v(xbuf.y1)={vdd/2}
* rx_dcc's ladder node starts at its settled level for code 32.
.ic v(xdcc.l5)={0.4879*vdd}
.option method=gear klu reltol=3e-3 abstol=1e-10 vntol=3e-6
.tran 1p {tstop} 0 2p uic
.save time v(ck4_0) v(txc) v(rxc) v(ckb) v(ck8) v(p0) v(p90) v(t0) v(t90) v(t180) v(t270)
+     v(lp0_far) v(lp90_far) v(lp180_far) v(lp270_far) v(vdd_ck) v(vss_ck)
.end
