* -----------------------------------------------------------------------------
* rx_vref.sp   64-tap resistor string and five tap selectors
* -----------------------------------------------------------------------------

.subckt rx_vref_sel
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ c5 c4 c3 c2 c1 c0 out vdd vss

* code complements
Nmp_c5  c5_b c5 vdd vdd pmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmn_c5  c5_b c5 vss vss nmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmp_c4  c4_b c4 vdd vdd pmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmn_c4  c4_b c4 vss vss nmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmp_c3  c3_b c3 vdd vdd pmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmn_c3  c3_b c3 vss vss nmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmp_c2  c2_b c2 vdd vdd pmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmn_c2  c2_b c2 vss vss nmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmp_c1  c1_b c1 vdd vdd pmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmn_c1  c1_b c1 vss vss nmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmp_c0  c0_b c0 vdd vdd pmos_rvt l=20n nfin=1  $ static code, speed irrelevant
Nmn_c0  c0_b c0 vss vss nmos_rvt l=20n nfin=1  $ static code, speed irrelevant

* binary tree, lsb at the taps
* Every pass device is slvt with its gate at vdd, so the top tap (343 mV at ff) still
* sees about 0.3 V of overdrive at ss and 100 C.
* level 1, c0
N1_0_lo tap0      c0_b stage1_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_0_hi tap1      c0   stage1_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_1_lo tap2      c0_b stage1_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_1_hi tap3      c0   stage1_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_2_lo tap4      c0_b stage1_2   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_2_hi tap5      c0   stage1_2   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_3_lo tap6      c0_b stage1_3   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_3_hi tap7      c0   stage1_3   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_4_lo tap8      c0_b stage1_4   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_4_hi tap9      c0   stage1_4   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_5_lo tap10     c0_b stage1_5   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_5_hi tap11     c0   stage1_5   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_6_lo tap12     c0_b stage1_6   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_6_hi tap13     c0   stage1_6   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_7_lo tap14     c0_b stage1_7   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_7_hi tap15     c0   stage1_7   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_8_lo tap16     c0_b stage1_8   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_8_hi tap17     c0   stage1_8   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_9_lo tap18     c0_b stage1_9   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_9_hi tap19     c0   stage1_9   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_10_lo tap20     c0_b stage1_10  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_10_hi tap21     c0   stage1_10  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_11_lo tap22     c0_b stage1_11  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_11_hi tap23     c0   stage1_11  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_12_lo tap24     c0_b stage1_12  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_12_hi tap25     c0   stage1_12  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_13_lo tap26     c0_b stage1_13  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_13_hi tap27     c0   stage1_13  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_14_lo tap28     c0_b stage1_14  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_14_hi tap29     c0   stage1_14  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_15_lo tap30     c0_b stage1_15  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_15_hi tap31     c0   stage1_15  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_16_lo tap32     c0_b stage1_16  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_16_hi tap33     c0   stage1_16  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_17_lo tap34     c0_b stage1_17  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_17_hi tap35     c0   stage1_17  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_18_lo tap36     c0_b stage1_18  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_18_hi tap37     c0   stage1_18  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_19_lo tap38     c0_b stage1_19  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_19_hi tap39     c0   stage1_19  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_20_lo tap40     c0_b stage1_20  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_20_hi tap41     c0   stage1_20  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_21_lo tap42     c0_b stage1_21  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_21_hi tap43     c0   stage1_21  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_22_lo tap44     c0_b stage1_22  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_22_hi tap45     c0   stage1_22  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_23_lo tap46     c0_b stage1_23  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_23_hi tap47     c0   stage1_23  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_24_lo tap48     c0_b stage1_24  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_24_hi tap49     c0   stage1_24  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_25_lo tap50     c0_b stage1_25  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_25_hi tap51     c0   stage1_25  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_26_lo tap52     c0_b stage1_26  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_26_hi tap53     c0   stage1_26  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_27_lo tap54     c0_b stage1_27  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_27_hi tap55     c0   stage1_27  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_28_lo tap56     c0_b stage1_28  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_28_hi tap57     c0   stage1_28  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_29_lo tap58     c0_b stage1_29  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_29_hi tap59     c0   stage1_29  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_30_lo tap60     c0_b stage1_30  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_30_hi tap61     c0   stage1_30  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_31_lo tap62     c0_b stage1_31  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N1_31_hi tap63     c0   stage1_31  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
* level 2, c1
N2_0_lo stage1_0  c1_b stage2_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_0_hi stage1_1  c1   stage2_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_1_lo stage1_2  c1_b stage2_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_1_hi stage1_3  c1   stage2_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_2_lo stage1_4  c1_b stage2_2   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_2_hi stage1_5  c1   stage2_2   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_3_lo stage1_6  c1_b stage2_3   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_3_hi stage1_7  c1   stage2_3   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_4_lo stage1_8  c1_b stage2_4   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_4_hi stage1_9  c1   stage2_4   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_5_lo stage1_10 c1_b stage2_5   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_5_hi stage1_11 c1   stage2_5   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_6_lo stage1_12 c1_b stage2_6   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_6_hi stage1_13 c1   stage2_6   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_7_lo stage1_14 c1_b stage2_7   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_7_hi stage1_15 c1   stage2_7   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_8_lo stage1_16 c1_b stage2_8   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_8_hi stage1_17 c1   stage2_8   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_9_lo stage1_18 c1_b stage2_9   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_9_hi stage1_19 c1   stage2_9   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_10_lo stage1_20 c1_b stage2_10  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_10_hi stage1_21 c1   stage2_10  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_11_lo stage1_22 c1_b stage2_11  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_11_hi stage1_23 c1   stage2_11  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_12_lo stage1_24 c1_b stage2_12  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_12_hi stage1_25 c1   stage2_12  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_13_lo stage1_26 c1_b stage2_13  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_13_hi stage1_27 c1   stage2_13  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_14_lo stage1_28 c1_b stage2_14  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_14_hi stage1_29 c1   stage2_14  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_15_lo stage1_30 c1_b stage2_15  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N2_15_hi stage1_31 c1   stage2_15  vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
* level 3, c2
N3_0_lo stage2_0  c2_b stage3_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_0_hi stage2_1  c2   stage3_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_1_lo stage2_2  c2_b stage3_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_1_hi stage2_3  c2   stage3_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_2_lo stage2_4  c2_b stage3_2   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_2_hi stage2_5  c2   stage3_2   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_3_lo stage2_6  c2_b stage3_3   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_3_hi stage2_7  c2   stage3_3   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_4_lo stage2_8  c2_b stage3_4   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_4_hi stage2_9  c2   stage3_4   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_5_lo stage2_10 c2_b stage3_5   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_5_hi stage2_11 c2   stage3_5   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_6_lo stage2_12 c2_b stage3_6   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_6_hi stage2_13 c2   stage3_6   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_7_lo stage2_14 c2_b stage3_7   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N3_7_hi stage2_15 c2   stage3_7   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
* level 4, c3
N4_0_lo stage3_0  c3_b stage4_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N4_0_hi stage3_1  c3   stage4_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N4_1_lo stage3_2  c3_b stage4_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N4_1_hi stage3_3  c3   stage4_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N4_2_lo stage3_4  c3_b stage4_2   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N4_2_hi stage3_5  c3   stage4_2   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N4_3_lo stage3_6  c3_b stage4_3   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N4_3_hi stage3_7  c3   stage4_3   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
* level 5, c4
N5_0_lo stage4_0  c4_b stage5_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N5_0_hi stage4_1  c4   stage5_0   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N5_1_lo stage4_2  c4_b stage5_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N5_1_hi stage4_3  c4   stage5_1   vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
* level 6, c5
N6_0_lo stage5_0  c5_b out        vss nmos_slvt l=20n nfin=4  $ six in series set the settling time
N6_0_hi stage5_1  c5   out        vss nmos_slvt l=20n nfin=4  $ six in series set the settling time

* wire loads
Cw_c5_b  c5_b vss {0.15f*wire_scale}
Cw_c4_b  c4_b vss {0.15f*wire_scale}
Cw_c3_b  c3_b vss {0.15f*wire_scale}
Cw_c2_b  c2_b vss {0.15f*wire_scale}
Cw_c1_b  c1_b vss {0.15f*wire_scale}
Cw_c0_b  c0_b vss {0.15f*wire_scale}
Cw_stage1_0 stage1_0 vss {0.15f*wire_scale}
Cw_stage1_1 stage1_1 vss {0.15f*wire_scale}
Cw_stage1_2 stage1_2 vss {0.15f*wire_scale}
Cw_stage1_3 stage1_3 vss {0.15f*wire_scale}
Cw_stage1_4 stage1_4 vss {0.15f*wire_scale}
Cw_stage1_5 stage1_5 vss {0.15f*wire_scale}
Cw_stage1_6 stage1_6 vss {0.15f*wire_scale}
Cw_stage1_7 stage1_7 vss {0.15f*wire_scale}
Cw_stage1_8 stage1_8 vss {0.15f*wire_scale}
Cw_stage1_9 stage1_9 vss {0.15f*wire_scale}
Cw_stage1_10 stage1_10 vss {0.15f*wire_scale}
Cw_stage1_11 stage1_11 vss {0.15f*wire_scale}
Cw_stage1_12 stage1_12 vss {0.15f*wire_scale}
Cw_stage1_13 stage1_13 vss {0.15f*wire_scale}
Cw_stage1_14 stage1_14 vss {0.15f*wire_scale}
Cw_stage1_15 stage1_15 vss {0.15f*wire_scale}
Cw_stage1_16 stage1_16 vss {0.15f*wire_scale}
Cw_stage1_17 stage1_17 vss {0.15f*wire_scale}
Cw_stage1_18 stage1_18 vss {0.15f*wire_scale}
Cw_stage1_19 stage1_19 vss {0.15f*wire_scale}
Cw_stage1_20 stage1_20 vss {0.15f*wire_scale}
Cw_stage1_21 stage1_21 vss {0.15f*wire_scale}
Cw_stage1_22 stage1_22 vss {0.15f*wire_scale}
Cw_stage1_23 stage1_23 vss {0.15f*wire_scale}
Cw_stage1_24 stage1_24 vss {0.15f*wire_scale}
Cw_stage1_25 stage1_25 vss {0.15f*wire_scale}
Cw_stage1_26 stage1_26 vss {0.15f*wire_scale}
Cw_stage1_27 stage1_27 vss {0.15f*wire_scale}
Cw_stage1_28 stage1_28 vss {0.15f*wire_scale}
Cw_stage1_29 stage1_29 vss {0.15f*wire_scale}
Cw_stage1_30 stage1_30 vss {0.15f*wire_scale}
Cw_stage1_31 stage1_31 vss {0.15f*wire_scale}
Cw_stage2_0 stage2_0 vss {0.15f*wire_scale}
Cw_stage2_1 stage2_1 vss {0.15f*wire_scale}
Cw_stage2_2 stage2_2 vss {0.15f*wire_scale}
Cw_stage2_3 stage2_3 vss {0.15f*wire_scale}
Cw_stage2_4 stage2_4 vss {0.15f*wire_scale}
Cw_stage2_5 stage2_5 vss {0.15f*wire_scale}
Cw_stage2_6 stage2_6 vss {0.15f*wire_scale}
Cw_stage2_7 stage2_7 vss {0.15f*wire_scale}
Cw_stage2_8 stage2_8 vss {0.15f*wire_scale}
Cw_stage2_9 stage2_9 vss {0.15f*wire_scale}
Cw_stage2_10 stage2_10 vss {0.15f*wire_scale}
Cw_stage2_11 stage2_11 vss {0.15f*wire_scale}
Cw_stage2_12 stage2_12 vss {0.15f*wire_scale}
Cw_stage2_13 stage2_13 vss {0.15f*wire_scale}
Cw_stage2_14 stage2_14 vss {0.15f*wire_scale}
Cw_stage2_15 stage2_15 vss {0.15f*wire_scale}
Cw_stage3_0 stage3_0 vss {0.15f*wire_scale}
Cw_stage3_1 stage3_1 vss {0.15f*wire_scale}
Cw_stage3_2 stage3_2 vss {0.15f*wire_scale}
Cw_stage3_3 stage3_3 vss {0.15f*wire_scale}
Cw_stage3_4 stage3_4 vss {0.15f*wire_scale}
Cw_stage3_5 stage3_5 vss {0.15f*wire_scale}
Cw_stage3_6 stage3_6 vss {0.15f*wire_scale}
Cw_stage3_7 stage3_7 vss {0.15f*wire_scale}
Cw_stage4_0 stage4_0 vss {0.15f*wire_scale}
Cw_stage4_1 stage4_1 vss {0.15f*wire_scale}
Cw_stage4_2 stage4_2 vss {0.15f*wire_scale}
Cw_stage4_3 stage4_3 vss {0.15f*wire_scale}
Cw_stage5_0 stage5_0 vss {0.15f*wire_scale}
Cw_stage5_1 stage5_1 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends rx_vref_sel

.subckt rx_vref
+ c11_5 c11_4 c11_3 c11_2 c11_1 c11_0
+ c10_5 c10_4 c10_3 c10_2 c10_1 c10_0
+ c01_5 c01_4 c01_3 c01_2 c01_1 c01_0
+ c00_5 c00_4 c00_3 c00_2 c00_1 c00_0
+ cm_5 cm_4 cm_3 cm_2 cm_1 cm_0
+ v11 v10 v01 v00 vmon vdd vss

* resistor string, 148 units of 20 ohm
* Tap k sits at (6 + k)/148 of vdd, so a tap is at most 5 mV at 0.735 V and tap 0
* (28 mV at tt) lies below the highest zero after two zeros.
Rbottom vss   tap0  {120*rscale}
R1      tap0   tap1   {20*rscale}
R2      tap1   tap2   {20*rscale}
R3      tap2   tap3   {20*rscale}
R4      tap3   tap4   {20*rscale}
R5      tap4   tap5   {20*rscale}
R6      tap5   tap6   {20*rscale}
R7      tap6   tap7   {20*rscale}
R8      tap7   tap8   {20*rscale}
R9      tap8   tap9   {20*rscale}
R10     tap9   tap10  {20*rscale}
R11     tap10  tap11  {20*rscale}
R12     tap11  tap12  {20*rscale}
R13     tap12  tap13  {20*rscale}
R14     tap13  tap14  {20*rscale}
R15     tap14  tap15  {20*rscale}
R16     tap15  tap16  {20*rscale}
R17     tap16  tap17  {20*rscale}
R18     tap17  tap18  {20*rscale}
R19     tap18  tap19  {20*rscale}
R20     tap19  tap20  {20*rscale}
R21     tap20  tap21  {20*rscale}
R22     tap21  tap22  {20*rscale}
R23     tap22  tap23  {20*rscale}
R24     tap23  tap24  {20*rscale}
R25     tap24  tap25  {20*rscale}
R26     tap25  tap26  {20*rscale}
R27     tap26  tap27  {20*rscale}
R28     tap27  tap28  {20*rscale}
R29     tap28  tap29  {20*rscale}
R30     tap29  tap30  {20*rscale}
R31     tap30  tap31  {20*rscale}
R32     tap31  tap32  {20*rscale}
R33     tap32  tap33  {20*rscale}
R34     tap33  tap34  {20*rscale}
R35     tap34  tap35  {20*rscale}
R36     tap35  tap36  {20*rscale}
R37     tap36  tap37  {20*rscale}
R38     tap37  tap38  {20*rscale}
R39     tap38  tap39  {20*rscale}
R40     tap39  tap40  {20*rscale}
R41     tap40  tap41  {20*rscale}
R42     tap41  tap42  {20*rscale}
R43     tap42  tap43  {20*rscale}
R44     tap43  tap44  {20*rscale}
R45     tap44  tap45  {20*rscale}
R46     tap45  tap46  {20*rscale}
R47     tap46  tap47  {20*rscale}
R48     tap47  tap48  {20*rscale}
R49     tap48  tap49  {20*rscale}
R50     tap49  tap50  {20*rscale}
R51     tap50  tap51  {20*rscale}
R52     tap51  tap52  {20*rscale}
R53     tap52  tap53  {20*rscale}
R54     tap53  tap54  {20*rscale}
R55     tap54  tap55  {20*rscale}
R56     tap55  tap56  {20*rscale}
R57     tap56  tap57  {20*rscale}
R58     tap57  tap58  {20*rscale}
R59     tap58  tap59  {20*rscale}
R60     tap59  tap60  {20*rscale}
R61     tap60  tap61  {20*rscale}
R62     tap61  tap62  {20*rscale}
R63     tap62  tap63  {20*rscale}
Rtop    tap63 vdd   {1580*rscale}

* selectors
Xsel_v11
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ c11_5 c11_4 c11_3 c11_2 c11_1 c11_0 v11 vdd vss rx_vref_sel
Xsel_v10
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ c10_5 c10_4 c10_3 c10_2 c10_1 c10_0 v10 vdd vss rx_vref_sel
Xsel_v01
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ c01_5 c01_4 c01_3 c01_2 c01_1 c01_0 v01 vdd vss rx_vref_sel
Xsel_v00
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ c00_5 c00_4 c00_3 c00_2 c00_1 c00_0 v00 vdd vss rx_vref_sel
Xsel_vmon
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ cm_5 cm_4 cm_3 cm_2 cm_1 cm_0 vmon vdd vss rx_vref_sel

* line capacitors
Chold_v11   v11  vss {0.5p*cscale}
Chold_v10   v10  vss {0.5p*cscale}
Chold_v01   v01  vss {0.5p*cscale}
Chold_v00   v00  vss {0.5p*cscale}
Chold_vmon  vmon vss {1p*cscale}

* wire loads
Cw_tap0   tap0   vss {0.15f*wire_scale}
Cw_tap1   tap1   vss {0.15f*wire_scale}
Cw_tap2   tap2   vss {0.15f*wire_scale}
Cw_tap3   tap3   vss {0.15f*wire_scale}
Cw_tap4   tap4   vss {0.15f*wire_scale}
Cw_tap5   tap5   vss {0.15f*wire_scale}
Cw_tap6   tap6   vss {0.15f*wire_scale}
Cw_tap7   tap7   vss {0.15f*wire_scale}
Cw_tap8   tap8   vss {0.15f*wire_scale}
Cw_tap9   tap9   vss {0.15f*wire_scale}
Cw_tap10  tap10  vss {0.15f*wire_scale}
Cw_tap11  tap11  vss {0.15f*wire_scale}
Cw_tap12  tap12  vss {0.15f*wire_scale}
Cw_tap13  tap13  vss {0.15f*wire_scale}
Cw_tap14  tap14  vss {0.15f*wire_scale}
Cw_tap15  tap15  vss {0.15f*wire_scale}
Cw_tap16  tap16  vss {0.15f*wire_scale}
Cw_tap17  tap17  vss {0.15f*wire_scale}
Cw_tap18  tap18  vss {0.15f*wire_scale}
Cw_tap19  tap19  vss {0.15f*wire_scale}
Cw_tap20  tap20  vss {0.15f*wire_scale}
Cw_tap21  tap21  vss {0.15f*wire_scale}
Cw_tap22  tap22  vss {0.15f*wire_scale}
Cw_tap23  tap23  vss {0.15f*wire_scale}
Cw_tap24  tap24  vss {0.15f*wire_scale}
Cw_tap25  tap25  vss {0.15f*wire_scale}
Cw_tap26  tap26  vss {0.15f*wire_scale}
Cw_tap27  tap27  vss {0.15f*wire_scale}
Cw_tap28  tap28  vss {0.15f*wire_scale}
Cw_tap29  tap29  vss {0.15f*wire_scale}
Cw_tap30  tap30  vss {0.15f*wire_scale}
Cw_tap31  tap31  vss {0.15f*wire_scale}
Cw_tap32  tap32  vss {0.15f*wire_scale}
Cw_tap33  tap33  vss {0.15f*wire_scale}
Cw_tap34  tap34  vss {0.15f*wire_scale}
Cw_tap35  tap35  vss {0.15f*wire_scale}
Cw_tap36  tap36  vss {0.15f*wire_scale}
Cw_tap37  tap37  vss {0.15f*wire_scale}
Cw_tap38  tap38  vss {0.15f*wire_scale}
Cw_tap39  tap39  vss {0.15f*wire_scale}
Cw_tap40  tap40  vss {0.15f*wire_scale}
Cw_tap41  tap41  vss {0.15f*wire_scale}
Cw_tap42  tap42  vss {0.15f*wire_scale}
Cw_tap43  tap43  vss {0.15f*wire_scale}
Cw_tap44  tap44  vss {0.15f*wire_scale}
Cw_tap45  tap45  vss {0.15f*wire_scale}
Cw_tap46  tap46  vss {0.15f*wire_scale}
Cw_tap47  tap47  vss {0.15f*wire_scale}
Cw_tap48  tap48  vss {0.15f*wire_scale}
Cw_tap49  tap49  vss {0.15f*wire_scale}
Cw_tap50  tap50  vss {0.15f*wire_scale}
Cw_tap51  tap51  vss {0.15f*wire_scale}
Cw_tap52  tap52  vss {0.15f*wire_scale}
Cw_tap53  tap53  vss {0.15f*wire_scale}
Cw_tap54  tap54  vss {0.15f*wire_scale}
Cw_tap55  tap55  vss {0.15f*wire_scale}
Cw_tap56  tap56  vss {0.15f*wire_scale}
Cw_tap57  tap57  vss {0.15f*wire_scale}
Cw_tap58  tap58  vss {0.15f*wire_scale}
Cw_tap59  tap59  vss {0.15f*wire_scale}
Cw_tap60  tap60  vss {0.15f*wire_scale}
Cw_tap61  tap61  vss {0.15f*wire_scale}
Cw_tap62  tap62  vss {0.15f*wire_scale}
Cw_tap63  tap63  vss {0.15f*wire_scale}
Cw_v11   v11   vss {0.15f*wire_scale}
Cw_v10   v10   vss {0.15f*wire_scale}
Cw_v01   v01   vss {0.15f*wire_scale}
Cw_v00   v00   vss {0.15f*wire_scale}
Cw_vmon  vmon  vss {0.15f*wire_scale}
.ends rx_vref
