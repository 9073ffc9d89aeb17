* pg_filter schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_filter bo out vss
xnr1_r_nr1_0 bo na vss rppd w=1u l=2.27u b=0
xdum_nr1_nr1_left vss vss vss rppd w=1u l=2.27u b=0
xdum_nr1_nr1_right vss vss vss rppd w=1u l=2.27u b=0
xnr2_r_nr2_0 na nt vss rppd w=1u l=2.27u b=0
xdum_nr2_nr2_left vss vss vss rppd w=1u l=2.27u b=0
xdum_nr2_nr2_right vss vss vss rppd w=1u l=2.27u b=0
xnc3_c_c_0 na vss cap_cmim w=14.84u l=14.84u
xdum_nc3_c_dummy_0 vss vss cap_cmim w=14.84u l=14.84u
xdum_nc3_c_dummy_1 vss vss cap_cmim w=14.84u l=14.84u
xdum_nc3_c_dummy_2 vss vss cap_cmim w=14.84u l=14.84u
xdum_nc3_c_dummy_3 vss vss cap_cmim w=14.84u l=14.84u
xdum_nc3_c_dummy_4 vss vss cap_cmim w=14.84u l=14.84u
xdum_nc3_c_dummy_5 vss vss cap_cmim w=14.84u l=14.84u
xdum_nc3_c_dummy_6 vss vss cap_cmim w=14.84u l=14.84u
xdum_nc3_c_dummy_7 vss vss cap_cmim w=14.84u l=14.84u
xnc1_c_c_0 bo nb cap_cmim w=10.495u l=10.495u
xdum_nc1_c_dummy_0 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc1_c_dummy_1 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc1_c_dummy_2 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc1_c_dummy_3 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc1_c_dummy_4 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc1_c_dummy_5 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc1_c_dummy_6 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc1_c_dummy_7 vss vss cap_cmim w=10.495u l=10.495u
xnc2_c_c_0 nb nt cap_cmim w=10.495u l=10.495u
xdum_nc2_c_dummy_0 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc2_c_dummy_1 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc2_c_dummy_2 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc2_c_dummy_3 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc2_c_dummy_4 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc2_c_dummy_5 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc2_c_dummy_6 vss vss cap_cmim w=10.495u l=10.495u
xdum_nc2_c_dummy_7 vss vss cap_cmim w=10.495u l=10.495u
xnr3_r_nr3_0 nb vss vss rppd w=1u l=1u b=0
xdum_nr3_nr3_left vss vss vss rppd w=1u l=1u b=0
xdum_nr3_nr3_right vss vss vss rppd w=1u l=1u b=0
xc1_c_c_0 nt f1 cap_cmim w=15.055u l=15.055u
xdum_c1_c_dummy_0 vss vss cap_cmim w=15.055u l=15.055u
xdum_c1_c_dummy_1 vss vss cap_cmim w=15.055u l=15.055u
xdum_c1_c_dummy_2 vss vss cap_cmim w=15.055u l=15.055u
xdum_c1_c_dummy_3 vss vss cap_cmim w=15.055u l=15.055u
xdum_c1_c_dummy_4 vss vss cap_cmim w=15.055u l=15.055u
xdum_c1_c_dummy_5 vss vss cap_cmim w=15.055u l=15.055u
xdum_c1_c_dummy_6 vss vss cap_cmim w=15.055u l=15.055u
xdum_c1_c_dummy_7 vss vss cap_cmim w=15.055u l=15.055u
xr1_r_r1_0 f1 vss vss rppd w=1u l=0.67u b=0
xdum_r1_r1_left vss vss vss rppd w=1u l=0.67u b=0
xdum_r1_r1_right vss vss vss rppd w=1u l=0.67u b=0
xc2_c_c_0 f1 out cap_cmim w=17.675u l=17.675u
xdum_c2_c_dummy_0 vss vss cap_cmim w=17.675u l=17.675u
xdum_c2_c_dummy_1 vss vss cap_cmim w=17.675u l=17.675u
xdum_c2_c_dummy_2 vss vss cap_cmim w=17.675u l=17.675u
xdum_c2_c_dummy_3 vss vss cap_cmim w=17.675u l=17.675u
xdum_c2_c_dummy_4 vss vss cap_cmim w=17.675u l=17.675u
xdum_c2_c_dummy_5 vss vss cap_cmim w=17.675u l=17.675u
xdum_c2_c_dummy_6 vss vss cap_cmim w=17.675u l=17.675u
xdum_c2_c_dummy_7 vss vss cap_cmim w=17.675u l=17.675u
.ends pg_filter
