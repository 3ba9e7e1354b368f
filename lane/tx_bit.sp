* -----------------------------------------------------------------------------
* tx_bit.sp   transmit bit and clock lane hierarchy
* -----------------------------------------------------------------------------

* ============================================================================
* data bit
* ============================================================================
* The four blocks abut, so no route inside tx_bit reaches 10 um and none
* carries distributed RC. The divider is the bit's own and drives only its
* own ser84. Its reset comes from the shared synchroniser's matched tree, and
* the four ck4 phases arrive at the bit as ports.
.subckt tx_bit d0 d1 d2 d3 d4 d5 d6 d7 rst_n ck4_0 ck4_90 ck4_180 ck4_270 pad vdd vss
Xdiv   ck4_0 rst_n ck2 ck2b vdd vss tx_div2g
Xser84 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vdd vss tx_ser84
Xser41 q0 q1 q2 q3 ck4_0 ck4_90 ck4_180 ck4_270 dout vdd vss tx_ser41
Xdrv   dout pad vdd vss tx_drv
.ends tx_bit

* ============================================================================
* tie cell
* ============================================================================
.subckt tx_clklane_tie hi lo vdd vss
Nmn1 th th  vss vss nmos_lvt l=20n nfin=1  $ holds the PMOS gate low
Nmp1 hi th  vdd vdd pmos_lvt l=20n nfin=2  $ drives two latch inputs
Nmp2 tl tl  vdd vdd pmos_lvt l=20n nfin=1  $ holds the NMOS gate high
Nmn2 lo tl  vss vss nmos_lvt l=20n nfin=2  $ drives two latch inputs
Cw_th th vss {0.15f*wire_scale}
Cw_tl tl vss {0.15f*wire_scale}
Cw_hi hi vss {0.15f*wire_scale}
Cw_lo lo vss {0.15f*wire_scale}
.ends tx_clklane_tie

* ============================================================================
* clock lane, sends 1010 through the same mux and driver
* ============================================================================
.subckt tx_clklane ck4_0 ck4_90 ck4_180 ck4_270 pad vdd vss
Xtie   hi lo vdd vss tx_clklane_tie
Xser41 hi lo hi lo ck4_0 ck4_90 ck4_180 ck4_270 dout vdd vss tx_ser41
Xdrv   dout pad vdd vss tx_drv
.ends tx_clklane
