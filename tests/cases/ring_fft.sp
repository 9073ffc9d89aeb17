three-stage kit ring for the second f0 method
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
vdd vdd 0 {vdd}

* inverters
xn1 n1 n3 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xp1 n1 n3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn2 n2 n1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn3 n3 n2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xp3 n3 n2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* wiring load
c1 n1 0 5f
c2 n2 0 5f
c3 n3 0 5f

.ic v(n1)=0 v(n2)=1.2 v(n3)=0

.control
set num_threads=1

* Save from 2 ns on, after the start from the initial condition has settled
tran 1p 12n 2n uic
wrdata ring_fft_wave.txt v(n3)

linearize v(n3)
set specwindow=hanning
fft v(n3)
let spectrum = mag(v(n3))
meas sp fft_peak_hz max_at spectrum from=0.5e9 to=30e9
.endc
.end
