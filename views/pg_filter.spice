* pg_filter schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_filter bo out vss
xnr1_r_nr1_0 bo na vss rppd w=1u l=3.035u b=0
xdum_nr1_nr1_left vss vss vss rppd w=1u l=3.035u b=0
xdum_nr1_nr1_right vss vss vss rppd w=1u l=3.035u b=0
xnr2_r_nr2_0 na nt vss rppd w=1u l=3.035u b=0
xdum_nr2_nr2_left vss vss vss rppd w=1u l=3.035u b=0
xdum_nr2_nr2_right vss vss vss rppd w=1u l=3.035u b=0
xnc3_c_c_0 na vss cap_cmim w=14.47u l=14.47u
xdum_nc3_c_dummy_0 vss vss cap_cmim w=14.47u l=14.47u
xdum_nc3_c_dummy_1 vss vss cap_cmim w=14.47u l=14.47u
xdum_nc3_c_dummy_2 vss vss cap_cmim w=14.47u l=14.47u
xdum_nc3_c_dummy_3 vss vss cap_cmim w=14.47u l=14.47u
xdum_nc3_c_dummy_4 vss vss cap_cmim w=14.47u l=14.47u
xdum_nc3_c_dummy_5 vss vss cap_cmim w=14.47u l=14.47u
xdum_nc3_c_dummy_6 vss vss cap_cmim w=14.47u l=14.47u
xdum_nc3_c_dummy_7 vss vss cap_cmim w=14.47u l=14.47u
xnc1_c_c_0 bo nb cap_cmim w=10.23u l=10.23u
xdum_nc1_c_dummy_0 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc1_c_dummy_1 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc1_c_dummy_2 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc1_c_dummy_3 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc1_c_dummy_4 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc1_c_dummy_5 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc1_c_dummy_6 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc1_c_dummy_7 vss vss cap_cmim w=10.23u l=10.23u
xnc2_c_c_0 nb nt cap_cmim w=10.23u l=10.23u
xdum_nc2_c_dummy_0 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc2_c_dummy_1 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc2_c_dummy_2 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc2_c_dummy_3 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc2_c_dummy_4 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc2_c_dummy_5 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc2_c_dummy_6 vss vss cap_cmim w=10.23u l=10.23u
xdum_nc2_c_dummy_7 vss vss cap_cmim w=10.23u l=10.23u
xnr3_r_nr3_0 nb vss vss rppd w=1u l=1.385u b=0
xdum_nr3_nr3_left vss vss vss rppd w=1u l=1.385u b=0
xdum_nr3_nr3_right vss vss vss rppd w=1u l=1.385u b=0
xc1_c_c_0 nt f1 cap_cmim w=21.6u l=21.6u
xdum_c1_c_dummy_0 vss vss cap_cmim w=21.6u l=21.6u
xdum_c1_c_dummy_1 vss vss cap_cmim w=21.6u l=21.6u
xdum_c1_c_dummy_2 vss vss cap_cmim w=21.6u l=21.6u
xdum_c1_c_dummy_3 vss vss cap_cmim w=21.6u l=21.6u
xdum_c1_c_dummy_4 vss vss cap_cmim w=21.6u l=21.6u
xdum_c1_c_dummy_5 vss vss cap_cmim w=21.6u l=21.6u
xdum_c1_c_dummy_6 vss vss cap_cmim w=21.6u l=21.6u
xdum_c1_c_dummy_7 vss vss cap_cmim w=21.6u l=21.6u
xr1_r_r1_0 f1 vss vss rppd w=1u l=1.705u b=0
xdum_r1_r1_left vss vss vss rppd w=1u l=1.705u b=0
xdum_r1_r1_right vss vss vss rppd w=1u l=1.705u b=0
xc2_c_c_0 f1 f2 cap_cmim w=26.585u l=26.585u
xdum_c2_c_dummy_0 vss vss cap_cmim w=26.585u l=26.585u
xdum_c2_c_dummy_1 vss vss cap_cmim w=26.585u l=26.585u
xdum_c2_c_dummy_2 vss vss cap_cmim w=26.585u l=26.585u
xdum_c2_c_dummy_3 vss vss cap_cmim w=26.585u l=26.585u
xdum_c2_c_dummy_4 vss vss cap_cmim w=26.585u l=26.585u
xdum_c2_c_dummy_5 vss vss cap_cmim w=26.585u l=26.585u
xdum_c2_c_dummy_6 vss vss cap_cmim w=26.585u l=26.585u
xdum_c2_c_dummy_7 vss vss cap_cmim w=26.585u l=26.585u
xr2_r_r2_0 f2 vss vss rppd w=1u l=7.385u b=0
xdum_r2_r2_left vss vss vss rppd w=1u l=7.385u b=0
xdum_r2_r2_right vss vss vss rppd w=1u l=7.385u b=0
xc3_c_c_0 f2 f3 cap_cmim w=30.11u l=30.11u
xdum_c3_c_dummy_0 vss vss cap_cmim w=30.11u l=30.11u
xdum_c3_c_dummy_1 vss vss cap_cmim w=30.11u l=30.11u
xdum_c3_c_dummy_2 vss vss cap_cmim w=30.11u l=30.11u
xdum_c3_c_dummy_3 vss vss cap_cmim w=30.11u l=30.11u
xdum_c3_c_dummy_4 vss vss cap_cmim w=30.11u l=30.11u
xdum_c3_c_dummy_5 vss vss cap_cmim w=30.11u l=30.11u
xdum_c3_c_dummy_6 vss vss cap_cmim w=30.11u l=30.11u
xdum_c3_c_dummy_7 vss vss cap_cmim w=30.11u l=30.11u
xr3_r_r3_0 f3 vss vss rppd w=1u l=7.615u b=0
xdum_r3_r3_left vss vss vss rppd w=1u l=7.615u b=0
xdum_r3_r3_right vss vss vss rppd w=1u l=7.615u b=0
xc4_c_c_0 f3 f4 cap_cmim w=24.75u l=24.75u
xdum_c4_c_dummy_0 vss vss cap_cmim w=24.75u l=24.75u
xdum_c4_c_dummy_1 vss vss cap_cmim w=24.75u l=24.75u
xdum_c4_c_dummy_2 vss vss cap_cmim w=24.75u l=24.75u
xdum_c4_c_dummy_3 vss vss cap_cmim w=24.75u l=24.75u
xdum_c4_c_dummy_4 vss vss cap_cmim w=24.75u l=24.75u
xdum_c4_c_dummy_5 vss vss cap_cmim w=24.75u l=24.75u
xdum_c4_c_dummy_6 vss vss cap_cmim w=24.75u l=24.75u
xdum_c4_c_dummy_7 vss vss cap_cmim w=24.75u l=24.75u
xr4_r_r4_0 f4 vss vss rppd w=1u l=5u b=0
xdum_r4_r4_left vss vss vss rppd w=1u l=5u b=0
xdum_r4_r4_right vss vss vss rppd w=1u l=5u b=0
xc5_c_c_0 f4 out cap_cmim w=36.515u l=36.515u
xdum_c5_c_dummy_0 vss vss cap_cmim w=36.515u l=36.515u
xdum_c5_c_dummy_1 vss vss cap_cmim w=36.515u l=36.515u
xdum_c5_c_dummy_2 vss vss cap_cmim w=36.515u l=36.515u
xdum_c5_c_dummy_3 vss vss cap_cmim w=36.515u l=36.515u
xdum_c5_c_dummy_4 vss vss cap_cmim w=36.515u l=36.515u
xdum_c5_c_dummy_5 vss vss cap_cmim w=36.515u l=36.515u
xdum_c5_c_dummy_6 vss vss cap_cmim w=36.515u l=36.515u
xdum_c5_c_dummy_7 vss vss cap_cmim w=36.515u l=36.515u
.ends pg_filter
