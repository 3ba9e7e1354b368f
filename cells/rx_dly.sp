* -----------------------------------------------------------------------------
* rx_dly.sp   switched-load clock delay, 5-bit fine and 2-bit coarse
* -----------------------------------------------------------------------------

.subckt rx_dly ckb fine0 fine1 fine2 fine3 fine4 coarse0 coarse1 upd ck8 ck8b vdd vss

* ------------------------------------------------------------ code latches
* Each latch is open while upd is high. The NMOS write gate passes a weak high
* that the PMOS hold gate restores to the rail once upd falls.
Nf0w        f0_x     upd      fine0    vss  nmos_rvt l=20n nfin=1  $ write gate
Nf0ip       f0_n     f0_x     vdd      vdd  pmos_rvt l=20n nfin=1  $ storage inverter
Nf0in       f0_n     f0_x     vss      vss  nmos_rvt l=20n nfin=1  $ storage inverter
Nf0fp       f0       f0_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ feedback and true output
Nf0fn       f0       f0_n     vss      vss  nmos_rvt l=20n nfin=1  $ feedback and true output
Nf0h        f0_x     upd      f0       vdd  pmos_rvt l=20n nfin=1  $ hold gate
Nf1w        f1_x     upd      fine1    vss  nmos_rvt l=20n nfin=1  $ write gate
Nf1ip       f1_n     f1_x     vdd      vdd  pmos_rvt l=20n nfin=1  $ storage inverter
Nf1in       f1_n     f1_x     vss      vss  nmos_rvt l=20n nfin=1  $ storage inverter
Nf1fp       f1       f1_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ feedback and true output
Nf1fn       f1       f1_n     vss      vss  nmos_rvt l=20n nfin=1  $ feedback and true output
Nf1h        f1_x     upd      f1       vdd  pmos_rvt l=20n nfin=1  $ hold gate
Nf2w        f2_x     upd      fine2    vss  nmos_rvt l=20n nfin=1  $ write gate
Nf2ip       f2_n     f2_x     vdd      vdd  pmos_rvt l=20n nfin=1  $ storage inverter
Nf2in       f2_n     f2_x     vss      vss  nmos_rvt l=20n nfin=1  $ storage inverter
Nf2fp       f2       f2_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ feedback and true output
Nf2fn       f2       f2_n     vss      vss  nmos_rvt l=20n nfin=1  $ feedback and true output
Nf2h        f2_x     upd      f2       vdd  pmos_rvt l=20n nfin=1  $ hold gate
Nf3w        f3_x     upd      fine3    vss  nmos_rvt l=20n nfin=1  $ write gate
Nf3ip       f3_n     f3_x     vdd      vdd  pmos_rvt l=20n nfin=1  $ storage inverter
Nf3in       f3_n     f3_x     vss      vss  nmos_rvt l=20n nfin=1  $ storage inverter
Nf3fp       f3       f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ feedback and true output
Nf3fn       f3       f3_n     vss      vss  nmos_rvt l=20n nfin=1  $ feedback and true output
Nf3h        f3_x     upd      f3       vdd  pmos_rvt l=20n nfin=1  $ hold gate
Nf4w        f4_x     upd      fine4    vss  nmos_rvt l=20n nfin=1  $ write gate
Nf4ip       f4_n     f4_x     vdd      vdd  pmos_rvt l=20n nfin=1  $ storage inverter
Nf4in       f4_n     f4_x     vss      vss  nmos_rvt l=20n nfin=1  $ storage inverter
Nf4fp       f4       f4_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ feedback and true output
Nf4fn       f4       f4_n     vss      vss  nmos_rvt l=20n nfin=1  $ feedback and true output
Nf4h        f4_x     upd      f4       vdd  pmos_rvt l=20n nfin=1  $ hold gate
Nc0w        c0_x     upd      coarse0  vss  nmos_rvt l=20n nfin=1  $ write gate
Nc0ip       c0_n     c0_x     vdd      vdd  pmos_rvt l=20n nfin=1  $ storage inverter
Nc0in       c0_n     c0_x     vss      vss  nmos_rvt l=20n nfin=1  $ storage inverter
Nc0fp       c0       c0_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ feedback and true output
Nc0fn       c0       c0_n     vss      vss  nmos_rvt l=20n nfin=1  $ feedback and true output
Nc0h        c0_x     upd      c0       vdd  pmos_rvt l=20n nfin=1  $ hold gate
Nc1w        c1_x     upd      coarse1  vss  nmos_rvt l=20n nfin=1  $ write gate
Nc1ip       c1_n     c1_x     vdd      vdd  pmos_rvt l=20n nfin=1  $ storage inverter
Nc1in       c1_n     c1_x     vss      vss  nmos_rvt l=20n nfin=1  $ storage inverter
Nc1fp       c1       c1_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ feedback and true output
Nc1fn       c1       c1_n     vss      vss  nmos_rvt l=20n nfin=1  $ feedback and true output
Nc1h        c1_x     upd      c1       vdd  pmos_rvt l=20n nfin=1  $ hold gate

* ------------------------------------------------------------ fine thermometer
* fine0 to fine3 are decoded to the 15-line thermometer t4 for units 1 to 15, and
* fine4 switches the block of units 16 to 31. Every unit is the same cap and switch.
Nd2apa      t2_1     f1_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd2apb      t2_1     f0_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd2ana      t2_1     f1_n     d2a_m    vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd2anb      d2a_m    f0_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd2bpa      d2b_m    f1_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd2bpb      t2_3     f0_n     d2b_m    vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd2bna      t2_3     f1_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd2bnb      t2_3     f0_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_1pa     d3_1_m   f2       vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_1pb     t3n1     t2_1     d3_1_m   vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_1na     t3n1     f2       vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_1nb     t3n1     t2_1     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_2pa     d3_2_m   f2       vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_2pb     t3n2     f1       d3_2_m   vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_2na     t3n2     f2       vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_2nb     t3n2     f1       vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_3pa     d3_3_m   f2       vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_3pb     t3n3     t2_3     d3_3_m   vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_3na     t3n3     f2       vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_3nb     t3n3     t2_3     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_5pa     t3n5     f2       vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_5pb     t3n5     t2_1     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_5na     t3n5     f2       d3_5_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_5nb     d3_5_m   t2_1     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_6pa     t3n6     f2       vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_6pb     t3n6     f1       vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_6na     t3n6     f2       d3_6_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_6nb     d3_6_m   f1       vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_7pa     t3n7     f2       vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_7pb     t3n7     t2_3     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd3_7na     t3n7     f2       d3_7_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd3_7nb     d3_7_m   t2_3     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_1pa     t4_1     f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_1pb     t4_1     t3n1     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_1na     t4_1     f3_n     d4_1_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_1nb     d4_1_m   t3n1     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_2pa     t4_2     f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_2pb     t4_2     t3n2     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_2na     t4_2     f3_n     d4_2_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_2nb     d4_2_m   t3n2     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_3pa     t4_3     f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_3pb     t4_3     t3n3     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_3na     t4_3     f3_n     d4_3_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_3nb     d4_3_m   t3n3     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_4pa     t4_4     f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_4pb     t4_4     f2_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_4na     t4_4     f3_n     d4_4_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_4nb     d4_4_m   f2_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_5pa     t4_5     f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_5pb     t4_5     t3n5     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_5na     t4_5     f3_n     d4_5_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_5nb     d4_5_m   t3n5     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_6pa     t4_6     f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_6pb     t4_6     t3n6     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_6na     t4_6     f3_n     d4_6_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_6nb     d4_6_m   t3n6     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_7pa     t4_7     f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_7pb     t4_7     t3n7     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_7na     t4_7     f3_n     d4_7_m   vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_7nb     d4_7_m   t3n7     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_9pa     d4_9_m   f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_9pb     t4_9     t3n1     d4_9_m   vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_9na     t4_9     f3_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_9nb     t4_9     t3n1     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_10pa    d4_10_m  f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_10pb    t4_10    t3n2     d4_10_m  vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_10na    t4_10    f3_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_10nb    t4_10    t3n2     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_11pa    d4_11_m  f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_11pb    t4_11    t3n3     d4_11_m  vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_11na    t4_11    f3_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_11nb    t4_11    t3n3     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_12pa    d4_12_m  f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_12pb    t4_12    f2_n     d4_12_m  vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_12na    t4_12    f3_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_12nb    t4_12    f2_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_13pa    d4_13_m  f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_13pb    t4_13    t3n5     d4_13_m  vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_13na    t4_13    f3_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_13nb    t4_13    t3n5     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_14pa    d4_14_m  f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_14pb    t4_14    t3n6     d4_14_m  vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_14na    t4_14    f3_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_14nb    t4_14    t3n6     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_15pa    d4_15_m  f3_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_15pb    t4_15    t3n7     d4_15_m  vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nd4_15na    t4_15    f3_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nd4_15nb    t4_15    t3n7     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate

* ------------------------------------------------------------ coarse thermometer
* gc0, gc1 and gc2 each switch one coarse group, so a coarse step only adds or
* removes loads and never swaps them.
Nk1pa       tc1      c0_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nk1pb       tc1      c1_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nk1na       tc1      c0_n     k1_m     vss  nmos_rvt l=20n nfin=1  $ decode gate
Nk1nb       k1_m     c1_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nk3pa       k3_m     c0_n     vdd      vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nk3pb       tc3      c1_n     k3_m     vdd  pmos_rvt l=20n nfin=1  $ decode gate
Nk3na       tc3      c0_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate
Nk3nb       tc3      c1_n     vss      vss  nmos_rvt l=20n nfin=1  $ decode gate

* ------------------------------------------------------------ load gate ramps
* Every load gate is driven through an RC of about 1 ns, so a code step moves the
* delay by only a few ps per clock cycle.
Rrt1       t4_1     gt1      {200k*rscale}
Crt1       gt1      vss      {5f*cscale}
Rrt2       t4_2     gt2      {200k*rscale}
Crt2       gt2      vss      {5f*cscale}
Rrt3       t4_3     gt3      {200k*rscale}
Crt3       gt3      vss      {5f*cscale}
Rrt4       t4_4     gt4      {200k*rscale}
Crt4       gt4      vss      {5f*cscale}
Rrt5       t4_5     gt5      {200k*rscale}
Crt5       gt5      vss      {5f*cscale}
Rrt6       t4_6     gt6      {200k*rscale}
Crt6       gt6      vss      {5f*cscale}
Rrt7       t4_7     gt7      {200k*rscale}
Crt7       gt7      vss      {5f*cscale}
Rrt8       f3       gt8      {200k*rscale}
Crt8       gt8      vss      {5f*cscale}
Rrt9       t4_9     gt9      {200k*rscale}
Crt9       gt9      vss      {5f*cscale}
Rrt10      t4_10    gt10     {200k*rscale}
Crt10      gt10     vss      {5f*cscale}
Rrt11      t4_11    gt11     {200k*rscale}
Crt11      gt11     vss      {5f*cscale}
Rrt12      t4_12    gt12     {200k*rscale}
Crt12      gt12     vss      {5f*cscale}
Rrt13      t4_13    gt13     {200k*rscale}
Crt13      gt13     vss      {5f*cscale}
Rrt14      t4_14    gt14     {200k*rscale}
Crt14      gt14     vss      {5f*cscale}
Rrt15      t4_15    gt15     {200k*rscale}
Crt15      gt15     vss      {5f*cscale}
Rrf4       f4       gf4      {200k*rscale}
Crf4       gf4      vss      {5f*cscale}
Rrc0       tc1      gc0      {200k*rscale}
Crc0       gc0      vss      {5f*cscale}
Rrc1       c1       gc1      {200k*rscale}
Crc1       gc1      vss      {5f*cscale}
Rrc2       tc3      gc2      {200k*rscale}
Crc2       gc2      vss      {5f*cscale}

* ------------------------------------------------------------ delay chain
Ns1p        d1       ckb      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns1n        d1       ckb      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns2p        d2       d1       vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns2n        d2       d1       vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns3p        d3       d2       vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns3n        d3       d2       vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns4p        d4       d3       vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns4n        d4       d3       vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns5p        d5       d4       vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns5n        d5       d4       vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns6p        d6       d5       vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns6n        d6       d5       vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns7p        d7       d6       vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns7n        d7       d6       vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns8p        d8       d7       vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns8n        d8       d7       vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns9p        d9       d8       vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns9n        d9       d8       vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns10p       d10      d9       vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns10n       d10      d9       vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns11p       d11      d10      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns11n       d11      d10      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns12p       d12      d11      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns12n       d12      d11      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns13p       d13      d12      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns13n       d13      d12      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns14p       d14      d13      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns14n       d14      d13      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns15p       d15      d14      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns15n       d15      d14      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns16p       d16      d15      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns16n       d16      d15      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns17p       d17      d16      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns17n       d17      d16      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns18p       d18      d17      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns18n       d18      d17      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns19p       d19      d18      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns19n       d19      d18      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns20p       d20      d19      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns20n       d20      d19      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns21p       d21      d20      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns21n       d21      d20      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns22p       d22      d21      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns22n       d22      d21      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns23p       d23      d22      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns23n       d23      d22      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns24p       d24      d23      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns24n       d24      d23      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns25p       d25      d24      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns25n       d25      d24      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns26p       d26      d25      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns26n       d26      d25      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns27p       d27      d26      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns27n       d27      d26      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns28p       d28      d27      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns28n       d28      d27      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns29p       d29      d28      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns29n       d29      d28      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns30p       d30      d29      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns30n       d30      d29      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns31p       d31      d30      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns31n       d31      d30      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns32p       d32      d31      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns32n       d32      d31      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns33p       d33      d32      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns33n       d33      d32      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns34p       d34      d33      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns34n       d34      d33      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns35p       d35      d34      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns35n       d35      d34      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns36p       d36      d35      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns36n       d36      d35      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns37p       d37      d36      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns37n       d37      d36      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns38p       d38      d37      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns38n       d38      d37      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns39p       d39      d38      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns39n       d39      d38      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage
Ns40p       d40      d39      vdd      vdd  pmos_rvt l=20n nfin=3  $ chain stage
Ns40n       d40      d39      vss      vss  nmos_rvt l=20n nfin=2  $ chain stage

* ------------------------------------------------------------ switched loads
* Each cap hangs from its stage and is grounded through an NMOS, so both edges see
* the same load. Fine units alternate between stages of opposite polarity. Each
* coarse group takes every third stage, and the later groups are slightly smaller
* because a loaded chain has slower edges, on which a unit adds more delay. That
* keeps every coarse step at least 1.4 ps inside the fine range at ff.
Cf1        d1       sf1      {0.36f*cscale}
Nwf1        sf1      gt1      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf2        d2       sf2      {0.36f*cscale}
Nwf2        sf2      gt2      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf3        d3       sf3      {0.36f*cscale}
Nwf3        sf3      gt3      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf4        d4       sf4      {0.36f*cscale}
Nwf4        sf4      gt4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf5        d5       sf5      {0.36f*cscale}
Nwf5        sf5      gt5      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf6        d6       sf6      {0.36f*cscale}
Nwf6        sf6      gt6      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf7        d7       sf7      {0.36f*cscale}
Nwf7        sf7      gt7      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf8        d8       sf8      {0.36f*cscale}
Nwf8        sf8      gt8      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf9        d9       sf9      {0.36f*cscale}
Nwf9        sf9      gt9      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf10       d10      sf10     {0.36f*cscale}
Nwf10       sf10     gt10     vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf11       d11      sf11     {0.36f*cscale}
Nwf11       sf11     gt11     vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf12       d12      sf12     {0.36f*cscale}
Nwf12       sf12     gt12     vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf13       d13      sf13     {0.36f*cscale}
Nwf13       sf13     gt13     vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf14       d14      sf14     {0.36f*cscale}
Nwf14       sf14     gt14     vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf15       d15      sf15     {0.36f*cscale}
Nwf15       sf15     gt15     vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch
Cf16       d16      sf16     {0.36f*cscale}
Nwf16       sf16     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf17       d17      sf17     {0.36f*cscale}
Nwf17       sf17     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf18       d18      sf18     {0.36f*cscale}
Nwf18       sf18     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf19       d19      sf19     {0.36f*cscale}
Nwf19       sf19     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf20       d20      sf20     {0.36f*cscale}
Nwf20       sf20     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf21       d21      sf21     {0.36f*cscale}
Nwf21       sf21     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf22       d22      sf22     {0.36f*cscale}
Nwf22       sf22     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf23       d23      sf23     {0.36f*cscale}
Nwf23       sf23     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf24       d24      sf24     {0.36f*cscale}
Nwf24       sf24     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf25       d25      sf25     {0.36f*cscale}
Nwf25       sf25     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf26       d26      sf26     {0.36f*cscale}
Nwf26       sf26     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf27       d27      sf27     {0.36f*cscale}
Nwf27       sf27     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf28       d28      sf28     {0.36f*cscale}
Nwf28       sf28     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf29       d29      sf29     {0.36f*cscale}
Nwf29       sf29     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf30       d30      sf30     {0.36f*cscale}
Nwf30       sf30     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cf31       d31      sf31     {0.36f*cscale}
Nwf31       sf31     gf4      vss      vss  nmos_rvt l=20n nfin=1  $ fine unit switch, fine4 block
Cc0_3      d3       sc0_3    {0.64f*cscale}
Nwc0_3      sc0_3    gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_6      d6       sc0_6    {0.64f*cscale}
Nwc0_6      sc0_6    gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_9      d9       sc0_9    {0.64f*cscale}
Nwc0_9      sc0_9    gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_12     d12      sc0_12   {0.64f*cscale}
Nwc0_12     sc0_12   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_15     d15      sc0_15   {0.64f*cscale}
Nwc0_15     sc0_15   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_18     d18      sc0_18   {0.64f*cscale}
Nwc0_18     sc0_18   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_21     d21      sc0_21   {0.64f*cscale}
Nwc0_21     sc0_21   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_24     d24      sc0_24   {0.64f*cscale}
Nwc0_24     sc0_24   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_27     d27      sc0_27   {0.64f*cscale}
Nwc0_27     sc0_27   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_30     d30      sc0_30   {0.64f*cscale}
Nwc0_30     sc0_30   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_33     d33      sc0_33   {0.64f*cscale}
Nwc0_33     sc0_33   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_36     d36      sc0_36   {0.64f*cscale}
Nwc0_36     sc0_36   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc0_39     d39      sc0_39   {0.64f*cscale}
Nwc0_39     sc0_39   gc0      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_1      d1       sc1_1    {0.635f*cscale}
Nwc1_1      sc1_1    gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_4      d4       sc1_4    {0.635f*cscale}
Nwc1_4      sc1_4    gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_7      d7       sc1_7    {0.635f*cscale}
Nwc1_7      sc1_7    gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_10     d10      sc1_10   {0.635f*cscale}
Nwc1_10     sc1_10   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_13     d13      sc1_13   {0.635f*cscale}
Nwc1_13     sc1_13   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_16     d16      sc1_16   {0.635f*cscale}
Nwc1_16     sc1_16   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_19     d19      sc1_19   {0.635f*cscale}
Nwc1_19     sc1_19   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_22     d22      sc1_22   {0.635f*cscale}
Nwc1_22     sc1_22   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_25     d25      sc1_25   {0.635f*cscale}
Nwc1_25     sc1_25   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_28     d28      sc1_28   {0.635f*cscale}
Nwc1_28     sc1_28   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_31     d31      sc1_31   {0.635f*cscale}
Nwc1_31     sc1_31   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_34     d34      sc1_34   {0.635f*cscale}
Nwc1_34     sc1_34   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc1_37     d37      sc1_37   {0.635f*cscale}
Nwc1_37     sc1_37   gc1      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_2      d2       sc2_2    {0.63f*cscale}
Nwc2_2      sc2_2    gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_5      d5       sc2_5    {0.63f*cscale}
Nwc2_5      sc2_5    gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_8      d8       sc2_8    {0.63f*cscale}
Nwc2_8      sc2_8    gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_11     d11      sc2_11   {0.63f*cscale}
Nwc2_11     sc2_11   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_14     d14      sc2_14   {0.63f*cscale}
Nwc2_14     sc2_14   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_17     d17      sc2_17   {0.63f*cscale}
Nwc2_17     sc2_17   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_20     d20      sc2_20   {0.63f*cscale}
Nwc2_20     sc2_20   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_23     d23      sc2_23   {0.63f*cscale}
Nwc2_23     sc2_23   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_26     d26      sc2_26   {0.63f*cscale}
Nwc2_26     sc2_26   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_29     d29      sc2_29   {0.63f*cscale}
Nwc2_29     sc2_29   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_32     d32      sc2_32   {0.63f*cscale}
Nwc2_32     sc2_32   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_35     d35      sc2_35   {0.63f*cscale}
Nwc2_35     sc2_35   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch
Cc2_38     d38      sc2_38   {0.63f*cscale}
Nwc2_38     sc2_38   gc2      vss      vss  nmos_rvt l=20n nfin=4  $ coarse unit switch

* ------------------------------------------------------------ output splitter
* The pass gate stands in for one inverter delay, and the cross-coupled pair pulls
* the last of the skew out of ck8 and ck8b.
Noap        ea       d40      vdd      vdd  pmos_rvt l=20n nfin=3  $ true branch, chain ratio
Noan        ea       d40      vss      vss  nmos_rvt l=20n nfin=2  $ true branch, chain ratio
Nobp        ck8      ea       vdd      vdd  pmos_rvt l=20n nfin=6  $ drives divider clock pins
Nobn        ck8      ea       vss      vss  nmos_rvt l=20n nfin=4  $ drives divider clock pins
Npgn        eb       vdd      d40      vss  nmos_rvt l=20n nfin=1  $ always-on pass gate
Npgp        eb       vss      d40      vdd  pmos_rvt l=20n nfin=2  $ always-on pass gate, helps the rising edge
Nocp        ck8b     eb       vdd      vdd  pmos_rvt l=20n nfin=6  $ drives divider clock pins
Nocn        ck8b     eb       vss      vss  nmos_rvt l=20n nfin=4  $ drives divider clock pins
Nxap        ck8b     ck8      vdd      vdd  pmos_rvt l=20n nfin=1  $ skew lock, weak
Nxan        ck8b     ck8      vss      vss  nmos_rvt l=20n nfin=1  $ skew lock, weak
Nxbp        ck8      ck8b     vdd      vdd  pmos_rvt l=20n nfin=1  $ skew lock, weak
Nxbn        ck8      ck8b     vss      vss  nmos_rvt l=20n nfin=1  $ skew lock, weak

* ------------------------------------------------------------ wire loads
Cw_f0_x       f0_x     vss {0.15f*wire_scale}
Cw_f0_n       f0_n     vss {0.15f*wire_scale}
Cw_f0         f0       vss {0.15f*wire_scale}
Cw_f1_x       f1_x     vss {0.15f*wire_scale}
Cw_f1_n       f1_n     vss {0.15f*wire_scale}
Cw_f1         f1       vss {0.15f*wire_scale}
Cw_f2_x       f2_x     vss {0.15f*wire_scale}
Cw_f2_n       f2_n     vss {0.15f*wire_scale}
Cw_f2         f2       vss {0.15f*wire_scale}
Cw_f3_x       f3_x     vss {0.15f*wire_scale}
Cw_f3_n       f3_n     vss {0.15f*wire_scale}
Cw_f3         f3       vss {0.15f*wire_scale}
Cw_f4_x       f4_x     vss {0.15f*wire_scale}
Cw_f4_n       f4_n     vss {0.15f*wire_scale}
Cw_f4         f4       vss {0.15f*wire_scale}
Cw_c0_x       c0_x     vss {0.15f*wire_scale}
Cw_c0_n       c0_n     vss {0.15f*wire_scale}
Cw_c0         c0       vss {0.15f*wire_scale}
Cw_c1_x       c1_x     vss {0.15f*wire_scale}
Cw_c1_n       c1_n     vss {0.15f*wire_scale}
Cw_c1         c1       vss {0.15f*wire_scale}
Cw_k1_m       k1_m     vss {0.15f*wire_scale}
Cw_tc1        tc1      vss {0.15f*wire_scale}
Cw_k3_m       k3_m     vss {0.15f*wire_scale}
Cw_tc3        tc3      vss {0.15f*wire_scale}
Cw_d2a_m      d2a_m    vss {0.15f*wire_scale}
Cw_d2b_m      d2b_m    vss {0.15f*wire_scale}
Cw_t2_1       t2_1     vss {0.15f*wire_scale}
Cw_t2_3       t2_3     vss {0.15f*wire_scale}
Cw_d3_1_m     d3_1_m   vss {0.15f*wire_scale}
Cw_t3n1       t3n1     vss {0.15f*wire_scale}
Cw_d3_2_m     d3_2_m   vss {0.15f*wire_scale}
Cw_t3n2       t3n2     vss {0.15f*wire_scale}
Cw_d3_3_m     d3_3_m   vss {0.15f*wire_scale}
Cw_t3n3       t3n3     vss {0.15f*wire_scale}
Cw_d3_5_m     d3_5_m   vss {0.15f*wire_scale}
Cw_t3n5       t3n5     vss {0.15f*wire_scale}
Cw_d3_6_m     d3_6_m   vss {0.15f*wire_scale}
Cw_t3n6       t3n6     vss {0.15f*wire_scale}
Cw_d3_7_m     d3_7_m   vss {0.15f*wire_scale}
Cw_t3n7       t3n7     vss {0.15f*wire_scale}
Cw_d4_1_m     d4_1_m   vss {0.15f*wire_scale}
Cw_t4_1       t4_1     vss {0.15f*wire_scale}
Cw_d4_2_m     d4_2_m   vss {0.15f*wire_scale}
Cw_t4_2       t4_2     vss {0.15f*wire_scale}
Cw_d4_3_m     d4_3_m   vss {0.15f*wire_scale}
Cw_t4_3       t4_3     vss {0.15f*wire_scale}
Cw_d4_4_m     d4_4_m   vss {0.15f*wire_scale}
Cw_t4_4       t4_4     vss {0.15f*wire_scale}
Cw_d4_5_m     d4_5_m   vss {0.15f*wire_scale}
Cw_t4_5       t4_5     vss {0.15f*wire_scale}
Cw_d4_6_m     d4_6_m   vss {0.15f*wire_scale}
Cw_t4_6       t4_6     vss {0.15f*wire_scale}
Cw_d4_7_m     d4_7_m   vss {0.15f*wire_scale}
Cw_t4_7       t4_7     vss {0.15f*wire_scale}
Cw_d4_9_m     d4_9_m   vss {0.15f*wire_scale}
Cw_t4_9       t4_9     vss {0.15f*wire_scale}
Cw_d4_10_m    d4_10_m  vss {0.15f*wire_scale}
Cw_t4_10      t4_10    vss {0.15f*wire_scale}
Cw_d4_11_m    d4_11_m  vss {0.15f*wire_scale}
Cw_t4_11      t4_11    vss {0.15f*wire_scale}
Cw_d4_12_m    d4_12_m  vss {0.15f*wire_scale}
Cw_t4_12      t4_12    vss {0.15f*wire_scale}
Cw_d4_13_m    d4_13_m  vss {0.15f*wire_scale}
Cw_t4_13      t4_13    vss {0.15f*wire_scale}
Cw_d4_14_m    d4_14_m  vss {0.15f*wire_scale}
Cw_t4_14      t4_14    vss {0.15f*wire_scale}
Cw_d4_15_m    d4_15_m  vss {0.15f*wire_scale}
Cw_t4_15      t4_15    vss {0.15f*wire_scale}
Cw_gt1        gt1      vss {0.15f*wire_scale}
Cw_gt2        gt2      vss {0.15f*wire_scale}
Cw_gt3        gt3      vss {0.15f*wire_scale}
Cw_gt4        gt4      vss {0.15f*wire_scale}
Cw_gt5        gt5      vss {0.15f*wire_scale}
Cw_gt6        gt6      vss {0.15f*wire_scale}
Cw_gt7        gt7      vss {0.15f*wire_scale}
Cw_gt8        gt8      vss {0.15f*wire_scale}
Cw_gt9        gt9      vss {0.15f*wire_scale}
Cw_gt10       gt10     vss {0.15f*wire_scale}
Cw_gt11       gt11     vss {0.15f*wire_scale}
Cw_gt12       gt12     vss {0.15f*wire_scale}
Cw_gt13       gt13     vss {0.15f*wire_scale}
Cw_gt14       gt14     vss {0.15f*wire_scale}
Cw_gt15       gt15     vss {0.15f*wire_scale}
Cw_gf4        gf4      vss {0.15f*wire_scale}
Cw_gc0        gc0      vss {0.15f*wire_scale}
Cw_gc1        gc1      vss {0.15f*wire_scale}
Cw_gc2        gc2      vss {0.15f*wire_scale}
Cw_d1         d1       vss {0.15f*wire_scale}
Cw_d2         d2       vss {0.15f*wire_scale}
Cw_d3         d3       vss {0.15f*wire_scale}
Cw_d4         d4       vss {0.15f*wire_scale}
Cw_d5         d5       vss {0.15f*wire_scale}
Cw_d6         d6       vss {0.15f*wire_scale}
Cw_d7         d7       vss {0.15f*wire_scale}
Cw_d8         d8       vss {0.15f*wire_scale}
Cw_d9         d9       vss {0.15f*wire_scale}
Cw_d10        d10      vss {0.15f*wire_scale}
Cw_d11        d11      vss {0.15f*wire_scale}
Cw_d12        d12      vss {0.15f*wire_scale}
Cw_d13        d13      vss {0.15f*wire_scale}
Cw_d14        d14      vss {0.15f*wire_scale}
Cw_d15        d15      vss {0.15f*wire_scale}
Cw_d16        d16      vss {0.15f*wire_scale}
Cw_d17        d17      vss {0.15f*wire_scale}
Cw_d18        d18      vss {0.15f*wire_scale}
Cw_d19        d19      vss {0.15f*wire_scale}
Cw_d20        d20      vss {0.15f*wire_scale}
Cw_d21        d21      vss {0.15f*wire_scale}
Cw_d22        d22      vss {0.15f*wire_scale}
Cw_d23        d23      vss {0.15f*wire_scale}
Cw_d24        d24      vss {0.15f*wire_scale}
Cw_d25        d25      vss {0.15f*wire_scale}
Cw_d26        d26      vss {0.15f*wire_scale}
Cw_d27        d27      vss {0.15f*wire_scale}
Cw_d28        d28      vss {0.15f*wire_scale}
Cw_d29        d29      vss {0.15f*wire_scale}
Cw_d30        d30      vss {0.15f*wire_scale}
Cw_d31        d31      vss {0.15f*wire_scale}
Cw_d32        d32      vss {0.15f*wire_scale}
Cw_d33        d33      vss {0.15f*wire_scale}
Cw_d34        d34      vss {0.15f*wire_scale}
Cw_d35        d35      vss {0.15f*wire_scale}
Cw_d36        d36      vss {0.15f*wire_scale}
Cw_d37        d37      vss {0.15f*wire_scale}
Cw_d38        d38      vss {0.15f*wire_scale}
Cw_d39        d39      vss {0.15f*wire_scale}
Cw_d40        d40      vss {0.15f*wire_scale}
Cw_sf1        sf1      vss {0.15f*wire_scale}
Cw_sf2        sf2      vss {0.15f*wire_scale}
Cw_sf3        sf3      vss {0.15f*wire_scale}
Cw_sf4        sf4      vss {0.15f*wire_scale}
Cw_sf5        sf5      vss {0.15f*wire_scale}
Cw_sf6        sf6      vss {0.15f*wire_scale}
Cw_sf7        sf7      vss {0.15f*wire_scale}
Cw_sf8        sf8      vss {0.15f*wire_scale}
Cw_sf9        sf9      vss {0.15f*wire_scale}
Cw_sf10       sf10     vss {0.15f*wire_scale}
Cw_sf11       sf11     vss {0.15f*wire_scale}
Cw_sf12       sf12     vss {0.15f*wire_scale}
Cw_sf13       sf13     vss {0.15f*wire_scale}
Cw_sf14       sf14     vss {0.15f*wire_scale}
Cw_sf15       sf15     vss {0.15f*wire_scale}
Cw_sf16       sf16     vss {0.15f*wire_scale}
Cw_sf17       sf17     vss {0.15f*wire_scale}
Cw_sf18       sf18     vss {0.15f*wire_scale}
Cw_sf19       sf19     vss {0.15f*wire_scale}
Cw_sf20       sf20     vss {0.15f*wire_scale}
Cw_sf21       sf21     vss {0.15f*wire_scale}
Cw_sf22       sf22     vss {0.15f*wire_scale}
Cw_sf23       sf23     vss {0.15f*wire_scale}
Cw_sf24       sf24     vss {0.15f*wire_scale}
Cw_sf25       sf25     vss {0.15f*wire_scale}
Cw_sf26       sf26     vss {0.15f*wire_scale}
Cw_sf27       sf27     vss {0.15f*wire_scale}
Cw_sf28       sf28     vss {0.15f*wire_scale}
Cw_sf29       sf29     vss {0.15f*wire_scale}
Cw_sf30       sf30     vss {0.15f*wire_scale}
Cw_sf31       sf31     vss {0.15f*wire_scale}
Cw_sc0_3      sc0_3    vss {0.15f*wire_scale}
Cw_sc0_6      sc0_6    vss {0.15f*wire_scale}
Cw_sc0_9      sc0_9    vss {0.15f*wire_scale}
Cw_sc0_12     sc0_12   vss {0.15f*wire_scale}
Cw_sc0_15     sc0_15   vss {0.15f*wire_scale}
Cw_sc0_18     sc0_18   vss {0.15f*wire_scale}
Cw_sc0_21     sc0_21   vss {0.15f*wire_scale}
Cw_sc0_24     sc0_24   vss {0.15f*wire_scale}
Cw_sc0_27     sc0_27   vss {0.15f*wire_scale}
Cw_sc0_30     sc0_30   vss {0.15f*wire_scale}
Cw_sc0_33     sc0_33   vss {0.15f*wire_scale}
Cw_sc0_36     sc0_36   vss {0.15f*wire_scale}
Cw_sc0_39     sc0_39   vss {0.15f*wire_scale}
Cw_sc1_1      sc1_1    vss {0.15f*wire_scale}
Cw_sc1_4      sc1_4    vss {0.15f*wire_scale}
Cw_sc1_7      sc1_7    vss {0.15f*wire_scale}
Cw_sc1_10     sc1_10   vss {0.15f*wire_scale}
Cw_sc1_13     sc1_13   vss {0.15f*wire_scale}
Cw_sc1_16     sc1_16   vss {0.15f*wire_scale}
Cw_sc1_19     sc1_19   vss {0.15f*wire_scale}
Cw_sc1_22     sc1_22   vss {0.15f*wire_scale}
Cw_sc1_25     sc1_25   vss {0.15f*wire_scale}
Cw_sc1_28     sc1_28   vss {0.15f*wire_scale}
Cw_sc1_31     sc1_31   vss {0.15f*wire_scale}
Cw_sc1_34     sc1_34   vss {0.15f*wire_scale}
Cw_sc1_37     sc1_37   vss {0.15f*wire_scale}
Cw_sc2_2      sc2_2    vss {0.15f*wire_scale}
Cw_sc2_5      sc2_5    vss {0.15f*wire_scale}
Cw_sc2_8      sc2_8    vss {0.15f*wire_scale}
Cw_sc2_11     sc2_11   vss {0.15f*wire_scale}
Cw_sc2_14     sc2_14   vss {0.15f*wire_scale}
Cw_sc2_17     sc2_17   vss {0.15f*wire_scale}
Cw_sc2_20     sc2_20   vss {0.15f*wire_scale}
Cw_sc2_23     sc2_23   vss {0.15f*wire_scale}
Cw_sc2_26     sc2_26   vss {0.15f*wire_scale}
Cw_sc2_29     sc2_29   vss {0.15f*wire_scale}
Cw_sc2_32     sc2_32   vss {0.15f*wire_scale}
Cw_sc2_35     sc2_35   vss {0.15f*wire_scale}
Cw_sc2_38     sc2_38   vss {0.15f*wire_scale}
Cw_ea         ea       vss {0.15f*wire_scale}
Cw_eb         eb       vss {0.15f*wire_scale}
Cw_ck8        ck8      vss {0.15f*wire_scale}
Cw_ck8b       ck8b     vss {0.15f*wire_scale}

.ends rx_dly
