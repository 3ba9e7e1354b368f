model clock jitter bench
* -----------------------------------------------------------------------------
* model_jitter.sp   receive clock path under worst-case switching
* -----------------------------------------------------------------------------

.param ui     = {1n/gbps}
.param per    = {4*ui}
.param edge   = 12p
.param tck0   = 100p
.param trst   = 0.2n
.param rck    = 100
.param rdata  = 200

* Worst-case switching as the lane bench draws it. The fifteen other bits copy
* the lane bit's transmit and termination current. The clock trace runs between
* two ground shields in the package. The copies are switched off by their
* parameters.
.param copies_tx   = 15
.param copies_term = 15

* The dividers leave reset as the supplies reach vdd. The clock rails and the
* delay line settle over the next 2 ns, so scripts/model.py reads the leaf
* edges from nine cycles after trst. It adds the data sources for
* this span, and the delay code with the settled levels of its load gates.
.param tstop  = {trst + 25*per}

.subckt bench_leaf a far vss cpin=1f
R1       a    m    {507.5*wire_scale}
Cm       m    vss  {4.5f*wire_scale}
R2       m    far  {507.5*wire_scale}
Cfar     far  vss  {4.5f*wire_scale + cpin}
.ends bench_leaf

* =============================================================================
* supplies, reset and update strobe
* =============================================================================
Xpdntx   vdd_tx   vss_tx   pdn_tx tramp=200p
Xpdnck   vdd_ck   vss_ck   pdn_ck tramp=200p
Xpdnrx   vdd_rx   vss_rx   pdn_rx tramp=200p
Vss      vss      0   0

Vrst     rsts     0   pwl(0 0 {trst} 0 {trst+15p} {vdd})
Rrst     rsts     rst_n   {rdata}
Vupd     upds     0   pwl(0 0 200p {vdd} 500p {vdd} 515p 0)
Rupd     upds     upd     {rdata}

* =============================================================================
* transmit clocks
* =============================================================================
Vck0     ck4s_0   0   pulse(0 {vdd} {tck0-edge/2}        {edge} {edge} {per/2-edge} {per})
Rck0     ck4s_0   ck4_0   {rck}
Vck90    ck4s_90  0   pulse(0 {vdd} {tck0+ui-edge/2}     {edge} {edge} {per/2-edge} {per})
Rck90    ck4s_90  ck4_90  {rck}
Vck180   ck4s_180 0   pulse(0 {vdd} {tck0+2*ui-edge/2}   {edge} {edge} {per/2-edge} {per})
Rck180   ck4s_180 ck4_180 {rck}
Vck270   ck4s_270 0   pulse(0 {vdd} {tck0+3*ui-edge/2}   {edge} {edge} {per/2-edge} {per})
Rck270   ck4s_270 ck4_270 {rck}

* =============================================================================
* transmitters
* =============================================================================
* Vam_bit and Vrt_bit are current probes of the testbench. The lane bit's
* supply current less its vss current leaves through the pad.
Xclk     ck4_0 ck4_90 ck4_180 ck4_270 txc vdd_tx vss_tx tx_clklane

Vam_bit  vdd_tx   vdd_bit  0
Vrt_bit  vss_bit  vss_tx   0
Xser     q0 q1 q2 q3 ck4_0 ck4_90 ck4_180 ck4_270 dout vdd_bit vss_bit tx_ser41
Xdrv     dout txd vdd_bit vss_bit tx_drv


* fifteen other bits
Fcopy_s  vdd_tx   0        Vam_bit  {copies_tx}
Fcopy_l  0        vss_tx   Vrt_bit  {copies_tx}

* =============================================================================
* package and terminations
* =============================================================================
Rdata_a  dna      0   50
Rdata_b  dnb      0   50
Xpkgd    txd dna dnb rxd rdna rdnb package
Rdata_ra rdna     0   {50*rscale}
Rdata_rb rdnb     0   {50*rscale}
Vterm    vss_term vss_rx  0
Xtermd   rxd vdd_rx vss_term rx_term
Fcopy_t  0        vss_rx   Vterm    {copies_term}

* the clock trace's neighbours are shields, grounded at each die
Xpkgc    txc vss_tx vss_tx rxc vss_ck vss_ck package

* =============================================================================
* receive clock path
* =============================================================================
Vloc     vdd_ck   vdd_loc  0
Fleaves  vdd_ck   vss_ck   Vloc 15

Xterm    rxc vdd_ck vss_ck rx_term
Xbuf     rxc ckb vdd_ck vss_ck rx_ckbuf
Xdly     ckb fine0 fine1 fine2 fine3 fine4 coarse0 coarse1 upd ck8 ck8b vdd_ck vss_ck rx_dly
Xdiv4    ck8 ck8b rst_n p0 p90 p180 p270 vdd_ck vss_ck rx_div4p
Xdiv2    p0 rst_n c2 c2b vdd_ck vss_ck rx_div2g
Xtree    p0 p90 p180 p270 c2 c2b t0 t90 t180 t270 tc2 tc2b vdd_ck vss_ck rx_cktree
Xloc     t0 t90 t180 t270 tc2 tc2b lp0 lp90 lp180 lp270 lc2 lc2b vdd_loc vss_ck rx_ckloc

* pin loads as in model_clock.sp
.param slicer=0.45f mux=0.4f retime_a=1.0f retime_b=0.5f demux_a=0.35f demux_b=0.45f
Xlp0     lp0   lp0_far   vss_rx bench_leaf cpin={5*slicer + mux + retime_a}
Xlp90    lp90  lp90_far  vss_rx bench_leaf cpin={4*slicer + mux + retime_b}
Xlp180   lp180 lp180_far vss_rx bench_leaf cpin={4*slicer + mux + retime_a}
Xlp270   lp270 lp270_far vss_rx bench_leaf cpin={4*slicer + mux + retime_b}
Xlc2     lc2   lc2_far   vss_rx bench_leaf cpin={5*demux_a}
Xlc2b    lc2b  lc2b_far  vss_rx bench_leaf cpin={5*demux_b}

* =============================================================================
* analysis
* =============================================================================
.ic v(xbuf.x)={vdd/2} v(xbuf.y1)={vdd/2}
.option method=gear klu reltol=3e-3 abstol=1e-10 vntol=3e-6
.tran 1p {tstop} 0 2p uic
.save time v(txc) v(rxc) v(txd) v(lp0_far) v(lp90_far) v(lp180_far) v(lp270_far)
+     v(vdd_ck) v(vss_ck) v(vdd_tx) v(vss_tx)
.end
