* pg_ring schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_ring start vctrl cal mon monb vdd vss
xmshunt_shunt vv vctrl sh vss sg13_lv_nmos w=0.5u l=1u ng=1
xdum_mshunt_mshunt_left sh vss sh vss sg13_lv_nmos w=0.5u l=1u ng=1
xdum_mshunt_mshunt_right vv vss vv vss sg13_lv_nmos w=0.5u l=1u ng=1
xmshuntstart_shuntstart vss start sh vss sg13_lv_nmos w=1u l=0.13u ng=2
xdum_mshuntstart_mshuntstart_left sh vss sh vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_mshuntstart_mshuntstart_right sh vss sh vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmg2_g2 r2c vctrl r2g vdd sg13_lv_pmos w=2u l=0.13u ng=2
xdum_mg2_mg2_left r2g vdd r2g vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdum_mg2_mg2_right r2g vdd r2g vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn1_n1 n1 mon s1 vss sg13_lv_nmos w=30u l=0.13u ng=10
xmn1_start s1 start vss vss sg13_lv_nmos w=84u l=0.13u ng=28
xdum_mn1_mn1_left vss vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xdum_mn1_mn1_right vss vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmp1_p1 n1 mon vv vdd sg13_lv_pmos w=42u l=0.13u ng=14
xdum_mp1_mp1_left vv vdd vv vdd sg13_lv_pmos w=3u l=0.13u ng=1
xdum_mp1_mp1_right vv vdd vv vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmn2_n2 n2 n1 vss vss sg13_lv_nmos w=30u l=0.13u ng=10
xdum_mn2_mn2_left vss vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xdum_mn2_mn2_right vss vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmp2_p2 n2 n1 vv vdd sg13_lv_pmos w=42u l=0.13u ng=14
xdum_mp2_mp2_left vv vdd vv vdd sg13_lv_pmos w=3u l=0.13u ng=1
xdum_mp2_mp2_right vv vdd vv vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmn3_n3 mon n2 vss vss sg13_lv_nmos w=30u l=0.13u ng=10
xdum_mn3_mn3_left vss vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xdum_mn3_mn3_right vss vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmp3_p3 mon n2 vdd vdd sg13_lv_pmos w=42u l=0.13u ng=14
xmp3_g1 mon vctrl r1g vdd sg13_lv_pmos w=6u l=0.13u ng=2
xdum_mp3_mp3_left r1g vdd r1g vdd sg13_lv_pmos w=3u l=0.13u ng=1
xdum_mp3_mp3_right r1g vdd r1g vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmreset_reset n1 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xdum_mreset_mreset_left vdd vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_mreset_mreset_right vdd vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi1n_n monb mon vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xdum_i1n_i1n_left vss vss vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdum_i1n_i1n_right vss vss vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xi1p_p monb mon vh vdd sg13_lv_pmos w=6u l=0.13u ng=2
xdum_i1p_i1p_left vh vdd vh vdd sg13_lv_pmos w=3u l=0.13u ng=1
xdum_i1p_i1p_right vh vdd vh vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmheader_header vv vctrl vdd vdd sg13_lv_pmos w=600u l=0.13u ng=60
xdum_mheader_mheader_left vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
xdum_mheader_mheader_right vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
xmdecap_decap vss vv vss vss sg13_lv_nmos w=16.2u l=2u ng=3
xdum_mdecap_mdecap_left vss vss vss vss sg13_lv_nmos w=5.4u l=2u ng=1
xdum_mdecap_mdecap_right vss vss vss vss sg13_lv_nmos w=5.4u l=2u ng=1
xmbleed_bleed vdd vss vv vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xdum_mbleed_mbleed_left vv vdd vv vdd sg13_lv_pmos w=2.25u l=0.13u ng=1
xdum_mbleed_mbleed_right vv vdd vv vdd sg13_lv_pmos w=2.25u l=0.13u ng=1
xi1h_h vh cal vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xdum_i1h_i1h_left vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xdum_i1h_i1h_right vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xi1c_c monb cal vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xdum_i1c_i1c_left vss vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdum_i1c_i1c_right vss vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrf1_r_rf1_0 n1 rf1_rf1_1 vss rppd w=0.5u l=2u b=0
xrf1_r_rf1_1 rf1_rf1_1 r1g vss rppd w=0.5u l=2u b=0
xdum_rf1_rf1_left vss vss vss rppd w=0.5u l=2u b=0
xdum_rf1_rf1_right vss vss vss rppd w=0.5u l=2u b=0
xrf2_r_rf2_0 n2 rf2_rf2_1 vss rppd w=0.5u l=2u b=0
xrf2_r_rf2_1 rf2_rf2_1 r2g vss rppd w=0.5u l=2u b=0
xdum_rf2_rf2_left vss vss vss rppd w=0.5u l=2u b=0
xdum_rf2_rf2_right vss vss vss rppd w=0.5u l=2u b=0
xrf3_r_rf3_0 mon rf3_rf3_1 vss rppd w=0.5u l=2u b=0
xrf3_r_rf3_1 rf3_rf3_1 r3c vss rppd w=0.5u l=2u b=0
xdum_rf3_rf3_left vss vss vss rppd w=0.5u l=2u b=0
xdum_rf3_rf3_right vss vss vss rppd w=0.5u l=2u b=0
xcf2_c_cf2_0 n1 r2c cap_cmim w=8u l=8u
xcf3_c_cf3_0 n2 r3c cap_cmim w=8u l=8u
.ends pg_ring
