.subckt ota_core vdd vss inp inn outp outn ctrl bp bp7 bn pd ph1 ph1_b reset reset_b
*! in inp inn ctrl bp bp7 bn pd ph1 ph1_b reset reset_b
*! out outp outn
* INPUT PAIR
M5 tail bp vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48 ; tail 120 uA, low Vdsat for the input window
M1 n1p inp tail tail sg13_lv_pmos w=60u l=0.5u ng=12 ; moderate inversion for gm1, long for ro
M2 n1n inn tail tail sg13_lv_pmos w=60u l=0.5u ng=12 ; matched to M1
* FIRST-STAGE LOADS
M3 n1p cm1 vss vss sg13_lv_nmos w=3.7u l=0.2u ng=2 ; with M19, density of M6, so n1 sits at S
M4 n1n cm1 vss vss sg13_lv_nmos w=3.7u l=0.2u ng=2 ; matched to M3
M19 n1p n1n vss vss sg13_lv_nmos w=0.25u l=0.2u ng=1 ; cross-coupled, cancels about 60% of the load conductance
M20 n1n n1p vss vss sg13_lv_nmos w=0.25u l=0.2u ng=1 ; matched to M19
R1 n1p cm1 rhigh w=0.5u l=60u ; common-mode sense, far above ro1
R2 n1n cm1 rhigh w=0.5u l=60u ; matched to R1
C1 n1p vss cparasitic c=15f ; wire to M6 and Rc
C2 n1n vss cparasitic c=15f ; wire to M6 and Rc
M21 n1p ph1 n1n vss sg13_lv_nmos w=8u l=1u ng=4 ; clears the first-stage difference in track, long for a low threshold
M22 n1p ph1_b n1n vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; parallel PMOS for mid-supply
M23 n1p reset n1n vss sg13_lv_nmos w=2u l=0.5u ng=1 ; clears it in the reset configuration too
M24 n1p reset_b n1n vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; parallel PMOS
* SECOND STAGE
M6 outp n1p vss vss sg13_lv_nmos w=20u l=0.2u ng=10 ; gm6 near 3.4 mS at 300 uA, L for ro
M8 outn n1n vss vss sg13_lv_nmos w=20u l=0.2u ng=10 ; matched to M6
M7 outp bp7 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; mirrored half of 300 uA, low gm7
M9 outn bp7 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; matched to M7
M10 outp ctrl vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; common-mode half, driven by the CMFB
M11 outn ctrl vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; matched to M10
C9 outp vss cap_cmim w=23.1u l=23.1u ; 0.8 pF, lowers the output pole for hold noise
C10 outn vss cap_cmim w=23.1u l=23.1u ; matched to C9
C3 outp vss cparasitic c=20f ; output wire
C4 outn vss cparasitic c=20f ; output wire
* COMPENSATION
M12 zp g n1p n1p sg13_lv_pmos w=200u l=0.3u ng=40 ; triode Rc near 570 Ohm, ten copies of Mrcr
M13 zn g n1n n1n sg13_lv_pmos w=200u l=0.3u ng=40 ; matched to M12
C5 zp outp cap_cmim w=40.8u l=40.8u ; Cc 2.5 pF, sets the hold noise bandwidth
C6 zn outn cap_cmim w=40.8u l=40.8u ; matched to C5
C7 zp vss cparasitic c=5f ; Rc to Cc wire
C8 zn vss cparasitic c=5f ; Rc to Cc wire
* RC REPLICA
M14 s bp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ; 40 uA, feeds M15 and Mrcr
M15 s s vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ; M6r, one finger of M6 at 30 uA
M16 g g s s sg13_lv_pmos w=20u l=0.3u ng=4 ; Mrcr, Vsg of Rc at Ir 10 uA
M17 g bn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; Ir sink, 10 uA from the bias mirror
M18 g pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds G at vss in power-down
.ends
