.subckt bias vdd vss iref pd pd_b bp vctrl vcmin
*! in iref pd pd_b
*! out bp vctrl vcmin
* REFERENCE INPUT
M1 iref pd_b bn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; series switch, opens iref in power-down
M2 bn bn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; diode for 10 uA, two 5 uA units
M3 bn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pulls bn to vss in power-down
C1 bn vss cparasitic c=30f ; bn runs to the sinks of this cell
* PMOS MIRROR
M4 bp bn vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 20 uA sink
M5 bp bp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; diode, eight 2.5 uA mirror units
M6 bp pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pulls bp to vdd in power-down
C2 bp vss cparasitic c=30f ; bp runs to the OTA
* NOMINAL CMFB CONTROL
M10 nominal_sink bn vss vss sg13_lv_nmos w=10u l=1u ng=5 ; 25 uA sink
M21 vctrl pd_b nominal_sink vss sg13_lv_nmos w=8u l=0.13u ng=4 ; opens M10 in power-down so its leakage does not load the keeper, wide for a small drop
M11 vctrl diode_gate vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; one finger of the CMFB-driven load
M14 diode_gate pd_b vctrl vss sg13_lv_nmos w=1u l=0.5u ng=1 ; closes M11's diode in operation, long for a low threshold
M22 diode_gate pd vctrl vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS, so that M11's gate never floats
M12 diode_gate pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; turns M11 off in power-down
* CMFB CONTROL KEEPER
M15 keeper_upper vctrl vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; M11's length at the kit's narrowest width
M16 keeper_lower vctrl keeper_upper vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; three in series give M11's Vsg at 0.34 uA
M17 vctrl vctrl keeper_lower vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; widens M11 by 1 % in operation
M18 vctrl pd sink_upper vss sg13_lv_nmos w=0.15u l=10u ng=1 ; triode sink, on only in power-down, 10 um is the kit's longest
M19 sink_upper vdd sink_lower vss sg13_lv_nmos w=0.15u l=10u ng=1 ; 30 um of channel with M18 and M20, on, so no node floats
M20 sink_lower vdd sink_end vss sg13_lv_nmos w=0.15u l=10u ng=1 ; 30 um of channel with M18 and M19, on
R3 sink_end vss rhigh w=0.5u l=220u ; falls when hot against the mobility of M18 to M20, 0.2 to 0.55 uA over the corners
* INPUT COMMON MODE
M13 vtop pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; opens the divider in power-down, small drop
R1 vtop vcmin rppd w=0.5u l=19u ; upper leg, 0.30 vdd at vcmin, 14 kOhm in all
R2 vcmin vss rppd w=0.5u l=8.3u ; lower leg, 3 kOhm Thevenin, 15 ns time constant with 5 pF on vcmin
C3 vcmin vss cap_cmim w=25.8u l=25.8u ; 1 pF against top-plate kickback
.ends
