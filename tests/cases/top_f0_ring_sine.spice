* A stand-in for the extracted ring: a 3 GHz sine on its mon port
.subckt pg_ring start vctrl cal mon monb vdd vss
vmon mon vss sin(0.6 0.6 3e9)
rmonb monb vss 1k
.ends pg_ring
