* GENSA pd: operation at zero input, then power-down with the clock stopped low, iref from a PMOS mirror on vdd
.include ../spice/gensa.spice
.include fixture.spice
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
xref supply mirror reference
vmeter mirror iref 0

* SIXTEEN CLOCK PERIODS, THEN STOPPED LOW
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n 16)
rclock clocksource clk 100

* RELEASED AT 1 NS FOR FOURTEEN TRACK PHASES, POWER-DOWN 50 NS AFTER THE LAST HOLD EDGE
vpd pdsource 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 1600n 0 1600.5n {vdd})
rpd pdsource pd 1k

* ZERO DIFFERENTIAL INPUT
vinp inputp 0 {vdd/2}
vinn inputn 0 {vdd/2}
rinp inputp inp 50
rinn inputn inn 50
vcm cmsource 0 {vdd/2}
vcmmeter cmsource cmmeter 0
rcm cmmeter vcm 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn vcm iref clk pd 0 0 ready gensa
xloadp outp 0 load
xloadn outn 0 load


* KLU: the same figures in less CPU, from a run with and without it at typical
.option klu

.control
save i(vdd) i(vmeter) i(vcmmeter) v(outp) v(outn) v(xdut.xcore.xcmfb.sense) v(xdut.xcore.xcmfb.ap) v(xdut.xcore.xcmfb.bp) v(xdut.xcore.xcmfb.an) v(xdut.xcore.xcmfb.bn) v(xdut.xcore.vctrl)
tran 5n 5.6u

* CMFB CAPACITORS, END OF THE LAST TWO TRACK PHASES AND LAST 1 US OF POWER-DOWN
let c1 = v(outp) - v(xdut.xcore.xcmfb.sense)
let c2 = v(outn) - v(xdut.xcore.xcmfb.sense)
let c4 = v(xdut.xcore.xcmfb.ap) - v(xdut.xcore.xcmfb.bp)
let c5 = v(xdut.xcore.xcmfb.an) - v(xdut.xcore.xcmfb.bn)
meas tran c1_before find c1 at=1449.5n
meas tran c2_before find c2 at=1449.5n
meas tran c4_before find c4 at=1449.5n
meas tran c5_before find c5 at=1449.5n
meas tran c1_track find c1 at=1549.5n
meas tran c2_track find c2 at=1549.5n
meas tran c4_track find c4 at=1549.5n
meas tran c5_track find c5 at=1549.5n
meas tran c1_down avg c1 from=4.6u to=5.6u
meas tran c2_down avg c2 from=4.6u to=5.6u
meas tran c4_down avg c4 from=4.6u to=5.6u
meas tran c5_down avg c5 from=4.6u to=5.6u
compose drift values c1_track-c1_before c2_track-c2_before c4_track-c4_before c5_track-c5_before
let drift_mv = vecmax(abs(drift)) * 1e3
echo "cmfb_track_drift_mv = $&drift_mv"
compose change values c1_down-c1_track c2_down-c2_track c4_down-c4_track c5_down-c5_track
let hold_mv = vecmax(abs(change)) * 1e3
echo "cmfb_hold_error_mv = $&hold_mv"
meas tran vctrl_track find v(xdut.xcore.vctrl) at=1549.5n
meas tran vctrl_down avg v(xdut.xcore.vctrl) from=4.6u to=5.6u
let keeper_mv = (vctrl_down - vctrl_track) * 1e3
echo "keeper_error_mv = $&keeper_mv"

* SUPPLY CURRENT, LAST 1 US OF POWER-DOWN
meas tran supply_avg avg i(vdd) from=4.6u to=5.6u
meas tran reference_avg avg i(vmeter) from=4.6u to=5.6u
let idd = (-supply_avg + reference_avg) * 1e6
echo "idd_ua = $&idd"
let iref_na = reference_avg * 1e9
echo "iref_na = $&iref_na"

* VCM PIN CURRENT, SAME WINDOW, POSITIVE OUT OF THE SOURCE
meas tran vcm_avg avg i(vcmmeter) from=4.6u to=5.6u
let vcm_ua = vcm_avg * 1e6
echo "vcm_ua = $&vcm_ua"

* SETTLED POWER-DOWN, THE OPERATING POINT AT T = 0
* pd is high and the clock low there. The window above is still settling towards it.
let idd_op_ua = (-i(vdd)[0] + i(vmeter)[0]) * 1e6
echo "idd_op_ua = $&idd_op_ua"
let vcm_op_ua = i(vcmmeter)[0] * 1e6
echo "vcm_op_ua = $&vcm_op_ua"
.endc
.end
