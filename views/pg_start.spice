* pg_start schematic, written by uwb-pg (crates/uwb-pg)
.subckt pg_start pulse cal start vdd vss
xorn_a sn pulse vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xorn_b sn cal vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xdum_orn_orn_left vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_orn_orn_right vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrvn_n start sn vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdum_drvn_drvn_left vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdum_drvn_drvn_right vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xorp_a nm pulse vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xorp_b sn cal nm vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdum_orp_orp_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_orp_orp_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrvp_p start sn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdum_drvp_drvp_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdum_drvp_drvp_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends pg_start
