tx_rstsync bench
* -----------------------------------------------------------------------------
* tx_rstsync.sp   reset release window at the farthest divider
* -----------------------------------------------------------------------------

.param ui     = {1n/gbps}
.param tck    = {12p}
.param t0     = {4*ui}
.param trel   = {t0+11*ui}
.param tfirst = {t0+20*ui}
.param tassert = {t0+36*ui}
.param rsrc   = 100
.param vhalf  = {vdd/2}

.option method=gear
.tran 0.5p {t0+44*ui}

* supplies
Vdd   vdd   0 {vdd}
Vsync vsync 0 {vdd}
Vss   vss   0 0

* ck4_0 and ck4_180 through their source resistance
Vck0   c0   0 pulse(0 {vdd} {t0-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Vck180 c180 0 pulse({vdd} 0 {t0-tck/2} {tck} {tck} {2*ui-tck} {4*ui})
Rck0   c0   ck4_0   {rsrc}
Rck180 c180 ck4_180 {rsrc}

* reset released 3 UI after a ck4_0 edge, asserted again later
Vrst r0 0 pwl(0 0 {trel-7.5p} 0 {trel+7.5p} {vdd} {tassert-7.5p} {vdd} {tassert+7.5p} 0)
Rrst r0 rst_n {rsrc}

* device under test, the farthest divider and its ser84
Xsync ck4_0 ck4_180 rst_n rst_leaf vsync vss tx_rstsync
Xdiv  ck4_0 rst_leaf ck2 ck2b vdd vss tx_div2g
Vdd0  dd 0 0
Xser  dd dd dd dd dd dd dd dd ck2 ck2b q0 q1 q2 q3 vdd vss tx_ser84

* ============================================================================
* measurements
* ============================================================================

* release against the ck4_0 edges on either side of it
* The divider takes the release on an edge only if it arrives 10 ps before
* it, and waits for the next edge if it arrives up to 2 ps after it.
.meas tran tleaf   when v(rst_leaf)=vhalf rise=1 from={trel}
.meas tran tsample when v(ck4_0)=vhalf rise=1 from={tfirst-0.5*ui}
.meas tran rst_setup_ps param='(tsample-tleaf)*1e12'
.meas tran rst_hold_ps  param='(tleaf-tsample)*1e12+4*ui*1e12'
.meas tran rst_margin_ps param='min(rst_setup_ps-10, rst_hold_ps-2)'

* first ck2 edge on the expected ck4_0 edge
.meas tran ck2_before find v(ck2) at={tfirst-ui}
.meas tran ck2_after  find v(ck2) at={tfirst+2*ui}
.meas tran release_ok param='(ck2_before < vhalf) && (ck2_after > vhalf)'
.meas tran tck2 when v(ck2)=vhalf rise=1 from={tfirst-ui}
.meas tran ck2_delay_ps param='(tck2-tsample)*1e12'

* leaf edge, 20 to 80 %
.param v20 = {0.2*vdd}
.param v80 = {0.8*vdd}
.meas tran tl20 when v(rst_leaf)=v20 rise=1 from={trel}
.meas tran tl80 when v(rst_leaf)=v80 rise=1 from={trel}
.meas tran leaf_rise_ps param='(tl80-tl20)*1e12'

* asynchronous assertion
.meas tran trst_f  when v(rst_n)=vhalf fall=1 from={tassert-ui}
.meas tran tleaf_f when v(rst_leaf)=vhalf fall=1 from={tassert-ui}
.meas tran assert_ps param='(tleaf_f-trst_f)*1e12'
.meas tran ck2_reset find v(ck2) at={tassert+6*ui}
.meas tran assert_ok param='ck2_reset < vhalf'

* static current of the synchroniser and tree, released
.meas tran qsync integ i(Vsync) from={tfirst+4*ui} to={tfirst+12*ui}
.meas tran sync_current_ua param='-qsync/(8*ui)*1e6'

.end
