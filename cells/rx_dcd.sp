* -----------------------------------------------------------------------------
* rx_dcd.sp   chopped quadrature detector for the duty loop
* -----------------------------------------------------------------------------

.subckt rx_dcd p0 p90 p180 p270 chop strobe dec vdd vss

* ------------------------------------------------------------ chop drivers
Nchip      chopb    chop     vdd      vdd  pmos_rvt  l=20n nfin=1  $ static, drives 16 gates
Nchin      chopb    chop     vss      vss  nmos_rvt  l=20n nfin=1  $ static, drives 16 gates
Nchtp      chopt    chopb    vdd      vdd  pmos_rvt  l=20n nfin=1  $ static, drives 16 gates
Nchtn      chopt    chopb    vss      vss  nmos_rvt  l=20n nfin=1  $ static, drives 16 gates

* ------------------------------------------------------------ input swap
* Branch a takes p0 and p90 at chop 0 and p90 and p180 at chop 1, branch b the
* other pair. The swap stands ahead of the gates, the filters and the comparator,
* so the offset of each of them changes sign with chop.
Naup0      ua       chopb    p0       vss  nmos_rvt  l=20n nfin=1  $ swap gate
Naup0p     ua       chopt    p0       vdd  pmos_rvt  l=20n nfin=1  $ swap gate
Naup9      ua       chopt    p90      vss  nmos_rvt  l=20n nfin=1  $ swap gate
Naup9p     ua       chopb    p90      vdd  pmos_rvt  l=20n nfin=1  $ swap gate
Navp9      va       chopb    p90      vss  nmos_rvt  l=20n nfin=1  $ swap gate
Navp9p     va       chopt    p90      vdd  pmos_rvt  l=20n nfin=1  $ swap gate
Navp18     va       chopt    p180     vss  nmos_rvt  l=20n nfin=1  $ swap gate
Navp18p    va       chopb    p180     vdd  pmos_rvt  l=20n nfin=1  $ swap gate
Nbup9      ub       chopb    p90      vss  nmos_rvt  l=20n nfin=1  $ swap gate
Nbup9p     ub       chopt    p90      vdd  pmos_rvt  l=20n nfin=1  $ swap gate
Nbup0      ub       chopt    p0       vss  nmos_rvt  l=20n nfin=1  $ swap gate
Nbup0p     ub       chopb    p0       vdd  pmos_rvt  l=20n nfin=1  $ swap gate
Nbvp18     vb       chopb    p180     vss  nmos_rvt  l=20n nfin=1  $ swap gate
Nbvp18p    vb       chopt    p180     vdd  pmos_rvt  l=20n nfin=1  $ swap gate
Nbvp9      vb       chopt    p90      vss  nmos_rvt  l=20n nfin=1  $ swap gate
Nbvp9p     vb       chopb    p90      vdd  pmos_rvt  l=20n nfin=1  $ swap gate

* ------------------------------------------------------------ load dummies
* p90 feeds four swap gates and p0 and p180 two each. Two more gates on each of
* p0 and p180, one of them on, into a gate load like a NAND input, keep the three
* phases' loads equal in both chop states.
Nd0a       dm0      chopb    p0       vss  nmos_rvt  l=20n nfin=1  $ load dummy
Nd0ap      dm0      chopt    p0       vdd  pmos_rvt  l=20n nfin=1  $ load dummy
Nd0b       dm0      chopt    p0       vss  nmos_rvt  l=20n nfin=1  $ load dummy
Nd0bp      dm0      chopb    p0       vdd  pmos_rvt  l=20n nfin=1  $ load dummy
Nd0gp      dm0o     dm0      vdd      vdd  pmos_rvt  l=20n nfin=1  $ NAND input load
Nd0gn      dm0o     dm0      vss      vss  nmos_rvt  l=20n nfin=1  $ NAND input load
Nd18a      dm18     chopb    p180     vss  nmos_rvt  l=20n nfin=1  $ load dummy
Nd18ap     dm18     chopt    p180     vdd  pmos_rvt  l=20n nfin=1  $ load dummy
Nd18b      dm18     chopt    p180     vss  nmos_rvt  l=20n nfin=1  $ load dummy
Nd18bp     dm18     chopb    p180     vdd  pmos_rvt  l=20n nfin=1  $ load dummy
Nd18gp     dm18o    dm18     vdd      vdd  pmos_rvt  l=20n nfin=1  $ NAND input load
Nd18gn     dm18o    dm18     vss      vss  nmos_rvt  l=20n nfin=1  $ NAND input load

* ------------------------------------------------------------ overlap gates
* Each NAND is low while both of its phases are high, so its average falls as the
* overlap grows, 5.6 mV a ps of p0 to p90 between the branches at 0.7 V.
Nnap1      na       ua       vdd      vdd  pmos_rvt  l=20n nfin=1  $ drives the 25k filter
Nnap2      na       va       vdd      vdd  pmos_rvt  l=20n nfin=1  $ drives the 25k filter
Nnan1      na       ua       nam      vss  nmos_rvt  l=20n nfin=1  $ drives the 25k filter
Nnan2      nam      va       vss      vss  nmos_rvt  l=20n nfin=1  $ drives the 25k filter
Nnbp1      nb       ub       vdd      vdd  pmos_rvt  l=20n nfin=1  $ drives the 25k filter
Nnbp2      nb       vb       vdd      vdd  pmos_rvt  l=20n nfin=1  $ drives the 25k filter
Nnbn1      nb       ub       nbm      vss  nmos_rvt  l=20n nfin=1  $ drives the 25k filter
Nnbn2      nbm      vb       vss      vss  nmos_rvt  l=20n nfin=1  $ drives the 25k filter

* ------------------------------------------------------------ averaging filters
* Two poles of 0.5 ns each leave about 2 mV of 4 GHz ripple, which the strobe
* samples at a fixed phase and the chop swaps with the branches. They settle a
* swap of +-30 mV, 5 ps of p0 to p90, to 0.5 mV within 3.5 ns, so a read waits
* two words after a code or chop change and takes the third strobe.
Rfa1       na       fa1      {25k*rscale}
Cfa1       fa1      vss      {20f*cscale}
Rfa2       fa1      fa       {25k*rscale}
Cfa2       fa       vss      {20f*cscale}
Rfb1       nb       fb1      {25k*rscale}
Cfb1       fb1      vss      {20f*cscale}
Rfb2       fb1      fb       {25k*rscale}
Cfb2       fb       vss      {20f*cscale}

* ------------------------------------------------------------ preamplifier
* A static pair ahead of the latch sets the detector's offset, so an operating
* point gives it, and it divides the latch's own offset by its gain of about 2.
* The cross-coupled loads are half the diode loads, which raises the gain and
* keeps the stage free of hysteresis.
Nptl       ptail    vdd      vss      vss  nmos_rvt  l=20n nfin=2  $ about 20 uA, always on
Npia       pa       fa       ptail    vss  nmos_rvt  l=20n nfin=4  $ input pair
Npib       pb       fb       ptail    vss  nmos_rvt  l=20n nfin=4  $ matches Npia
Npda       pa       pa       vdd      vdd  pmos_rvt  l=20n nfin=2  $ diode load
Npdb       pb       pb       vdd      vdd  pmos_rvt  l=20n nfin=2  $ diode load
Npxa       pa       pb       vdd      vdd  pmos_rvt  l=20n nfin=1  $ cross load, half the diode
Npxb       pb       pa       vdd      vdd  pmos_rvt  l=20n nfin=1  $ cross load, half the diode

* ------------------------------------------------------------ comparator
* PMOS-input StrongARM for the preamplifier's low common mode. The side with the
* lower input, that is the higher filter output, rises and wins.
Nckp       strb     strobe   vdd      vdd  pmos_rvt  l=20n nfin=1  $ strobe inverter
Nckn       strb     strobe   vss      vss  nmos_rvt  l=20n nfin=1  $ strobe inverter
Ntail      tail     strb     vdd      vdd  pmos_rvt  l=20n nfin=4  $ 2 ns strobe, speed not critical
Nina       da       pa       tail     vdd  pmos_rvt  l=20n nfin=4  $ input pair
Ninb       db       pb       tail     vdd  pmos_rvt  l=20n nfin=4  $ matches Nina
Nlpa       la       lb       da       vdd  pmos_rvt  l=20n nfin=2  $ regeneration
Nlpb       lb       la       db       vdd  pmos_rvt  l=20n nfin=2  $ matches Nlpa
Nlna       la       lb       vss      vss  nmos_rvt  l=20n nfin=1  $ holds the losing side low
Nlnb       lb       la       vss      vss  nmos_rvt  l=20n nfin=1  $ matches Nlna
Nrda       da       strb     vss      vss  nmos_rvt  l=20n nfin=1  $ reset while strobe is low
Nrdb       db       strb     vss      vss  nmos_rvt  l=20n nfin=1  $ reset while strobe is low
Nrla       la       strb     vss      vss  nmos_rvt  l=20n nfin=1  $ reset while strobe is low
Nrlb       lb       strb     vss      vss  nmos_rvt  l=20n nfin=1  $ reset while strobe is low

* ------------------------------------------------------------ hold latch
* sa and sb fall on a decision and set the NAND latch; both stay high in reset,
* so dec holds between strobes. q rises when lb wins, that is when fb is the
* higher, the branch a overlap the larger.
Nsap       sa       la       vdd      vdd  pmos_rvt  l=20n nfin=1  $ restores high in reset
Nsan       sa       la       vss      vss  nmos_rvt  l=20n nfin=1  $ decision edge is the fall
Nsbp       sb       lb       vdd      vdd  pmos_rvt  l=20n nfin=1  $ restores high in reset
Nsbn       sb       lb       vss      vss  nmos_rvt  l=20n nfin=1  $ decision edge is the fall
Nqp1       q        sb       vdd      vdd  pmos_rvt  l=20n nfin=1  $ NAND latch
Nqp2       q        qb       vdd      vdd  pmos_rvt  l=20n nfin=1  $ NAND latch
Nqn1       q        sb       qm       vss  nmos_rvt  l=20n nfin=1  $ NAND latch
Nqn2       qm       qb       vss      vss  nmos_rvt  l=20n nfin=1  $ NAND latch
Nqbp1      qb       sa       vdd      vdd  pmos_rvt  l=20n nfin=1  $ NAND latch
Nqbp2      qb       q        vdd      vdd  pmos_rvt  l=20n nfin=1  $ NAND latch
Nqbn1      qb       sa       qbm      vss  nmos_rvt  l=20n nfin=1  $ NAND latch
Nqbn2      qbm      q        vss      vss  nmos_rvt  l=20n nfin=1  $ NAND latch
Ndnp       decn     q        vdd      vdd  pmos_rvt  l=20n nfin=1  $ output buffer
Ndnn       decn     q        vss      vss  nmos_rvt  l=20n nfin=1  $ output buffer
Ndop       dec      decn     vdd      vdd  pmos_rvt  l=20n nfin=2  $ drives the logic's input
Ndon       dec      decn     vss      vss  nmos_rvt  l=20n nfin=2  $ drives the logic's input

* ------------------------------------------------------------ p270 load dummies
* The detector compares p0, p90 and p180 only, but p270 leaves rx_div4p's latch B
* beside p90, and any load that p90 carries alone puts the two apart, which the
* duty step cannot remove. p270 therefore takes p90's load: four gates, two of
* them on in either chop state, each pair into a node with a NAND input load.
Nd27a      dm27a    chopt    p270     vss  nmos_rvt  l=20n nfin=1  $ load dummy, as Naup9
Nd27ap     dm27a    chopb    p270     vdd  pmos_rvt  l=20n nfin=1  $ load dummy, as Naup9p
Nd27b      dm27a    chopb    p270     vss  nmos_rvt  l=20n nfin=1  $ load dummy, as Navp9
Nd27bp     dm27a    chopt    p270     vdd  pmos_rvt  l=20n nfin=1  $ load dummy, as Navp9p
Nd27c      dm27b    chopb    p270     vss  nmos_rvt  l=20n nfin=1  $ load dummy, as Nbup9
Nd27cp     dm27b    chopt    p270     vdd  pmos_rvt  l=20n nfin=1  $ load dummy, as Nbup9p
Nd27d      dm27b    chopt    p270     vss  nmos_rvt  l=20n nfin=1  $ load dummy, as Nbvp9
Nd27dp     dm27b    chopb    p270     vdd  pmos_rvt  l=20n nfin=1  $ load dummy, as Nbvp9p
Nd27gap    dm27ao   dm27a    vdd      vdd  pmos_rvt  l=20n nfin=1  $ NAND input load
Nd27gan    dm27ao   dm27a    vss      vss  nmos_rvt  l=20n nfin=1  $ NAND input load
Nd27gbp    dm27bo   dm27b    vdd      vdd  pmos_rvt  l=20n nfin=1  $ NAND input load
Nd27gbn    dm27bo   dm27b    vss      vss  nmos_rvt  l=20n nfin=1  $ NAND input load

* ------------------------------------------------------------ wire loads
Cw_ua       ua       vss {0.15f*wire_scale}
Cw_va       va       vss {0.15f*wire_scale}
Cw_ub       ub       vss {0.15f*wire_scale}
Cw_vb       vb       vss {0.15f*wire_scale}
Cw_dm0      dm0      vss {0.15f*wire_scale}
Cw_dm18     dm18     vss {0.15f*wire_scale}
Cw_dm27a    dm27a    vss {0.15f*wire_scale}
Cw_dm27b    dm27b    vss {0.15f*wire_scale}
Cw_na       na       vss {0.15f*wire_scale}
Cw_nb       nb       vss {0.15f*wire_scale}
Cw_pa       pa       vss {0.15f*wire_scale}
Cw_pb       pb       vss {0.15f*wire_scale}
Cw_la       la       vss {0.15f*wire_scale}
Cw_lb       lb       vss {0.15f*wire_scale}
Cw_q        q        vss {0.15f*wire_scale}
Cw_qb       qb       vss {0.15f*wire_scale}

.ends rx_dcd
