* pg_ring attempt: stages 1 and 2 starved through a vctrl header, plain rppd feedback
.subckt pg_ring start vctrl mon vdd vss

* stage 1, NAND of mon and start, on the starved rail
xp1 n1 mon vv vdd sg13_lv_pmos w=24u l=0.13u ng=12
xn1 n1 mon s1 vss sg13_lv_nmos w=16u l=0.13u ng=8
xstart s1 start vss vss sg13_lv_nmos w=32u l=0.13u ng=16
xreset n1 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* stage 2 on the starved rail, stage 3 on vdd
xp2 n2 n1 vv vdd sg13_lv_pmos w=24u l=0.13u ng=12
xn2 n2 n1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xp3 mon n2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
xn3 mon n2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* starved rail
xheader vv vctrl vdd vdd sg13_lv_pmos w=300u l=0.13u ng=150
xbleed vv vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdecap vss vv vss vss sg13_lv_nmos w=40u l=2u ng=20

* feedback, stage 1 (both ends high when stopped)
xr1_0 n1 r1_m0 vss rppd w=0.5u l=2u b=0
xr1_1 r1_m0 mon vss rppd w=0.5u l=2u b=0

* feedback, stages 2 and 3, blocked by MIM when stopped
xr2_0 n2 r2_m0 vss rppd w=0.5u l=2u b=0
xr2_1 r2_m0 r2c vss rppd w=0.5u l=2u b=0
xc2 r2c n1 cap_cmim w=8u l=8u
xr3_0 mon r3_m0 vss rppd w=0.5u l=2u b=0
xr3_1 r3_m0 r3c vss rppd w=0.5u l=2u b=0
xc3 r3c n2 cap_cmim w=8u l=8u

.ends pg_ring
