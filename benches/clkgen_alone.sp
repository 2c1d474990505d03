* GENSA clkgen_alone: the phase generator alone at 20 MHz, the fastest rate, run high
.param vdd=1.2

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vrun run 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n)

* DEVICE UNDER TEST
xdut clk run ph1 ph1_b ph1e ph1e_b ph2 ph2_b reset reset_b vdd 0 clkgen

* LOADS
* Plain capacitors of 50 fF, the switch gates that each output drives in the circuit; the wiring is the extracted cell's
cph1 ph1 0 50f
cph1_b ph1_b 0 50f
cph1e ph1e 0 50f
cph1e_b ph1e_b 0 50f
cph2 ph2 0 50f
cph2_b ph2_b 0 50f
creset reset 0 50f
creset_b reset_b 0 50f

* the state of clk low, for the operating point
.nodeset v(ph1)=0 v(ph1e)=0 v(ph2)={vdd} v(ph1_b)={vdd} v(ph1e_b)={vdd} v(ph2_b)=0

.control
set num_threads=1
* One period to start, then two falls and two rises of each phase
save v(ph1) v(ph1e) v(ph2) v(ph1_b) v(ph1e_b) v(ph2_b)
tran 20p 135n
set wr_singlescale
set wr_vecnames
wrdata clkgen_alone.txt v(ph1) v(ph1e) v(ph2) v(ph1_b) v(ph1e_b) v(ph2_b)
.endc
.end
