* -----------------------------------------------------------------------------
* rx_calsw.sp   bus switch between pad and calibration level
* -----------------------------------------------------------------------------
.subckt rx_calsw pad vcal cal bus vdd vss

* cal complement
Nmp_calb  cal_b cal vdd vdd pmos_rvt l=20n nfin=2   $ static level, only drives the pad switch gate
Nmn_calb  cal_b cal vss vss nmos_rvt l=20n nfin=1   $ static level

* data path
Nmn_pad   pad cal_b bus vss nmos_lvt l=20n nfin=128 $ about 120 ohm at 370 mV tt, lvt for low leak into an idle pad

* calibration path
Nmn_cal   vcal cal bus vss nmos_lvt l=20n nfin=2    $ slow path, lvt keeps bus-to-vmon leakage low in operation

* wire loads
Cw_cal_b  cal_b vss {0.15f*wire_scale}
Cw_bus    bus   vss {0.15f*wire_scale}
.ends rx_calsw
