* Sources and loads shared by the benches

* REFERENCE CURRENT
.subckt reference vdd iref
xdiode gate gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xout iref gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
iset gate 0 10u
xfilter gate vdd cap_cmim w=25.8u l=25.8u ; 1 pF keeps supply steps off the mirror gate
xpin iref vdd cap_cmim w=25.8u l=25.8u ; 1 pF of pin and routing on iref
.ends reference

* OUTPUT LOAD
.subckt load out vss
xcap out vss cap_cmim w=25.8u l=25.8u
.ends load
