uwb_pg pulse train at every code after a trim of vctrl in cal mode
.param vctrl_v=0.6 cal_v={vdd} din_low={vdd} d0_v=0 d1_v=0

* generator into the pad and the antenna's load
xdut din d0 d1 vctrl cal out vdd 0 uwb_pg
rload out 0 {rload}
cpad out 0 {cpad}

* supply and inputs; din falls 2 ns into every period
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl_v}
vcal cal 0 pwl(0 0 0.5n 0 0.52n {cal_v})
vd0 d0 0 {d0_v}
vd1 d1 0 {d1_v}
vdin din 0 pulse({vdd} {din_low} 2n 20p 20p {0.5/prf - 20p} {1/prf})

* trim target and supply as node voltages, for the control block
vtarget target 0 {f_trim/1e9}
vsupply supply_level 0 {vdd}

.control
set num_threads=1

* Read the target and supply; shell variables carry the search across plots
op
let level = v(target)
set target_ghz = "$&level"
let level = v(supply_level)
set vsup = "$&level"
let level = v(supply_level) / 2
set half = "$&level"
set low = 0
set high = "$vsup"
set best_vctrl = -1
set best_ghz = 0
set best_error = 1e9

* Bisect vctrl in cal mode over ten steps; a point that does not swing
* rail to rail counts as too slow, so the search stays where the ring runs.
* Each step ends at 4.5 ns, which holds five rising crossings after 1.5 ns for
* a ring down to about 1.7 GHz. The slowest point, vctrl = VDD at ss, runs at
* 2.23 GHz on the schematic, and the extracted ring alone at 1.80 GHz. A point
* with fewer crossings keeps first and fifth at 0 and counts as too slow.
set step = 0
repeat 10
  let trial = ($low + $high) / 2
  set trial = "$&trial"
  alterparam vctrl_v = $trial
  reset
  tran 2p 4.5n 0 5p
  meas tran mon_low min v(xdut.mon) from=1.5n to=4.5n
  meas tran mon_high max v(xdut.mon) from=1.5n to=4.5n
  let f0_ghz = 0
  if (mon_low < 0.2 * $vsup) & (mon_high > 0.8 * $vsup)
    let first = 0
    let fifth = 0
    meas tran first when v(xdut.mon)=$half rise=1 td=1.5n
    meas tran fifth when v(xdut.mon)=$half rise=5 td=1.5n
    if fifth > first
      let f0_ghz = 4e-9 / (fifth - first)
    end
  end
  echo "pulse: trim step $step vctrl $trial V f0 $&f0_ghz GHz"
  let miss = abs(f0_ghz - $target_ghz)
  if (f0_ghz > 0) & (miss < $best_error)
    set best_error = "$&miss"
    set best_vctrl = "$trial"
    set best_ghz = "$&f0_ghz"
  end
  if f0_ghz > $target_ghz
    set low = "$trial"
  else
    set high = "$trial"
  end
  let next = $step + 1
  set step = "$&next"
end
let vctrl_trim = $best_vctrl
let f0_cal_ghz = $best_ghz
print vctrl_trim f0_cal_ghz

* Run the ring in cal mode at the trimmed vctrl, din held high so that no pulse
* starts, for the lines that a trim puts on out
alterparam vctrl_v = $best_vctrl
reset
tran 1p 12n 0 5p
wrdata calmode.txt v(out) v(xdut.mon)

* Run eight periods of din at each code with cal low, because mid settles over
* several periods (doc/spectrum_study.md, "Periods of the pulse bench"). Steps
* of at most 5 ps: at ff a 20 ps bound read the least mask margin 0.58 dB low
* against a 2 ps bound, and 5 ps read it within 0.02 dB of the 2 ps run
alterparam cal_v = 0
alterparam din_low = 0

alterparam d0_v = 0
alterparam d1_v = 0
reset
tran 1p 80n 0 5p
let supply = -i(vdd)
let din_current = -i(vdin)
wrdata pulse0.txt v(out) v(xdut.mid) v(xdut.mon) v(xdut.start) v(vdd) supply v(din) din_current v(xdut.bo)

alterparam d0_v = $vsup
alterparam d1_v = 0
reset
tran 1p 80n 0 5p
let supply = -i(vdd)
let din_current = -i(vdin)
wrdata pulse1.txt v(out) v(xdut.mid) v(xdut.mon) v(xdut.start) v(vdd) supply v(din) din_current v(xdut.bo)

alterparam d0_v = 0
alterparam d1_v = $vsup
reset
tran 1p 80n 0 5p
let supply = -i(vdd)
let din_current = -i(vdin)
wrdata pulse2.txt v(out) v(xdut.mid) v(xdut.mon) v(xdut.start) v(vdd) supply v(din) din_current v(xdut.bo)

alterparam d0_v = $vsup
alterparam d1_v = $vsup
reset
tran 1p 80n 0 5p
let supply = -i(vdd)
let din_current = -i(vdin)
wrdata pulse3.txt v(out) v(xdut.mid) v(xdut.mon) v(xdut.start) v(vdd) supply v(din) din_current v(xdut.bo)
.endc
.end
