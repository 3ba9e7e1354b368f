rx_dly bench
* -----------------------------------------------------------------------------
* rx_dly.sp   delay against fine and coarse code
* -----------------------------------------------------------------------------

.option rshunt=1e8 itl1=400
.param edge=15p half={0.5/(gbps/2)*1n}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0

* ------------------------------------------------------------ supplies and clock
Vdd       vdd      0        {vdd}
Vss       vss      0        0
Vclk      src      0        pulse(0 {vdd} 50p {edge} {edge} {half-edge} {2*half})
Rclk      src      clk      100
Ndrp      m        clk      vdd      vdd  pmos_rvt l=20n nfin=3
Ndrn      m        clk      vss      vss  nmos_rvt l=20n nfin=2
Ndsp      ckb      m        vdd      vdd  pmos_rvt l=20n nfin=6
Ndsn      ckb      m        vss      vss  nmos_rvt l=20n nfin=4

* ------------------------------------------------------------ codes and strobe
Vfine0    fine0    0        {b0*vdd}
Vfine1    fine1    0        {b1*vdd}
Vfine2    fine2    0        {b2*vdd}
Vfine3    fine3    0        {b3*vdd}
Vfine4    fine4    0        {b4*vdd}
Vcoarse0  coarse0  0        {b5*vdd}
Vcoarse1  coarse1  0        {b6*vdd}
Vupd      upd      0        pwl(0 {vdd} 100p {vdd} 120p 0)

* ------------------------------------------------------------ delay line under test
Xd        ckb fine0 fine1 fine2 fine3 fine4 coarse0 coarse1 upd ck8 ck8b vdd vss rx_dly
Cck8      ck8      vss      3f
Cck8b     ck8b     vss      3f

* ------------------------------------------------------------ code sweep
* Codes are static parameters, so every code is a fresh run from its operating
* point with upd high. One deck with all the lines in parallel ran too slowly.
.control
save ckb ck8 vdd
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df00c0 = tck8_s - tckb_s
set df00c0 = "$&df00c0"
destroy all
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df01c0 = tck8_s - tckb_s
set df01c0 = "$&df01c0"
destroy all
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df02c0 = tck8_s - tckb_s
set df02c0 = "$&df02c0"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df03c0 = tck8_s - tckb_s
set df03c0 = "$&df03c0"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df04c0 = tck8_s - tckb_s
set df04c0 = "$&df04c0"
destroy all
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df05c0 = tck8_s - tckb_s
set df05c0 = "$&df05c0"
destroy all
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df06c0 = tck8_s - tckb_s
set df06c0 = "$&df06c0"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df07c0 = tck8_s - tckb_s
set df07c0 = "$&df07c0"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df08c0 = tck8_s - tckb_s
set df08c0 = "$&df08c0"
destroy all
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df09c0 = tck8_s - tckb_s
set df09c0 = "$&df09c0"
destroy all
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df10c0 = tck8_s - tckb_s
set df10c0 = "$&df10c0"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df11c0 = tck8_s - tckb_s
set df11c0 = "$&df11c0"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df12c0 = tck8_s - tckb_s
set df12c0 = "$&df12c0"
destroy all
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df13c0 = tck8_s - tckb_s
set df13c0 = "$&df13c0"
destroy all
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df14c0 = tck8_s - tckb_s
set df14c0 = "$&df14c0"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df15c0 = tck8_s - tckb_s
set df15c0 = "$&df15c0"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df16c0 = tck8_s - tckb_s
set df16c0 = "$&df16c0"
destroy all
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df17c0 = tck8_s - tckb_s
set df17c0 = "$&df17c0"
destroy all
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df18c0 = tck8_s - tckb_s
set df18c0 = "$&df18c0"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df19c0 = tck8_s - tckb_s
set df19c0 = "$&df19c0"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df20c0 = tck8_s - tckb_s
set df20c0 = "$&df20c0"
destroy all
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df21c0 = tck8_s - tckb_s
set df21c0 = "$&df21c0"
destroy all
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df22c0 = tck8_s - tckb_s
set df22c0 = "$&df22c0"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df23c0 = tck8_s - tckb_s
set df23c0 = "$&df23c0"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df24c0 = tck8_s - tckb_s
set df24c0 = "$&df24c0"
destroy all
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df25c0 = tck8_s - tckb_s
set df25c0 = "$&df25c0"
destroy all
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df26c0 = tck8_s - tckb_s
set df26c0 = "$&df26c0"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df27c0 = tck8_s - tckb_s
set df27c0 = "$&df27c0"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df28c0 = tck8_s - tckb_s
set df28c0 = "$&df28c0"
destroy all
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df29c0 = tck8_s - tckb_s
set df29c0 = "$&df29c0"
destroy all
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df30c0 = tck8_s - tckb_s
set df30c0 = "$&df30c0"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df31c0 = tck8_s - tckb_s
set df31c0 = "$&df31c0"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
alterparam b6=0
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df00c1 = tck8_s - tckb_s
set df00c1 = "$&df00c1"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=1
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df00c2 = tck8_s - tckb_s
set df00c2 = "$&df00c2"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
alterparam b6=1
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df00c3 = tck8_s - tckb_s
set df00c3 = "$&df00c3"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
reset
tran 0.5p 1.0n
let vh = 0.5*v(vdd)[0]
meas tran tck8_s when v(ck8)=$&vh rise=2
meas tran tckb_s when v(ckb)=$&vh rise=2
let df31c3 = tck8_s - tckb_s
set df31c3 = "$&df31c3"
destroy all

compose steps values $df01c0 $df02c0 $df03c0 $df04c0 $df05c0 $df06c0 $df07c0 $df08c0 $df09c0 $df10c0 $df11c0 $df12c0 $df13c0 $df14c0 $df15c0 $df16c0 $df17c0 $df18c0 $df19c0 $df20c0 $df21c0 $df22c0 $df23c0 $df24c0 $df25c0 $df26c0 $df27c0 $df28c0 $df29c0 $df30c0 $df31c0
compose lower values $df00c0 $df01c0 $df02c0 $df03c0 $df04c0 $df05c0 $df06c0 $df07c0 $df08c0 $df09c0 $df10c0 $df11c0 $df12c0 $df13c0 $df14c0 $df15c0 $df16c0 $df17c0 $df18c0 $df19c0 $df20c0 $df21c0 $df22c0 $df23c0 $df24c0 $df25c0 $df26c0 $df27c0 $df28c0 $df29c0 $df30c0
let steps = steps - lower
let smin = 1e12*vecmin(steps)
let smax = 1e12*vecmax(steps)
let smean = 1e12*($df31c0 - $df00c0)/31
let frange = 1e12*($df31c0 - $df00c0)
let co1 = 1e12*($df00c1 - $df00c0)
let co2 = 1e12*($df00c2 - $df00c1)
let co3 = 1e12*($df00c3 - $df00c2)
let range = 1e12*($df31c3 - $df00c0)
let dmin = 1e12*$df00c0
let dmid = 1e12*$df16c0
let dmax = 1e12*$df31c3
let mono = (smin gt 0)*(co1 gt 0)*(co2 gt 0)*(co3 gt 0)
echo step_min_ps = $&smin
echo step_max_ps = $&smax
echo step_mean_ps = $&smean
echo fine_range_ps = $&frange
echo coarse1_ps = $&co1
echo coarse2_ps = $&co2
echo coarse3_ps = $&co3
echo range_ps = $&range
echo delay_code0_ps = $&dmin
echo delay_fine16_ps = $&dmid
echo delay_max_ps = $&dmax
echo monotonic = $&mono
let x = 1e12*$df00c0
echo code f00c0: delay $&x ps
let x = 1e12*$df01c0
echo code f01c0: delay $&x ps
let x = 1e12*$df02c0
echo code f02c0: delay $&x ps
let x = 1e12*$df03c0
echo code f03c0: delay $&x ps
let x = 1e12*$df04c0
echo code f04c0: delay $&x ps
let x = 1e12*$df05c0
echo code f05c0: delay $&x ps
let x = 1e12*$df06c0
echo code f06c0: delay $&x ps
let x = 1e12*$df07c0
echo code f07c0: delay $&x ps
let x = 1e12*$df08c0
echo code f08c0: delay $&x ps
let x = 1e12*$df09c0
echo code f09c0: delay $&x ps
let x = 1e12*$df10c0
echo code f10c0: delay $&x ps
let x = 1e12*$df11c0
echo code f11c0: delay $&x ps
let x = 1e12*$df12c0
echo code f12c0: delay $&x ps
let x = 1e12*$df13c0
echo code f13c0: delay $&x ps
let x = 1e12*$df14c0
echo code f14c0: delay $&x ps
let x = 1e12*$df15c0
echo code f15c0: delay $&x ps
let x = 1e12*$df16c0
echo code f16c0: delay $&x ps
let x = 1e12*$df17c0
echo code f17c0: delay $&x ps
let x = 1e12*$df18c0
echo code f18c0: delay $&x ps
let x = 1e12*$df19c0
echo code f19c0: delay $&x ps
let x = 1e12*$df20c0
echo code f20c0: delay $&x ps
let x = 1e12*$df21c0
echo code f21c0: delay $&x ps
let x = 1e12*$df22c0
echo code f22c0: delay $&x ps
let x = 1e12*$df23c0
echo code f23c0: delay $&x ps
let x = 1e12*$df24c0
echo code f24c0: delay $&x ps
let x = 1e12*$df25c0
echo code f25c0: delay $&x ps
let x = 1e12*$df26c0
echo code f26c0: delay $&x ps
let x = 1e12*$df27c0
echo code f27c0: delay $&x ps
let x = 1e12*$df28c0
echo code f28c0: delay $&x ps
let x = 1e12*$df29c0
echo code f29c0: delay $&x ps
let x = 1e12*$df30c0
echo code f30c0: delay $&x ps
let x = 1e12*$df31c0
echo code f31c0: delay $&x ps
let x = 1e12*$df00c1
echo code f00c1: delay $&x ps
let x = 1e12*$df00c2
echo code f00c2: delay $&x ps
let x = 1e12*$df00c3
echo code f00c3: delay $&x ps
let x = 1e12*$df31c3
echo code f31c3: delay $&x ps
.endc

.end
