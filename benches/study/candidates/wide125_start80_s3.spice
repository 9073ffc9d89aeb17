* as wide125_start80, with stage 3 at 40 um PMOS and 30 um NMOS (16 and 12 fingers of 2.5 um) and the header 816 um (3 x 68 fingers of 4 um)
.subckt pg_ring start vctrl mon vdd vss
ximheader_a_header_a vv vctrl vdd vdd sg13_lv_pmos w=272u l=0.13u ng=68
xdum_imheader_a_mheader_a_left vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdum_imheader_a_mheader_a_right vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
ximheader_b_header_b vv vctrl vdd vdd sg13_lv_pmos w=272u l=0.13u ng=68
xdum_imheader_b_mheader_b_left vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdum_imheader_b_mheader_b_right vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
ximdecap_a_decap_a vss vv vss vss sg13_lv_nmos w=20u l=2u ng=10
xdum_imdecap_a_mdecap_a_left vss vss vss vss sg13_lv_nmos w=2u l=2u ng=1
xdum_imdecap_a_mdecap_a_right vss vss vss vss sg13_lv_nmos w=2u l=2u ng=1
xirf3_r_rf3_0 mon irf3_rf3_1 vss rppd w=0.5u l=2u b=0
xirf3_r_rf3_1 irf3_rf3_1 r3c vss rppd w=0.5u l=2u b=0
xdum_irf3_rf3_left vss vss vss rppd w=0.5u l=2u b=0
xdum_irf3_rf3_right vss vss vss rppd w=0.5u l=2u b=0
ximp3_p3 mon n2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xdum_imp3_mp3_left vdd vdd vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xdum_imp3_mp3_right vdd vdd vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
ximn3_n3 mon n2 vss vss sg13_lv_nmos w=30u l=0.13u ng=12
xdum_imn3_mn3_left vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xdum_imn3_mn3_right vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
ximn1_n1 n1 mon s1 vss sg13_lv_nmos w=25u l=0.13u ng=10
ximn1_start s1 start vss vss sg13_lv_nmos w=80u l=0.13u ng=32
xdum_imn1_mn1_left vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xdum_imn1_mn1_right vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
ximp1_p1 n1 mon vv vdd sg13_lv_pmos w=35u l=0.13u ng=14
xdum_imp1_mp1_left vv vdd vv vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xdum_imp1_mp1_right vv vdd vv vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
ximg1_g1 mon vctrl r1g vdd sg13_lv_pmos w=2u l=0.13u ng=2
xdum_img1_mg1_left r1g vdd r1g vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdum_img1_mg1_right r1g vdd r1g vdd sg13_lv_pmos w=1u l=0.13u ng=1
xirf1_r_rf1_0 n1 irf1_rf1_1 vss rppd w=0.5u l=2u b=0
xirf1_r_rf1_1 irf1_rf1_1 r1g vss rppd w=0.5u l=2u b=0
xdum_irf1_rf1_left vss vss vss rppd w=0.5u l=2u b=0
xdum_irf1_rf1_right vss vss vss rppd w=0.5u l=2u b=0
ximheader_c_header_c vv vctrl vdd vdd sg13_lv_pmos w=272u l=0.13u ng=68
xdum_imheader_c_mheader_c_left vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdum_imheader_c_mheader_c_right vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
ximdecap_b_decap_b vss vv vss vss sg13_lv_nmos w=20u l=2u ng=10
xdum_imdecap_b_mdecap_b_left vss vss vss vss sg13_lv_nmos w=2u l=2u ng=1
xdum_imdecap_b_mdecap_b_right vss vss vss vss sg13_lv_nmos w=2u l=2u ng=1
ximbleed_bleed vv vss vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdum_imbleed_mbleed_left vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdum_imbleed_mbleed_right vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
ximshunt_shunt vv vctrl sh vss sg13_lv_nmos w=0.5u l=1u ng=1
xdum_imshunt_mshunt_left sh vss sh vss sg13_lv_nmos w=0.5u l=1u ng=1
xdum_imshunt_mshunt_right vv vss vv vss sg13_lv_nmos w=0.5u l=1u ng=1
ximshuntstart_shuntstart sh start vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xdum_imshuntstart_mshuntstart_left vss vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_imshuntstart_mshuntstart_right vss vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xicf3_c_cf3_0 r3c n2 cap_cmim w=8u l=8u
ximp2_p2 n2 n1 vv vdd sg13_lv_pmos w=35u l=0.13u ng=14
xdum_imp2_mp2_left vv vdd vv vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xdum_imp2_mp2_right vv vdd vv vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
ximn2_n2 n2 n1 vss vss sg13_lv_nmos w=25u l=0.13u ng=10
xdum_imn2_mn2_left vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xdum_imn2_mn2_right vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xirf2_r_rf2_0 n2 irf2_rf2_1 vss rppd w=0.5u l=2u b=0
xirf2_r_rf2_1 irf2_rf2_1 r2g vss rppd w=0.5u l=2u b=0
xdum_irf2_rf2_left vss vss vss rppd w=0.5u l=2u b=0
xdum_irf2_rf2_right vss vss vss rppd w=0.5u l=2u b=0
ximg2_g2 r2g vctrl r2c vdd sg13_lv_pmos w=2u l=0.13u ng=2
xdum_img2_mg2_left r2c vdd r2c vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdum_img2_mg2_right r2c vdd r2c vdd sg13_lv_pmos w=1u l=0.13u ng=1
xicf2_c_cf2_0 r2c n1 cap_cmim w=8u l=8u
ximreset_reset n1 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xdum_imreset_mreset_left vdd vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdum_imreset_mreset_right vdd vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends pg_ring
