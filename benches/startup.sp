pg_ring small-signal start-up

* ring under test, running from its operating point
xdut start vctrl mon vdd 0 pg_ring
vdd vdd 0 {vdd}
vst start 0 {vdd}
vc vctrl 0 0

* first and second buffer stages as load, on their own supply, as in pg_buffer during a burst
xbn1 buf1 mon 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=2
xbp1 buf1 mon bufs vbuf sg13_lv_pmos w=1.8u l=0.13u ng=2
xbh1 bufs 0 vbuf vbuf sg13_lv_pmos w=20u l=0.13u ng=4
xbc1 buf1 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xbn2 buf2 buf1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xbp2 buf2 buf1 vbuf vbuf sg13_lv_pmos w=4u l=0.13u ng=2
vbuf vbuf 0 {vdd}

* charge kick into mon, 12 ps long
vkick kick 0 pwl 0 0 20p 0 22p 1 32p 1 34p 0
gkick 0 mon kick 0 10u

.control
set num_threads=1
let supply_volts = @vdd[dc]

foreach step 00 12
  let vctrl_volts = supply_volts * {$step} / 12
  alter vc dc = vctrl_volts

  * Scale the kick to 10 mV on mon with a trial run, because the node
  * capacitance depends on the layout.
  alter gkick gain = 10u
  tran 1p 34p
  let trial = v(mon)[length(v(mon)) - 1] - v(mon)[0]
  let kick_gain = 10u * 0.01 / abs(trial)
  alter gkick gain = kick_gain

  tran 1p 2.04n
  wrdata startup_v{$step}.txt v(mon) v(kick)
end
.endc
.end
