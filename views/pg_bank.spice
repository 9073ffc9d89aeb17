* pg_bank schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_bank x b0 b1 vss
xsw_s0 t0 b0 x vss sg13_lv_nmos w=2u l=0.13u ng=2
xsw_s1a t1a b1 x vss sg13_lv_nmos w=2u l=0.13u ng=2
xsw_s1b t1b b1 x vss sg13_lv_nmos w=2u l=0.13u ng=2
xdum_sw_sw_left x vss x vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_sw_sw_right x vss x vss sg13_lv_nmos w=1u l=0.13u ng=1
xbank_c_u1a_0 t1a vss cap_cmim w=6.5u l=6.5u
xbank_c_u0_0 t0 vss cap_cmim w=6.5u l=6.5u
xbank_c_u1b_0 t1b vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_0 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_1 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_2 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_3 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_4 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_5 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_6 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_7 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_8 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_9 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_10 vss vss cap_cmim w=6.5u l=6.5u
xdum_bank_c_dummy_11 vss vss cap_cmim w=6.5u l=6.5u
.ends pg_bank
