* GENSA model staircase: power-down released after a falling clk edge, then five levels across full scale
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref vdd iref reference

* CLOCK AND POWER-DOWN
* pd is released as in the wake bench's release at 51 ns, so the run is also the model's wake-up transient.
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 100
vpd pdsource 0 pwl(0 {vdd} 51n {vdd} 51.5n 0)
rpd pdsource pd 1k

* INPUT STAIRCASE
* Differential levels -0.5, -0.25, 0, 0.25 and 0.5 V, each changed in a hold and sampled at the next hold edge
vinp inputp 0 pwl(0 {vdd/2-0.25} 375n {vdd/2-0.25} 376n {vdd/2-0.125} 475n {vdd/2-0.125} 476n {vdd/2} 575n {vdd/2} 576n {vdd/2+0.125} 675n {vdd/2+0.125} 676n {vdd/2+0.25})
vinn inputn 0 pwl(0 {vdd/2+0.25} 375n {vdd/2+0.25} 376n {vdd/2+0.125} 475n {vdd/2+0.125} 476n {vdd/2} 575n {vdd/2} 576n {vdd/2-0.125} 675n {vdd/2-0.125} 676n {vdd/2-0.25})
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd 0 0 ready gensa
xloadp outp 0 load
xloadn outn 0 load

.control
save v(outp) v(outn) v(clk) v(pd) v(ready) v(inputp) v(inputn) v(xdut.bias_en) v(xdut.run) v(xdut.xcore.xota.s) v(xdut.xcore.bp) v(xdut.xcore.vcmin) v(xdut.xcore.vctrl)
* a 0.5 ns step, as in the step bench: the same held levels and wake times as 0.2 ns in less CPU
tran 0.5n 800n
set wr_singlescale
set wr_vecnames
wrdata staircase.txt v(outp) v(outn) v(clk) v(pd) v(ready) v(inputp) v(inputn) v(xdut.bias_en) v(xdut.run) v(xdut.xcore.xota.s) v(xdut.xcore.bp) v(xdut.xcore.vcmin) v(xdut.xcore.vctrl)
.endc
.end
