* candidate buffer t: two inverters into the last stage, enabled from start and not cal, the first stage cut in cal mode
.subckt pg_buffer mon start cal bo mid vdd vss
* first stage, two inverters from mon to b2, the first one's pull-up cut and b1 held low in cal mode
xi1n b1 mon vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
xi1p b1 mon s1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
xi1h s1 cal vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xi1c b1 cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xi2n b2 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xi2p b2 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* enable, enb = NAND(start, not cal) and en its inverse
xcn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgna enb start ens vss sg13_lv_nmos w=8u l=0.13u ng=4
xgnb ens calb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xgpa enb start vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xgpb enb calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xe2n en enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xe2p en enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* last stage, tristate
xon bo b2 sn vss sg13_lv_nmos w=8u l=0.13u ng=4
xosn sn en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xop bo b2 sp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xosp sp enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* return switch
xrn bo enb mid vss sg13_lv_nmos w=8u l=0.13u ng=4
xrp bo en mid vdd sg13_lv_pmos w=16u l=0.13u ng=4
* mid-rail source
xrd1 vdd mid vss rppd w=0.5u l=23u b=0
xrd2 mid vss vss rppd w=0.5u l=23u b=0
xdec mid vss cap_cmim w=36u l=36u
.ends
