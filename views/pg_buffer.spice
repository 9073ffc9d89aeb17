* pg_buffer schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_buffer monb start cal bo mid vdd vss
xi2n_n b2 monb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xdum_i2n_i2n_left vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_i2n_i2n_right vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p_p b2 monb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdum_i2p_i2p_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_i2p_i2p_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcaln_n calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_caln_caln_left vss vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_caln_caln_right calb vss calb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcalp_p calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdum_calp_calp_left vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdum_calp_calp_right calb vdd calb vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnandn_s enb start ens vss sg13_lv_nmos w=8u l=0.13u ng=4
xnandn_c ens calb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdum_nandn_nandn_left ens vss ens vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_nandn_nandn_right ens vss ens vss sg13_lv_nmos w=2u l=0.13u ng=1
xnandp_s enb start vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdum_nandp_nandp_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_nandp_nandp_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnandc_c enb calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xdum_nandc_nandc_left vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdum_nandc_nandc_right vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xenn_n en enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdum_enn_enn_left vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_enn_enn_right vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xenp_p en enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdum_enp_enp_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_enp_enp_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoutn_in bo b2 sn vss sg13_lv_nmos w=8u l=0.13u ng=4
xoutn_en sn en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdum_outn_outn_left sn vss sn vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_outn_outn_right sn vss sn vss sg13_lv_nmos w=2u l=0.13u ng=1
xoutp_in bo b2 sp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xoutp_en sp enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdum_outp_outp_left sp vdd sp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdum_outp_outp_right sp vdd sp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xretn_n bo enb mid vss sg13_lv_nmos w=8u l=0.13u ng=4
xdum_retn_retn_left mid vss mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_retn_retn_right mid vss mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xretp_p bo en mid vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdum_retp_retp_left mid vdd mid vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdum_retp_retp_right mid vdd mid vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrdu_r_rdu_0 vdd mid vss rppd w=0.5u l=23u b=0
xdum_rdu_rdu_left vss vss vss rppd w=0.5u l=23u b=0
xdum_rdu_rdu_right vss vss vss rppd w=0.5u l=23u b=0
xrdl_r_rdl_0 mid vss vss rppd w=0.5u l=23u b=0
xdum_rdl_rdl_left vss vss vss rppd w=0.5u l=23u b=0
xdum_rdl_rdl_right vss vss vss rppd w=0.5u l=23u b=0
xdec_c_d_0 mid vss cap_cmim w=36u l=36u
xdum_dec_c_dummy_0 vss vss cap_cmim w=36u l=36u
xdum_dec_c_dummy_1 vss vss cap_cmim w=36u l=36u
xdum_dec_c_dummy_2 vss vss cap_cmim w=36u l=36u
xdum_dec_c_dummy_3 vss vss cap_cmim w=36u l=36u
xdum_dec_c_dummy_4 vss vss cap_cmim w=36u l=36u
xdum_dec_c_dummy_5 vss vss cap_cmim w=36u l=36u
xdum_dec_c_dummy_6 vss vss cap_cmim w=36u l=36u
xdum_dec_c_dummy_7 vss vss cap_cmim w=36u l=36u
.ends pg_buffer
