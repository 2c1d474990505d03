* GENSA power: a full-scale tone at each rate, iref from a PMOS mirror on vdd
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2
* sample rate in MS/s: 2.5, 5, 10 or 20
.param rate=10
.param period={1/(rate*1e6)}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
xref supply mirror reference
vmeter mirror iref 0

* CLOCK, RATE AND POWER-DOWN
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclock clocksource clk 100
vrate1 rate1source 0 {rate < 7.5 ? vdd : 0}
rrate1 rate1source rate1 1k
vrate0 rate0source 0 {rate > 15 || (rate > 3.75 && rate < 7.5) ? vdd : 0}
rrate0 rate0source rate0 1k
vpd pdsource 0 pwl(0 {vdd} 55n {vdd} 56n 0)
rpd pdsource pd 1k

* TONE AT 31/64 OF THE SAMPLE RATE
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

* KLU: the same figures in less CPU, from a run with and without it at typical
.option klu

.control
save i(vdd) i(vmeter) v(vdd)
* ten periods in run, after the wake-up, which takes more periods at 20 MS/s
* a 0.5 ns step at 10 MS/s, in proportion to the period
let clock = @vclock[pulse]
let rate_msps = 1u/clock[6]
let stepsize = 0.5n*clock[6]/100n
let start = 4*clock[6]
if rate_msps > 15
  let start = 8*clock[6]
end
let stop = start+10*clock[6]
set stepvalue = $&stepsize
set startvalue = $&start
set stopvalue = $&stop
tran $stepvalue $stopvalue
meas tran supply_avg avg i(vdd) from=$startvalue to=$stopvalue
meas tran reference_avg avg i(vmeter) from=$startvalue to=$stopvalue
meas tran supply_volts avg v(vdd) from=$startvalue to=$stopvalue
let active = (reference_avg - supply_avg) * supply_volts * 1e3
echo "active_mw = $&active"
* THE PART THAT DOES NOT FOLLOW THE RATE
* Every branch of bias hangs on the switched sink units, so only iref itself stays at 10 uA.
let reference_ua = reference_avg * 1e6
let fixed_uw = reference_avg * supply_volts * 1e6
let energy_pj = (active * 1e-3 - fixed_uw * 1e-6) / (rate_msps * 1e6) * 1e12
* against 140 pJ a sample and 70 uW that need not follow the rate
let budget_ratio = active * 1e-3 / (140e-12 * rate_msps * 1e6 + 70e-6)
echo "reference_ua = $&reference_ua"
echo "fixed_uw = $&fixed_uw"
echo "energy_pj = $&energy_pj"
echo "budget_ratio = $&budget_ratio"
.endc
.end
