* -----------------------------------------------------------------------------
* rx_term.sp   50 ohm receiver termination to ground
* -----------------------------------------------------------------------------
.subckt rx_term pad vdd vss
Rterm   pad vss {50*rscale}
Cw_pad  pad vss {0.15f*wire_scale}
.ends rx_term
