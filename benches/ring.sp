pg_ring at the trim point
.param vctrl_ring=0.704

* ring under test
xdut start vctrl mon vdd 0 pg_ring
vdd vdd 0 {vdd}
vst start 0 pwl 0 0 0.2n 0 0.21n {vdd}
vc vctrl 0 {vctrl_ring}

* first and second buffer stages as load, on their own supply, as in pg_buffer in cal mode:
* the first stage's pull-up cut and its output held low
xbn1 buf1 mon 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=2
xbp1 buf1 mon bufs vbuf sg13_lv_pmos w=1.8u l=0.13u ng=2
xbh1 bufs vbuf vbuf vbuf sg13_lv_pmos w=20u l=0.13u ng=4
xbc1 buf1 vbuf 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xbn2 buf2 buf1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xbp2 buf2 buf1 vbuf vbuf sg13_lv_pmos w=4u l=0.13u ng=2
vbuf vbuf 0 {vdd}

.control
set num_threads=1
* Print every 5 ps, because 1 ps triples the cost on the extracted ring
tran 5p 5.5n
let supply = -i(vdd)
wrdata ring.txt v(mon) v(start) v(vdd) supply
.endc
.end
