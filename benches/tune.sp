pg_ring tuning sweep

* ring under test
xdut start vctrl cal mon monb vdd 0 pg_ring
vdd vdd 0 {vdd}
vst start 0 pwl 0 0 0.2n 0 0.21n {vdd}
vc vctrl 0 0

* the output buffer's second stage as load on monb, on its own supply, as in pg_buffer;
* cal is high, so the first stage in the ring has its pull-up cut and monb held low
vcal cal 0 {vdd}
xbn2 buf2 monb 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xbp2 buf2 monb vbuf vbuf sg13_lv_pmos w=8u l=0.13u ng=4
vbuf vbuf 0 {vdd}

.control
set num_threads=1
let supply_volts = @vdd[dc]

* Step vctrl from 0 to VDD in twelfths, 0.1 V apart at 1.2 V. The 7.5 ns run
* measures rings down to 1.3 GHz, and a slower ring can read as dead.
foreach step 00 01 02 03 04 05 06 07 08 09 10 11 12
  let vctrl_volts = supply_volts * {$step} / 12
  alter vc dc = vctrl_volts
  * Print every 5 ps, because 1 ps triples the cost on the extracted ring
  tran 5p 7.5n
  let supply = -i(vdd)
  wrdata tune_v{$step}.txt v(mon) v(start) v(vdd) supply
end
.endc
.end
