* -----------------------------------------------------------------------------
* rx_dcc.sp   ck8 duty corrector, 6-bit threshold shift
* -----------------------------------------------------------------------------

.subckt rx_dcc ck8i ck8bi duty0 duty1 duty2 duty3 duty4 duty5 ck8 ck8b vdd vss

* ------------------------------------------------------------ code buffers
* The ladder takes the inverted bits, so its output falls as the code rises.
Nc0p       n0       duty0    vdd      vdd  pmos_rvt  l=20n nfin=12 $ about 0.7k in a 40k leg
Nc0n       n0       duty0    vss      vss  nmos_rvt  l=20n nfin=9  $ about 0.7k in a 40k leg
Nc1p       n1       duty1    vdd      vdd  pmos_rvt  l=20n nfin=12 $ about 0.7k in a 40k leg
Nc1n       n1       duty1    vss      vss  nmos_rvt  l=20n nfin=9  $ about 0.7k in a 40k leg
Nc2p       n2       duty2    vdd      vdd  pmos_rvt  l=20n nfin=12 $ about 0.7k in a 40k leg
Nc2n       n2       duty2    vss      vss  nmos_rvt  l=20n nfin=9  $ about 0.7k in a 40k leg
Nc3p       n3       duty3    vdd      vdd  pmos_rvt  l=20n nfin=12 $ about 0.7k in a 40k leg
Nc3n       n3       duty3    vss      vss  nmos_rvt  l=20n nfin=9  $ about 0.7k in a 40k leg
Nc4p       n4       duty4    vdd      vdd  pmos_rvt  l=20n nfin=12 $ about 0.7k in a 40k leg
Nc4n       n4       duty4    vss      vss  nmos_rvt  l=20n nfin=9  $ about 0.7k in a 40k leg
Nc5p       n5       duty5    vdd      vdd  pmos_rvt  l=20n nfin=12 $ about 0.7k in a 40k leg
Nc5n       n5       duty5    vss      vss  nmos_rvt  l=20n nfin=9  $ about 0.7k in a 40k leg

Nctp       nt       vdd      vdd      vdd  pmos_rvt  l=20n nfin=12 $ termination leg, output held low
Nctn       nt       vdd      vss      vss  nmos_rvt  l=20n nfin=9  $ termination leg, output held low

* ------------------------------------------------------------ R-2R ladder
* Every leg, the termination too, runs from a buffer, and each series arm carries
* half a buffer's on-resistance on top of R, so every node sees 2R both ways. With
* 20k arms the major carry was 0.6 of a step short at ss.
Rl0t       nt       l0       {40k*rscale}
Rl0        n0       l0       {40k*rscale}
Rs01       l0       l1       {20.35k*rscale}
Rl1        n1       l1       {40k*rscale}
Rs12       l1       l2       {20.35k*rscale}
Rl2        n2       l2       {40k*rscale}
Rs23       l2       l3       {20.35k*rscale}
Rl3        n3       l3       {40k*rscale}
Rs34       l3       l4       {20.35k*rscale}
Rl4        n4       l4       {40k*rscale}
Rs45       l4       l5       {20.35k*rscale}
Rl5        n5       l5       {40k*rscale}

* ------------------------------------------------------------ slicer input
* slc sums the low-passed ck8bi, a near-triangle of about 0.35 V peak to peak, and
* the ladder, so its level falls about 2.3 mV a code and ck8's high time grows
* about 1.1 ps a code, over about -37 to +40 ps of p0 to p90 at tt. Cflt filters
* a code change over about 0.65 ns, so bits that change up to 10 ps apart do not
* shorten a ck8 pulse by a step. ck8i carries the same R and C as a dummy, so
* rx_dly sees equal loads.
Cflt       l5       vss      {40f*cscale}
Rdac       l5       slc      {50k*rscale}
Rsh        ck8bi    slc      {20.2k*rscale}
Csh        slc      vss      {2f*cscale}
Rshd       ck8i     shd      {20.2k*rscale}
Cshd       shd      vss      {2.5f*cscale}

* ------------------------------------------------------------ slicer and buffer
Nslp       x        slc      vdd      vdd  pmos_rvt  l=20n nfin=5  $ threshold at the triangle centre, code 32
Nsln       x        slc      vss      vss  nmos_rvt  l=20n nfin=4  $ threshold at the triangle centre, code 32
Nbfp       y        x        vdd      vdd  pmos_rvt  l=20n nfin=3  $ sharpens the edge
Nbfn       y        x        vss      vss  nmos_rvt  l=20n nfin=2  $ sharpens the edge

* ------------------------------------------------------------ output splitter
* y is low while ck8 is high. The pass gate stands in for one inverter delay, and
* the cross-coupled pair pulls the last of the skew out of ck8 and ck8b.
Noap       ea       y        vdd      vdd  pmos_rvt  l=20n nfin=3  $ complement branch
Noan       ea       y        vss      vss  nmos_rvt  l=20n nfin=2  $ complement branch
Nobp       ck8b     ea       vdd      vdd  pmos_rvt  l=20n nfin=6  $ drives divider clock pins
Nobn       ck8b     ea       vss      vss  nmos_rvt  l=20n nfin=4  $ drives divider clock pins
Npgn       eb       vdd      y        vss  nmos_rvt  l=20n nfin=1  $ always-on pass gate
Npgp       eb       vss      y        vdd  pmos_rvt  l=20n nfin=2  $ always-on pass gate
Nocp       ck8      eb       vdd      vdd  pmos_rvt  l=20n nfin=6  $ drives divider clock pins
Nocn       ck8      eb       vss      vss  nmos_rvt  l=20n nfin=4  $ drives divider clock pins
Nxap       ck8b     ck8      vdd      vdd  pmos_rvt  l=20n nfin=1  $ skew lock, weak
Nxan       ck8b     ck8      vss      vss  nmos_rvt  l=20n nfin=1  $ skew lock, weak
Nxbp       ck8      ck8b     vdd      vdd  pmos_rvt  l=20n nfin=1  $ skew lock, weak
Nxbn       ck8      ck8b     vss      vss  nmos_rvt  l=20n nfin=1  $ skew lock, weak

* ------------------------------------------------------------ wire loads
Cw_slc      slc      vss {0.15f*wire_scale}
Cw_x        x        vss {0.15f*wire_scale}
Cw_y        y        vss {0.15f*wire_scale}
Cw_ea       ea       vss {0.15f*wire_scale}
Cw_eb       eb       vss {0.15f*wire_scale}
Cw_ck8      ck8      vss {0.15f*wire_scale}
Cw_ck8b     ck8b     vss {0.15f*wire_scale}

.ends rx_dcc
