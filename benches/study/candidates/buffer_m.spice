* candidate buffer m
.subckt pg_buffer mon start bo mid vdd vss
* first stage
xi1n b1 mon vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi1p b1 mon vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* enable
xe1n enb start vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xe1p enb start vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xe2n en enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xe2p en enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* last stage, tristate
xon bo b1 sn vss sg13_lv_nmos w=8u l=0.13u ng=4
xosn sn en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xop bo b1 sp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xosp sp enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* return switch
xrn bo enb mid vss sg13_lv_nmos w=8u l=0.13u ng=4
xrp bo en mid vdd sg13_lv_pmos w=16u l=0.13u ng=4
* mid-rail source
xrd1 vdd mid vss rppd w=0.5u l=48u b=0
xrd2 mid vss vss rppd w=0.5u l=48u b=0
xdec mid vss cap_cmim w=36u l=36u
.ends
