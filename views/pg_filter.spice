* pg_filter schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_filter bo out vss
xnc1_c_c_0 bo nb cap_cmim w=10.495u l=10.495u
xnc2_c_c_0 nb nt cap_cmim w=10.495u l=10.495u
xc1_c_c_0 nt f1 cap_cmim w=15.055u l=15.055u
xc2_c_c_0 f1 out cap_cmim w=17.675u l=17.675u
xnr1_r_nr1_0 bo na vss rppd w=1u l=1.96u b=0
xdum_nr1_nr1_left vss vss vss rppd w=1u l=1.96u b=0
xdum_nr1_nr1_right vss vss vss rppd w=1u l=1.96u b=0
xnr3_r_nr3_0 nb vss vss rppd w=1u l=0.85u b=0
xdum_nr3_nr3_left vss vss vss rppd w=1u l=0.85u b=0
xdum_nr3_nr3_right vss vss vss rppd w=1u l=0.85u b=0
xnr2_r_nr2_0 na nt vss rppd w=1u l=1.96u b=0
xdum_nr2_nr2_left vss vss vss rppd w=1u l=1.96u b=0
xdum_nr2_nr2_right vss vss vss rppd w=1u l=1.96u b=0
xr1_r_r1_0 f1 vss vss rppd w=1u l=0.67u b=0
xdum_r1_r1_left vss vss vss rppd w=1u l=0.67u b=0
xdum_r1_r1_right vss vss vss rppd w=1u l=0.67u b=0
xnc3_c_c_0 na vss cap_cmim w=14.84u l=14.84u
.ends pg_filter
