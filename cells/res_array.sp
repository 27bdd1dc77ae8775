* ---------------------------------------------------------------------------
* res_array.sp    rppd unit array, RPTAT, R1 to R5 and the taps
* ---------------------------------------------------------------------------
* Written by cells/gen_res_array.py; edit the script, not this file.
* Unit: rppd 1 um by 48.4 um, 12.5 kOhm at 27 C.
* Tap: rppd 2 um by 2.75 um, 391 Ohm at 27 C.
.subckt res_array EZ B2 VBG VREF RT VSSPT VSSR2 VSSR5 VSS
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111
+ T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127

* RPTAT, 5 units, dVBE over RPTAT sets 1.75 uA in QZ
XRPTAT_01 EZ rptat_1 VSS rppd w=1u l=48.4u b=0
XRPTAT_02 rptat_1 rptat_2 VSS rppd w=1u l=48.4u b=0
XRPTAT_03 rptat_2 rptat_3 VSS rppd w=1u l=48.4u b=0
XRPTAT_04 rptat_3 rptat_4 VSS rppd w=1u l=48.4u b=0
XRPTAT_05 rptat_4 VSSPT VSS rppd w=1u l=48.4u b=0

* R3, 14 units, R3 = 14 units + (128 - code) taps
XR3_01 B2 r3_1 VSS rppd w=1u l=48.4u b=0
XR3_02 r3_1 r3_2 VSS rppd w=1u l=48.4u b=0
XR3_03 r3_2 r3_3 VSS rppd w=1u l=48.4u b=0
XR3_04 r3_3 r3_4 VSS rppd w=1u l=48.4u b=0
XR3_05 r3_4 r3_5 VSS rppd w=1u l=48.4u b=0
XR3_06 r3_5 r3_6 VSS rppd w=1u l=48.4u b=0
XR3_07 r3_6 r3_7 VSS rppd w=1u l=48.4u b=0
XR3_08 r3_7 r3_8 VSS rppd w=1u l=48.4u b=0
XR3_09 r3_8 r3_9 VSS rppd w=1u l=48.4u b=0
XR3_10 r3_9 r3_10 VSS rppd w=1u l=48.4u b=0
XR3_11 r3_10 r3_11 VSS rppd w=1u l=48.4u b=0
XR3_12 r3_11 r3_12 VSS rppd w=1u l=48.4u b=0
XR3_13 r3_12 r3_13 VSS rppd w=1u l=48.4u b=0
XR3_14 r3_13 T128 VSS rppd w=1u l=48.4u b=0

* R4, 22 units, R4 = 22 units + code taps, k = 1.5 at code 64
XR4_01 T0 r4_1 VSS rppd w=1u l=48.4u b=0
XR4_02 r4_1 r4_2 VSS rppd w=1u l=48.4u b=0
XR4_03 r4_2 r4_3 VSS rppd w=1u l=48.4u b=0
XR4_04 r4_3 r4_4 VSS rppd w=1u l=48.4u b=0
XR4_05 r4_4 r4_5 VSS rppd w=1u l=48.4u b=0
XR4_06 r4_5 r4_6 VSS rppd w=1u l=48.4u b=0
XR4_07 r4_6 r4_7 VSS rppd w=1u l=48.4u b=0
XR4_08 r4_7 r4_8 VSS rppd w=1u l=48.4u b=0
XR4_09 r4_8 r4_9 VSS rppd w=1u l=48.4u b=0
XR4_10 r4_9 r4_10 VSS rppd w=1u l=48.4u b=0
XR4_11 r4_10 r4_11 VSS rppd w=1u l=48.4u b=0
XR4_12 r4_11 r4_12 VSS rppd w=1u l=48.4u b=0
XR4_13 r4_12 r4_13 VSS rppd w=1u l=48.4u b=0
XR4_14 r4_13 r4_14 VSS rppd w=1u l=48.4u b=0
XR4_15 r4_14 r4_15 VSS rppd w=1u l=48.4u b=0
XR4_16 r4_15 r4_16 VSS rppd w=1u l=48.4u b=0
XR4_17 r4_16 r4_17 VSS rppd w=1u l=48.4u b=0
XR4_18 r4_17 r4_18 VSS rppd w=1u l=48.4u b=0
XR4_19 r4_18 r4_19 VSS rppd w=1u l=48.4u b=0
XR4_20 r4_19 r4_20 VSS rppd w=1u l=48.4u b=0
XR4_21 r4_20 r4_21 VSS rppd w=1u l=48.4u b=0
XR4_22 r4_21 VBG VSS rppd w=1u l=48.4u b=0

* R1, 24 units, R1/R2 = R4/R3, VREF = VBG/(1+k)
XR1_01 VBG r1_1 VSS rppd w=1u l=48.4u b=0
XR1_02 r1_1 r1_2 VSS rppd w=1u l=48.4u b=0
XR1_03 r1_2 r1_3 VSS rppd w=1u l=48.4u b=0
XR1_04 r1_3 r1_4 VSS rppd w=1u l=48.4u b=0
XR1_05 r1_4 r1_5 VSS rppd w=1u l=48.4u b=0
XR1_06 r1_5 r1_6 VSS rppd w=1u l=48.4u b=0
XR1_07 r1_6 r1_7 VSS rppd w=1u l=48.4u b=0
XR1_08 r1_7 r1_8 VSS rppd w=1u l=48.4u b=0
XR1_09 r1_8 r1_9 VSS rppd w=1u l=48.4u b=0
XR1_10 r1_9 r1_10 VSS rppd w=1u l=48.4u b=0
XR1_11 r1_10 r1_11 VSS rppd w=1u l=48.4u b=0
XR1_12 r1_11 r1_12 VSS rppd w=1u l=48.4u b=0
XR1_13 r1_12 r1_13 VSS rppd w=1u l=48.4u b=0
XR1_14 r1_13 r1_14 VSS rppd w=1u l=48.4u b=0
XR1_15 r1_14 r1_15 VSS rppd w=1u l=48.4u b=0
XR1_16 r1_15 r1_16 VSS rppd w=1u l=48.4u b=0
XR1_17 r1_16 r1_17 VSS rppd w=1u l=48.4u b=0
XR1_18 r1_17 r1_18 VSS rppd w=1u l=48.4u b=0
XR1_19 r1_18 r1_19 VSS rppd w=1u l=48.4u b=0
XR1_20 r1_19 r1_20 VSS rppd w=1u l=48.4u b=0
XR1_21 r1_20 r1_21 VSS rppd w=1u l=48.4u b=0
XR1_22 r1_21 r1_22 VSS rppd w=1u l=48.4u b=0
XR1_23 r1_22 r1_23 VSS rppd w=1u l=48.4u b=0
XR1_24 r1_23 VREF VSS rppd w=1u l=48.4u b=0

* R2, 16 units, R1/R2 = R4/R3, VREF = VBG/(1+k)
XR2_01 VREF r2_1 VSS rppd w=1u l=48.4u b=0
XR2_02 r2_1 r2_2 VSS rppd w=1u l=48.4u b=0
XR2_03 r2_2 r2_3 VSS rppd w=1u l=48.4u b=0
XR2_04 r2_3 r2_4 VSS rppd w=1u l=48.4u b=0
XR2_05 r2_4 r2_5 VSS rppd w=1u l=48.4u b=0
XR2_06 r2_5 r2_6 VSS rppd w=1u l=48.4u b=0
XR2_07 r2_6 r2_7 VSS rppd w=1u l=48.4u b=0
XR2_08 r2_7 r2_8 VSS rppd w=1u l=48.4u b=0
XR2_09 r2_8 r2_9 VSS rppd w=1u l=48.4u b=0
XR2_10 r2_9 r2_10 VSS rppd w=1u l=48.4u b=0
XR2_11 r2_10 r2_11 VSS rppd w=1u l=48.4u b=0
XR2_12 r2_11 r2_12 VSS rppd w=1u l=48.4u b=0
XR2_13 r2_12 r2_13 VSS rppd w=1u l=48.4u b=0
XR2_14 r2_13 r2_14 VSS rppd w=1u l=48.4u b=0
XR2_15 r2_14 r2_15 VSS rppd w=1u l=48.4u b=0
XR2_16 r2_15 VSSR2 VSS rppd w=1u l=48.4u b=0

* R5, 22 units, IT = VREF/R5, sets the BJT2 density
XR5_01 RT r5_1 VSS rppd w=1u l=48.4u b=0
XR5_02 r5_1 r5_2 VSS rppd w=1u l=48.4u b=0
XR5_03 r5_2 r5_3 VSS rppd w=1u l=48.4u b=0
XR5_04 r5_3 r5_4 VSS rppd w=1u l=48.4u b=0
XR5_05 r5_4 r5_5 VSS rppd w=1u l=48.4u b=0
XR5_06 r5_5 r5_6 VSS rppd w=1u l=48.4u b=0
XR5_07 r5_6 r5_7 VSS rppd w=1u l=48.4u b=0
XR5_08 r5_7 r5_8 VSS rppd w=1u l=48.4u b=0
XR5_09 r5_8 r5_9 VSS rppd w=1u l=48.4u b=0
XR5_10 r5_9 r5_10 VSS rppd w=1u l=48.4u b=0
XR5_11 r5_10 r5_11 VSS rppd w=1u l=48.4u b=0
XR5_12 r5_11 r5_12 VSS rppd w=1u l=48.4u b=0
XR5_13 r5_12 r5_13 VSS rppd w=1u l=48.4u b=0
XR5_14 r5_13 r5_14 VSS rppd w=1u l=48.4u b=0
XR5_15 r5_14 r5_15 VSS rppd w=1u l=48.4u b=0
XR5_16 r5_15 r5_16 VSS rppd w=1u l=48.4u b=0
XR5_17 r5_16 r5_17 VSS rppd w=1u l=48.4u b=0
XR5_18 r5_17 r5_18 VSS rppd w=1u l=48.4u b=0
XR5_19 r5_18 r5_19 VSS rppd w=1u l=48.4u b=0
XR5_20 r5_19 r5_20 VSS rppd w=1u l=48.4u b=0
XR5_21 r5_20 r5_21 VSS rppd w=1u l=48.4u b=0
XR5_22 r5_21 VSSR5 VSS rppd w=1u l=48.4u b=0

* RS, 128 taps, 4 units in 128 taps of 391 Ohm
XRS_001 T128 T127 VSS rppd w=2u l=2.75u b=0
XRS_002 T127 T126 VSS rppd w=2u l=2.75u b=0
XRS_003 T126 T125 VSS rppd w=2u l=2.75u b=0
XRS_004 T125 T124 VSS rppd w=2u l=2.75u b=0
XRS_005 T124 T123 VSS rppd w=2u l=2.75u b=0
XRS_006 T123 T122 VSS rppd w=2u l=2.75u b=0
XRS_007 T122 T121 VSS rppd w=2u l=2.75u b=0
XRS_008 T121 T120 VSS rppd w=2u l=2.75u b=0
XRS_009 T120 T119 VSS rppd w=2u l=2.75u b=0
XRS_010 T119 T118 VSS rppd w=2u l=2.75u b=0
XRS_011 T118 T117 VSS rppd w=2u l=2.75u b=0
XRS_012 T117 T116 VSS rppd w=2u l=2.75u b=0
XRS_013 T116 T115 VSS rppd w=2u l=2.75u b=0
XRS_014 T115 T114 VSS rppd w=2u l=2.75u b=0
XRS_015 T114 T113 VSS rppd w=2u l=2.75u b=0
XRS_016 T113 T112 VSS rppd w=2u l=2.75u b=0
XRS_017 T112 T111 VSS rppd w=2u l=2.75u b=0
XRS_018 T111 T110 VSS rppd w=2u l=2.75u b=0
XRS_019 T110 T109 VSS rppd w=2u l=2.75u b=0
XRS_020 T109 T108 VSS rppd w=2u l=2.75u b=0
XRS_021 T108 T107 VSS rppd w=2u l=2.75u b=0
XRS_022 T107 T106 VSS rppd w=2u l=2.75u b=0
XRS_023 T106 T105 VSS rppd w=2u l=2.75u b=0
XRS_024 T105 T104 VSS rppd w=2u l=2.75u b=0
XRS_025 T104 T103 VSS rppd w=2u l=2.75u b=0
XRS_026 T103 T102 VSS rppd w=2u l=2.75u b=0
XRS_027 T102 T101 VSS rppd w=2u l=2.75u b=0
XRS_028 T101 T100 VSS rppd w=2u l=2.75u b=0
XRS_029 T100 T99 VSS rppd w=2u l=2.75u b=0
XRS_030 T99 T98 VSS rppd w=2u l=2.75u b=0
XRS_031 T98 T97 VSS rppd w=2u l=2.75u b=0
XRS_032 T97 T96 VSS rppd w=2u l=2.75u b=0
XRS_033 T96 T95 VSS rppd w=2u l=2.75u b=0
XRS_034 T95 T94 VSS rppd w=2u l=2.75u b=0
XRS_035 T94 T93 VSS rppd w=2u l=2.75u b=0
XRS_036 T93 T92 VSS rppd w=2u l=2.75u b=0
XRS_037 T92 T91 VSS rppd w=2u l=2.75u b=0
XRS_038 T91 T90 VSS rppd w=2u l=2.75u b=0
XRS_039 T90 T89 VSS rppd w=2u l=2.75u b=0
XRS_040 T89 T88 VSS rppd w=2u l=2.75u b=0
XRS_041 T88 T87 VSS rppd w=2u l=2.75u b=0
XRS_042 T87 T86 VSS rppd w=2u l=2.75u b=0
XRS_043 T86 T85 VSS rppd w=2u l=2.75u b=0
XRS_044 T85 T84 VSS rppd w=2u l=2.75u b=0
XRS_045 T84 T83 VSS rppd w=2u l=2.75u b=0
XRS_046 T83 T82 VSS rppd w=2u l=2.75u b=0
XRS_047 T82 T81 VSS rppd w=2u l=2.75u b=0
XRS_048 T81 T80 VSS rppd w=2u l=2.75u b=0
XRS_049 T80 T79 VSS rppd w=2u l=2.75u b=0
XRS_050 T79 T78 VSS rppd w=2u l=2.75u b=0
XRS_051 T78 T77 VSS rppd w=2u l=2.75u b=0
XRS_052 T77 T76 VSS rppd w=2u l=2.75u b=0
XRS_053 T76 T75 VSS rppd w=2u l=2.75u b=0
XRS_054 T75 T74 VSS rppd w=2u l=2.75u b=0
XRS_055 T74 T73 VSS rppd w=2u l=2.75u b=0
XRS_056 T73 T72 VSS rppd w=2u l=2.75u b=0
XRS_057 T72 T71 VSS rppd w=2u l=2.75u b=0
XRS_058 T71 T70 VSS rppd w=2u l=2.75u b=0
XRS_059 T70 T69 VSS rppd w=2u l=2.75u b=0
XRS_060 T69 T68 VSS rppd w=2u l=2.75u b=0
XRS_061 T68 T67 VSS rppd w=2u l=2.75u b=0
XRS_062 T67 T66 VSS rppd w=2u l=2.75u b=0
XRS_063 T66 T65 VSS rppd w=2u l=2.75u b=0
XRS_064 T65 T64 VSS rppd w=2u l=2.75u b=0
XRS_065 T64 T63 VSS rppd w=2u l=2.75u b=0
XRS_066 T63 T62 VSS rppd w=2u l=2.75u b=0
XRS_067 T62 T61 VSS rppd w=2u l=2.75u b=0
XRS_068 T61 T60 VSS rppd w=2u l=2.75u b=0
XRS_069 T60 T59 VSS rppd w=2u l=2.75u b=0
XRS_070 T59 T58 VSS rppd w=2u l=2.75u b=0
XRS_071 T58 T57 VSS rppd w=2u l=2.75u b=0
XRS_072 T57 T56 VSS rppd w=2u l=2.75u b=0
XRS_073 T56 T55 VSS rppd w=2u l=2.75u b=0
XRS_074 T55 T54 VSS rppd w=2u l=2.75u b=0
XRS_075 T54 T53 VSS rppd w=2u l=2.75u b=0
XRS_076 T53 T52 VSS rppd w=2u l=2.75u b=0
XRS_077 T52 T51 VSS rppd w=2u l=2.75u b=0
XRS_078 T51 T50 VSS rppd w=2u l=2.75u b=0
XRS_079 T50 T49 VSS rppd w=2u l=2.75u b=0
XRS_080 T49 T48 VSS rppd w=2u l=2.75u b=0
XRS_081 T48 T47 VSS rppd w=2u l=2.75u b=0
XRS_082 T47 T46 VSS rppd w=2u l=2.75u b=0
XRS_083 T46 T45 VSS rppd w=2u l=2.75u b=0
XRS_084 T45 T44 VSS rppd w=2u l=2.75u b=0
XRS_085 T44 T43 VSS rppd w=2u l=2.75u b=0
XRS_086 T43 T42 VSS rppd w=2u l=2.75u b=0
XRS_087 T42 T41 VSS rppd w=2u l=2.75u b=0
XRS_088 T41 T40 VSS rppd w=2u l=2.75u b=0
XRS_089 T40 T39 VSS rppd w=2u l=2.75u b=0
XRS_090 T39 T38 VSS rppd w=2u l=2.75u b=0
XRS_091 T38 T37 VSS rppd w=2u l=2.75u b=0
XRS_092 T37 T36 VSS rppd w=2u l=2.75u b=0
XRS_093 T36 T35 VSS rppd w=2u l=2.75u b=0
XRS_094 T35 T34 VSS rppd w=2u l=2.75u b=0
XRS_095 T34 T33 VSS rppd w=2u l=2.75u b=0
XRS_096 T33 T32 VSS rppd w=2u l=2.75u b=0
XRS_097 T32 T31 VSS rppd w=2u l=2.75u b=0
XRS_098 T31 T30 VSS rppd w=2u l=2.75u b=0
XRS_099 T30 T29 VSS rppd w=2u l=2.75u b=0
XRS_100 T29 T28 VSS rppd w=2u l=2.75u b=0
XRS_101 T28 T27 VSS rppd w=2u l=2.75u b=0
XRS_102 T27 T26 VSS rppd w=2u l=2.75u b=0
XRS_103 T26 T25 VSS rppd w=2u l=2.75u b=0
XRS_104 T25 T24 VSS rppd w=2u l=2.75u b=0
XRS_105 T24 T23 VSS rppd w=2u l=2.75u b=0
XRS_106 T23 T22 VSS rppd w=2u l=2.75u b=0
XRS_107 T22 T21 VSS rppd w=2u l=2.75u b=0
XRS_108 T21 T20 VSS rppd w=2u l=2.75u b=0
XRS_109 T20 T19 VSS rppd w=2u l=2.75u b=0
XRS_110 T19 T18 VSS rppd w=2u l=2.75u b=0
XRS_111 T18 T17 VSS rppd w=2u l=2.75u b=0
XRS_112 T17 T16 VSS rppd w=2u l=2.75u b=0
XRS_113 T16 T15 VSS rppd w=2u l=2.75u b=0
XRS_114 T15 T14 VSS rppd w=2u l=2.75u b=0
XRS_115 T14 T13 VSS rppd w=2u l=2.75u b=0
XRS_116 T13 T12 VSS rppd w=2u l=2.75u b=0
XRS_117 T12 T11 VSS rppd w=2u l=2.75u b=0
XRS_118 T11 T10 VSS rppd w=2u l=2.75u b=0
XRS_119 T10 T9 VSS rppd w=2u l=2.75u b=0
XRS_120 T9 T8 VSS rppd w=2u l=2.75u b=0
XRS_121 T8 T7 VSS rppd w=2u l=2.75u b=0
XRS_122 T7 T6 VSS rppd w=2u l=2.75u b=0
XRS_123 T6 T5 VSS rppd w=2u l=2.75u b=0
XRS_124 T5 T4 VSS rppd w=2u l=2.75u b=0
XRS_125 T4 T3 VSS rppd w=2u l=2.75u b=0
XRS_126 T3 T2 VSS rppd w=2u l=2.75u b=0
XRS_127 T2 T1 VSS rppd w=2u l=2.75u b=0
XRS_128 T1 T0 VSS rppd w=2u l=2.75u b=0

* dummies, one at each end of the rows
XRD1 VSS VSS VSS rppd w=1u l=48.4u b=0
XRD2 VSS VSS VSS rppd w=1u l=48.4u b=0
XRD3 VSS VSS VSS rppd w=1u l=48.4u b=0
XRD4 VSS VSS VSS rppd w=1u l=48.4u b=0
XRSD1 VSS VSS VSS rppd w=2u l=2.75u b=0
XRSD2 VSS VSS VSS rppd w=2u l=2.75u b=0
XRSD3 VSS VSS VSS rppd w=2u l=2.75u b=0
XRSD4 VSS VSS VSS rppd w=2u l=2.75u b=0
XRSD5 VSS VSS VSS rppd w=2u l=2.75u b=0
XRSD6 VSS VSS VSS rppd w=2u l=2.75u b=0
XRSD7 VSS VSS VSS rppd w=2u l=2.75u b=0
XRSD8 VSS VSS VSS rppd w=2u l=2.75u b=0

.ends res_array
