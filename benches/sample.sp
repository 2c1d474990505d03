* GENSA sample: staircase of five levels across full scale
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2
* input common mode against vcm
.param shift=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref vdd iref reference

* CLOCK AND POWER-DOWN
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 100
vpd pdsource 0 pwl(0 {vdd} 55n {vdd} 56n 0)
rpd pdsource pd 1k

* INPUT STAIRCASE
vinp inputp 0 pwl(0 {vdd/2+shift-0.225} 375n {vdd/2+shift-0.225} 376n {vdd/2+shift-0.1125} 475n {vdd/2+shift-0.1125} 476n {vdd/2+shift} 575n {vdd/2+shift} 576n {vdd/2+shift+0.1125} 675n {vdd/2+shift+0.1125} 676n {vdd/2+shift+0.225})
vinn inputn 0 pwl(0 {vdd/2+shift+0.225} 375n {vdd/2+shift+0.225} 376n {vdd/2+shift+0.1125} 475n {vdd/2+shift+0.1125} 476n {vdd/2+shift} 575n {vdd/2+shift} 576n {vdd/2+shift-0.1125} 675n {vdd/2+shift-0.1125} 676n {vdd/2+shift-0.225})
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd 0 0 ready gensa
xloadp outp 0 load
xloadn outn 0 load

* KLU and a 0.5 ns step: the same figures in less CPU, from runs at typical, slow_hot and fast_cold
.option klu

.control
save v(outp) v(outn) v(clk) v(ready) v(inputp) v(inputn) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.n1p) v(xdut.xcore.xota.n1n)
tran 0.5n 800n
set wr_singlescale
set wr_vecnames
wrdata sample.txt v(outp) v(outn) v(clk) v(ready) v(inputp) v(inputn)
wrdata pair.txt v(xdut.xcore.xota.tail) v(xdut.xcore.xota.n1p) v(xdut.xcore.xota.n1n)
.endc
.end
