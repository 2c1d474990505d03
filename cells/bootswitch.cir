.subckt bootswitch a b on on_b precharge pd vdd vss
*! in on on_b precharge pd
* LOGIC
X1 enable pd precharge vdd vss sg13g2_nor2_1 ; static, lowest leakage
X2 close on enable vdd vss sg13g2_and2_1 ; drives M6 only
X3 open on_b enable vdd vss sg13g2_nand2b_1 ; drives M10 only
X4 release close vdd vss sg13g2_inv_1 ; one stage behind close, holds bottom
* SWITCH
M1 a gate b bottom sg13_lv_nmos w=20u l=0.13u ng=8 ; 70 Ohm at slow_hot, small injection
M2 a gate bottom bottom sg13_lv_nmos w=4u l=0.13u ng=2 ; carries bottom plate to a when on
* BOOTSTRAP
C1 top bottom cap_cmim w=17u l=17u ; boost near 0.85 vdd
M3 vdd gate top top sg13_lv_pmos w=4u l=0.13u ng=2 ; clamps top near vdd at turn-off
* GATE DRIVE
M4 gate link top top sg13_lv_pmos w=4.5u l=0.26u ng=2 ; long for pd leakage, gate up in 0.9 ns
M5 link gate top top sg13_lv_pmos w=1u l=0.13u ; turns M4 off, loses to M6
M6 link close bottom vss sg13_lv_nmos w=1.2u l=0.13u ; beats M5 at turn-on, low leakage
M7 link gate bottom bottom sg13_lv_nmos w=0.15u l=0.13u ; holds link on bottom, loses to M5
* TURN-OFF
M8 bottom release vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; holds bottom while the gate charges
M9 gate vdd cascode cascode sg13_lv_nmos w=6u l=0.13u ng=2 ; three times M10, low Vds
M10 cascode open vss vss sg13_lv_nmos w=2u l=0.13u ; gate off within 0.4 ns
.ends
