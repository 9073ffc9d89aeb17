* A stand-in for the extracted top: a 5 GHz sine on mon, for the cal-mode frequency
.subckt uwb_pg din d0 d1 vctrl cal out vdd vss
vmon mon vss sin(0.6 0.6 5e9)
rout out vss 1k
.ends uwb_pg
