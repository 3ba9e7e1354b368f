rx_calsw bench
* -----------------------------------------------------------------------------
* rx_calsw.sp   pad path resistance, bandwidth, isolation, cal settling
* -----------------------------------------------------------------------------

* The sparse solver, a 10 Gohm shunt on every node and more dc iterations keep the
* operating points free of singular matrices. KLU is faster but hits them. Gear
* stalls at the start of the ff transient, so trap is used.
.option method=trap rshunt=1e10 itl1=400

* -----------------------------------------------------------------------------
* bus load
* -----------------------------------------------------------------------------
* 50 um of M4 fed at its centre, two 12.5 um pi sections each way, and the 17
* slicer inputs of the bit spread along it.
.subckt rx_calsw_bus bus far ref vdd vss
Rwire_a1 bus   near1 {12.5*20.3*wire_scale}
Rwire_a2 near1 near2 {12.5*20.3*wire_scale}
Rwire_b1 bus   far1  {12.5*20.3*wire_scale}
Rwire_b2 far1  far   {12.5*20.3*wire_scale}
Cwire_0  bus   vss   {2*1.125f*wire_scale}
Cwire_a1 near1 vss   {2.25f*wire_scale}
Cwire_a2 near2 vss   {1.125f*wire_scale}
Cwire_b1 far1  vss   {2.25f*wire_scale}
Cwire_b2 far   vss   {1.125f*wire_scale}

* slicers held in reset, trim code 32
Xs0  near1 ref vss vss vss vss vss vss vdd q0  qb0  vdd vss rx_slicer
Xs1  near1 ref vss vss vss vss vss vss vdd q1  qb1  vdd vss rx_slicer
Xs2  near1 ref vss vss vss vss vss vss vdd q2  qb2  vdd vss rx_slicer
Xs3  near1 ref vss vss vss vss vss vss vdd q3  qb3  vdd vss rx_slicer
Xs4  near2 ref vss vss vss vss vss vss vdd q4  qb4  vdd vss rx_slicer
Xs5  near2 ref vss vss vss vss vss vss vdd q5  qb5  vdd vss rx_slicer
Xs6  near2 ref vss vss vss vss vss vss vdd q6  qb6  vdd vss rx_slicer
Xs7  near2 ref vss vss vss vss vss vss vdd q7  qb7  vdd vss rx_slicer
Xs8  far1  ref vss vss vss vss vss vss vdd q8  qb8  vdd vss rx_slicer
Xs9  far1  ref vss vss vss vss vss vss vdd q9  qb9  vdd vss rx_slicer
Xs10 far1  ref vss vss vss vss vss vss vdd q10 qb10 vdd vss rx_slicer
Xs11 far1  ref vss vss vss vss vss vss vdd q11 qb11 vdd vss rx_slicer
Xs12 far   ref vss vss vss vss vss vss vdd q12 qb12 vdd vss rx_slicer
Xs13 far   ref vss vss vss vss vss vss vdd q13 qb13 vdd vss rx_slicer
Xs14 far   ref vss vss vss vss vss vss vdd q14 qb14 vdd vss rx_slicer
Xs15 far   ref vss vss vss vss vss vss vdd q15 qb15 vdd vss rx_slicer
Xs16 far   ref vss vss vss vss vss vss vdd q16 qb16 vdd vss rx_slicer
.ends rx_calsw_bus

* -----------------------------------------------------------------------------
* supplies and levels
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vref  ref   0 0.15
Vhigh high  0 {vdd}

* -----------------------------------------------------------------------------
* pad path resistance
* -----------------------------------------------------------------------------
* 10 uA pushed from the bus into a pad held at 50, 200 and 370 mV
Vpad_50  pad_50  0 50m
Xsw_50   pad_50  ref 0 bus_50  vdd 0 rx_calsw
Iron_50  0 bus_50  10u
Vpad_200 pad_200 0 200m
Xsw_200  pad_200 ref 0 bus_200 vdd 0 rx_calsw
Iron_200 0 bus_200 10u
Vpad_370 pad_370 0 370m
Xsw_370  pad_370 ref 0 bus_370 vdd 0 rx_calsw
Iron_370 0 bus_370 10u

* -----------------------------------------------------------------------------
* pad to bus bandwidth
* -----------------------------------------------------------------------------
Vbw      drive_bw 0 dc 0.3 ac 1
Rbw      drive_bw pad_bw 25
Xpad_bw  pad_bw pad_esd
Xsw_bw   pad_bw ref 0 bus_bw vdd 0 rx_calsw
Xbus_bw  bus_bw far_bw ref vdd 0 rx_calsw_bus

* -----------------------------------------------------------------------------
* isolation with cal asserted
* -----------------------------------------------------------------------------
* The pad sits at 0 V, as with the transmitter idle, and the calibration level
* comes from the top tap of a real rx_vref, which leaks worst into an idle pad.
Viso      drive_iso 0 dc 0 ac 1
Riso      drive_iso pad_iso 25
Xpad_iso  pad_iso pad_esd
Xsw_iso   pad_iso vcal_iso vdd bus_iso vdd 0 rx_calsw
Xbus_iso  bus_iso far_iso ref vdd 0 rx_calsw_bus

* -----------------------------------------------------------------------------
* cal settling
* -----------------------------------------------------------------------------
* cal rises at 1 ns with the pad at 0.3 V, so the bus charge lands on vmon (tap 31).
Vset      pad_set 0 0.3
Vcal_set  cal_set 0 pwl(0 0 1n 0 1.02n {vdd})
Xsw_set   pad_set vmon_set cal_set bus_set vdd 0 rx_calsw
Xbus_set  bus_set far_set ref vdd 0 rx_calsw_bus

* -----------------------------------------------------------------------------
* calibration levels
* -----------------------------------------------------------------------------
* v11 sits on tap 63 for the isolation copy and vmon on tap 31 for settling.
Xvref
+ high high high high high high
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ 0 high high high high high
+ vcal_iso unused10 unused01 unused00 vmon_set vdd 0 rx_vref

* -----------------------------------------------------------------------------
* analyses
* -----------------------------------------------------------------------------
* Resistance, bandwidth and settling need an operating point, an ac sweep and a
* transient, which ngspice runs in batch only from a control block.
.control

* pad path resistance
op
let ron_50_ohm  = (v(bus_50)  - v(pad_50))/10e-6
let ron_200_ohm = (v(bus_200) - v(pad_200))/10e-6
let ron_370_ohm = (v(bus_370) - v(pad_370))/10e-6
print ron_50_ohm ron_200_ohm ron_370_ohm
let cal_leak_mv = (v(bus_iso) - v(vdd)*69/148)*1e3
print cal_leak_mv

* bandwidth at the far slicer and isolation at 8 GHz
ac dec 50 100meg 200g
let response = vdb(far_bw) - vdb(pad_bw)
meas ac bandwidth_hz when response=-3
let bandwidth_ghz = bandwidth_hz/1e9
print bandwidth_ghz
let leak = vdb(bus_iso) - vdb(pad_iso)
meas ac leak_8g find leak at=8g
let isolation_db = -leak_8g
print isolation_db

* bandwidth at the top of the ff eye
alter Vbw dc = 0.37
ac dec 50 100meg 200g
let response = vdb(far_bw) - vdb(pad_bw)
meas ac bandwidth_370_hz when response=-3
let bandwidth_370_ghz = bandwidth_370_hz/1e9
print bandwidth_370_ghz

* cal settling to 1 mV
* The run steps at up to 5 ps. At 20 ps the solver stalls at ss.
tran 5p 20n
meas tran vmon_rest find v(vmon_set) at=0.9n
meas tran vmon_high max v(vmon_set) from=1n to=20n
let cal_kick_mv = (vmon_high - vmon_rest)*1e3
print cal_kick_mv
let miss = abs(v(bus_set) - v(vdd)*37/148)
meas tran settled when miss=1m fall=last
let cal_settle_ns = (settled - 1e-9)*1e9
print cal_settle_ns

.endc
.end
