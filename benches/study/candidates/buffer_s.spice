* candidate buffer s: four tristate segments of weights 1:2:2:1 on a delay line, the ring held until the last is off
.subckt pg_buffer mon start cal run bo mid vdd vss
* first stage
xi1n b1 mon vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
xi1p b1 mon vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
* enable
xcn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgna g0b start gs vss sg13_lv_nmos w=4u l=0.13u ng=2
xgnb gs calb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xgpa g0b start vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xgpb g0b calb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xg1n g0 g0b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xg1p g0 g0b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xa1n g1b g0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa1p g1b g0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb1n g1 g1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb1p g1 g1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa2n g2b g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa2p g2b g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb2n g2 g2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb2p g2 g2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa3n g3b g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa3p g3b g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb3n g3 g3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb3p g3 g3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* enable, hold of the return switch while any segment drives
xhna holdb g0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xhnb holdb g3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xhpa holdb g0 hs vdd sg13_lv_pmos w=4u l=0.13u ng=2
xhpb hs g3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xh2n hold holdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xh2p hold holdb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* enable, the ring runs while start or the last tap is high
xrna runb start vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xrnb runb g3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xrpa runb start rs vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrpb rs g3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xr2n run runb vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xr2p run runb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* last stage, four tristate segments
xs0n bo b1 sn0 vss sg13_lv_nmos w=1.33u l=0.13u ng=1
xs0m sn0 g0 vss vss sg13_lv_nmos w=1.33u l=0.13u ng=1
xs0p bo b1 sp0 vdd sg13_lv_pmos w=2.67u l=0.13u ng=1
xs0q sp0 g0b vdd vdd sg13_lv_pmos w=2.67u l=0.13u ng=1
xs1n bo b1 sn1 vss sg13_lv_nmos w=2.67u l=0.13u ng=1
xs1m sn1 g1 vss vss sg13_lv_nmos w=2.67u l=0.13u ng=1
xs1p bo b1 sp1 vdd sg13_lv_pmos w=5.33u l=0.13u ng=2
xs1q sp1 g1b vdd vdd sg13_lv_pmos w=5.33u l=0.13u ng=2
xs2n bo b1 sn2 vss sg13_lv_nmos w=2.67u l=0.13u ng=1
xs2m sn2 g2 vss vss sg13_lv_nmos w=2.67u l=0.13u ng=1
xs2p bo b1 sp2 vdd sg13_lv_pmos w=5.33u l=0.13u ng=2
xs2q sp2 g2b vdd vdd sg13_lv_pmos w=5.33u l=0.13u ng=2
xs3n bo b1 sn3 vss sg13_lv_nmos w=1.33u l=0.13u ng=1
xs3m sn3 g3 vss vss sg13_lv_nmos w=1.33u l=0.13u ng=1
xs3p bo b1 sp3 vdd sg13_lv_pmos w=2.67u l=0.13u ng=1
xs3q sp3 g3b vdd vdd sg13_lv_pmos w=2.67u l=0.13u ng=1
* return switch
xrn bo holdb mid vss sg13_lv_nmos w=8u l=0.13u ng=4
xrp bo hold mid vdd sg13_lv_pmos w=16u l=0.13u ng=4
* mid-rail source
xrd1 vdd mid vss rppd w=0.5u l=23u b=0
xrd2 mid vss vss rppd w=0.5u l=23u b=0
xdec mid vss cap_cmim w=36u l=36u
.ends
