* GENSA sfdr: 0.8 Vpp differential tone at 31/64 of 10 MS/s, 70 clock periods
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref vdd iref reference

* CLOCK AND POWER-DOWN
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 100
vpd pdsource 0 pwl(0 {vdd} 55n {vdd} 56n 0)
rpd pdsource pd 1k

* TONE
vinp inputp 0 sin({vdd/2} 0.2 4.84375meg)
vinn inputn 0 sin({vdd/2} -0.2 4.84375meg)
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd ready gensa
xloadp outp 0 load
xloadn outn 0 load

* A looser tolerance and a 1 ns step keep the 7 us run within its CPU budget. Its own spurs lie near
* -87 dBc at slow_cold and near -78 dBc at fast_cold. The same deck at reltol 1e-4 gives 82.1 and 100.5 dB
* there, with every spur but HD3 below -98 dBc (scratch runs of 2026-12-26). A 0.5 ns step left spurs near
* -75 dBc at typical.
.option reltol=1e-3
* KLU: the same figures in less CPU, from a run with and without it at typical
.option klu

.control
save v(outp) v(outn) v(clk) v(ready) v(xdut.xcore.xflipp.gate) v(xdut.xcore.xflipp.top) v(xdut.xcore.xflipp.bottom) v(xdut.xcore.xflipp.link) v(xdut.xcore.xflipp.cascode) v(xdut.xcore.xflipp.close) v(xdut.xcore.xflipp.release) v(xdut.xcore.xflipp.open) v(xdut.xcore.xinputp.gate) v(xdut.xcore.xinputp.top) v(xdut.xcore.xinputp.bottom) v(xdut.xcore.xinputp.link) v(xdut.xcore.xinputp.cascode) v(xdut.xcore.xinputp.close) v(xdut.xcore.xinputp.release) v(xdut.xcore.xinputp.open) v(xdut.xcore.botp) v(inp) v(vdd)
tran 1n 7u
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(outp) v(outn) v(clk) v(ready)
wrdata stress.txt v(outp) v(xdut.xcore.xflipp.gate) v(xdut.xcore.xflipp.top) v(xdut.xcore.xflipp.bottom) v(xdut.xcore.xflipp.link) v(xdut.xcore.xflipp.cascode) v(xdut.xcore.xflipp.close) v(xdut.xcore.xflipp.release) v(xdut.xcore.xflipp.open) v(xdut.xcore.xinputp.gate) v(xdut.xcore.xinputp.top) v(xdut.xcore.xinputp.bottom) v(xdut.xcore.xinputp.link) v(xdut.xcore.xinputp.cascode) v(xdut.xcore.xinputp.close) v(xdut.xcore.xinputp.release) v(xdut.xcore.xinputp.open) v(xdut.xcore.botp) v(inp) v(vdd)
.endc
.end
