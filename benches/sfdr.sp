* GENSA sfdr: 0.8 Vpp differential tone at 31/64 of the rate, 70 clock periods
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2
* sample rate in MS/s: 2.5, 5, 10 or 20
.param rate=10
.param period={1/(rate*1e6)}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref vdd iref reference

* CLOCK, RATE AND POWER-DOWN
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclock clocksource clk 100
vrate1 rate1source 0 {rate < 7.5 ? vdd : 0}
rrate1 rate1source rate1 1k
vrate0 rate0source 0 {rate > 15 || (rate > 3.75 && rate < 7.5) ? vdd : 0}
rrate0 rate0source rate0 1k
vpd pdsource 0 pwl(0 {vdd} 55n {vdd} 56n 0)
rpd pdsource pd 1k

* TONE
vinp inputp 0 sin({vdd/2} 0.2 {31/64*rate*1e6})
vinn inputn 0 sin({vdd/2} -0.2 {31/64*rate*1e6})
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd rate1 rate0 ready gensa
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
* a 1 ns step at 10 MS/s, in proportion to the period
let clock = @vclock[pulse]
let stepsize = 1n*clock[6]/100n
let stop = 70*clock[6]
set stepvalue = $&stepsize
set stopvalue = $&stop
tran $stepvalue $stopvalue
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(outp) v(outn) v(clk) v(ready)
wrdata stress.txt v(outp) v(xdut.xcore.xflipp.gate) v(xdut.xcore.xflipp.top) v(xdut.xcore.xflipp.bottom) v(xdut.xcore.xflipp.link) v(xdut.xcore.xflipp.cascode) v(xdut.xcore.xflipp.close) v(xdut.xcore.xflipp.release) v(xdut.xcore.xflipp.open) v(xdut.xcore.xinputp.gate) v(xdut.xcore.xinputp.top) v(xdut.xcore.xinputp.bottom) v(xdut.xcore.xinputp.link) v(xdut.xcore.xinputp.cascode) v(xdut.xcore.xinputp.close) v(xdut.xcore.xinputp.release) v(xdut.xcore.xinputp.open) v(xdut.xcore.botp) v(inp) v(vdd)
.endc
.end
