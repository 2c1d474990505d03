* GENSA rate change: 10 to 2.5, 2.5 to 20 and 20 to 10 MS/s with a held 0.4 V input
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2
* each change comes on a rising clock edge of both rates
.param first=1u second=4.2u third=5.2u end=6.2u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref vdd iref reference

* CLOCK AT EACH RATE
vten tensource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vslow slowsource 0 pulse(0 {vdd} {first} 0.5n 0.5n 199.5n 400n)
vfast fastsource 0 pulse(0 {vdd} {second} 0.5n 0.5n 24.5n 50n)
vback backsource 0 pulse(0 {vdd} {third} 0.5n 0.5n 49.5n 100n)
bclock clocksource 0 v = time < {first} ? v(tensource) : time < {second} ? v(slowsource) : time < {third} ? v(fastsource) : v(backsource)
rclock clocksource clk 100

* RATE PINS
* 00 is 10 MS/s, 10 is 2.5 MS/s and 01 is 20 MS/s
vrate1 rate1source 0 pwl(0 0 {first} 0 {first+1n} {vdd} {second} {vdd} {second+1n} 0)
rrate1 rate1source rate1 1k
vrate0 rate0source 0 pwl(0 0 {second} 0 {second+1n} {vdd} {third} {vdd} {third+1n} 0)
rrate0 rate0source rate0 1k
vpd pdsource 0 pwl(0 {vdd} 55n {vdd} 56n 0)
rpd pdsource pd 1k

* HELD INPUT
vinp inputp 0 {vdd/2+0.2}
vinn inputn 0 {vdd/2-0.2}
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd rate1 rate0 ready gensa
xloadp outp 0 load
xloadn outn 0 load

.option klu

.control
save v(outp) v(outn) v(vcm) v(clk) v(ready) v(rate1) v(rate0)
tran 0.5n 6.2u
set wr_singlescale
set wr_vecnames
wrdata rate_change.txt v(outp) v(outn) v(vcm) v(clk) v(ready) v(rate1) v(rate0)
.endc
.end
