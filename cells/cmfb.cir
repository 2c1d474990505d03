.subckt cmfb vdd vss outp outn ctrl vcm vctrl ph1 ph1_b ph2 ph2_b reset reset_b pd pd_b
*! in outp outn vcm vctrl ph1 ph1_b ph2 ph2_b reset reset_b pd pd_b
*! out ctrl
* SENSE
C1 sense outp cap_cmim w=16.3u l=16.3u ; 0.4 pF per side, twice the gate capacitance it drives, sense on the top plate with the least load
C2 sense outn cap_cmim w=16.3u l=16.3u ; matched to C1
M1 sense pd_b ctrl vss sg13_lv_nmos w=2u l=0.5u ng=1 ; joins sense to the driven gates
M2 sense pd ctrl vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; parallel PMOS of the joining gate
M3 ctrl pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; driven gates off in power-down
* RESET HOLD
M4 sense reset vctrl vss sg13_lv_nmos w=2u l=0.5u ng=1 ; sense held at vctrl until the first ph1
M5 sense reset_b vctrl vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; parallel PMOS
* SWITCHED CAPACITOR P
C4 bp ap cap_cmim w=8.2u l=8.2u ; 100 fF, a quarter of C1, bp on the top plate since its load to ground lowers the sensing gain
M6 ap ph1 outp vss sg13_lv_nmos w=1u l=0.5u ng=1 ; shares with C1 in track
M7 ap ph1_b outp vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M8 bp ph1 sense vss sg13_lv_nmos w=1u l=0.5u ng=1 ; shares with C1 in track
M9 bp ph1_b sense vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M10 ap ph2 vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 ; refresh from vcm in hold
M11 ap ph2_b vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M12 bp ph2 vctrl vss sg13_lv_nmos w=1u l=0.5u ng=1 ; refresh from vctrl in hold
M13 bp ph2_b vctrl vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M14 ap reset vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 ; refresh in reset too
M15 ap reset_b vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M16 bp reset vctrl vss sg13_lv_nmos w=1u l=0.5u ng=1 ; refresh in reset too
M17 bp reset_b vctrl vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
* SWITCHED CAPACITOR N
C5 bn an cap_cmim w=8.2u l=8.2u ; matched to C4
M18 an ph1 outn vss sg13_lv_nmos w=1u l=0.5u ng=1 ; shares with C2 in track
M19 an ph1_b outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M20 bn ph1 sense vss sg13_lv_nmos w=1u l=0.5u ng=1 ; shares with C2 in track
M21 bn ph1_b sense vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M22 an ph2 vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 ; refresh from vcm in hold
M23 an ph2_b vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M24 bn ph2 vctrl vss sg13_lv_nmos w=1u l=0.5u ng=1 ; refresh from vctrl in hold
M25 bn ph2_b vctrl vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M26 an reset vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 ; refresh in reset too
M27 an reset_b vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
M28 bn reset vctrl vss sg13_lv_nmos w=1u l=0.5u ng=1 ; refresh in reset too
M29 bn reset_b vctrl vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; parallel PMOS
.ends
