* pg_ring attempt: NMOS-switched MIM load on every ring node
.subckt pg_ring start vctrl mon vdd vss

* stage 1, NAND of mon and start
xp1 n1 mon vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
xn1 n1 mon s1 vss sg13_lv_nmos w=16u l=0.13u ng=8
xstart s1 start vss vss sg13_lv_nmos w=32u l=0.13u ng=16
xreset n1 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* stages 2 and 3
xp2 n2 n1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
xn2 n2 n1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xp3 mon n2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
xn3 mon n2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* switched loads
xsw1 n1 vctrl load1 vss sg13_lv_nmos w=12u l=0.13u ng=6
xcl1 load1 vss cap_cmim w=10u l=10u
xsw2 n2 vctrl load2 vss sg13_lv_nmos w=12u l=0.13u ng=6
xcl2 load2 vss cap_cmim w=10u l=10u
xsw3 mon vctrl load3 vss sg13_lv_nmos w=12u l=0.13u ng=6
xcl3 load3 vss cap_cmim w=10u l=10u

.ends pg_ring
