* film_caps_units, extracted by Magic
.subckt film_caps_units A B RT VSS
X0 A__label0xt0 net_3_0_4_7 VSS__label3xt0 rppd l=48.4u w=1u b=0 postsim=1
X1 net_3_0_4_7__a_600_940t0 B VSS__label3xt1 rppd l=48.4u w=1u b=0 postsim=1
X2 RT__label2xt0 VSS__label3xt2 VSS__label3xt3 rppd l=48.4u w=1u b=0 postsim=1
X3 VSS__label3xt4 VSS__label3xt5 VSS__label3xt6 rppd l=48.4u w=1u b=0 postsim=1
Rw0 A A__label0xt0 30.5
Rw1 net_3_0_4_7 net_3_0_4_7__a_600_940t0 31.7
Rw2 B B__label1xt0 12.0
Rw3 RT RT__label2xt0 26.4
Rw4 VSS VSS__label3xt2 1.5
Cw0 A__label0xt0 net_1_0_5_13 4e-17
Cw1 net_3_0_4_7 net_1_0_5_13 5e-17
Cw2 VSS net_1_0_5_13 6e-15
Cw3 B__label1xt0 net_1_0_5_13 1e-17
Cw4 net_1_0_5_13 net_4_0_5_13 1.6e-15
Cw5 net_3_0_4_7__a_600_940t0 net_4_0_5_13 4.4e-17
Cw6 B net_4_0_5_13 3.9e-17
Cw7 VSS net_4_0_5_13 5.9e-15
Cw8 net_4_0_5_13 net_7_0_5_13 1.2e-15
Cw9 RT__label2xt0 net_4_0_5_13 8e-18
Cw10 RT net_7_0_5_13 4.5e-17
Cw11 VSS net_7_0_5_13 6.1e-15
Cw12 net_7_0_5_13 net_10_0_5_13 1.4e-15
Cw13 VSS net_10_0_5_13 7.7e-15
Cw14 VSS__label3xt4 net_10_0_5_13 2e-18
Cw15 A B 1.1e-15
Cw16 RT__label2xt0 VSS 2.1e-15
Rfloat0 net_1_0_5_13 0 1e15
Rfloat1 net_4_0_5_13 0 1e15
Rfloat2 net_7_0_5_13 0 1e15
Rfloat3 net_10_0_5_13 0 1e15
.ends film_caps_units
