* pg_ring baseline: plain 8/16 ring with start and reset only
.subckt pg_ring start vctrl mon vdd vss

* stage 1, NAND of mon and start
xp1 n1 mon vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn1 n1 mon s1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xstart s1 start vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xreset n1 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* stages 2 and 3
xp2 n2 n1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn2 n2 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp3 mon n2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn3 mon n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

.ends pg_ring
