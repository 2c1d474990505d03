* GENSA pd: power-down with the clock stopped low, iref from a PMOS mirror on vdd
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
xref supply mirror reference
vmeter mirror iref 0

* CLOCK STOPPED, POWER-DOWN HIGH
vclock clocksource 0 0
rclock clocksource clk 100
vpd pdsource 0 {vdd}
rpd pdsource pd 1k

* INPUTS AT THEIR COMMON MODE
vinp inputp 0 {vdd/2+0.2}
vinn inputn 0 {vdd/2-0.2}
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd ready gensa
xloadp outp 0 load
xloadn outn 0 load

.control
save i(vdd) i(vmeter)
tran 10n 2u
meas tran supply_avg avg i(vdd) from=1u to=2u
meas tran reference_avg avg i(vmeter) from=1u to=2u
let idd = (-supply_avg + reference_avg) * 1e6
echo "idd_ua = $&idd"
let iref_na = reference_avg * 1e9
echo "iref_na = $&iref_na"
.endc
.end
