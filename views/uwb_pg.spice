* uwb_pg schematic, written by uwb-pg (crates/uwb-pg)
.subckt uwb_pg din d0 d1 vctrl cal out vdd vss
xbank x b0 b1 vss pg_bank
xglitch din d0 d1 x b0 b1 pulse vdd vss pg_glitch
xstart pulse cal start vdd vss pg_start
xring start vctrl cal mon monb vdd vss pg_ring
xbuffer monb start cal bo mid vdd vss pg_buffer
xfilter bo out vss pg_filter
.ends uwb_pg
