* GENSA step: 1 V differential steps, alternating, last hold stretched to 400 ns or four periods
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2
* sample rate in MS/s: 2.5, 5, 10 or 20
.param rate=10
.param period={1/(rate*1e6)}
* 20 MS/s waits twice as many hold edges after the release
.param pulses={rate > 15 ? 9 : 6}
.param last={(pulses-0.5)*period}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref vdd iref reference

* CLOCK, RATE AND POWER-DOWN
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period} {pulses})
rclock clocksource clk 100
vrate1 rate1source 0 {rate < 7.5 ? vdd : 0}
rrate1 rate1source rate1 1k
vrate0 rate0source 0 {rate > 15 || (rate > 3.75 && rate < 7.5) ? vdd : 0}
rrate0 rate0source rate0 1k
vpd pdsource 0 pwl(0 {vdd} {0.55*period} {vdd} {0.55*period+1n} 0)
rpd pdsource pd 1k

* ALTERNATING INPUT
* Each flip comes a quarter period after a hold edge, the last one before the stretched hold.
vinp inputp 0 pwl(0 {vdd/2-0.25} {last-2.75*period} {vdd/2-0.25} {last-2.75*period+1n} {vdd/2+0.25} {last-1.75*period} {vdd/2+0.25} {last-1.75*period+1n} {vdd/2-0.25} {last-0.75*period} {vdd/2-0.25} {last-0.75*period+1n} {vdd/2+0.25})
vinn inputn 0 pwl(0 {vdd/2+0.25} {last-2.75*period} {vdd/2+0.25} {last-2.75*period+1n} {vdd/2-0.25} {last-1.75*period} {vdd/2-0.25} {last-1.75*period+1n} {vdd/2+0.25} {last-0.75*period} {vdd/2+0.25} {last-0.75*period+1n} {vdd/2-0.25})
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd rate1 rate0 ready gensa
xloadp outp 0 load
xloadn outn 0 load

* KLU and a 0.5 ns step: the same settling and common-mode figures at 40 ns in less CPU, from runs at
* four corners. The 20 ns figure, still in the steep part, moves by up to 5 %.
.option klu

.control
save v(outp) v(outn) v(vcm) v(clk) v(ready) v(xdut.xcore.xota.n1p) v(xdut.xcore.xota.zp) v(xdut.xcore.xota.n1n) v(xdut.xcore.xota.zn)
save v(xdut.xcore.xflipp.gate) v(xdut.xcore.xflipp.top) v(xdut.xcore.xflipp.bottom) v(xdut.xcore.xflipp.link) v(xdut.xcore.xflipp.cascode) v(xdut.xcore.xflipp.close) v(xdut.xcore.xflipp.release) v(xdut.xcore.xflipp.open) v(xdut.xcore.xinputp.gate) v(xdut.xcore.xinputp.top) v(xdut.xcore.xinputp.bottom) v(xdut.xcore.xinputp.link) v(xdut.xcore.xinputp.cascode) v(xdut.xcore.xinputp.close) v(xdut.xcore.xinputp.release) v(xdut.xcore.xinputp.open) v(xdut.xcore.botp) v(inp) v(vdd)
* a step of 0.5 ns at 10 MS/s, in proportion to the period
let clock = @vclock[pulse]
let stepsize = 0.5n*clock[6]/100n
let hold = 4*clock[6]
if hold < 400n
  let hold = 400n
end
let stop = (clock[7]-0.5)*clock[6]+hold
set stepvalue = $&stepsize
set stopvalue = $&stop
tran $stepvalue $stopvalue
set wr_singlescale
set wr_vecnames
wrdata step.txt v(outp) v(outn) v(vcm) v(clk) v(ready) v(xdut.xcore.xota.n1p) v(xdut.xcore.xota.zp) v(xdut.xcore.xota.n1n) v(xdut.xcore.xota.zn)
wrdata stress.txt v(outp) v(xdut.xcore.botp) v(inp) v(vdd) v(xdut.xcore.xflipp.gate) v(xdut.xcore.xflipp.top) v(xdut.xcore.xflipp.bottom) v(xdut.xcore.xflipp.link) v(xdut.xcore.xflipp.cascode) v(xdut.xcore.xflipp.close) v(xdut.xcore.xflipp.release) v(xdut.xcore.xflipp.open) v(xdut.xcore.xinputp.gate) v(xdut.xcore.xinputp.top) v(xdut.xcore.xinputp.bottom) v(xdut.xcore.xinputp.link) v(xdut.xcore.xinputp.cascode) v(xdut.xcore.xinputp.close) v(xdut.xcore.xinputp.release) v(xdut.xcore.xinputp.open)
.endc
.end
