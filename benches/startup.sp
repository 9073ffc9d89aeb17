pg_ring small-signal start-up

* ring under test, running from its operating point
xdut start vctrl cal mon monb vdd 0 pg_ring
vdd vdd 0 {vdd}
vst start 0 {vdd}
vc vctrl 0 0

* the output buffer's second stage as load on monb, on its own supply, as in pg_buffer
* during a burst (cal low)
vcal cal 0 0
xbn2 buf2 monb 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xbp2 buf2 monb vbuf vbuf sg13_lv_pmos w=8u l=0.13u ng=4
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
