* pg_ring wiring test case, extracted style
.subckt pg_ring start vctrl cal mon monb vdd vss
X0 n1__a_1_2t0 mon__label1xt0 vss__label3xt0 vss__label3xt0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 n2 n1__a_1_2t1 vdd__label4xt0 vdd__label4xt0 sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 mon__label1xt1 n2__a_3_4t0 vss__label3xt1 vss__label3xt1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 r3c n2__a_3_4t1 cap_cmim l=8u w=8u
X4 net_36_47_32_77__a_7294_6954t0 mon__label1xt2 vss__label3xt2 rppd l=2u w=0.5u postsim=1
X5 start__label2xt0 vctrl__label0xt0 vss vss sg13_lv_nmos w=1u l=0.13u
* two pieces of n1
Cw0 n1__a_1_2n0 n1__a_1_2t1 5f
Cw1 n1__a_1_2n0 n2__a_3_4n0 2e-15
Cw2 n1 vss 10f
Cw3 n2 vss__label3xt1 0.0045p
Cw4 mon__label1xn0 net_36_47_32_77__a_7294_6954t0 0.25fF
Cw5 mon vdd__label4xt0 1.5e-15
Cw6 mon__label1xn0 n2__a_3_4t1
+ 3f
Cw7 vdd vss 100f
* two pieces of mon, and two of an anonymous net
Cw8 mon__label1xt1 mon 7e-15
Cw9 net_36_47_32_77 net_36_47_32_77__a_7294_6954t0 1f
Rw0 n1 n1__a_1_2n0 12.5
Rw1 n1__a_1_2n0 n1__a_1_2t0 0.2k
Rw2 n2 n2__a_3_4n0 30
Rw3 n2__a_3_4n0
+ n2__a_3_4t1 4.5e1
Rw4 mon mon__label1xn0 1.25
Rw5 mon__label1xn0 mon__label1xt1 8.5
Rfloat0 net_38_27_32_77 0 1e15
.ends pg_ring
