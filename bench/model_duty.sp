model duty loop bench
* -----------------------------------------------------------------------------
* model_duty.sp   duty step and detector decision point, nominal
* -----------------------------------------------------------------------------

.param ui    = {1n/gbps}
.param edge  = 12p
.param tck0  = 50p
.param trst  = 250p
.param tmeas = 1.2n
.param tree  = {4f + 0.15f*wire_scale}
.param rck   = 100

* =============================================================================
* corrector copies at codes 30 and 34
* =============================================================================
* Each copy takes the 8 GHz pair through drivers of rx_dly's output strength,
* starts with its ladder node at the settled level of its code, and loads
* rx_div4p with the tree's input.
.subckt dcc_copy cks ckbs rst_n vdd vss code=32
Rck      cks      ck       {rck}
Rckb     ckbs     ckb      {rck}
Ndap     cka      ck       vdd      vdd  pmos_rvt l=20n nfin=6
Ndan     cka      ck       vss      vss  nmos_rvt l=20n nfin=4
Ndbp     ck8i     cka      vdd      vdd  pmos_rvt l=20n nfin=6
Ndbn     ck8i     cka      vss      vss  nmos_rvt l=20n nfin=4
Ndcp     ckc      ckb      vdd      vdd  pmos_rvt l=20n nfin=6
Ndcn     ckc      ckb      vss      vss  nmos_rvt l=20n nfin=4
Nddp     ck8bi    ckc      vdd      vdd  pmos_rvt l=20n nfin=6
Nddn     ck8bi    ckc      vss      vss  nmos_rvt l=20n nfin=4
Vd0      d0       vss      {vdd*(floor(code/1) - 2*floor(code/2))}
Vd1      d1       vss      {vdd*(floor(code/2) - 2*floor(code/4))}
Vd2      d2       vss      {vdd*(floor(code/4) - 2*floor(code/8))}
Vd3      d3       vss      {vdd*(floor(code/8) - 2*floor(code/16))}
Vd4      d4       vss      {vdd*(floor(code/16) - 2*floor(code/32))}
Vd5      d5       vss      {vdd*(floor(code/32) - 2*floor(code/64))}
Xdcc     ck8i ck8bi d0 d1 d2 d3 d4 d5 ck8 ck8b vdd vss rx_dcc
Xdiv4    ck8 ck8b rst_n p0 p90 p180 p270 vdd vss rx_div4p
Cp0      p0       vss      {tree}
Cp90     p90      vss      {tree}
Cp180    p180     vss      {tree}
Cp270    p270     vss      {tree}
.ends dcc_copy

Vdd      vdd      0   {vdd}
Vss      vss      0   0
Vrst     rsts     0   pwl(0 0 {trst} 0 {trst+15p} {vdd})
Rrst     rsts     rst_n   200
Vck      cks      0   pulse(0 {vdd} {tck0} {edge} {edge} {ui-edge} {2*ui})
Vckb     ckbs     0   pulse({vdd} 0 {tck0} {edge} {edge} {ui-edge} {2*ui})
Xlo      cks ckbs rst_n vdd vss dcc_copy code=30
Xhi      cks ckbs rst_n vdd vss dcc_copy code=34

* =============================================================================
* detector at chop 0 and chop 1 on ideal quadrature
* =============================================================================
* The four phases are one UI apart with 50 % duty, so each NAND average against
* the other gives the detector's own decision point.
Vp0      s0       0   pulse(0 {vdd} {tck0} {edge} {edge} {2*ui-edge} {4*ui})
Vp90     s90      0   pulse(0 {vdd} {tck0+ui} {edge} {edge} {2*ui-edge} {4*ui})
Vp180    s180     0   pulse(0 {vdd} {tck0+2*ui} {edge} {edge} {2*ui-edge} {4*ui})
Vp270    s270     0   pulse(0 {vdd} {tck0+3*ui} {edge} {edge} {2*ui-edge} {4*ui})
Rp0      s0       p0      {rck}
Rp90     s90      p90     {rck}
Rp180    s180     p180    {rck}
Rp270    s270     p270    {rck}
Vch1     chop1    0   {vdd}
Xdcd0    p0 p90 p180 p270 vss vss dec0 vdd vss rx_dcd
Xdcd1    p0 p90 p180 p270 chop1 vss dec1 vdd vss rx_dcd

* =============================================================================
* measures
* =============================================================================
* p0 to p90 of each copy over two 4 GHz cycles, each spacing wrapped into a period
.meas tran lo_r0_1  when v(xlo.p0)={vdd/2}  rise=1 td={tmeas}
.meas tran lo_r90_1 when v(xlo.p90)={vdd/2} rise=1 td={tmeas}
.meas tran lo_r0_2  when v(xlo.p0)={vdd/2}  rise=2 td={tmeas}
.meas tran lo_r90_2 when v(xlo.p90)={vdd/2} rise=2 td={tmeas}
.meas tran hi_r0_1  when v(xhi.p0)={vdd/2}  rise=1 td={tmeas}
.meas tran hi_r90_1 when v(xhi.p90)={vdd/2} rise=1 td={tmeas}
.meas tran hi_r0_2  when v(xhi.p0)={vdd/2}  rise=2 td={tmeas}
.meas tran hi_r90_2 when v(xhi.p90)={vdd/2} rise=2 td={tmeas}
.meas tran q_lo_ps param='0.5e12*((lo_r90_1 - lo_r0_1 - 4*ui*floor((lo_r90_1 - lo_r0_1)/(4*ui)))
+ + (lo_r90_2 - lo_r0_2 - 4*ui*floor((lo_r90_2 - lo_r0_2)/(4*ui))))'
.meas tran q_hi_ps param='0.5e12*((hi_r90_1 - hi_r0_1 - 4*ui*floor((hi_r90_1 - hi_r0_1)/(4*ui)))
+ + (hi_r90_2 - hi_r0_2 - 4*ui*floor((hi_r90_2 - hi_r0_2)/(4*ui))))'
.meas tran duty_step_ps param='(q_hi_ps - q_lo_ps)/4'

* NAND averages over four whole 4 GHz cycles
.meas tran na0_v avg v(xdcd0.na) from={tmeas} to={tmeas + 16*ui}
.meas tran nb0_v avg v(xdcd0.nb) from={tmeas} to={tmeas + 16*ui}
.meas tran na1_v avg v(xdcd1.na) from={tmeas} to={tmeas + 16*ui}
.meas tran nb1_v avg v(xdcd1.nb) from={tmeas} to={tmeas + 16*ui}
.meas tran split0_mv param='1e3*(na0_v - nb0_v)'
.meas tran split1_mv param='1e3*(na1_v - nb1_v)'

* =============================================================================
* analysis
* =============================================================================
.ic v(xlo.xdcc.l5)={vdd*(0.77526*(63-30)/64 + 0.22474/2)}
.ic v(xhi.xdcc.l5)={vdd*(0.77526*(63-34)/64 + 0.22474/2)}
.option method=gear klu reltol=3e-3 abstol=1e-10 vntol=3e-6
.tran 1p {tmeas + 20*ui} 0 2p uic
.end
