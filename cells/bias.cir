.subckt bias vdd vss iref pd pd_b half quarter double bp vctrl vcmin
*! in iref pd pd_b half quarter double
*! out bp vctrl vcmin
* REFERENCE INPUT
M1 iref pd_b bn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; series switch, opens iref in power-down
M2 bn bn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; diode for 10 uA in every mode, two 5 uA units
M3 bn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pulls bn to vss in power-down
* PMOS MIRROR
* The rate switches the sink's units, so each unit keeps the diode's density in every mode.
M4 bp bn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; one 5 uA unit, alone at 2.5 MS/s
M7 sink_half bn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; second unit, on from 5 MS/s
M8 bp quarter_b sink_half vss sg13_lv_nmos w=1u l=0.13u ng=1 ; in the drain, 10 mV or less at 5 uA
M9 sink_full bn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; two more units, on at 10 and 20 MS/s
M23 bp half_b sink_full vss sg13_lv_nmos w=2u l=0.13u ng=1 ; twice M8 for twice its current
M24 sink_double bn vss vss sg13_lv_nmos w=8u l=1u ng=4 ; four more units, on at 20 MS/s
M25 bp double sink_double vss sg13_lv_nmos w=4u l=0.13u ng=1 ; four times M8 for four times its current
M5 bp bp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; diode, eight 2.5 uA mirror units at 10 MS/s
M6 bp pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pulls bp to vdd in power-down
* NOMINAL CMFB CONTROL
M10 nominal_sink bn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; one 5 uA unit, alone at 2.5 MS/s
M40 control_half bn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; second unit, on from 5 MS/s
M41 nominal_sink quarter_b control_half vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as M8
M42 control_full bn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; two more units, on at 10 and 20 MS/s
M43 nominal_sink half_b control_full vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as M23
M44 control_double bn vss vss sg13_lv_nmos w=8u l=1u ng=4 ; four more units, on at 20 MS/s
M45 nominal_sink double control_double vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as M25
M21 vctrl pd_b nominal_sink vss sg13_lv_nmos w=8u l=0.13u ng=4 ; opens the sink in power-down so its leakage does not load the keeper, wide for a small drop
M11 vctrl diode_gate vdd vdd sg13_lv_pmos w=3.5u l=0.5u ng=1 ; a little above a load finger's density, so the output common mode is centred over the rates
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
* RATE INVERTERS
M28 half_b half vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, no current in any mode
M29 half_b half vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static, no current in any mode
M30 quarter_b quarter vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, no current in any mode
M31 quarter_b quarter vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static, no current in any mode
* INPUT COMMON MODE
* Four equal dividers in parallel: one at 2.5 MS/s, two at 5, four at 10 and 20 MS/s. Each unit has its
* own power-down switch, so no drop is shared and vcmin holds in every mode.
M13 open1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; opens the unit in power-down
M32 upper1 vss open1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; always on, matches the rate switches of the other units
R4 upper1 vcmin rppd w=0.5u l=114u ; upper leg, 0.30 vdd at vcmin, 85 kOhm a unit against 57 kOhm before, for power
R5 vcmin lower1 rppd w=0.5u l=49.8u ; lower leg, 4.5 kOhm Thevenin with four units, 22 ns with 5 pF on vcmin
M33 lower1 vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; always on, matches the rate switches of the other units
M26 open2 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as M13
M34 upper2 quarter open2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; off at 2.5 MS/s
R6 upper2 vcmin rppd w=0.5u l=114u ; upper leg of the second unit
R7 vcmin lower2 rppd w=0.5u l=49.8u ; lower leg of the second unit
M35 lower2 quarter_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; off at 2.5 MS/s
M27 open3 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as M13
M36 upper3 half open3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; off at 5 and 2.5 MS/s
R1 upper3 vcmin rppd w=0.5u l=114u ; upper leg of the third unit
R2 vcmin lower3 rppd w=0.5u l=49.8u ; lower leg of the third unit
M37 lower3 half_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; off at 5 and 2.5 MS/s
M46 open4 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as M13
M38 upper4 half open4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; off at 5 and 2.5 MS/s
R8 upper4 vcmin rppd w=0.5u l=114u ; upper leg of the fourth unit
R9 vcmin lower4 rppd w=0.5u l=49.8u ; lower leg of the fourth unit
M39 lower4 half_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; off at 5 and 2.5 MS/s
C3 vcmin vss cap_cmim w=25.8u l=25.8u ; 1 pF against top-plate kickback
.ends
