.subckt ota_core vdd vss inp inn outp outn ctrl bp vctrl pd pd_b ph1 ph1_b reset reset_b cm1 loadgate
*! in inp inn ctrl bp vctrl pd pd_b ph1 ph1_b reset reset_b loadgate
*! out outp outn cm1
* INPUT PAIR
M5 tail bp vdd vdd sg13_lv_pmos w=320u l=0.5u ng=40 ; tail 200 uA for slew rate and crossover, low Vdsat for the input window
M1 n1p inp tail tail sg13_lv_pmos w=60u l=0.5u ng=12 ; moderate inversion, narrow to keep the Miller input capacitance small
M2 n1n inn tail tail sg13_lv_pmos w=60u l=0.5u ng=12 ; matched to M1
* FIRST-STAGE LOADS
M3 n1p loadgate vss vss sg13_lv_nmos w=9.3u l=0.3u ng=2 ; with M19, density of M6, so n1 sits near S (17 to 22 mV below it in loop)
M4 n1n loadgate vss vss sg13_lv_nmos w=9.3u l=0.3u ng=2 ; matched to M3
M19 n1p n1n vss vss sg13_lv_nmos w=0.56u l=0.3u ng=1 ; cross-coupled, about 71 % of the load conductance at fast_cold, its largest share
M20 n1n n1p vss vss sg13_lv_nmos w=0.56u l=0.3u ng=1 ; matched to M19
R1 n1p cm1 rhigh w=0.5u l=60u ; common-mode sense, far above ro1
R2 n1n cm1 rhigh w=0.5u l=60u ; matched to R1
C11 cm1 n1p cap_cmim w=11.5u l=11.5u ; 0.2 pF feedforward across R1, so cm1 follows n1 above the pole at cm1 and the loop does not ring
C12 cm1 n1n cap_cmim w=11.5u l=11.5u ; matched to C11
M21 n1p ph1 n1n vss sg13_lv_nmos w=8u l=1u ng=4 ; clears the first-stage difference in track, long for a low threshold
M22 n1p ph1_b n1n vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; parallel PMOS for mid-supply
M23 n1p reset n1n vss sg13_lv_nmos w=2u l=0.5u ng=1 ; clears it in the reset configuration too
M24 n1p reset_b n1n vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; parallel PMOS
* SECOND STAGE
M6 outp n1p vss vss sg13_lv_nmos w=30u l=0.3u ng=10 ; gm6 near 3 mS at 300 uA, L = 0.3 um for ro with n1 still high enough for G
M8 outn n1n vss vss sg13_lv_nmos w=30u l=0.3u ng=10 ; matched to M6
M7 outp bp7 vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3 ; mirrored quarter of the load, gate from the slice
M9 outn bp7 vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3 ; matched to M7
M10 outp ctrl vdd vdd sg13_lv_pmos w=45u l=0.5u ng=9 ; three quarters driven by the CMFB, for gm10
M11 outn ctrl vdd vdd sg13_lv_pmos w=45u l=0.5u ng=9 ; matched to M10
C9 outp vss cap_cmim w=23.1u l=23.1u ; 0.8 pF, lowers the output pole for hold noise
C10 outn vss cap_cmim w=23.1u l=23.1u ; matched to C9
* COMPENSATION
M12 zp g n1p n1p sg13_lv_pmos w=200u l=0.3u ng=40 ; triode Rc near 700 Ohm at slow_hot, ten copies of Mrcr
M13 zn g n1n n1n sg13_lv_pmos w=200u l=0.3u ng=40 ; matched to M12
C5 zp outp cap_cmim w=40.8u l=40.8u ; Cc 2.5 pF, sets the hold noise bandwidth
C6 zn outn cap_cmim w=40.8u l=40.8u ; matched to C5
* RC REPLICA
M14 s bp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ; 40 uA, feeds M15 and Mrcr
M15 s s vss vss sg13_lv_nmos w=3u l=0.3u ng=1 ; M6r, one finger of M6 at 30 uA
M16 g g s s sg13_lv_pmos w=20u l=0.3u ng=4 ; Mrcr, Vsg of Rc at Ir 10 uA
M17 g sink vss vss sg13_lv_nmos w=40u l=1u ng=8 ; Ir sink at low density, so Ir holds within about 20 % with G near 0.07 V, at the edge of saturation
M18 g pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds G at vss in power-down
M29 sink bp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; Ir of 10 uA, four mirror units
M30 sink sink vss vss sg13_lv_nmos w=40u l=1u ng=8 ; diode for M17
M31 sink pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the sink gate at vss in power-down
* SECOND-STAGE SLICE
M25 bp7 loadgate vss vss sg13_lv_nmos w=3u l=0.3u ng=1 ; one finger of M6 at the first-stage level
M26 bp7 bp7 vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 ; one finger's share of M7
M27 bp7 vctrl vdd vdd sg13_lv_pmos w=4.5u l=0.5u ng=1 ; one finger's share of M10 at vctrl
M28 bp7 pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds bp7 at vdd in power-down
.ends
