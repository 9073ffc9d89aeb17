* pg_ring: vctrl header and rail shunt, rppd feedback gated off by vctrl in the starved stages
.subckt pg_ring start vctrl mon vdd vss

* stage 1, NAND of mon and start, on the starved rail
xp1 n1 mon vv vdd sg13_lv_pmos w=28u l=0.13u ng=14
xn1 n1 mon s1 vss sg13_lv_nmos w=20u l=0.13u ng=10
xstart s1 start vss vss sg13_lv_nmos w=40u l=0.13u ng=20
xreset n1 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* stage 2 on the starved rail, stage 3 on vdd
xp2 n2 n1 vv vdd sg13_lv_pmos w=28u l=0.13u ng=14
xn2 n2 n1 vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xp3 mon n2 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14
xn3 mon n2 vss vss sg13_lv_nmos w=20u l=0.13u ng=10

* starved rail
xheader vv vctrl vdd vdd sg13_lv_pmos w=600u l=0.13u ng=300
xbleed vv vss vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdecap vss vv vss vss sg13_lv_nmos w=40u l=2u ng=20

* rail shunt, open while stopped
xshunt vv vctrl sh vss sg13_lv_nmos w=0.5u l=1u ng=1
xshuntstart sh start vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* feedback, stage 1 (both ends high when stopped), off at high vctrl
xr1_0 n1 r1_m0 vss rppd w=0.5u l=2u b=0
xr1_1 r1_m0 r1g vss rppd w=0.5u l=2u b=0
xg1 r1g vctrl mon vdd sg13_lv_pmos w=2u l=0.13u ng=1

* feedback, stages 2 and 3, blocked by MIM when stopped, stage 2 off at high vctrl
xr2_0 n2 r2_m0 vss rppd w=0.5u l=2u b=0
xr2_1 r2_m0 r2g vss rppd w=0.5u l=2u b=0
xg2 r2g vctrl r2c vdd sg13_lv_pmos w=2u l=0.13u ng=1
xc2 r2c n1 cap_cmim w=8u l=8u
xr3_0 mon r3_m0 vss rppd w=0.5u l=2u b=0
xr3_1 r3_m0 r3c vss rppd w=0.5u l=2u b=0
xc3 r3c n2 cap_cmim w=8u l=8u

.ends pg_ring
