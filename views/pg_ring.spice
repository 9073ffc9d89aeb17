* pg_ring schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_ring start vctrl mon vdd vss
ximn1_n1 n1 mon s1 vss sg13_lv_nmos w=8u l=0.13u ng=4
ximn1_start s1 start vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdum_imn1_mn1_left vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_imn1_mn1_right vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
ximp1_p1 n1 mon vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
ximp1_reset n1 start vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_imp1_mp1_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_imp1_mp1_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
ximt_tune n1 vctrl mon vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_imt_mt_left mon vdd mon vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_imt_mt_right n1 vdd n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
ximn2_n2 n2 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdum_imn2_mn2_left vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_imn2_mn2_right vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
ximp2_p2 n2 n1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xdum_imp2_mp2_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_imp2_mp2_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xirf2_r_rf2_0 n2 irf2_rf2_1 vss rppd w=0.5u l=2u b=0
xirf2_r_rf2_1 irf2_rf2_1 n1 vss rppd w=0.5u l=2u b=0
xdum_irf2_rf2_left vss vss vss rppd w=0.5u l=2u b=0
xdum_irf2_rf2_right vss vss vss rppd w=0.5u l=2u b=0
ximn3_n3 mon n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdum_imn3_mn3_left vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_imn3_mn3_right vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
ximp3_p3 mon n2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xdum_imp3_mp3_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_imp3_mp3_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xirf3_r_rf3_0 mon irf3_rf3_1 vss rppd w=0.5u l=2u b=0
xirf3_r_rf3_1 irf3_rf3_1 n2 vss rppd w=0.5u l=2u b=0
xdum_irf3_rf3_left vss vss vss rppd w=0.5u l=2u b=0
xdum_irf3_rf3_right vss vss vss rppd w=0.5u l=2u b=0
.ends pg_ring
