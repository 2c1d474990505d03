* GENSA offset: zero differential input, one mismatch sample a run
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref vdd iref reference

* CLOCK AND POWER-DOWN
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 100
vpd pdsource 0 pwl(0 {vdd} 49n {vdd} 49.5n 0)
rpd pdsource pd 1k

* ZERO INPUT
vinp inputp 0 {vdd/2}
vinn inputn 0 {vdd/2}
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd 0 0 ready gensa
xloadp outp 0 load
xloadn outn 0 load

* KLU and a 0.5 ns step: the same figure in less CPU, from runs at typical
.option klu

.control
save v(outp) v(outn) v(clk) v(ready) v(vdd)
* the run ends 10 ns after the read
tran 0.5n 400n
let half = v(vdd)[0] / 2
let held = v(outp) - v(outn)
meas tran hold_edge when v(clk)=$&half fall=4
let read_time = hold_edge + 40e-9
meas tran ready_level find v(ready) at=$&read_time
meas tran held_v find held at=$&read_time
let flagged = ready_level gt half
let offset = held_v * 1e3
echo "ready_flagged = $&flagged"
if flagged
  echo "offset_mv = $&offset"
else
  echo "error: ready is low at the read point, so the held sample is not one flagged ready"
  quit 1
end
.endc
.end
