rx_dly_div4p bench
* -----------------------------------------------------------------------------
* rx_dly_div4p.sp   quadrature spacing over delay codes
* -----------------------------------------------------------------------------

.option rshunt=1e9 itl1=400
.param edge=15p half={0.5/(gbps/2)*1n} tree={4f+0.15f*wire_scale}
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

* ------------------------------------------------------------ codes, strobe and reset
Vfine0    fine0    0        {b0*vdd}
Vfine1    fine1    0        {b1*vdd}
Vfine2    fine2    0        {b2*vdd}
Vfine3    fine3    0        {b3*vdd}
Vfine4    fine4    0        {b4*vdd}
Vcoarse0  coarse0  0        {b5*vdd}
Vcoarse1  coarse1  0        {b6*vdd}
Vupd      upd      0        pwl(0 {vdd} 100p {vdd} 120p 0)
Vrst      rst_n    0        pwl(0 0 200p 0 220p {vdd})

* ------------------------------------------------------------ delay line, corrector at code 32, divider
Xd        ckb fine0 fine1 fine2 fine3 fine4 coarse0 coarse1 upd ck8i ck8bi vdd vss rx_dly
Xc        ck8i ck8bi vss vss vss vss vss vdd ck8 ck8b vdd vss rx_dcc
Xp        ck8 ck8b rst_n p0 p90 p180 p270 vdd vss rx_div4p
Cp0       p0       vss      {tree}
Cp90      p90      vss      {tree}
Cp180     p180     vss      {tree}
Cp270     p270     vss      {tree}

* ------------------------------------------------------------ code sweep
* Each phase edge is found after the one before it, so the spacings come out in
* order whatever the phase of the divider at the start of the window.
.control
save ck8 p0 p90 p180 p270 vdd
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f00c0 = "$&x"
let x = tp180-tp90
set q1f00c0 = "$&x"
let x = tp270-tp180
set q2f00c0 = "$&x"
let x = tp0n-tp270
set q3f00c0 = "$&x"
let x = tp0n-tp0
set perf00c0 = "$&x"
let x = tp0f-tp0
set hif00c0 = "$&x"
let x = tp0-tck
set ckpf00c0 = "$&x"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f15c0 = "$&x"
let x = tp180-tp90
set q1f15c0 = "$&x"
let x = tp270-tp180
set q2f15c0 = "$&x"
let x = tp0n-tp270
set q3f15c0 = "$&x"
let x = tp0n-tp0
set perf15c0 = "$&x"
let x = tp0f-tp0
set hif15c0 = "$&x"
let x = tp0-tck
set ckpf15c0 = "$&x"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f16c0 = "$&x"
let x = tp180-tp90
set q1f16c0 = "$&x"
let x = tp270-tp180
set q2f16c0 = "$&x"
let x = tp0n-tp270
set q3f16c0 = "$&x"
let x = tp0n-tp0
set perf16c0 = "$&x"
let x = tp0f-tp0
set hif16c0 = "$&x"
let x = tp0-tck
set ckpf16c0 = "$&x"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f31c0 = "$&x"
let x = tp180-tp90
set q1f31c0 = "$&x"
let x = tp270-tp180
set q2f31c0 = "$&x"
let x = tp0n-tp270
set q3f31c0 = "$&x"
let x = tp0n-tp0
set perf31c0 = "$&x"
let x = tp0f-tp0
set hif31c0 = "$&x"
let x = tp0-tck
set ckpf31c0 = "$&x"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
alterparam b6=0
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f00c1 = "$&x"
let x = tp180-tp90
set q1f00c1 = "$&x"
let x = tp270-tp180
set q2f00c1 = "$&x"
let x = tp0n-tp270
set q3f00c1 = "$&x"
let x = tp0n-tp0
set perf00c1 = "$&x"
let x = tp0f-tp0
set hif00c1 = "$&x"
let x = tp0-tck
set ckpf00c1 = "$&x"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
alterparam b5=1
alterparam b6=0
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f15c1 = "$&x"
let x = tp180-tp90
set q1f15c1 = "$&x"
let x = tp270-tp180
set q2f15c1 = "$&x"
let x = tp0n-tp270
set q3f15c1 = "$&x"
let x = tp0n-tp0
set perf15c1 = "$&x"
let x = tp0f-tp0
set hif15c1 = "$&x"
let x = tp0-tck
set ckpf15c1 = "$&x"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
alterparam b5=1
alterparam b6=0
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f16c1 = "$&x"
let x = tp180-tp90
set q1f16c1 = "$&x"
let x = tp270-tp180
set q2f16c1 = "$&x"
let x = tp0n-tp270
set q3f16c1 = "$&x"
let x = tp0n-tp0
set perf16c1 = "$&x"
let x = tp0f-tp0
set hif16c1 = "$&x"
let x = tp0-tck
set ckpf16c1 = "$&x"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=0
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f31c1 = "$&x"
let x = tp180-tp90
set q1f31c1 = "$&x"
let x = tp270-tp180
set q2f31c1 = "$&x"
let x = tp0n-tp270
set q3f31c1 = "$&x"
let x = tp0n-tp0
set perf31c1 = "$&x"
let x = tp0f-tp0
set hif31c1 = "$&x"
let x = tp0-tck
set ckpf31c1 = "$&x"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=1
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f00c2 = "$&x"
let x = tp180-tp90
set q1f00c2 = "$&x"
let x = tp270-tp180
set q2f00c2 = "$&x"
let x = tp0n-tp270
set q3f00c2 = "$&x"
let x = tp0n-tp0
set perf00c2 = "$&x"
let x = tp0f-tp0
set hif00c2 = "$&x"
let x = tp0-tck
set ckpf00c2 = "$&x"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
alterparam b5=0
alterparam b6=1
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f15c2 = "$&x"
let x = tp180-tp90
set q1f15c2 = "$&x"
let x = tp270-tp180
set q2f15c2 = "$&x"
let x = tp0n-tp270
set q3f15c2 = "$&x"
let x = tp0n-tp0
set perf15c2 = "$&x"
let x = tp0f-tp0
set hif15c2 = "$&x"
let x = tp0-tck
set ckpf15c2 = "$&x"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
alterparam b5=0
alterparam b6=1
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f16c2 = "$&x"
let x = tp180-tp90
set q1f16c2 = "$&x"
let x = tp270-tp180
set q2f16c2 = "$&x"
let x = tp0n-tp270
set q3f16c2 = "$&x"
let x = tp0n-tp0
set perf16c2 = "$&x"
let x = tp0f-tp0
set hif16c2 = "$&x"
let x = tp0-tck
set ckpf16c2 = "$&x"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=1
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f31c2 = "$&x"
let x = tp180-tp90
set q1f31c2 = "$&x"
let x = tp270-tp180
set q2f31c2 = "$&x"
let x = tp0n-tp270
set q3f31c2 = "$&x"
let x = tp0n-tp0
set perf31c2 = "$&x"
let x = tp0f-tp0
set hif31c2 = "$&x"
let x = tp0-tck
set ckpf31c2 = "$&x"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
alterparam b6=1
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f00c3 = "$&x"
let x = tp180-tp90
set q1f00c3 = "$&x"
let x = tp270-tp180
set q2f00c3 = "$&x"
let x = tp0n-tp270
set q3f00c3 = "$&x"
let x = tp0n-tp0
set perf00c3 = "$&x"
let x = tp0f-tp0
set hif00c3 = "$&x"
let x = tp0-tck
set ckpf00c3 = "$&x"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
alterparam b5=1
alterparam b6=1
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f15c3 = "$&x"
let x = tp180-tp90
set q1f15c3 = "$&x"
let x = tp270-tp180
set q2f15c3 = "$&x"
let x = tp0n-tp270
set q3f15c3 = "$&x"
let x = tp0n-tp0
set perf15c3 = "$&x"
let x = tp0f-tp0
set hif15c3 = "$&x"
let x = tp0-tck
set ckpf15c3 = "$&x"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
alterparam b5=1
alterparam b6=1
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f16c3 = "$&x"
let x = tp180-tp90
set q1f16c3 = "$&x"
let x = tp270-tp180
set q2f16c3 = "$&x"
let x = tp0n-tp270
set q3f16c3 = "$&x"
let x = tp0n-tp0
set perf16c3 = "$&x"
let x = tp0f-tp0
set hif16c3 = "$&x"
let x = tp0-tck
set ckpf16c3 = "$&x"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
reset
tran 0.5p 1.75n
let vh = 0.5*v(vdd)[0]
meas tran tp0 when v(p0)=$&vh rise=1 td=1.0n
meas tran tp90 when v(p90)=$&vh rise=1 td=$&tp0
meas tran tp180 when v(p180)=$&vh rise=1 td=$&tp90
meas tran tp270 when v(p270)=$&vh rise=1 td=$&tp180
meas tran tp0n when v(p0)=$&vh rise=1 td=$&tp270
meas tran tp0f when v(p0)=$&vh fall=1 td=$&tp0
let tdk = tp0 - 100e-12
meas tran tck when v(ck8)=$&vh rise=1 td=$&tdk
let x = tp90-tp0
set q0f31c3 = "$&x"
let x = tp180-tp90
set q1f31c3 = "$&x"
let x = tp270-tp180
set q2f31c3 = "$&x"
let x = tp0n-tp270
set q3f31c3 = "$&x"
let x = tp0n-tp0
set perf31c3 = "$&x"
let x = tp0f-tp0
set hif31c3 = "$&x"
let x = tp0-tck
set ckpf31c3 = "$&x"
destroy all

compose q0 values $q0f00c0 $q0f15c0 $q0f16c0 $q0f31c0 $q0f00c1 $q0f15c1 $q0f16c1 $q0f31c1 $q0f00c2 $q0f15c2 $q0f16c2 $q0f31c2 $q0f00c3 $q0f15c3 $q0f16c3 $q0f31c3
compose q1 values $q1f00c0 $q1f15c0 $q1f16c0 $q1f31c0 $q1f00c1 $q1f15c1 $q1f16c1 $q1f31c1 $q1f00c2 $q1f15c2 $q1f16c2 $q1f31c2 $q1f00c3 $q1f15c3 $q1f16c3 $q1f31c3
compose q2 values $q2f00c0 $q2f15c0 $q2f16c0 $q2f31c0 $q2f00c1 $q2f15c1 $q2f16c1 $q2f31c1 $q2f00c2 $q2f15c2 $q2f16c2 $q2f31c2 $q2f00c3 $q2f15c3 $q2f16c3 $q2f31c3
compose q3 values $q3f00c0 $q3f15c0 $q3f16c0 $q3f31c0 $q3f00c1 $q3f15c1 $q3f16c1 $q3f31c1 $q3f00c2 $q3f15c2 $q3f16c2 $q3f31c2 $q3f00c3 $q3f15c3 $q3f16c3 $q3f31c3
compose per values $perf00c0 $perf15c0 $perf16c0 $perf31c0 $perf00c1 $perf15c1 $perf16c1 $perf31c1 $perf00c2 $perf15c2 $perf16c2 $perf31c2 $perf00c3 $perf15c3 $perf16c3 $perf31c3
compose hi values $hif00c0 $hif15c0 $hif16c0 $hif31c0 $hif00c1 $hif15c1 $hif16c1 $hif31c1 $hif00c2 $hif15c2 $hif16c2 $hif31c2 $hif00c3 $hif15c3 $hif16c3 $hif31c3
compose ckp values $ckpf00c0 $ckpf15c0 $ckpf16c0 $ckpf31c0 $ckpf00c1 $ckpf15c1 $ckpf16c1 $ckpf31c1 $ckpf00c2 $ckpf15c2 $ckpf16c2 $ckpf31c2 $ckpf00c3 $ckpf15c3 $ckpf16c3 $ckpf31c3
compose qa values $q0f00c0 $q1f00c0 $q2f00c0 $q3f00c0 $q0f15c0 $q1f15c0 $q2f15c0 $q3f15c0 $q0f16c0 $q1f16c0 $q2f16c0 $q3f16c0 $q0f31c0 $q1f31c0 $q2f31c0 $q3f31c0 $q0f00c1 $q1f00c1 $q2f00c1 $q3f00c1 $q0f15c1 $q1f15c1 $q2f15c1 $q3f15c1 $q0f16c1 $q1f16c1 $q2f16c1 $q3f16c1 $q0f31c1 $q1f31c1 $q2f31c1 $q3f31c1 $q0f00c2 $q1f00c2 $q2f00c2 $q3f00c2 $q0f15c2 $q1f15c2 $q2f15c2 $q3f15c2 $q0f16c2 $q1f16c2 $q2f16c2 $q3f16c2 $q0f31c2 $q1f31c2 $q2f31c2 $q3f31c2 $q0f00c3 $q1f00c3 $q2f00c3 $q3f00c3 $q0f15c3 $q1f15c3 $q2f15c3 $q3f15c3 $q0f16c3 $q1f16c3 $q2f16c3 $q3f16c3 $q0f31c3 $q1f31c3 $q2f31c3 $q3f31c3
let x = 1e12*vecmin(q0)
echo p0_p90_min_ps = $&x
let x = 1e12*vecmax(q0)
echo p0_p90_max_ps = $&x
let x = 1e12*vecmin(qa)
echo quad_min_ps = $&x
let x = 1e12*vecmax(qa)
echo quad_max_ps = $&x
let x = 1e12*vecmin(per)
echo p0_period_min_ps = $&x
let x = 1e12*vecmax(per)
echo p0_period_max_ps = $&x
let x = 1e12*vecmin(hi)
echo p0_high_min_ps = $&x
let x = 1e12*vecmax(hi)
echo p0_high_max_ps = $&x
let x = 1e12*vecmin(ckp)
echo ck8_p0_min_ps = $&x
let x = 1e12*vecmax(ckp)
echo ck8_p0_max_ps = $&x
let x = 1e12*$q0f00c0
let y = 1e12*$ckpf00c0
echo code f00c0: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f15c0
let y = 1e12*$ckpf15c0
echo code f15c0: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f16c0
let y = 1e12*$ckpf16c0
echo code f16c0: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f31c0
let y = 1e12*$ckpf31c0
echo code f31c0: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f00c1
let y = 1e12*$ckpf00c1
echo code f00c1: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f15c1
let y = 1e12*$ckpf15c1
echo code f15c1: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f16c1
let y = 1e12*$ckpf16c1
echo code f16c1: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f31c1
let y = 1e12*$ckpf31c1
echo code f31c1: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f00c2
let y = 1e12*$ckpf00c2
echo code f00c2: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f15c2
let y = 1e12*$ckpf15c2
echo code f15c2: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f16c2
let y = 1e12*$ckpf16c2
echo code f16c2: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f31c2
let y = 1e12*$ckpf31c2
echo code f31c2: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f00c3
let y = 1e12*$ckpf00c3
echo code f00c3: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f15c3
let y = 1e12*$ckpf15c3
echo code f15c3: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f16c3
let y = 1e12*$ckpf16c3
echo code f16c3: p0 to p90 $&x ps, ck8 to p0 $&y ps
let x = 1e12*$q0f31c3
let y = 1e12*$ckpf31c3
echo code f31c3: p0 to p90 $&x ps, ck8 to p0 $&y ps
.endc

.end
