* pg_buffer schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_buffer monb start cal bo mid vdd vss
xrows_i2n_n rows_b2 monb vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdum_rows_i2n_i2n_left vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_rows_i2n_i2n_right vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrows_outn_in bo rows_b2 rows_sn vss sg13_lv_nmos w=8u l=0.13u ng=4
xrows_outn_en rows_sn rows_en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdum_rows_outn_outn_left vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_rows_outn_outn_right vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrows_retn_n bo rows_enb mid vss sg13_lv_nmos w=8u l=0.13u ng=4
xdum_rows_retn_retn_left mid vss mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_rows_retn_retn_right mid vss mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xrows_enn_n rows_en rows_enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdum_rows_enn_enn_left vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_rows_enn_enn_right vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrows_nandn_s rows_enb start rows_ens vss sg13_lv_nmos w=8u l=0.13u ng=4
xrows_nandn_c rows_ens rows_calb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdum_rows_nandn_nandn_left vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum_rows_nandn_nandn_right vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrows_caln_n rows_calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_rows_caln_caln_left vss vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum_rows_caln_caln_right rows_calb vss rows_calb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrows_i2p_p rows_b2 monb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdum_rows_i2p_i2p_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_rows_i2p_i2p_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrows_outp_in bo rows_b2 rows_sp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xrows_outp_en rows_sp rows_enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdum_rows_outp_outp_left vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdum_rows_outp_outp_right vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrows_retp_p bo rows_en mid vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdum_rows_retp_retp_left mid vdd mid vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdum_rows_retp_retp_right mid vdd mid vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrows_enp_p rows_en rows_enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdum_rows_enp_enp_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_rows_enp_enp_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrows_nandp_s rows_enb start vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdum_rows_nandp_nandp_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_rows_nandp_nandp_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrows_calp_p rows_calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrows_calp_c rows_enb rows_calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xdum_rows_calp_calp_left vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdum_rows_calp_calp_right rows_calb vdd rows_calb vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrdu_r_rdu_0 vdd mid vss rppd w=0.5u l=23u b=0
xdum_rdu_rdu_left vss vss vss rppd w=0.5u l=23u b=0
xdum_rdu_rdu_right vss vss vss rppd w=0.5u l=23u b=0
xrdl_r_rdl_0 vss mid vss rppd w=0.5u l=23u b=0
xdum_rdl_rdl_left vss vss vss rppd w=0.5u l=23u b=0
xdum_rdl_rdl_right vss vss vss rppd w=0.5u l=23u b=0
xdec_c_d_0 mid vss cap_cmim w=36u l=36u
.ends pg_buffer
