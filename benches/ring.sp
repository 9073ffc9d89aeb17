pg_ring at the trim point
.param vctrl_ring=0.704

* ring under test
xdut start vctrl mon vdd 0 pg_ring
vdd vdd 0 {vdd}
vst start 0 pwl 0 0 0.2n 0 0.21n {vdd}
vc vctrl 0 {vctrl_ring}

* first buffer stage as load, on its own supply: two fingers each, as in pg_buffer
xbn1 buf1 mon 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xbp1 buf1 mon vbuf vbuf sg13_lv_pmos w=2u l=0.13u ng=2
xbn2 buf2 buf1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xbp2 buf2 buf1 vbuf vbuf sg13_lv_pmos w=8u l=0.13u ng=1
vbuf vbuf 0 {vdd}

.control
set num_threads=1
* Print every 5 ps, because 1 ps triples the cost on the extracted ring
tran 5p 5.5n
let supply = -i(vdd)
wrdata ring.txt v(mon) v(start) v(vdd) supply
.endc
.end
