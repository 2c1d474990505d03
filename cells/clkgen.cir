.subckt clkgen clk run ph1 ph1_b ph1e ph1e_b ph2 ph2_b reset reset_b vdd vss
*! in clk run
*! out ph1 ph1_b ph1e ph1e_b ph2 ph2_b reset reset_b
* CLOCK INPUT
X1 clock_b clk vdd vss sg13g2_inv_1 ; light load on the clk pin
X2 clock clock_b vdd vss sg13g2_inv_1 ; restores clk polarity for ph1
* TRACK PHASES
X3 track_enable ph2 ph2_b vdd vss sg13g2_nor2b_1 ; ph1 waits until ph2 is off
X4 track_b clock run track_enable vdd vss sg13g2_nand3_1 ; clk high, run and ph2 off
X5 ph1e track_b vdd vss sg13g2_inv_4 ; drives 50 fF of gates
X6 ph1e_b track_b vdd vss sg13g2_buf_4 ; own driver for PMOS gates
X7 track_late track_b vdd vss sg13g2_dlygate4sd2_1 ; ph1 falls after ph1e
X8 ph1_off track_b track_late vdd vss sg13g2_and2_1 ; delays only the fall of ph1
X9 ph1 ph1_off vdd vss sg13g2_inv_4 ; drives 50 fF of gates
X10 ph1_b ph1_off vdd vss sg13g2_buf_4 ; own driver for PMOS gates
* HOLD PHASES
X11 hold_enable ph1 ph1_b vdd vss sg13g2_nor2b_1 ; ph2 waits until ph1 is off
X12 hold_b clock_b run hold_enable vdd vss sg13g2_nand3_1 ; clk low, run and ph1 off
X13 ph2 hold_b vdd vss sg13g2_inv_4 ; drives 50 fF of gates
X14 ph2_b hold_b vdd vss sg13g2_buf_4 ; own driver for PMOS gates
* RESET
X15 reset run vdd vss sg13g2_inv_4 ; drives 50 fF of gates
X16 reset_b run vdd vss sg13g2_buf_4 ; own driver for PMOS gates
.ends
