* -----------------------------------------------------------------------------
* rx_ckbuf.sp   AC-coupled self-biased forwarded clock receiver
* -----------------------------------------------------------------------------

.subckt rx_ckbuf ckpad ckb vdd vss

* ------------------------------------------------------------ input coupling
* 10 fF against 40 kohm puts the coupling corner near 0.4 GHz, so the self-bias
* point settles within a nanosecond of the clock starting. A smaller feedback
* resistor would load the first stage and costs its gain at ss.
Cin       ckpad    x        {10f*cscale}
Rfb       x        y1       {40k*rscale}

* ------------------------------------------------------------ gain stages
* The gain stages keep one fin ratio, so their trip points equal the self-bias
* point of the first stage and the duty cycle holds over corners. The output stage
* takes the 3:2 ratio of the delay line it drives.
N1p       y1       x        vdd      vdd  pmos_rvt l=20n nfin=2  $ self-biased gain stage
N1n       y1       x        vss      vss  nmos_rvt l=20n nfin=2  $ self-biased gain stage
N2p       y2       y1       vdd      vdd  pmos_rvt l=20n nfin=2  $ gain stage
N2n       y2       y1       vss      vss  nmos_rvt l=20n nfin=2  $ gain stage
N3p       y3       y2       vdd      vdd  pmos_rvt l=20n nfin=2  $ squaring stage
N3n       y3       y2       vss      vss  nmos_rvt l=20n nfin=2  $ squaring stage
N4p       ckb      y3       vdd      vdd  pmos_rvt l=20n nfin=6  $ delay line input, its 3:2 ratio
N4n       ckb      y3       vss      vss  nmos_rvt l=20n nfin=4  $ delay line input, its 3:2 ratio

* ------------------------------------------------------------ wire loads
Cw_x      x        vss {0.15f*wire_scale}
Cw_y1     y1       vss {0.15f*wire_scale}
Cw_y2     y2       vss {0.15f*wire_scale}
Cw_y3     y3       vss {0.15f*wire_scale}
Cw_ckb    ckb      vss {0.15f*wire_scale}

.ends rx_ckbuf
