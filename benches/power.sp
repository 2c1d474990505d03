* GENSA power: 10 MS/s with a full-scale tone, iref from a PMOS mirror on vdd
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
xref supply mirror reference
vmeter mirror iref 0

* CLOCK AND POWER-DOWN
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 100
vpd pdsource 0 pwl(0 {vdd} 55n {vdd} 56n 0)
rpd pdsource pd 1k

* TONE AT 31/64 OF THE SAMPLE RATE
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

* KLU: the same figures in less CPU, from a run with and without it at typical
.option klu

.control
save i(vdd) i(vmeter) v(vdd)
tran 0.5n 1400n
meas tran supply_avg avg i(vdd) from=400n to=1400n
meas tran reference_avg avg i(vmeter) from=400n to=1400n
meas tran supply_volts avg v(vdd) from=400n to=1400n
let active = (reference_avg - supply_avg) * supply_volts * 1e3
echo "active_mw = $&active"
.endc
.end
