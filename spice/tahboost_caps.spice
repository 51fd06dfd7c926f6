* tahboost_caps: flying capacitors C1 and C2 and output capacitor COUT

.subckt tahboost_caps C1T C1B C2T C2B VOUT VSS

* Every unit is a 30 um square, the largest that the kit's generator draws,
* to keep the count and Magic's extraction time low. At 2 fF/um^2 on
* (w + 0.15)(l + 0.15) a unit is 1.818 pF.

* C1, 55 units, 99.99 pF
xc1_1 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_12 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_13 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_14 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_15 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_16 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_17 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_18 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_19 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_20 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_21 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_22 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_23 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_24 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_25 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_26 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_27 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_28 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_29 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_30 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_31 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_32 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_33 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_34 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_35 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_36 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_37 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_38 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_39 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_40 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_41 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_42 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_43 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_44 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_45 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_46 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_47 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_48 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_49 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_50 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_51 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_52 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_53 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_54 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_55 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2, 55 units, 99.99 pF
xc2_1 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_2 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_3 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_4 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_5 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_6 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_7 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_8 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_9 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_10 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_11 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_12 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_13 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_14 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_15 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_16 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_17 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_18 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_19 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_20 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_21 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_22 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_23 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_24 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_25 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_26 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_27 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_28 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_29 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_30 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_31 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_32 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_33 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_34 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_35 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_36 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_37 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_38 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_39 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_40 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_41 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_42 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_43 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_44 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_45 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_46 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_47 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_48 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_49 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_50 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_51 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_52 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_53 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_54 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_55 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* COUT, 165 units, 299.98 pF
xcout_1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_21 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_22 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_23 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_24 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_25 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_26 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_27 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_28 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_29 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_30 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_31 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_32 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_33 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_34 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_35 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_36 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_37 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_38 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_39 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_40 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_41 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_42 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_43 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_44 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_45 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_46 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_47 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_48 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_49 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_50 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_51 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_52 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_53 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_54 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_55 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_56 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_57 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_58 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_59 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_60 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_61 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_62 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_63 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_64 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_65 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_66 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_67 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_68 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_69 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_70 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_71 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_72 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_73 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_74 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_75 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_76 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_77 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_78 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_79 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_80 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_81 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_82 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_83 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_84 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_85 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_86 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_87 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_88 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_89 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_90 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_91 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_92 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_93 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_94 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_95 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_96 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_97 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_98 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_99 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_100 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_101 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_102 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_103 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_104 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_105 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_106 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_107 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_108 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_109 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_110 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_111 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_112 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_113 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_114 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_115 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_116 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_117 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_118 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_119 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_120 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_121 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_122 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_123 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_124 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_125 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_126 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_127 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_128 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_129 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_130 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_131 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_132 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_133 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_134 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_135 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_136 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_137 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_138 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_139 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_140 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_141 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_142 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_143 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_144 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_145 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_146 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_147 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_148 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_149 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_150 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_151 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_152 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_153 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_154 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_155 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_156 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_157 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_158 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_159 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_160 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_161 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_162 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_163 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_164 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout_165 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
