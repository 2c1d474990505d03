* GENSA wake: power-down released just after each clk edge and just before a falling edge
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2
.param release=51n

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref vdd iref reference

* CLOCK AND POWER-DOWN
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 100
vpd pdsource 0 pwl(0 {vdd} {release} {vdd} {release+0.5n} 0)
rpd pdsource pd 1k

* DC INPUT
vinp inputp 0 {vdd/2+0.2}
vinn inputn 0 {vdd/2-0.2}
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd 0 0 ready gensa
xloadp outp 0 load
xloadn outn 0 load

* A looser tolerance keeps the three releases within the CPU budget.
.option reltol=3e-4

* KLU: the same figures in less CPU, from a run with and without it at typical. A 0.5 ns step stopped
* at fast_cold with "timestep too small" on the bench reference mirror.
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vcm) v(clk) v(pd) v(ready) v(xdut.xcore.xota.n1p) v(xdut.xcore.xota.n1n) v(xdut.xcore.xota.s) v(xdut.xcore.xota.g) v(xdut.run) v(xdut.xcore.xflipp.gate) v(xdut.xcore.xflipp.top) v(xdut.xcore.xflipp.bottom) v(xdut.xcore.xflipp.link) v(xdut.xcore.xflipp.cascode) v(xdut.xcore.xflipp.close) v(xdut.xcore.xflipp.release) v(xdut.xcore.xflipp.open) v(xdut.xcore.xinputp.gate) v(xdut.xcore.xinputp.top) v(xdut.xcore.xinputp.bottom) v(xdut.xcore.xinputp.link) v(xdut.xcore.xinputp.cascode) v(xdut.xcore.xinputp.close) v(xdut.xcore.xinputp.release) v(xdut.xcore.xinputp.open) v(xdut.xcore.botp) v(inp) v(vdd) v(xdut.xcore.xcmfb.sense) v(xdut.xcore.xcmfb.ap) v(xdut.xcore.xcmfb.bp) v(xdut.xcore.xcmfb.an) v(xdut.xcore.xcmfb.bn)
foreach moment 1n 51n 49n
  alterparam release = $moment
  reset
  * a release 1 ns before a hold edge can miss it, so 49n runs as long as 51n
  if $moment = 1n
    tran 0.2n 540n
  else
    tran 0.2n 600n
  end
  wrdata wake_$moment v(outp) v(outn) v(vcm) v(clk) v(pd) v(ready) v(xdut.xcore.xota.n1p) v(xdut.xcore.xota.n1n) v(xdut.xcore.xota.s) v(xdut.xcore.xota.g) v(xdut.run)
  wrdata stress_$moment v(outp) v(xdut.xcore.xflipp.gate) v(xdut.xcore.xflipp.top) v(xdut.xcore.xflipp.bottom) v(xdut.xcore.xflipp.link) v(xdut.xcore.xflipp.cascode) v(xdut.xcore.xflipp.close) v(xdut.xcore.xflipp.release) v(xdut.xcore.xflipp.open) v(xdut.xcore.xinputp.gate) v(xdut.xcore.xinputp.top) v(xdut.xcore.xinputp.bottom) v(xdut.xcore.xinputp.link) v(xdut.xcore.xinputp.cascode) v(xdut.xcore.xinputp.close) v(xdut.xcore.xinputp.release) v(xdut.xcore.xinputp.open) v(xdut.xcore.botp) v(inp) v(vdd)
  wrdata cmfb_$moment v(clk) v(pd) v(xdut.run) v(outp) v(outn) v(xdut.xcore.xcmfb.sense) v(xdut.xcore.xcmfb.ap) v(xdut.xcore.xcmfb.bp) v(xdut.xcore.xcmfb.an) v(xdut.xcore.xcmfb.bn)
  destroy all
end
.endc
.end
