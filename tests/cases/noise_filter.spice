* a filter of two R1 units and one capacitor
.subckt filter vctrl preset vmid vdd vss
xr1_0 vctrl r1a vss rppd w=2u l=53.12u
xr1_1 r1a c1top vss rppd w=2u l=53.12u
xc1 c1top vss cap_cmim w=73u l=73u
.ends filter
