.subckt sampler vdd vss topp topn botp botn outp outn vcmin vcm ph1 ph1_b ph1e reset reset_b
*! in vcmin vcm ph1 ph1_b ph1e reset reset_b
* SAMPLING CAPACITORS
* Each Cs of 3 pF is 16 equal units, drawn in a common-centroid array with a ring of dummies on vss.
* The upper plate, named first, is the summing node: the Metal5 lower plate shields it from the substrate.
C1 topp botp cap_cmim w=11.14u l=11.14u ; Cs 3 pF in 16 units of 188 fF, a feedback factor near 0.75 against the Miller input capacitance
C2 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C3 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C4 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C5 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C6 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C7 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C8 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C9 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C10 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C11 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C12 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C13 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C14 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C15 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C16 topp botp cap_cmim w=11.14u l=11.14u ; unit of Cs on topp
C17 topn botn cap_cmim w=11.14u l=11.14u ; matched to C1 to C16
C18 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C19 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C20 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C21 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C22 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C23 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C24 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C25 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C26 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C27 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C28 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C29 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C30 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C31 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
C32 topn botn cap_cmim w=11.14u l=11.14u ; unit of Cs on topn
* TOP-PLATE SWITCHES
M1 topp ph1e vcmin vss sg13_lv_nmos w=12u l=0.13u ng=6 ; vcmin near 0.3 V, so NMOS alone, wide so the track current's drop stays small against the overdrive at slow_cold
M2 topn ph1e vcmin vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to M1
M3 topp reset vcmin vss sg13_lv_nmos w=2u l=0.13u ng=1 ; holds top plates until the first ph1, 0.8 kOhm settles 3 pF with a 2.4 ns time constant
M4 topn reset vcmin vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matched to M3
* BOTTOM-PLATE RESET
M11 botp reset vcm vss sg13_lv_nmos w=4u l=1u ng=2 ; holds the bottom plate at vcm, long for a low threshold, 2 kOhm with M12
M12 botp reset_b vcm vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; parallel PMOS
M13 botn reset vcm vss sg13_lv_nmos w=4u l=1u ng=2 ; matched to M11
M14 botn reset_b vcm vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; matched to M12
* OUTPUT RESET
M5 outp ph1 outn vss sg13_lv_nmos w=16u l=1u ng=8 ; shorts the outputs in track, long for a low threshold
M6 outp ph1_b outn vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; parallel PMOS for mid-supply
M7 outp reset vcm vss sg13_lv_nmos w=16u l=1u ng=8 ; holds outp at vcm against the ramping OTA
M8 outp reset_b vcm vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; parallel PMOS
M9 outn reset vcm vss sg13_lv_nmos w=16u l=1u ng=8 ; matched to M7
M10 outn reset_b vcm vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; matched to M8
.ends
