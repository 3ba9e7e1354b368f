model hand-off bench
* -----------------------------------------------------------------------------
* model_handoff.sp   DFE mux hand-off into the next phases and the retimer
* -----------------------------------------------------------------------------

.param ui    = {1n/gbps}
.param per   = {4*ui}
.param tck   = 15p
.param tsl   = 30p
.param tedge = 10p
* scripts/model.py finds the four hand-offs from th
.param th    = 250p
.param rck   = {100*rscale}
.param tstop = {th + 6*per}

.subckt bench_inv a y vdd vss nfin=1
Nbp      y  a  vdd vdd pmos_rvt l=20n nfin={nfin}
Nbn      y  a  vss vss nmos_rvt l=20n nfin={nfin}
.ends bench_inv

* =============================================================================
* supplies and phase clocks
* =============================================================================
* The run starts from zero, because the latch loops have no operating point
* that the solver finds.
Vdd      vdd     0  pwl(0 0 50p {vdd})
Vdut     vdut    0  pwl(0 0 50p {vdd})

* lp0 clocks the mux under test and is high from th to th + 2 UI in each cycle
Vlp0     lp0s    0  pulse(0 {vdd} {th-tck/2}      {tck} {tck} {2*ui-tck} {per})
Rlp0     lp0s    lp0    {rck}
Vlp90    lp90s   0  pulse(0 {vdd} {th+ui-tck/2}   {tck} {tck} {2*ui-tck} {per})
Rlp90    lp90s   lp90   {rck}
Vlp180   lp180s  0  pulse(0 {vdd} {th+2*ui-tck/2} {tck} {tck} {2*ui-tck} {per})
Rlp180   lp180s  lp180  {rck}
Vlp270   lp270s  0  pulse(0 {vdd} {th+3*ui-tck/2} {tck} {tck} {2*ui-tck} {per})
Rlp270   lp270s  lp270  {rck}

* =============================================================================
* candidates and previous decisions
* =============================================================================
* Candidates s11 = 0, s10 = 1, s01 = 1 and s00 = 0, through inverters as strong
* as a slicer output. dm1 toggles tsl into cycles 1, 2, 4 and 5 from a forced
* mux held open, the same output stage as the phase before. dm2 falls as cycle
* 2 closes, and the mux takes it when cycle 3 opens, so that cycle carries no
* dm1 edge. The four hand-offs are s01 to s11, s11 to s01, s00 to s10 and s10
* to s00.
Xh11     vdd   h11 vdd 0 bench_inv nfin=2
Xh10     0     h10 vdd 0 bench_inv nfin=2
Xh01     0     h01 vdd 0 bench_inv nfin=2
Xh00     vdd   h00 vdd 0 bench_inv nfin=2

Vpsel    psel  0  pwl(0 0 {th+per+tsl-tedge} 0 {th+per+tsl} {vdd} {th+2*per+tsl-tedge} {vdd}
+                 {th+2*per+tsl} 0 {th+4*per+tsl-tedge} 0 {th+4*per+tsl} {vdd}
+                 {th+5*per+tsl-tedge} {vdd} {th+5*per+tsl} 0)
Xprev    vdd vdd 0 0 0 0 vdd psel 0 dm1p dm1pb vdd vdd 0 rx_dfemux

* d270 on M4, west 25 um past the p90 mux's dm2 and 12.5 um on to dm1 of the
* mux under test, and 25 um into the retimer
Rpt0     dm1p  pt1  {253.75*wire_scale}
Cpt0     pt1   0    {2.25f*wire_scale}
Rpt1     pt1   pt90 {253.75*wire_scale}
Cpt1     pt90  0    {2.25f*wire_scale}
Rpt2     pt90  pt2  {126.9*wire_scale}
Cpt2     pt2   0    {1.125f*wire_scale}
Rpt3     pt2   dm1  {126.9*wire_scale}
Cpt3     dm1   0    {1.125f*wire_scale}
Rpr0     dm1p  pr1  {253.75*wire_scale}
Cpr0     pr1   0    {2.25f*wire_scale}
Rpr1     pr1   prt  {253.75*wire_scale}
Cpr1     prt   0    {2.25f*wire_scale}
Vdm2     dm2i  0  pwl(0 0 {th+3*per-2*ui-tedge} 0 {th+3*per-2*ui} {vdd})
Xdm2     dm2i  dm2  vdd 0 bench_inv nfin=3

* =============================================================================
* mux under test and its loads
* =============================================================================
Xdut     h11 h10 h01 h00 dm1 dm2 0 0 0 dh dhb lp0 vdut 0 rx_dfemux

* d0 on M4, east 12.5 um to the p90 mux's dm1 and 12.5 um on to the p180
* mux's dm2, and 25 um into the retimer
Rht0     dh    ht1  {126.9*wire_scale}
Cht0     ht1   0    {1.125f*wire_scale}
Rht1     ht1   ht90 {126.9*wire_scale}
Cht1     ht90  0    {1.125f*wire_scale}
Rht2     ht90  ht2  {126.9*wire_scale}
Cht2     ht2   0    {1.125f*wire_scale}
Rht3     ht2   ht180 {126.9*wire_scale}
Cht3     ht180 0    {1.125f*wire_scale}
Rhr0     dh    hr1  {253.75*wire_scale}
Chr0     hr1   0    {2.25f*wire_scale}
Rhr1     hr1   hrt  {253.75*wire_scale}
Chr1     hrt   0    {2.25f*wire_scale}
Xnx1     0 vdd vdd 0 ht90 pt90 0 0 0 nx1 nx1b lp90  vdd 0 rx_dfemux
Xnx2     0 vdd vdd 0 0 ht180 0 0 0 nx2 nx2b lp180 vdd 0 rx_dfemux
Xrt      hrt 0 0 prt 0 lp0 lp90 lp180 lp270 r0 r1 r2 r3 rm vdd 0 rx_retime

* =============================================================================
* analysis
* =============================================================================
* A 2 ps step moves the hand-off by 0.25 ps from a 1 ps step at ss.
.option method=gear
.tran 0.5p {tstop} 0 2p uic
.save time v(dm1) v(dh) v(lp0)
.end
