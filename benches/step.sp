* GENSA step: 1 V differential steps, alternating, last hold stretched to 400 ns
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref vdd iref reference

* CLOCK AND POWER-DOWN
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n 6)
rclock clocksource clk 100
vpd pdsource 0 pwl(0 {vdd} 55n {vdd} 56n 0)
rpd pdsource pd 1k

* ALTERNATING INPUT
vinp inputp 0 pwl(0 {vdd/2-0.25} 275n {vdd/2-0.25} 276n {vdd/2+0.25} 375n {vdd/2+0.25} 376n {vdd/2-0.25} 475n {vdd/2-0.25} 476n {vdd/2+0.25})
vinn inputn 0 pwl(0 {vdd/2+0.25} 275n {vdd/2+0.25} 276n {vdd/2-0.25} 375n {vdd/2-0.25} 376n {vdd/2+0.25} 475n {vdd/2+0.25} 476n {vdd/2-0.25})
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd ready gensa
xloadp outp 0 load
xloadn outn 0 load

* KLU and a 0.5 ns step: the same settling and common-mode figures at 40 ns in less CPU, from runs at
* four corners. The 20 ns figure, still in the steep part, moves by up to 5 %.
.option klu

.control
save v(outp) v(outn) v(vcm) v(clk) v(ready) v(xdut.xcore.xota.n1p) v(xdut.xcore.xota.zp) v(xdut.xcore.xota.n1n) v(xdut.xcore.xota.zn)
save v(xdut.xcore.xflipp.gate) v(xdut.xcore.xflipp.top) v(xdut.xcore.xflipp.bottom) v(xdut.xcore.xflipp.link) v(xdut.xcore.xflipp.cascode) v(xdut.xcore.xflipp.close) v(xdut.xcore.xflipp.release) v(xdut.xcore.xflipp.open) v(xdut.xcore.xinputp.gate) v(xdut.xcore.xinputp.top) v(xdut.xcore.xinputp.bottom) v(xdut.xcore.xinputp.link) v(xdut.xcore.xinputp.cascode) v(xdut.xcore.xinputp.close) v(xdut.xcore.xinputp.release) v(xdut.xcore.xinputp.open) v(xdut.xcore.botp) v(inp) v(vdd)
tran 0.5n 950n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(outp) v(outn) v(vcm) v(clk) v(ready) v(xdut.xcore.xota.n1p) v(xdut.xcore.xota.zp) v(xdut.xcore.xota.n1n) v(xdut.xcore.xota.zn)
wrdata stress.txt v(outp) v(xdut.xcore.botp) v(inp) v(vdd) v(xdut.xcore.xflipp.gate) v(xdut.xcore.xflipp.top) v(xdut.xcore.xflipp.bottom) v(xdut.xcore.xflipp.link) v(xdut.xcore.xflipp.cascode) v(xdut.xcore.xflipp.close) v(xdut.xcore.xflipp.release) v(xdut.xcore.xflipp.open) v(xdut.xcore.xinputp.gate) v(xdut.xcore.xinputp.top) v(xdut.xcore.xinputp.bottom) v(xdut.xcore.xinputp.link) v(xdut.xcore.xinputp.cascode) v(xdut.xcore.xinputp.close) v(xdut.xcore.xinputp.release) v(xdut.xcore.xinputp.open)
.endc
.end
