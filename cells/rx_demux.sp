* -----------------------------------------------------------------------------
* rx_demux.sp   1:2 demux of one retimed stream
* -----------------------------------------------------------------------------

.subckt rx_demux r lc2 lc2b e o vdd vss

* lc2 and lc2b serve as complements of each other, so the cell has no clock
* inverters. Both outputs leave through latches open while lc2 is high.

* -----------------------------------------------------------------------------
* Even output, r at the lc2 rising edge
* -----------------------------------------------------------------------------

* el1, open while lc2b is high
Nel1_tn     r       lc2b    el1x    vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nel1_tp     r       lc2     el1x    vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nel1_ip     eq1     el1x    vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nel1_in     eq1     el1x    vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nel1_kc     el1kp   lc2b    vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nel1_kp     el1x    eq1     el1kp   vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nel1_kn     el1x    eq1     el1kn   vss  nmos_rvt l=20n nfin=1  $ keeper only
Nel1_kd     el1kn   lc2     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* el2, open while lc2 is high
Nel2_tn     eq1     lc2     el2x    vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nel2_tp     eq1     lc2b    el2x    vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nel2_ip     e       el2x    vdd     vdd  pmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nel2_in     e       el2x    vss     vss  nmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nel2_kc     el2kp   lc2     vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nel2_kp     el2x    e       el2kp   vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nel2_kn     el2x    e       el2kn   vss  nmos_rvt l=20n nfin=1  $ keeper only
Nel2_kd     el2kn   lc2b    vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* -----------------------------------------------------------------------------
* Odd output, r at the lc2 falling edge
* -----------------------------------------------------------------------------

* o input inverter
Noi_p       oi      r       vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Noi_n       oi      r       vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI

* ol1, open while lc2 is high
Nol1_tn     oi      lc2     ol1x    vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol1_tp     oi      lc2b    ol1x    vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol1_ip     oq1     ol1x    vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol1_in     oq1     ol1x    vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol1_kc     ol1kp   lc2     vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nol1_kp     ol1x    oq1     ol1kp   vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nol1_kn     ol1x    oq1     ol1kn   vss  nmos_rvt l=20n nfin=1  $ keeper only
Nol1_kd     ol1kn   lc2b    vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* ol2, open while lc2b is high
Nol2_tn     oq1     lc2b    ol2x    vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol2_tp     oq1     lc2     ol2x    vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol2_ip     oq2     ol2x    vdd     vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol2_in     oq2     ol2x    vss     vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol2_kc     ol2kp   lc2b    vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nol2_kp     ol2x    oq2     ol2kp   vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nol2_kn     ol2x    oq2     ol2kn   vss  nmos_rvt l=20n nfin=1  $ keeper only
Nol2_kd     ol2kn   lc2     vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* ol3, open while lc2 is high
Nol3_tn     oq2     lc2     ol3x    vss  nmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol3_tp     oq2     lc2b    ol3x    vdd  pmos_rvt l=20n nfin=1  $ min size, window is several UI
Nol3_ip     o       ol3x    vdd     vdd  pmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nol3_in     o       ol3x    vss     vss  nmos_rvt l=20n nfin=3  $ drives the route to the next cell
Nol3_kc     ol3kp   lc2     vdd     vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nol3_kp     ol3x    o       ol3kp   vdd  pmos_rvt l=20n nfin=1  $ keeper only
Nol3_kn     ol3x    o       ol3kn   vss  nmos_rvt l=20n nfin=1  $ keeper only
Nol3_kd     ol3kn   lc2b    vss     vss  nmos_rvt l=20n nfin=1  $ keeper only

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cw_el1x     el1x    vss    {0.15f*wire_scale}
Cw_el1kp    el1kp   vss    {0.15f*wire_scale}
Cw_el1kn    el1kn   vss    {0.15f*wire_scale}
Cw_eq1      eq1     vss    {0.15f*wire_scale}
Cw_el2x     el2x    vss    {0.15f*wire_scale}
Cw_el2kp    el2kp   vss    {0.15f*wire_scale}
Cw_el2kn    el2kn   vss    {0.15f*wire_scale}
Cw_oi       oi      vss    {0.15f*wire_scale}
Cw_ol1x     ol1x    vss    {0.15f*wire_scale}
Cw_ol1kp    ol1kp   vss    {0.15f*wire_scale}
Cw_ol1kn    ol1kn   vss    {0.15f*wire_scale}
Cw_oq1      oq1     vss    {0.15f*wire_scale}
Cw_ol2x     ol2x    vss    {0.15f*wire_scale}
Cw_ol2kp    ol2kp   vss    {0.15f*wire_scale}
Cw_ol2kn    ol2kn   vss    {0.15f*wire_scale}
Cw_oq2      oq2     vss    {0.15f*wire_scale}
Cw_ol3x     ol3x    vss    {0.15f*wire_scale}
Cw_ol3kp    ol3kp   vss    {0.15f*wire_scale}
Cw_ol3kn    ol3kn   vss    {0.15f*wire_scale}
Cw_e        e       vss    {0.15f*wire_scale}
Cw_o        o       vss    {0.15f*wire_scale}

.ends rx_demux
