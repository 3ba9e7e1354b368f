rx_vref bench
* -----------------------------------------------------------------------------
* rx_vref.sp   tap accuracy, slicer kickback and tap settling
* -----------------------------------------------------------------------------

.param ui={1n/gbps} tclock={2*ui}
* The sparse solver, a 1 Tohm shunt on every node and more dc iterations keep the
* operating points free of singular matrices. KLU is faster but hits them. The
* shunt adds picoamps, well below the tap error.
.option method=gear rshunt=1e12 itl1=400

* -----------------------------------------------------------------------------
* supplies
* -----------------------------------------------------------------------------
Vdd       vdd       0 {vdd}
Vdd_vref  vdd_vref  0 {vdd}
Vss       vss       0 0

* -----------------------------------------------------------------------------
* device under test
* -----------------------------------------------------------------------------
Xvref
+ c11_5 c11_4 c11_3 c11_2 c11_1 c11_0
+ c10_5 c10_4 c10_3 c10_2 c10_1 c10_0
+ c01_5 c01_4 c01_3 c01_2 c01_1 c01_0
+ c00_5 c00_4 c00_3 c00_2 c00_1 c00_0
+ cm_5 cm_4 cm_3 cm_2 cm_1 cm_0
+ v11 v10 v01 v00 vmon vdd_vref vss rx_vref

* -----------------------------------------------------------------------------
* codes
* -----------------------------------------------------------------------------
* v11 steps 31 to 32 (every bit flips) and vmon 62 to 63 at 3 ns.
Vc11_5  c11_5  0 dc 0 pwl(0 0 3n 0 3.02n {vdd})
Vc11_4  c11_4  0 dc {vdd} pwl(0 {vdd} 3n {vdd} 3.02n 0)
Vc11_3  c11_3  0 dc {vdd} pwl(0 {vdd} 3n {vdd} 3.02n 0)
Vc11_2  c11_2  0 dc {vdd} pwl(0 {vdd} 3n {vdd} 3.02n 0)
Vc11_1  c11_1  0 dc {vdd} pwl(0 {vdd} 3n {vdd} 3.02n 0)
Vc11_0  c11_0  0 dc {vdd} pwl(0 {vdd} 3n {vdd} 3.02n 0)
Vc10_5  c10_5  0 0
Vc10_4  c10_4  0 {vdd}
Vc10_3  c10_3  0 {vdd}
Vc10_2  c10_2  0 0
Vc10_1  c10_1  0 0
Vc10_0  c10_0  0 0
Vc01_5  c01_5  0 0
Vc01_4  c01_4  0 {vdd}
Vc01_3  c01_3  0 0
Vc01_2  c01_2  0 0
Vc01_1  c01_1  0 0
Vc01_0  c01_0  0 0
Vc00_5  c00_5  0 0
Vc00_4  c00_4  0 0
Vc00_3  c00_3  0 {vdd}
Vc00_2  c00_2  0 0
Vc00_1  c00_1  0 {vdd}
Vc00_0  c00_0  0 0
Vcm_5   cm_5   0 {vdd}
Vcm_4   cm_4   0 {vdd}
Vcm_3   cm_3   0 {vdd}
Vcm_2   cm_2   0 {vdd}
Vcm_1   cm_1   0 {vdd}
Vcm_0   cm_0   0 dc 0 pwl(0 0 3n 0 3.02n {vdd})

* -----------------------------------------------------------------------------
* phase clocks
* -----------------------------------------------------------------------------
Vck_p0   ck_p0   0 pulse(0 {vdd} {tclock+0*ui-7.5p} 15p 15p {2*ui-15p} {4*ui} 8)
Rck_p0   ck_p0   p0   100
Vck_p90  ck_p90  0 pulse(0 {vdd} {tclock+1*ui-7.5p} 15p 15p {2*ui-15p} {4*ui} 8)
Rck_p90  ck_p90  p90  100
Vck_p180 ck_p180 0 pulse(0 {vdd} {tclock+2*ui-7.5p} 15p 15p {2*ui-15p} {4*ui} 8)
Rck_p180 ck_p180 p180 100
Vck_p270 ck_p270 0 pulse(0 {vdd} {tclock+3*ui-7.5p} 15p 15p {2*ui-15p} {4*ui} 8)
Rck_p270 ck_p270 p270 100

* -----------------------------------------------------------------------------
* data on the bus
* -----------------------------------------------------------------------------
Vdata data 0 pwl(0 0 {tclock+0*ui-ui/2-7.5p} 0 {tclock+0*ui-ui/2+7.5p} 0.3 {tclock+7*ui-ui/2-7.5p} 0.3 {tclock+7*ui-ui/2+7.5p} 0
+ {tclock+13*ui-ui/2-7.5p} 0 {tclock+13*ui-ui/2+7.5p} 0.3 {tclock+14*ui-ui/2-7.5p} 0.3 {tclock+14*ui-ui/2+7.5p} 0 {tclock+19*ui-ui/2-7.5p} 0 {tclock+19*ui-ui/2+7.5p} 0.3
+ {tclock+21*ui-ui/2-7.5p} 0.3 {tclock+21*ui-ui/2+7.5p} 0 {tclock+25*ui-ui/2-7.5p} 0 {tclock+25*ui-ui/2+7.5p} 0.3 {tclock+26*ui-ui/2-7.5p} 0.3 {tclock+26*ui-ui/2+7.5p} 0
+ {tclock+27*ui-ui/2-7.5p} 0 {tclock+27*ui-ui/2+7.5p} 0.3 {tclock+28*ui-ui/2-7.5p} 0.3 {tclock+28*ui-ui/2+7.5p} 0 {tclock+31*ui-ui/2-7.5p} 0 {tclock+31*ui-ui/2+7.5p} 0.3
+ {tclock+35*ui-ui/2-7.5p} 0.3 {tclock+35*ui-ui/2+7.5p} 0)
Rdata data bus 25

* -----------------------------------------------------------------------------
* slicers
* -----------------------------------------------------------------------------
* Four candidate slicers on each threshold line, one per phase, and the monitor
* on p0. Trim code 32 is the balanced setting.
Xs_v11_p0    bus v11  p0   vss vss vss vss vss vdd q_v11_p0    qb_v11_p0    vdd vss rx_slicer
Xs_v11_p90   bus v11  p90  vss vss vss vss vss vdd q_v11_p90   qb_v11_p90   vdd vss rx_slicer
Xs_v11_p180  bus v11  p180 vss vss vss vss vss vdd q_v11_p180  qb_v11_p180  vdd vss rx_slicer
Xs_v11_p270  bus v11  p270 vss vss vss vss vss vdd q_v11_p270  qb_v11_p270  vdd vss rx_slicer
Xs_v10_p0    bus v10  p0   vss vss vss vss vss vdd q_v10_p0    qb_v10_p0    vdd vss rx_slicer
Xs_v10_p90   bus v10  p90  vss vss vss vss vss vdd q_v10_p90   qb_v10_p90   vdd vss rx_slicer
Xs_v10_p180  bus v10  p180 vss vss vss vss vss vdd q_v10_p180  qb_v10_p180  vdd vss rx_slicer
Xs_v10_p270  bus v10  p270 vss vss vss vss vss vdd q_v10_p270  qb_v10_p270  vdd vss rx_slicer
Xs_v01_p0    bus v01  p0   vss vss vss vss vss vdd q_v01_p0    qb_v01_p0    vdd vss rx_slicer
Xs_v01_p90   bus v01  p90  vss vss vss vss vss vdd q_v01_p90   qb_v01_p90   vdd vss rx_slicer
Xs_v01_p180  bus v01  p180 vss vss vss vss vss vdd q_v01_p180  qb_v01_p180  vdd vss rx_slicer
Xs_v01_p270  bus v01  p270 vss vss vss vss vss vdd q_v01_p270  qb_v01_p270  vdd vss rx_slicer
Xs_v00_p0    bus v00  p0   vss vss vss vss vss vdd q_v00_p0    qb_v00_p0    vdd vss rx_slicer
Xs_v00_p90   bus v00  p90  vss vss vss vss vss vdd q_v00_p90   qb_v00_p90   vdd vss rx_slicer
Xs_v00_p180  bus v00  p180 vss vss vss vss vss vdd q_v00_p180  qb_v00_p180  vdd vss rx_slicer
Xs_v00_p270  bus v00  p270 vss vss vss vss vss vdd q_v00_p270  qb_v00_p270  vdd vss rx_slicer
Xs_vmon_p0   bus vmon p0   vss vss vss vss vss vdd q_vmon_p0   qb_vmon_p0   vdd vss rx_slicer

* decision loads
Cq_v11_p0     q_v11_p0     0 1f
Cqb_v11_p0    qb_v11_p0    0 1f
Cq_v11_p90    q_v11_p90    0 1f
Cqb_v11_p90   qb_v11_p90   0 1f
Cq_v11_p180   q_v11_p180   0 1f
Cqb_v11_p180  qb_v11_p180  0 1f
Cq_v11_p270   q_v11_p270   0 1f
Cqb_v11_p270  qb_v11_p270  0 1f
Cq_v10_p0     q_v10_p0     0 1f
Cqb_v10_p0    qb_v10_p0    0 1f
Cq_v10_p90    q_v10_p90    0 1f
Cqb_v10_p90   qb_v10_p90   0 1f
Cq_v10_p180   q_v10_p180   0 1f
Cqb_v10_p180  qb_v10_p180  0 1f
Cq_v10_p270   q_v10_p270   0 1f
Cqb_v10_p270  qb_v10_p270  0 1f
Cq_v01_p0     q_v01_p0     0 1f
Cqb_v01_p0    qb_v01_p0    0 1f
Cq_v01_p90    q_v01_p90    0 1f
Cqb_v01_p90   qb_v01_p90   0 1f
Cq_v01_p180   q_v01_p180   0 1f
Cqb_v01_p180  qb_v01_p180  0 1f
Cq_v01_p270   q_v01_p270   0 1f
Cqb_v01_p270  qb_v01_p270  0 1f
Cq_v00_p0     q_v00_p0     0 1f
Cqb_v00_p0    qb_v00_p0    0 1f
Cq_v00_p90    q_v00_p90    0 1f
Cqb_v00_p90   qb_v00_p90   0 1f
Cq_v00_p180   q_v00_p180   0 1f
Cqb_v00_p180  qb_v00_p180  0 1f
Cq_v00_p270   q_v00_p270   0 1f
Cqb_v00_p270  qb_v00_p270  0 1f
Cq_vmon_p0    q_vmon_p0    0 1f
Cqb_vmon_p0   qb_vmon_p0   0 1f

* -----------------------------------------------------------------------------
* sampling windows
* -----------------------------------------------------------------------------
* Lines are read over the 4 ps before each sampling edge, ahead of the own kick.
Vwin     win     0 pulse(0 1 {tclock-5p} 1p 1p 3p {ui} 32)
Vwin_p0  win_p0  0 pulse(0 1 {tclock-5p} 1p 1p 3p {4*ui} 8)
Bhigh_v11  high_v11  0 V = v(win) > 0.5 ? v(v11) : 0
Blow_v11   low_v11   0 V = v(win) > 0.5 ? v(v11) : 1
Bhigh_v10  high_v10  0 V = v(win) > 0.5 ? v(v10) : 0
Blow_v10   low_v10   0 V = v(win) > 0.5 ? v(v10) : 1
Bhigh_v01  high_v01  0 V = v(win) > 0.5 ? v(v01) : 0
Blow_v01   low_v01   0 V = v(win) > 0.5 ? v(v01) : 1
Bhigh_v00  high_v00  0 V = v(win) > 0.5 ? v(v00) : 0
Blow_v00   low_v00   0 V = v(win) > 0.5 ? v(v00) : 1
Bhigh_vmon high_vmon 0 V = v(win_p0) > 0.5 ? v(vmon) : 0
Blow_vmon  low_vmon  0 V = v(win_p0) > 0.5 ? v(vmon) : 1
Bmiss_v11  miss_v11  0 V = abs(v(v11) - v(vdd)*38/148)
Bmiss_vmon miss_vmon 0 V = abs(v(vmon) - v(vdd)*69/148)

* -----------------------------------------------------------------------------
* analyses
* -----------------------------------------------------------------------------
* The deck needs several operating points and two transients, which ngspice runs
* in batch only from a control block.
.control

* tap accuracy
* Each pass puts the five selectors on different codes, so every selector sees all six.
op
let string_current_ua = -i(Vdd_vref)*1e6
print string_current_ua
let level = v(vdd)
set vdd_level = "$&level"
set worst = 0

alter Vc11_5 dc = 0
alter Vc11_4 dc = 0
alter Vc11_3 dc = 0
alter Vc11_2 dc = 0
alter Vc11_1 dc = 0
alter Vc11_0 dc = 0
alter Vc10_5 dc = 0
alter Vc10_4 dc = 0
alter Vc10_3 dc = 0
alter Vc10_2 dc = 0
alter Vc10_1 dc = 0
alter Vc10_0 dc = $vdd_level
alter Vc01_5 dc = 0
alter Vc01_4 dc = $vdd_level
alter Vc01_3 dc = $vdd_level
alter Vc01_2 dc = $vdd_level
alter Vc01_1 dc = $vdd_level
alter Vc01_0 dc = $vdd_level
alter Vc00_5 dc = $vdd_level
alter Vc00_4 dc = 0
alter Vc00_3 dc = 0
alter Vc00_2 dc = 0
alter Vc00_1 dc = 0
alter Vc00_0 dc = 0
alter Vcm_5 dc = $vdd_level
alter Vcm_4 dc = $vdd_level
alter Vcm_3 dc = $vdd_level
alter Vcm_2 dc = $vdd_level
alter Vcm_1 dc = $vdd_level
alter Vcm_0 dc = 0
op
let error = abs(v(v11) - v(vdd)*6/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v10) - v(vdd)*7/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v01) - v(vdd)*37/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v00) - v(vdd)*38/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(vmon) - v(vdd)*68/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"

alter Vc11_5 dc = 0
alter Vc11_4 dc = 0
alter Vc11_3 dc = 0
alter Vc11_2 dc = 0
alter Vc11_1 dc = 0
alter Vc11_0 dc = $vdd_level
alter Vc10_5 dc = 0
alter Vc10_4 dc = $vdd_level
alter Vc10_3 dc = $vdd_level
alter Vc10_2 dc = $vdd_level
alter Vc10_1 dc = $vdd_level
alter Vc10_0 dc = $vdd_level
alter Vc01_5 dc = $vdd_level
alter Vc01_4 dc = 0
alter Vc01_3 dc = 0
alter Vc01_2 dc = 0
alter Vc01_1 dc = 0
alter Vc01_0 dc = 0
alter Vc00_5 dc = $vdd_level
alter Vc00_4 dc = $vdd_level
alter Vc00_3 dc = $vdd_level
alter Vc00_2 dc = $vdd_level
alter Vc00_1 dc = $vdd_level
alter Vc00_0 dc = 0
alter Vcm_5 dc = $vdd_level
alter Vcm_4 dc = $vdd_level
alter Vcm_3 dc = $vdd_level
alter Vcm_2 dc = $vdd_level
alter Vcm_1 dc = $vdd_level
alter Vcm_0 dc = $vdd_level
op
let error = abs(v(v11) - v(vdd)*7/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v10) - v(vdd)*37/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v01) - v(vdd)*38/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v00) - v(vdd)*68/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(vmon) - v(vdd)*69/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"

alter Vc11_5 dc = 0
alter Vc11_4 dc = $vdd_level
alter Vc11_3 dc = $vdd_level
alter Vc11_2 dc = $vdd_level
alter Vc11_1 dc = $vdd_level
alter Vc11_0 dc = $vdd_level
alter Vc10_5 dc = $vdd_level
alter Vc10_4 dc = 0
alter Vc10_3 dc = 0
alter Vc10_2 dc = 0
alter Vc10_1 dc = 0
alter Vc10_0 dc = 0
alter Vc01_5 dc = $vdd_level
alter Vc01_4 dc = $vdd_level
alter Vc01_3 dc = $vdd_level
alter Vc01_2 dc = $vdd_level
alter Vc01_1 dc = $vdd_level
alter Vc01_0 dc = 0
alter Vc00_5 dc = $vdd_level
alter Vc00_4 dc = $vdd_level
alter Vc00_3 dc = $vdd_level
alter Vc00_2 dc = $vdd_level
alter Vc00_1 dc = $vdd_level
alter Vc00_0 dc = $vdd_level
alter Vcm_5 dc = 0
alter Vcm_4 dc = 0
alter Vcm_3 dc = 0
alter Vcm_2 dc = 0
alter Vcm_1 dc = 0
alter Vcm_0 dc = 0
op
let error = abs(v(v11) - v(vdd)*37/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v10) - v(vdd)*38/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v01) - v(vdd)*68/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v00) - v(vdd)*69/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(vmon) - v(vdd)*6/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"

alter Vc11_5 dc = $vdd_level
alter Vc11_4 dc = 0
alter Vc11_3 dc = 0
alter Vc11_2 dc = 0
alter Vc11_1 dc = 0
alter Vc11_0 dc = 0
alter Vc10_5 dc = $vdd_level
alter Vc10_4 dc = $vdd_level
alter Vc10_3 dc = $vdd_level
alter Vc10_2 dc = $vdd_level
alter Vc10_1 dc = $vdd_level
alter Vc10_0 dc = 0
alter Vc01_5 dc = $vdd_level
alter Vc01_4 dc = $vdd_level
alter Vc01_3 dc = $vdd_level
alter Vc01_2 dc = $vdd_level
alter Vc01_1 dc = $vdd_level
alter Vc01_0 dc = $vdd_level
alter Vc00_5 dc = 0
alter Vc00_4 dc = 0
alter Vc00_3 dc = 0
alter Vc00_2 dc = 0
alter Vc00_1 dc = 0
alter Vc00_0 dc = 0
alter Vcm_5 dc = 0
alter Vcm_4 dc = 0
alter Vcm_3 dc = 0
alter Vcm_2 dc = 0
alter Vcm_1 dc = 0
alter Vcm_0 dc = $vdd_level
op
let error = abs(v(v11) - v(vdd)*38/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v10) - v(vdd)*68/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v01) - v(vdd)*69/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v00) - v(vdd)*6/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(vmon) - v(vdd)*7/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"

alter Vc11_5 dc = $vdd_level
alter Vc11_4 dc = $vdd_level
alter Vc11_3 dc = $vdd_level
alter Vc11_2 dc = $vdd_level
alter Vc11_1 dc = $vdd_level
alter Vc11_0 dc = 0
alter Vc10_5 dc = $vdd_level
alter Vc10_4 dc = $vdd_level
alter Vc10_3 dc = $vdd_level
alter Vc10_2 dc = $vdd_level
alter Vc10_1 dc = $vdd_level
alter Vc10_0 dc = $vdd_level
alter Vc01_5 dc = 0
alter Vc01_4 dc = 0
alter Vc01_3 dc = 0
alter Vc01_2 dc = 0
alter Vc01_1 dc = 0
alter Vc01_0 dc = 0
alter Vc00_5 dc = 0
alter Vc00_4 dc = 0
alter Vc00_3 dc = 0
alter Vc00_2 dc = 0
alter Vc00_1 dc = 0
alter Vc00_0 dc = $vdd_level
alter Vcm_5 dc = 0
alter Vcm_4 dc = $vdd_level
alter Vcm_3 dc = $vdd_level
alter Vcm_2 dc = $vdd_level
alter Vcm_1 dc = $vdd_level
alter Vcm_0 dc = $vdd_level
op
let error = abs(v(v11) - v(vdd)*68/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v10) - v(vdd)*69/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v01) - v(vdd)*6/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v00) - v(vdd)*7/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(vmon) - v(vdd)*37/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"

alter Vc11_5 dc = $vdd_level
alter Vc11_4 dc = $vdd_level
alter Vc11_3 dc = $vdd_level
alter Vc11_2 dc = $vdd_level
alter Vc11_1 dc = $vdd_level
alter Vc11_0 dc = $vdd_level
alter Vc10_5 dc = 0
alter Vc10_4 dc = 0
alter Vc10_3 dc = 0
alter Vc10_2 dc = 0
alter Vc10_1 dc = 0
alter Vc10_0 dc = 0
alter Vc01_5 dc = 0
alter Vc01_4 dc = 0
alter Vc01_3 dc = 0
alter Vc01_2 dc = 0
alter Vc01_1 dc = 0
alter Vc01_0 dc = $vdd_level
alter Vc00_5 dc = 0
alter Vc00_4 dc = $vdd_level
alter Vc00_3 dc = $vdd_level
alter Vc00_2 dc = $vdd_level
alter Vc00_1 dc = $vdd_level
alter Vc00_0 dc = $vdd_level
alter Vcm_5 dc = $vdd_level
alter Vcm_4 dc = 0
alter Vcm_3 dc = 0
alter Vcm_2 dc = 0
alter Vcm_1 dc = 0
alter Vcm_0 dc = 0
op
let error = abs(v(v11) - v(vdd)*69/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v10) - v(vdd)*6/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v01) - v(vdd)*7/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(v00) - v(vdd)*37/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let error = abs(v(vmon) - v(vdd)*38/148)
let larger = $worst + (error - $worst)*(error gt $worst)
set worst = "$&larger"
let tap_error_max_mv = $worst*1e3
print tap_error_max_mv

* back to the working codes
alter Vc11_5 dc = 0
alter Vc11_4 dc = $vdd_level
alter Vc11_3 dc = $vdd_level
alter Vc11_2 dc = $vdd_level
alter Vc11_1 dc = $vdd_level
alter Vc11_0 dc = $vdd_level
alter Vc10_5 dc = 0
alter Vc10_4 dc = $vdd_level
alter Vc10_3 dc = $vdd_level
alter Vc10_2 dc = 0
alter Vc10_1 dc = 0
alter Vc10_0 dc = 0
alter Vc01_5 dc = 0
alter Vc01_4 dc = $vdd_level
alter Vc01_3 dc = 0
alter Vc01_2 dc = 0
alter Vc01_1 dc = 0
alter Vc01_0 dc = 0
alter Vc00_5 dc = 0
alter Vc00_4 dc = 0
alter Vc00_3 dc = $vdd_level
alter Vc00_2 dc = 0
alter Vc00_1 dc = $vdd_level
alter Vc00_0 dc = 0
alter Vcm_5 dc = $vdd_level
alter Vcm_4 dc = $vdd_level
alter Vcm_3 dc = $vdd_level
alter Vcm_2 dc = $vdd_level
alter Vcm_1 dc = $vdd_level
alter Vcm_0 dc = 0

* kickback at the sampling instants
tran 1p 2.9n
* Deviation is taken from each line's own average after three cycles. In steady
* state no dc flows in the tree, so that average is the tap, while the charge the
* first cycles leave on a line takes tens of ns to decay and is not real.
let worst = 0
meas tran mean_v11 avg v(v11) from=0.875n to=2.9n
meas tran high_v11 max v(high_v11) from=0.875n to=2.9n
meas tran low_v11 min v(low_v11) from=0.875n to=2.9n
let error = high_v11 - mean_v11
let worst = worst + (error - worst)*(error gt worst)
let error = mean_v11 - low_v11
let worst = worst + (error - worst)*(error gt worst)
meas tran mean_v10 avg v(v10) from=0.875n to=2.9n
meas tran high_v10 max v(high_v10) from=0.875n to=2.9n
meas tran low_v10 min v(low_v10) from=0.875n to=2.9n
let error = high_v10 - mean_v10
let worst = worst + (error - worst)*(error gt worst)
let error = mean_v10 - low_v10
let worst = worst + (error - worst)*(error gt worst)
meas tran mean_v01 avg v(v01) from=0.875n to=2.9n
meas tran high_v01 max v(high_v01) from=0.875n to=2.9n
meas tran low_v01 min v(low_v01) from=0.875n to=2.9n
let error = high_v01 - mean_v01
let worst = worst + (error - worst)*(error gt worst)
let error = mean_v01 - low_v01
let worst = worst + (error - worst)*(error gt worst)
meas tran mean_v00 avg v(v00) from=0.875n to=2.9n
meas tran high_v00 max v(high_v00) from=0.875n to=2.9n
meas tran low_v00 min v(low_v00) from=0.875n to=2.9n
let error = high_v00 - mean_v00
let worst = worst + (error - worst)*(error gt worst)
let error = mean_v00 - low_v00
let worst = worst + (error - worst)*(error gt worst)
meas tran mean_vmon avg v(vmon) from=0.875n to=2.9n
meas tran high_vmon max v(high_vmon) from=0.875n to=2.9n
meas tran low_vmon min v(low_vmon) from=0.875n to=2.9n
let error = high_vmon - mean_vmon
let worst = worst + (error - worst)*(error gt worst)
let error = mean_vmon - low_vmon
let worst = worst + (error - worst)*(error gt worst)
let vref_disturb_mv = worst*1e3
print vref_disturb_mv

* settling after one tap
* Clocks, windows and data are held still, so only the code edge and the line RC
* move and this run steps at up to 10 ps. At 20 ps the solver stalls at ff.
alter @Vck_p0[pulse] = [ 0 0 0 15p 15p 100p 250p 1 ]
alter @Vck_p90[pulse] = [ 0 0 0 15p 15p 100p 250p 1 ]
alter @Vck_p180[pulse] = [ 0 0 0 15p 15p 100p 250p 1 ]
alter @Vck_p270[pulse] = [ 0 0 0 15p 15p 100p 250p 1 ]
alter @Vwin[pulse] = [ 0 0 0 1p 1p 3p 250p 1 ]
alter @Vwin_p0[pulse] = [ 0 0 0 1p 1p 3p 250p 1 ]
alter @Vdata[pwl] = [ 0 0 1n 0 ]
tran 10p 60n
meas tran settled_v11 when v(miss_v11)=1m fall=last
meas tran settled_vmon when v(miss_vmon)=1m fall=last
let last = settled_v11 + (settled_vmon - settled_v11)*(settled_vmon gt settled_v11)
let settle_1tap_ns = (last - 3e-9)*1e9
print settle_1tap_ns

.endc
.end
