* Feedback divider with trim taps

.subckt divider VOUT VSS VFB S18 S18B T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B

* string of 312 equal rhigh units, about 1.92 kOhm each
XRBOT0 VSS BOT_1 VSS rhigh w=1u l=1.25u ; bottom string, 99 units to tap 31 of the 1.8 V ladder
XRBOT1 BOT_1 BOT_2 VSS rhigh w=1u l=1.25u
XRBOT2 BOT_2 BOT_3 VSS rhigh w=1u l=1.25u
XRBOT3 BOT_3 BOT_4 VSS rhigh w=1u l=1.25u
XRBOT4 BOT_4 BOT_5 VSS rhigh w=1u l=1.25u
XRBOT5 BOT_5 BOT_6 VSS rhigh w=1u l=1.25u
XRBOT6 BOT_6 BOT_7 VSS rhigh w=1u l=1.25u
XRBOT7 BOT_7 BOT_8 VSS rhigh w=1u l=1.25u
XRBOT8 BOT_8 BOT_9 VSS rhigh w=1u l=1.25u
XRBOT9 BOT_9 BOT_10 VSS rhigh w=1u l=1.25u
XRBOT10 BOT_10 BOT_11 VSS rhigh w=1u l=1.25u
XRBOT11 BOT_11 BOT_12 VSS rhigh w=1u l=1.25u
XRBOT12 BOT_12 BOT_13 VSS rhigh w=1u l=1.25u
XRBOT13 BOT_13 BOT_14 VSS rhigh w=1u l=1.25u
XRBOT14 BOT_14 BOT_15 VSS rhigh w=1u l=1.25u
XRBOT15 BOT_15 BOT_16 VSS rhigh w=1u l=1.25u
XRBOT16 BOT_16 BOT_17 VSS rhigh w=1u l=1.25u
XRBOT17 BOT_17 BOT_18 VSS rhigh w=1u l=1.25u
XRBOT18 BOT_18 BOT_19 VSS rhigh w=1u l=1.25u
XRBOT19 BOT_19 BOT_20 VSS rhigh w=1u l=1.25u
XRBOT20 BOT_20 BOT_21 VSS rhigh w=1u l=1.25u
XRBOT21 BOT_21 BOT_22 VSS rhigh w=1u l=1.25u
XRBOT22 BOT_22 BOT_23 VSS rhigh w=1u l=1.25u
XRBOT23 BOT_23 BOT_24 VSS rhigh w=1u l=1.25u
XRBOT24 BOT_24 BOT_25 VSS rhigh w=1u l=1.25u
XRBOT25 BOT_25 BOT_26 VSS rhigh w=1u l=1.25u
XRBOT26 BOT_26 BOT_27 VSS rhigh w=1u l=1.25u
XRBOT27 BOT_27 BOT_28 VSS rhigh w=1u l=1.25u
XRBOT28 BOT_28 BOT_29 VSS rhigh w=1u l=1.25u
XRBOT29 BOT_29 BOT_30 VSS rhigh w=1u l=1.25u
XRBOT30 BOT_30 BOT_31 VSS rhigh w=1u l=1.25u
XRBOT31 BOT_31 BOT_32 VSS rhigh w=1u l=1.25u
XRBOT32 BOT_32 BOT_33 VSS rhigh w=1u l=1.25u
XRBOT33 BOT_33 BOT_34 VSS rhigh w=1u l=1.25u
XRBOT34 BOT_34 BOT_35 VSS rhigh w=1u l=1.25u
XRBOT35 BOT_35 BOT_36 VSS rhigh w=1u l=1.25u
XRBOT36 BOT_36 BOT_37 VSS rhigh w=1u l=1.25u
XRBOT37 BOT_37 BOT_38 VSS rhigh w=1u l=1.25u
XRBOT38 BOT_38 BOT_39 VSS rhigh w=1u l=1.25u
XRBOT39 BOT_39 BOT_40 VSS rhigh w=1u l=1.25u
XRBOT40 BOT_40 BOT_41 VSS rhigh w=1u l=1.25u
XRBOT41 BOT_41 BOT_42 VSS rhigh w=1u l=1.25u
XRBOT42 BOT_42 BOT_43 VSS rhigh w=1u l=1.25u
XRBOT43 BOT_43 BOT_44 VSS rhigh w=1u l=1.25u
XRBOT44 BOT_44 BOT_45 VSS rhigh w=1u l=1.25u
XRBOT45 BOT_45 BOT_46 VSS rhigh w=1u l=1.25u
XRBOT46 BOT_46 BOT_47 VSS rhigh w=1u l=1.25u
XRBOT47 BOT_47 BOT_48 VSS rhigh w=1u l=1.25u
XRBOT48 BOT_48 BOT_49 VSS rhigh w=1u l=1.25u
XRBOT49 BOT_49 BOT_50 VSS rhigh w=1u l=1.25u
XRBOT50 BOT_50 BOT_51 VSS rhigh w=1u l=1.25u
XRBOT51 BOT_51 BOT_52 VSS rhigh w=1u l=1.25u
XRBOT52 BOT_52 BOT_53 VSS rhigh w=1u l=1.25u
XRBOT53 BOT_53 BOT_54 VSS rhigh w=1u l=1.25u
XRBOT54 BOT_54 BOT_55 VSS rhigh w=1u l=1.25u
XRBOT55 BOT_55 BOT_56 VSS rhigh w=1u l=1.25u
XRBOT56 BOT_56 BOT_57 VSS rhigh w=1u l=1.25u
XRBOT57 BOT_57 BOT_58 VSS rhigh w=1u l=1.25u
XRBOT58 BOT_58 BOT_59 VSS rhigh w=1u l=1.25u
XRBOT59 BOT_59 BOT_60 VSS rhigh w=1u l=1.25u
XRBOT60 BOT_60 BOT_61 VSS rhigh w=1u l=1.25u
XRBOT61 BOT_61 BOT_62 VSS rhigh w=1u l=1.25u
XRBOT62 BOT_62 BOT_63 VSS rhigh w=1u l=1.25u
XRBOT63 BOT_63 BOT_64 VSS rhigh w=1u l=1.25u
XRBOT64 BOT_64 BOT_65 VSS rhigh w=1u l=1.25u
XRBOT65 BOT_65 BOT_66 VSS rhigh w=1u l=1.25u
XRBOT66 BOT_66 BOT_67 VSS rhigh w=1u l=1.25u
XRBOT67 BOT_67 BOT_68 VSS rhigh w=1u l=1.25u
XRBOT68 BOT_68 BOT_69 VSS rhigh w=1u l=1.25u
XRBOT69 BOT_69 BOT_70 VSS rhigh w=1u l=1.25u
XRBOT70 BOT_70 BOT_71 VSS rhigh w=1u l=1.25u
XRBOT71 BOT_71 BOT_72 VSS rhigh w=1u l=1.25u
XRBOT72 BOT_72 BOT_73 VSS rhigh w=1u l=1.25u
XRBOT73 BOT_73 BOT_74 VSS rhigh w=1u l=1.25u
XRBOT74 BOT_74 BOT_75 VSS rhigh w=1u l=1.25u
XRBOT75 BOT_75 BOT_76 VSS rhigh w=1u l=1.25u
XRBOT76 BOT_76 BOT_77 VSS rhigh w=1u l=1.25u
XRBOT77 BOT_77 BOT_78 VSS rhigh w=1u l=1.25u
XRBOT78 BOT_78 BOT_79 VSS rhigh w=1u l=1.25u
XRBOT79 BOT_79 BOT_80 VSS rhigh w=1u l=1.25u
XRBOT80 BOT_80 BOT_81 VSS rhigh w=1u l=1.25u
XRBOT81 BOT_81 BOT_82 VSS rhigh w=1u l=1.25u
XRBOT82 BOT_82 BOT_83 VSS rhigh w=1u l=1.25u
XRBOT83 BOT_83 BOT_84 VSS rhigh w=1u l=1.25u
XRBOT84 BOT_84 BOT_85 VSS rhigh w=1u l=1.25u
XRBOT85 BOT_85 BOT_86 VSS rhigh w=1u l=1.25u
XRBOT86 BOT_86 BOT_87 VSS rhigh w=1u l=1.25u
XRBOT87 BOT_87 BOT_88 VSS rhigh w=1u l=1.25u
XRBOT88 BOT_88 BOT_89 VSS rhigh w=1u l=1.25u
XRBOT89 BOT_89 BOT_90 VSS rhigh w=1u l=1.25u
XRBOT90 BOT_90 BOT_91 VSS rhigh w=1u l=1.25u
XRBOT91 BOT_91 BOT_92 VSS rhigh w=1u l=1.25u
XRBOT92 BOT_92 BOT_93 VSS rhigh w=1u l=1.25u
XRBOT93 BOT_93 BOT_94 VSS rhigh w=1u l=1.25u
XRBOT94 BOT_94 BOT_95 VSS rhigh w=1u l=1.25u
XRBOT95 BOT_95 BOT_96 VSS rhigh w=1u l=1.25u
XRBOT96 BOT_96 BOT_97 VSS rhigh w=1u l=1.25u
XRBOT97 BOT_97 BOT_98 VSS rhigh w=1u l=1.25u
XRBOT98 BOT_98 A31 VSS rhigh w=1u l=1.25u

* 1.8 V ladder, one third of a unit a step
XRA31_0 A31 A30 VSS rhigh w=1u l=1.25u ; three units in parallel give the 0.32 % step at ratio 1/3
XRA31_1 A31 A30 VSS rhigh w=1u l=1.25u
XRA31_2 A31 A30 VSS rhigh w=1u l=1.25u
XRA30_0 A30 A29 VSS rhigh w=1u l=1.25u
XRA30_1 A30 A29 VSS rhigh w=1u l=1.25u
XRA30_2 A30 A29 VSS rhigh w=1u l=1.25u
XRA29_0 A29 A28 VSS rhigh w=1u l=1.25u
XRA29_1 A29 A28 VSS rhigh w=1u l=1.25u
XRA29_2 A29 A28 VSS rhigh w=1u l=1.25u
XRA28_0 A28 A27 VSS rhigh w=1u l=1.25u
XRA28_1 A28 A27 VSS rhigh w=1u l=1.25u
XRA28_2 A28 A27 VSS rhigh w=1u l=1.25u
XRA27_0 A27 A26 VSS rhigh w=1u l=1.25u
XRA27_1 A27 A26 VSS rhigh w=1u l=1.25u
XRA27_2 A27 A26 VSS rhigh w=1u l=1.25u
XRA26_0 A26 A25 VSS rhigh w=1u l=1.25u
XRA26_1 A26 A25 VSS rhigh w=1u l=1.25u
XRA26_2 A26 A25 VSS rhigh w=1u l=1.25u
XRA25_0 A25 A24 VSS rhigh w=1u l=1.25u
XRA25_1 A25 A24 VSS rhigh w=1u l=1.25u
XRA25_2 A25 A24 VSS rhigh w=1u l=1.25u
XRA24_0 A24 A23 VSS rhigh w=1u l=1.25u
XRA24_1 A24 A23 VSS rhigh w=1u l=1.25u
XRA24_2 A24 A23 VSS rhigh w=1u l=1.25u
XRA23_0 A23 A22 VSS rhigh w=1u l=1.25u
XRA23_1 A23 A22 VSS rhigh w=1u l=1.25u
XRA23_2 A23 A22 VSS rhigh w=1u l=1.25u
XRA22_0 A22 A21 VSS rhigh w=1u l=1.25u
XRA22_1 A22 A21 VSS rhigh w=1u l=1.25u
XRA22_2 A22 A21 VSS rhigh w=1u l=1.25u
XRA21_0 A21 A20 VSS rhigh w=1u l=1.25u
XRA21_1 A21 A20 VSS rhigh w=1u l=1.25u
XRA21_2 A21 A20 VSS rhigh w=1u l=1.25u
XRA20_0 A20 A19 VSS rhigh w=1u l=1.25u
XRA20_1 A20 A19 VSS rhigh w=1u l=1.25u
XRA20_2 A20 A19 VSS rhigh w=1u l=1.25u
XRA19_0 A19 A18 VSS rhigh w=1u l=1.25u
XRA19_1 A19 A18 VSS rhigh w=1u l=1.25u
XRA19_2 A19 A18 VSS rhigh w=1u l=1.25u
XRA18_0 A18 A17 VSS rhigh w=1u l=1.25u
XRA18_1 A18 A17 VSS rhigh w=1u l=1.25u
XRA18_2 A18 A17 VSS rhigh w=1u l=1.25u
XRA17_0 A17 A16 VSS rhigh w=1u l=1.25u
XRA17_1 A17 A16 VSS rhigh w=1u l=1.25u
XRA17_2 A17 A16 VSS rhigh w=1u l=1.25u
XRA16_0 A16 A15 VSS rhigh w=1u l=1.25u
XRA16_1 A16 A15 VSS rhigh w=1u l=1.25u
XRA16_2 A16 A15 VSS rhigh w=1u l=1.25u
XRA15_0 A15 A14 VSS rhigh w=1u l=1.25u
XRA15_1 A15 A14 VSS rhigh w=1u l=1.25u
XRA15_2 A15 A14 VSS rhigh w=1u l=1.25u
XRA14_0 A14 A13 VSS rhigh w=1u l=1.25u
XRA14_1 A14 A13 VSS rhigh w=1u l=1.25u
XRA14_2 A14 A13 VSS rhigh w=1u l=1.25u
XRA13_0 A13 A12 VSS rhigh w=1u l=1.25u
XRA13_1 A13 A12 VSS rhigh w=1u l=1.25u
XRA13_2 A13 A12 VSS rhigh w=1u l=1.25u
XRA12_0 A12 A11 VSS rhigh w=1u l=1.25u
XRA12_1 A12 A11 VSS rhigh w=1u l=1.25u
XRA12_2 A12 A11 VSS rhigh w=1u l=1.25u
XRA11_0 A11 A10 VSS rhigh w=1u l=1.25u
XRA11_1 A11 A10 VSS rhigh w=1u l=1.25u
XRA11_2 A11 A10 VSS rhigh w=1u l=1.25u
XRA10_0 A10 A9 VSS rhigh w=1u l=1.25u
XRA10_1 A10 A9 VSS rhigh w=1u l=1.25u
XRA10_2 A10 A9 VSS rhigh w=1u l=1.25u
XRA9_0 A9 A8 VSS rhigh w=1u l=1.25u
XRA9_1 A9 A8 VSS rhigh w=1u l=1.25u
XRA9_2 A9 A8 VSS rhigh w=1u l=1.25u
XRA8_0 A8 A7 VSS rhigh w=1u l=1.25u
XRA8_1 A8 A7 VSS rhigh w=1u l=1.25u
XRA8_2 A8 A7 VSS rhigh w=1u l=1.25u
XRA7_0 A7 A6 VSS rhigh w=1u l=1.25u
XRA7_1 A7 A6 VSS rhigh w=1u l=1.25u
XRA7_2 A7 A6 VSS rhigh w=1u l=1.25u
XRA6_0 A6 A5 VSS rhigh w=1u l=1.25u
XRA6_1 A6 A5 VSS rhigh w=1u l=1.25u
XRA6_2 A6 A5 VSS rhigh w=1u l=1.25u
XRA5_0 A5 A4 VSS rhigh w=1u l=1.25u
XRA5_1 A5 A4 VSS rhigh w=1u l=1.25u
XRA5_2 A5 A4 VSS rhigh w=1u l=1.25u
XRA4_0 A4 A3 VSS rhigh w=1u l=1.25u
XRA4_1 A4 A3 VSS rhigh w=1u l=1.25u
XRA4_2 A4 A3 VSS rhigh w=1u l=1.25u
XRA3_0 A3 A2 VSS rhigh w=1u l=1.25u
XRA3_1 A3 A2 VSS rhigh w=1u l=1.25u
XRA3_2 A3 A2 VSS rhigh w=1u l=1.25u
XRA2_0 A2 A1 VSS rhigh w=1u l=1.25u
XRA2_1 A2 A1 VSS rhigh w=1u l=1.25u
XRA2_2 A2 A1 VSS rhigh w=1u l=1.25u
XRA1_0 A1 A0 VSS rhigh w=1u l=1.25u
XRA1_1 A1 A0 VSS rhigh w=1u l=1.25u
XRA1_2 A1 A0 VSS rhigh w=1u l=1.25u
XRAX0_0 A0 AX1 VSS rhigh w=1u l=1.25u ; two spare steps above code 0 keep both ladders on whole units
XRAX0_1 A0 AX1 VSS rhigh w=1u l=1.25u
XRAX0_2 A0 AX1 VSS rhigh w=1u l=1.25u
XRAX1_0 AX1 M0 VSS rhigh w=1u l=1.25u
XRAX1_1 AX1 M0 VSS rhigh w=1u l=1.25u
XRAX1_2 AX1 M0 VSS rhigh w=1u l=1.25u

XRMID0 M0 MID_1 VSS rhigh w=1u l=1.25u ; middle string between the ladders
XRMID1 MID_1 MID_2 VSS rhigh w=1u l=1.25u
XRMID2 MID_2 MID_3 VSS rhigh w=1u l=1.25u
XRMID3 MID_3 MID_4 VSS rhigh w=1u l=1.25u
XRMID4 MID_4 MID_5 VSS rhigh w=1u l=1.25u
XRMID5 MID_5 MID_6 VSS rhigh w=1u l=1.25u
XRMID6 MID_6 MID_7 VSS rhigh w=1u l=1.25u
XRMID7 MID_7 MID_8 VSS rhigh w=1u l=1.25u
XRMID8 MID_8 MID_9 VSS rhigh w=1u l=1.25u
XRMID9 MID_9 MID_10 VSS rhigh w=1u l=1.25u
XRMID10 MID_10 MID_11 VSS rhigh w=1u l=1.25u
XRMID11 MID_11 MID_12 VSS rhigh w=1u l=1.25u
XRMID12 MID_12 MID_13 VSS rhigh w=1u l=1.25u
XRMID13 MID_13 MID_14 VSS rhigh w=1u l=1.25u
XRMID14 MID_14 MID_15 VSS rhigh w=1u l=1.25u
XRMID15 MID_15 MID_16 VSS rhigh w=1u l=1.25u
XRMID16 MID_16 MID_17 VSS rhigh w=1u l=1.25u
XRMID17 MID_17 MID_18 VSS rhigh w=1u l=1.25u
XRMID18 MID_18 MID_19 VSS rhigh w=1u l=1.25u
XRMID19 MID_19 MID_20 VSS rhigh w=1u l=1.25u
XRMID20 MID_20 MID_21 VSS rhigh w=1u l=1.25u
XRMID21 MID_21 MID_22 VSS rhigh w=1u l=1.25u
XRMID22 MID_22 MID_23 VSS rhigh w=1u l=1.25u
XRMID23 MID_23 MID_24 VSS rhigh w=1u l=1.25u
XRMID24 MID_24 MID_25 VSS rhigh w=1u l=1.25u
XRMID25 MID_25 MID_26 VSS rhigh w=1u l=1.25u
XRMID26 MID_26 MID_27 VSS rhigh w=1u l=1.25u
XRMID27 MID_27 MID_28 VSS rhigh w=1u l=1.25u
XRMID28 MID_28 MID_29 VSS rhigh w=1u l=1.25u
XRMID29 MID_29 MID_30 VSS rhigh w=1u l=1.25u
XRMID30 MID_30 MID_31 VSS rhigh w=1u l=1.25u
XRMID31 MID_31 MID_32 VSS rhigh w=1u l=1.25u
XRMID32 MID_32 MID_33 VSS rhigh w=1u l=1.25u
XRMID33 MID_33 MID_34 VSS rhigh w=1u l=1.25u
XRMID34 MID_34 MID_35 VSS rhigh w=1u l=1.25u
XRMID35 MID_35 MID_36 VSS rhigh w=1u l=1.25u
XRMID36 MID_36 MID_37 VSS rhigh w=1u l=1.25u
XRMID37 MID_37 BX VSS rhigh w=1u l=1.25u

* 1.2 V ladder, half a unit a step
XRBX_0 BX B31 VSS rhigh w=1u l=1.25u ; spare step below code 31
XRBX_1 BX B31 VSS rhigh w=1u l=1.25u
XRB31_0 B31 B30 VSS rhigh w=1u l=1.25u ; two units in parallel give the 0.32 % step at ratio 1/2
XRB31_1 B31 B30 VSS rhigh w=1u l=1.25u
XRB30_0 B30 B29 VSS rhigh w=1u l=1.25u
XRB30_1 B30 B29 VSS rhigh w=1u l=1.25u
XRB29_0 B29 B28 VSS rhigh w=1u l=1.25u
XRB29_1 B29 B28 VSS rhigh w=1u l=1.25u
XRB28_0 B28 B27 VSS rhigh w=1u l=1.25u
XRB28_1 B28 B27 VSS rhigh w=1u l=1.25u
XRB27_0 B27 B26 VSS rhigh w=1u l=1.25u
XRB27_1 B27 B26 VSS rhigh w=1u l=1.25u
XRB26_0 B26 B25 VSS rhigh w=1u l=1.25u
XRB26_1 B26 B25 VSS rhigh w=1u l=1.25u
XRB25_0 B25 B24 VSS rhigh w=1u l=1.25u
XRB25_1 B25 B24 VSS rhigh w=1u l=1.25u
XRB24_0 B24 B23 VSS rhigh w=1u l=1.25u
XRB24_1 B24 B23 VSS rhigh w=1u l=1.25u
XRB23_0 B23 B22 VSS rhigh w=1u l=1.25u
XRB23_1 B23 B22 VSS rhigh w=1u l=1.25u
XRB22_0 B22 B21 VSS rhigh w=1u l=1.25u
XRB22_1 B22 B21 VSS rhigh w=1u l=1.25u
XRB21_0 B21 B20 VSS rhigh w=1u l=1.25u
XRB21_1 B21 B20 VSS rhigh w=1u l=1.25u
XRB20_0 B20 B19 VSS rhigh w=1u l=1.25u
XRB20_1 B20 B19 VSS rhigh w=1u l=1.25u
XRB19_0 B19 B18 VSS rhigh w=1u l=1.25u
XRB19_1 B19 B18 VSS rhigh w=1u l=1.25u
XRB18_0 B18 B17 VSS rhigh w=1u l=1.25u
XRB18_1 B18 B17 VSS rhigh w=1u l=1.25u
XRB17_0 B17 B16 VSS rhigh w=1u l=1.25u
XRB17_1 B17 B16 VSS rhigh w=1u l=1.25u
XRB16_0 B16 B15 VSS rhigh w=1u l=1.25u
XRB16_1 B16 B15 VSS rhigh w=1u l=1.25u
XRB15_0 B15 B14 VSS rhigh w=1u l=1.25u
XRB15_1 B15 B14 VSS rhigh w=1u l=1.25u
XRB14_0 B14 B13 VSS rhigh w=1u l=1.25u
XRB14_1 B14 B13 VSS rhigh w=1u l=1.25u
XRB13_0 B13 B12 VSS rhigh w=1u l=1.25u
XRB13_1 B13 B12 VSS rhigh w=1u l=1.25u
XRB12_0 B12 B11 VSS rhigh w=1u l=1.25u
XRB12_1 B12 B11 VSS rhigh w=1u l=1.25u
XRB11_0 B11 B10 VSS rhigh w=1u l=1.25u
XRB11_1 B11 B10 VSS rhigh w=1u l=1.25u
XRB10_0 B10 B9 VSS rhigh w=1u l=1.25u
XRB10_1 B10 B9 VSS rhigh w=1u l=1.25u
XRB9_0 B9 B8 VSS rhigh w=1u l=1.25u
XRB9_1 B9 B8 VSS rhigh w=1u l=1.25u
XRB8_0 B8 B7 VSS rhigh w=1u l=1.25u
XRB8_1 B8 B7 VSS rhigh w=1u l=1.25u
XRB7_0 B7 B6 VSS rhigh w=1u l=1.25u
XRB7_1 B7 B6 VSS rhigh w=1u l=1.25u
XRB6_0 B6 B5 VSS rhigh w=1u l=1.25u
XRB6_1 B6 B5 VSS rhigh w=1u l=1.25u
XRB5_0 B5 B4 VSS rhigh w=1u l=1.25u
XRB5_1 B5 B4 VSS rhigh w=1u l=1.25u
XRB4_0 B4 B3 VSS rhigh w=1u l=1.25u
XRB4_1 B4 B3 VSS rhigh w=1u l=1.25u
XRB3_0 B3 B2 VSS rhigh w=1u l=1.25u
XRB3_1 B3 B2 VSS rhigh w=1u l=1.25u
XRB2_0 B2 B1 VSS rhigh w=1u l=1.25u
XRB2_1 B2 B1 VSS rhigh w=1u l=1.25u
XRB1_0 B1 B0 VSS rhigh w=1u l=1.25u
XRB1_1 B1 B0 VSS rhigh w=1u l=1.25u

XRTOP0 B0 TOP_1 VSS rhigh w=1u l=1.25u ; top string to VOUT
XRTOP1 TOP_1 TOP_2 VSS rhigh w=1u l=1.25u
XRTOP2 TOP_2 TOP_3 VSS rhigh w=1u l=1.25u
XRTOP3 TOP_3 TOP_4 VSS rhigh w=1u l=1.25u
XRTOP4 TOP_4 TOP_5 VSS rhigh w=1u l=1.25u
XRTOP5 TOP_5 TOP_6 VSS rhigh w=1u l=1.25u
XRTOP6 TOP_6 TOP_7 VSS rhigh w=1u l=1.25u
XRTOP7 TOP_7 TOP_8 VSS rhigh w=1u l=1.25u
XRTOP8 TOP_8 TOP_9 VSS rhigh w=1u l=1.25u
XRTOP9 TOP_9 TOP_10 VSS rhigh w=1u l=1.25u
XRTOP10 TOP_10 TOP_11 VSS rhigh w=1u l=1.25u
XRTOP11 TOP_11 TOP_12 VSS rhigh w=1u l=1.25u
XRTOP12 TOP_12 TOP_13 VSS rhigh w=1u l=1.25u
XRTOP13 TOP_13 TOP_14 VSS rhigh w=1u l=1.25u
XRTOP14 TOP_14 TOP_15 VSS rhigh w=1u l=1.25u
XRTOP15 TOP_15 TOP_16 VSS rhigh w=1u l=1.25u
XRTOP16 TOP_16 TOP_17 VSS rhigh w=1u l=1.25u
XRTOP17 TOP_17 TOP_18 VSS rhigh w=1u l=1.25u
XRTOP18 TOP_18 TOP_19 VSS rhigh w=1u l=1.25u
XRTOP19 TOP_19 TOP_20 VSS rhigh w=1u l=1.25u
XRTOP20 TOP_20 TOP_21 VSS rhigh w=1u l=1.25u
XRTOP21 TOP_21 TOP_22 VSS rhigh w=1u l=1.25u
XRTOP22 TOP_22 TOP_23 VSS rhigh w=1u l=1.25u
XRTOP23 TOP_23 TOP_24 VSS rhigh w=1u l=1.25u
XRTOP24 TOP_24 TOP_25 VSS rhigh w=1u l=1.25u
XRTOP25 TOP_25 TOP_26 VSS rhigh w=1u l=1.25u
XRTOP26 TOP_26 TOP_27 VSS rhigh w=1u l=1.25u
XRTOP27 TOP_27 TOP_28 VSS rhigh w=1u l=1.25u
XRTOP28 TOP_28 TOP_29 VSS rhigh w=1u l=1.25u
XRTOP29 TOP_29 TOP_30 VSS rhigh w=1u l=1.25u
XRTOP30 TOP_30 TOP_31 VSS rhigh w=1u l=1.25u
XRTOP31 TOP_31 TOP_32 VSS rhigh w=1u l=1.25u
XRTOP32 TOP_32 TOP_33 VSS rhigh w=1u l=1.25u
XRTOP33 TOP_33 TOP_34 VSS rhigh w=1u l=1.25u
XRTOP34 TOP_34 TOP_35 VSS rhigh w=1u l=1.25u
XRTOP35 TOP_35 TOP_36 VSS rhigh w=1u l=1.25u
XRTOP36 TOP_36 TOP_37 VSS rhigh w=1u l=1.25u
XRTOP37 TOP_37 TOP_38 VSS rhigh w=1u l=1.25u
XRTOP38 TOP_38 TOP_39 VSS rhigh w=1u l=1.25u
XRTOP39 TOP_39 TOP_40 VSS rhigh w=1u l=1.25u
XRTOP40 TOP_40 TOP_41 VSS rhigh w=1u l=1.25u
XRTOP41 TOP_41 TOP_42 VSS rhigh w=1u l=1.25u
XRTOP42 TOP_42 TOP_43 VSS rhigh w=1u l=1.25u
XRTOP43 TOP_43 TOP_44 VSS rhigh w=1u l=1.25u
XRTOP44 TOP_44 TOP_45 VSS rhigh w=1u l=1.25u
XRTOP45 TOP_45 TOP_46 VSS rhigh w=1u l=1.25u
XRTOP46 TOP_46 TOP_47 VSS rhigh w=1u l=1.25u
XRTOP47 TOP_47 TOP_48 VSS rhigh w=1u l=1.25u
XRTOP48 TOP_48 TOP_49 VSS rhigh w=1u l=1.25u
XRTOP49 TOP_49 TOP_50 VSS rhigh w=1u l=1.25u
XRTOP50 TOP_50 TOP_51 VSS rhigh w=1u l=1.25u
XRTOP51 TOP_51 TOP_52 VSS rhigh w=1u l=1.25u
XRTOP52 TOP_52 TOP_53 VSS rhigh w=1u l=1.25u
XRTOP53 TOP_53 TOP_54 VSS rhigh w=1u l=1.25u
XRTOP54 TOP_54 TOP_55 VSS rhigh w=1u l=1.25u
XRTOP55 TOP_55 TOP_56 VSS rhigh w=1u l=1.25u
XRTOP56 TOP_56 TOP_57 VSS rhigh w=1u l=1.25u
XRTOP57 TOP_57 TOP_58 VSS rhigh w=1u l=1.25u
XRTOP58 TOP_58 TOP_59 VSS rhigh w=1u l=1.25u
XRTOP59 TOP_59 TOP_60 VSS rhigh w=1u l=1.25u
XRTOP60 TOP_60 TOP_61 VSS rhigh w=1u l=1.25u
XRTOP61 TOP_61 TOP_62 VSS rhigh w=1u l=1.25u
XRTOP62 TOP_62 TOP_63 VSS rhigh w=1u l=1.25u
XRTOP63 TOP_63 TOP_64 VSS rhigh w=1u l=1.25u
XRTOP64 TOP_64 TOP_65 VSS rhigh w=1u l=1.25u
XRTOP65 TOP_65 TOP_66 VSS rhigh w=1u l=1.25u
XRTOP66 TOP_66 TOP_67 VSS rhigh w=1u l=1.25u
XRTOP67 TOP_67 TOP_68 VSS rhigh w=1u l=1.25u
XRTOP68 TOP_68 TOP_69 VSS rhigh w=1u l=1.25u
XRTOP69 TOP_69 TOP_70 VSS rhigh w=1u l=1.25u
XRTOP70 TOP_70 TOP_71 VSS rhigh w=1u l=1.25u
XRTOP71 TOP_71 TOP_72 VSS rhigh w=1u l=1.25u
XRTOP72 TOP_72 TOP_73 VSS rhigh w=1u l=1.25u
XRTOP73 TOP_73 TOP_74 VSS rhigh w=1u l=1.25u
XRTOP74 TOP_74 TOP_75 VSS rhigh w=1u l=1.25u
XRTOP75 TOP_75 TOP_76 VSS rhigh w=1u l=1.25u
XRTOP76 TOP_76 TOP_77 VSS rhigh w=1u l=1.25u
XRTOP77 TOP_77 TOP_78 VSS rhigh w=1u l=1.25u
XRTOP78 TOP_78 TOP_79 VSS rhigh w=1u l=1.25u
XRTOP79 TOP_79 TOP_80 VSS rhigh w=1u l=1.25u
XRTOP80 TOP_80 TOP_81 VSS rhigh w=1u l=1.25u
XRTOP81 TOP_81 TOP_82 VSS rhigh w=1u l=1.25u
XRTOP82 TOP_82 TOP_83 VSS rhigh w=1u l=1.25u
XRTOP83 TOP_83 TOP_84 VSS rhigh w=1u l=1.25u
XRTOP84 TOP_84 TOP_85 VSS rhigh w=1u l=1.25u
XRTOP85 TOP_85 TOP_86 VSS rhigh w=1u l=1.25u
XRTOP86 TOP_86 TOP_87 VSS rhigh w=1u l=1.25u
XRTOP87 TOP_87 TOP_88 VSS rhigh w=1u l=1.25u
XRTOP88 TOP_88 TOP_89 VSS rhigh w=1u l=1.25u
XRTOP89 TOP_89 TOP_90 VSS rhigh w=1u l=1.25u
XRTOP90 TOP_90 TOP_91 VSS rhigh w=1u l=1.25u
XRTOP91 TOP_91 TOP_92 VSS rhigh w=1u l=1.25u
XRTOP92 TOP_92 TOP_93 VSS rhigh w=1u l=1.25u
XRTOP93 TOP_93 TOP_94 VSS rhigh w=1u l=1.25u
XRTOP94 TOP_94 TOP_95 VSS rhigh w=1u l=1.25u
XRTOP95 TOP_95 TOP_96 VSS rhigh w=1u l=1.25u
XRTOP96 TOP_96 TOP_97 VSS rhigh w=1u l=1.25u
XRTOP97 TOP_97 TOP_98 VSS rhigh w=1u l=1.25u
XRTOP98 TOP_98 TOP_99 VSS rhigh w=1u l=1.25u
XRTOP99 TOP_99 TOP_100 VSS rhigh w=1u l=1.25u
XRTOP100 TOP_100 TOP_101 VSS rhigh w=1u l=1.25u
XRTOP101 TOP_101 TOP_102 VSS rhigh w=1u l=1.25u
XRTOP102 TOP_102 TOP_103 VSS rhigh w=1u l=1.25u
XRTOP103 TOP_103 TOP_104 VSS rhigh w=1u l=1.25u
XRTOP104 TOP_104 TOP_105 VSS rhigh w=1u l=1.25u
XRTOP105 TOP_105 TOP_106 VSS rhigh w=1u l=1.25u
XRTOP106 TOP_106 TOP_107 VSS rhigh w=1u l=1.25u
XRTOP107 TOP_107 TOP_108 VSS rhigh w=1u l=1.25u
XRTOP108 TOP_108 TOP_109 VSS rhigh w=1u l=1.25u
XRTOP109 TOP_109 TOP_110 VSS rhigh w=1u l=1.25u
XRTOP110 TOP_110 TOP_111 VSS rhigh w=1u l=1.25u
XRTOP111 TOP_111 TOP_112 VSS rhigh w=1u l=1.25u
XRTOP112 TOP_112 TOP_113 VSS rhigh w=1u l=1.25u
XRTOP113 TOP_113 TOP_114 VSS rhigh w=1u l=1.25u
XRTOP114 TOP_114 TOP_115 VSS rhigh w=1u l=1.25u
XRTOP115 TOP_115 TOP_116 VSS rhigh w=1u l=1.25u
XRTOP116 TOP_116 TOP_117 VSS rhigh w=1u l=1.25u
XRTOP117 TOP_117 TOP_118 VSS rhigh w=1u l=1.25u
XRTOP118 TOP_118 TOP_119 VSS rhigh w=1u l=1.25u
XRTOP119 TOP_119 TOP_120 VSS rhigh w=1u l=1.25u
XRTOP120 TOP_120 TOP_121 VSS rhigh w=1u l=1.25u
XRTOP121 TOP_121 TOP_122 VSS rhigh w=1u l=1.25u
XRTOP122 TOP_122 TOP_123 VSS rhigh w=1u l=1.25u
XRTOP123 TOP_123 TOP_124 VSS rhigh w=1u l=1.25u
XRTOP124 TOP_124 TOP_125 VSS rhigh w=1u l=1.25u
XRTOP125 TOP_125 TOP_126 VSS rhigh w=1u l=1.25u
XRTOP126 TOP_126 TOP_127 VSS rhigh w=1u l=1.25u
XRTOP127 TOP_127 TOP_128 VSS rhigh w=1u l=1.25u
XRTOP128 TOP_128 TOP_129 VSS rhigh w=1u l=1.25u
XRTOP129 TOP_129 TOP_130 VSS rhigh w=1u l=1.25u
XRTOP130 TOP_130 TOP_131 VSS rhigh w=1u l=1.25u
XRTOP131 TOP_131 TOP_132 VSS rhigh w=1u l=1.25u
XRTOP132 TOP_132 TOP_133 VSS rhigh w=1u l=1.25u
XRTOP133 TOP_133 TOP_134 VSS rhigh w=1u l=1.25u
XRTOP134 TOP_134 TOP_135 VSS rhigh w=1u l=1.25u
XRTOP135 TOP_135 TOP_136 VSS rhigh w=1u l=1.25u
XRTOP136 TOP_136 TOP_137 VSS rhigh w=1u l=1.25u
XRTOP137 TOP_137 TOP_138 VSS rhigh w=1u l=1.25u
XRTOP138 TOP_138 TOP_139 VSS rhigh w=1u l=1.25u
XRTOP139 TOP_139 TOP_140 VSS rhigh w=1u l=1.25u
XRTOP140 TOP_140 TOP_141 VSS rhigh w=1u l=1.25u
XRTOP141 TOP_141 TOP_142 VSS rhigh w=1u l=1.25u
XRTOP142 TOP_142 TOP_143 VSS rhigh w=1u l=1.25u
XRTOP143 TOP_143 TOP_144 VSS rhigh w=1u l=1.25u
XRTOP144 TOP_144 TOP_145 VSS rhigh w=1u l=1.25u
XRTOP145 TOP_145 TOP_146 VSS rhigh w=1u l=1.25u
XRTOP146 TOP_146 TOP_147 VSS rhigh w=1u l=1.25u
XRTOP147 TOP_147 VOUT VSS rhigh w=1u l=1.25u

* 1.8 V tap tree
XMA0_0 A0 T0B A1_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; smallest hv NMOS, the tree carries no DC current
XMA0_1 A1 T0 A1_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_2 A2 T0B A1_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_3 A3 T0 A1_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_4 A4 T0B A1_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_5 A5 T0 A1_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_6 A6 T0B A1_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_7 A7 T0 A1_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_8 A8 T0B A1_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_9 A9 T0 A1_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_10 A10 T0B A1_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_11 A11 T0 A1_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_12 A12 T0B A1_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_13 A13 T0 A1_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_14 A14 T0B A1_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_15 A15 T0 A1_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_16 A16 T0B A1_8 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_17 A17 T0 A1_8 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_18 A18 T0B A1_9 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_19 A19 T0 A1_9 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_20 A20 T0B A1_10 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_21 A21 T0 A1_10 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_22 A22 T0B A1_11 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_23 A23 T0 A1_11 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_24 A24 T0B A1_12 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_25 A25 T0 A1_12 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_26 A26 T0B A1_13 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_27 A27 T0 A1_13 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_28 A28 T0B A1_14 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_29 A29 T0 A1_14 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_30 A30 T0B A1_15 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA0_31 A31 T0 A1_15 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_0 A1_0 T1B A2_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_1 A1_1 T1 A2_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_2 A1_2 T1B A2_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_3 A1_3 T1 A2_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_4 A1_4 T1B A2_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_5 A1_5 T1 A2_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_6 A1_6 T1B A2_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_7 A1_7 T1 A2_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_8 A1_8 T1B A2_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_9 A1_9 T1 A2_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_10 A1_10 T1B A2_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_11 A1_11 T1 A2_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_12 A1_12 T1B A2_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_13 A1_13 T1 A2_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_14 A1_14 T1B A2_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA1_15 A1_15 T1 A2_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2_0 A2_0 T2B A3_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2_1 A2_1 T2 A3_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2_2 A2_2 T2B A3_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2_3 A2_3 T2 A3_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2_4 A2_4 T2B A3_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2_5 A2_5 T2 A3_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2_6 A2_6 T2B A3_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2_7 A2_7 T2 A3_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA3_0 A3_0 T3B A4_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA3_1 A3_1 T3 A4_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA3_2 A3_2 T3B A4_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA3_3 A3_3 T3 A4_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA4_0 A4_0 T4B L18 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA4_1 A4_1 T4 L18 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* 1.2 V tap tree
XMB0_0 B0 T0B B1_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_1 B1 T0 B1_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_2 B2 T0B B1_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_3 B3 T0 B1_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_4 B4 T0B B1_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_5 B5 T0 B1_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_6 B6 T0B B1_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_7 B7 T0 B1_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_8 B8 T0B B1_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_9 B9 T0 B1_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_10 B10 T0B B1_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_11 B11 T0 B1_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_12 B12 T0B B1_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_13 B13 T0 B1_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_14 B14 T0B B1_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_15 B15 T0 B1_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_16 B16 T0B B1_8 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_17 B17 T0 B1_8 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_18 B18 T0B B1_9 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_19 B19 T0 B1_9 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_20 B20 T0B B1_10 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_21 B21 T0 B1_10 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_22 B22 T0B B1_11 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_23 B23 T0 B1_11 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_24 B24 T0B B1_12 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_25 B25 T0 B1_12 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_26 B26 T0B B1_13 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_27 B27 T0 B1_13 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_28 B28 T0B B1_14 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_29 B29 T0 B1_14 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_30 B30 T0B B1_15 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB0_31 B31 T0 B1_15 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_0 B1_0 T1B B2_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_1 B1_1 T1 B2_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_2 B1_2 T1B B2_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_3 B1_3 T1 B2_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_4 B1_4 T1B B2_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_5 B1_5 T1 B2_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_6 B1_6 T1B B2_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_7 B1_7 T1 B2_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_8 B1_8 T1B B2_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_9 B1_9 T1 B2_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_10 B1_10 T1B B2_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_11 B1_11 T1 B2_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_12 B1_12 T1B B2_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_13 B1_13 T1 B2_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_14 B1_14 T1B B2_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB1_15 B1_15 T1 B2_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2_0 B2_0 T2B B3_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2_1 B2_1 T2 B3_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2_2 B2_2 T2B B3_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2_3 B2_3 T2 B3_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2_4 B2_4 T2B B3_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2_5 B2_5 T2 B3_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2_6 B2_6 T2B B3_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2_7 B2_7 T2 B3_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB3_0 B3_0 T3B B4_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB3_1 B3_1 T3 B4_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB3_2 B3_2 T3B B4_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB3_3 B3_3 T3 B4_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB4_0 B4_0 T4B L12 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB4_1 B4_1 T4 L12 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* range select
XMS18 L18 S18 VFB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; VFB sees about 100 fF at 1 MHz, mostly the string's own capacitance through the tap
XMS12 L12 S18B VFB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends divider
