* ---------------------------------------------------------------------------
* res_array.sp    rppd unit array, RPTAT and R1 to R5
* ---------------------------------------------------------------------------
* Written by cells/gen_res_array.py; edit the script, not this file.
* Unit: rppd 1 um by 48.4 um, 12.5 kOhm at 27 C.
.subckt res_array EZ B2 X VBG VREF RT VSSPT VSSR2 VSSR5 VSS

* RPTAT, 5 units, dVBE over RPTAT sets 1.75 uA in QZ
XRPTAT_01 EZ rptat_1 VSS rppd w=1u l=48.4u b=0
XRPTAT_02 rptat_1 rptat_2 VSS rppd w=1u l=48.4u b=0
XRPTAT_03 rptat_2 rptat_3 VSS rppd w=1u l=48.4u b=0
XRPTAT_04 rptat_3 rptat_4 VSS rppd w=1u l=48.4u b=0
XRPTAT_05 rptat_4 VSSPT VSS rppd w=1u l=48.4u b=0

* R3, 16 units, k = R4/R3 = 24/16, a2 = -0.6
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
XR3_14 r3_13 r3_14 VSS rppd w=1u l=48.4u b=0
XR3_15 r3_14 r3_15 VSS rppd w=1u l=48.4u b=0
XR3_16 r3_15 X VSS rppd w=1u l=48.4u b=0

* R4, 24 units, k = R4/R3 = 24/16, a2 = -0.6
XR4_01 X r4_1 VSS rppd w=1u l=48.4u b=0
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
XR4_22 r4_21 r4_22 VSS rppd w=1u l=48.4u b=0
XR4_23 r4_22 r4_23 VSS rppd w=1u l=48.4u b=0
XR4_24 r4_23 VBG VSS rppd w=1u l=48.4u b=0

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

* dummies, one at each end of the rows
XRD1 VSS VSS VSS rppd w=1u l=48.4u b=0
XRD2 VSS VSS VSS rppd w=1u l=48.4u b=0
XRD3 VSS VSS VSS rppd w=1u l=48.4u b=0
XRD4 VSS VSS VSS rppd w=1u l=48.4u b=0

.ends res_array
