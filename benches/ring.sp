pg_ring at the trim point
.param vctrl_ring=0.708

* ring under test
xdut start vctrl cal mon monb vdd 0 pg_ring
vdd vdd 0 {vdd}
vst start 0 pwl 0 0 0.2n 0 0.21n {vdd}
vc vctrl 0 {vctrl_ring}

* the output buffer's second stage as load on monb, on its own supply, as in pg_buffer;
* cal is high, so the first stage in the ring has its pull-up cut and monb held low
vcal cal 0 {vdd}
xbn2 buf2 monb 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xbp2 buf2 monb vbuf vbuf sg13_lv_pmos w=8u l=0.13u ng=4
vbuf vbuf 0 {vdd}

.control
set num_threads=1
* Print every 5 ps, because 1 ps triples the cost on the extracted ring
tran 5p 5.5n
let supply = -i(vdd)
wrdata ring.txt v(mon) v(start) v(vdd) supply
.endc
.end
