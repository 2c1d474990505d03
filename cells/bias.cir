.subckt bias vdd vss iref pd pd_b bp bp7 bn vctrl vcmin
*! in iref pd pd_b
*! out bp bp7 bn vctrl vcmin
* REFERENCE INPUT
M1 iref pd_b bn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; series switch, opens iref in power-down
M2 bn bn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; diode for 10 uA, two 5 uA units
M3 bn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pulls bn to vss in power-down
C1 bn vss cparasitic c=30f ; bn runs to every sink
* PMOS MIRROR
M4 bp bn vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 20 uA sink
M5 bp bp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; diode, eight 2.5 uA mirror units
M6 bp pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pulls bp to vdd in power-down
C2 bp vss cparasitic c=30f ; bp runs to the OTA
* SECOND-STAGE LOAD REPLICA
M7 bp7 bn vss vss sg13_lv_nmos w=10u l=1u ng=5 ; 25 uA sink
M8 bp7 bp7 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; one finger of M7 in the OTA
M9 bp7 pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pulls bp7 to vdd in power-down
* NOMINAL CMFB CONTROL
M10 vctrl bn vss vss sg13_lv_nmos w=10u l=1u ng=5 ; 25 uA sink
M11 vctrl vctrl vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; one finger of the CMFB-driven load
M12 vctrl pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pulls vctrl to vdd in power-down
* INPUT COMMON MODE
M13 vtop pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; opens the divider in power-down, small drop
R1 vtop vcmin rppd w=0.5u l=19u ; upper leg, 0.30 vdd at vcmin, 14 kOhm in all
R2 vcmin vss rppd w=0.5u l=8.3u ; lower leg, 3 kOhm Thevenin, 15 ns time constant with 5 pF on vcmin
C3 vcmin vss cap_cmim w=25.8u l=25.8u ; 1 pF against top-plate kickback
.ends
