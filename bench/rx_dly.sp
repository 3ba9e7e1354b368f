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

* ------------------------------------------------------------ start state
* The operating point at some codes went through gmin stepping with singular
* matrices, so the chain is preset to the levels it settles to with ckb low.
.nodeset v(xd.d1)={vdd} v(xd.d2)=0 v(xd.d3)={vdd} v(xd.d4)=0 v(xd.d5)={vdd} v(xd.d6)=0 v(xd.d7)={vdd} v(xd.d8)=0 v(xd.d9)={vdd} v(xd.d10)=0
.nodeset v(xd.d11)={vdd} v(xd.d12)=0 v(xd.d13)={vdd} v(xd.d14)=0 v(xd.d15)={vdd} v(xd.d16)=0 v(xd.d17)={vdd} v(xd.d18)=0 v(xd.d19)={vdd} v(xd.d20)=0
.nodeset v(xd.d21)={vdd} v(xd.d22)=0 v(xd.d23)={vdd} v(xd.d24)=0 v(xd.d25)={vdd} v(xd.d26)=0 v(xd.d27)={vdd} v(xd.d28)=0 v(xd.d29)={vdd} v(xd.d30)=0
.nodeset v(xd.d31)={vdd} v(xd.d32)=0 v(xd.d33)={vdd} v(xd.d34)=0 v(xd.d35)={vdd} v(xd.d36)=0 v(xd.d37)={vdd} v(xd.d38)=0 v(xd.d39)={vdd} v(xd.d40)=0
.nodeset v(xd.ea)={vdd} v(ck8)=0 v(xd.eb)=0 v(ck8b)={vdd}

* ------------------------------------------------------------ code sweep
* Codes are static parameters, so every code is a fresh run from its operating
* point with upd high. One deck with all the lines in parallel ran too slowly.
* The first pulses out of the loaded chain shrink at ss, and at some codes one
* vanishes, so edges cannot be paired by count. Each code is timed on settled
* edges after 1.2 ns instead, from ckb through every fourth stage to ck8. Four
* stages take less than a clock period at every code, so each hop is its rising
* edge time difference modulo the period, and the delay is their sum.
.control
save ckb ck8 vdd xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
reset
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df00c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df01c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df02c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df03c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df04c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df05c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df06c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df07c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df08c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df09c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df10c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df11c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df12c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df13c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df14c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df15c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df16c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df17c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df18c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df19c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df20c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df21c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df22c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df23c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df24c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df25c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df26c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df27c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df28c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df29c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df30c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df31c0 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df00c1 = dly
set df00c1 = "$&df00c1"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=0
reset
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df31c1 = dly
set df31c1 = "$&df31c1"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=1
reset
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df00c2 = dly
set df00c2 = "$&df00c2"
destroy all
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=0
alterparam b6=1
reset
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df31c2 = dly
set df31c2 = "$&df31c2"
destroy all
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
alterparam b6=1
reset
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df00c3 = dly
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
tran 0.5p 1.4n
let vh = 0.5*v(vdd)[0]
meas tran tper_s when v(ckb)=$&vh rise=1 td=1.1n
meas tran tckb_s when v(ckb)=$&vh rise=2 td=1.1n
let per = tckb_s - tper_s
meas tran tckb_s when v(ckb)=$&vh rise=1 td=1.2n
let tlast = tckb_s
let dly = 0
foreach node xd.d4 xd.d8 xd.d12 xd.d16 xd.d20 xd.d24 xd.d28 xd.d32 xd.d36 xd.d40 ck8
  meas tran tnext_s when v($node)=$&vh rise=1 td=1.2n
  let hop = tnext_s - tlast
  let dly = dly + hop - per*floor(hop/per)
  let tlast = tnext_s
end
let df31c3 = dly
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
let frange1 = 1e12*($df31c1 - $df00c1)
let frange2 = 1e12*($df31c2 - $df00c2)
let frange3 = 1e12*($df31c3 - $df00c3)
let inside = (co1 le frange)*(co2 le frange1)*(co3 le frange2)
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
echo fine_range_c1_ps = $&frange1
echo fine_range_c2_ps = $&frange2
echo fine_range_c3_ps = $&frange3
echo coarse_inside_fine = $&inside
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
let x = 1e12*$df31c1
echo code f31c1: delay $&x ps
let x = 1e12*$df00c2
echo code f00c2: delay $&x ps
let x = 1e12*$df31c2
echo code f31c2: delay $&x ps
let x = 1e12*$df00c3
echo code f00c3: delay $&x ps
let x = 1e12*$df31c3
echo code f31c3: delay $&x ps
.endc

.end
