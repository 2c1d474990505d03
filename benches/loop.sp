* GENSA loop: hold-mode return ratios, differential loop broken at the OTA inputs, common-mode loop at ctrl
.include fixture.spice
.include ../build/wake_sequencer.spice
.param vdd=1.2
.param boost=1 part=1
* sample rate in MS/s: 2.5, 5, 10 or 20
.param rate=10
.param period={1/(rate*1e6)}
* 20 MS/s waits twice as many hold edges after the release
.param pulses={rate > 15 ? 8 : 4}

* SUPPLY, REFERENCE AND SOURCES
vdd vdd 0 {vdd}
xref vdd iref reference
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50
vinp inputp 0 {vdd/2}
rinp inputp inp 50
vinn inputn 0 {vdd/2}
rinn inputn inn 50

* HOLD STATE
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo

* RATE
vrate1 rate1 0 {rate < 7.5 ? vdd : 0}
vrate0 rate0 0 {rate > 15 || (rate > 3.75 && rate < 7.5) ? vdd : 0}
vhalf halfmode 0 {rate < 7.5 ? vdd : 0}
vquarter quartermode 0 {rate < 3.75 ? vdd : 0}
vdouble doublemode 0 {rate > 15 ? vdd : 0}

.if (part == 1)

* LONE BOOTSWITCH
vloneprecharge loneprechargesource 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
rloneprecharge loneprechargesource loneprecharge 100
vloneon loneonsource 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rloneon loneonsource loneon 100
vloneon_b loneon_bsource 0 pulse({vdd} 0 20n 0.5n 0.5n 49.5n 100n)
rloneon_b loneon_bsource loneon_b 100
xlone vcm loneb loneon loneon_b loneprecharge low vdd 0 bootswitch
xlonecap loneb 0 cap_cmim w=36.5u l=36.5u
ilone loneb 0 pulse(0 100u 140n 1n 1n 40n 200n)

.elseif (part == 3)

* SETTLED HOLD OF THE WHOLE CIRCUIT
* The clock stops low after the first ready hold edge (350 ns at 10 MS/s), so the circuit holds a zero sample to the end.
vclock clocksource 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period} {pulses})
rclock clocksource clk 100
vpd pdsource 0 pwl(0 {vdd} 55n {vdd} 56n 0)
rpd pdsource pd 1k
xsequencer clk pd rate1 rate0 bias_en precharge run ready half quarter double vdd 0 wake_sequencer
xbias vdd 0 iref pd bias_en half quarter double bp vctrl vcmin bias
xclock clk run ph1 ph1_b ph1e ph1e_b ph2 ph2_b reset reset_b vdd 0 clkgen
xinputp inp botp ph1 ph1_b precharge pd vdd 0 bootswitch
xinputn inn botn ph1 ph1_b precharge pd vdd 0 bootswitch
xflipp outp botp ph2 ph2_b precharge pd vdd 0 bootswitch
xflipn outn botn ph2 ph2_b precharge pd vdd 0 bootswitch
xsampler vdd 0 topp topn botp botn outp outn vcmin vcm ph1 ph1_b ph1e reset reset_b sampler
vota vdd vddota 0
xota vddota 0 topn topp outp outn ctrl bp vctrl pd bias_en ph1 ph1_b reset reset_b cm1 cm1 ota_core
xcmfb vdd 0 outp outn ctrl vcm vctrl ph1 ph1_b ph2 ph2_b reset reset_b pd bias_en cmfb
xloadp outp 0 load
xloadn outn 0 load

.else

* CELLS AS IN SH_CORE
xbias vdd 0 iref low high halfmode quartermode doublemode bp vctrl vcmin bias
xclock low high ph1 ph1_b ph1e ph1e_b ph2 ph2_b reset reset_b vdd 0 clkgen
xinputp inp botp ph1 ph1_b low low vdd 0 bootswitch
xinputn inn botn ph1 ph1_b low low vdd 0 bootswitch
xflipp outp botp ph2 ph2_b low low vdd 0 bootswitch
xflipn outn botn ph2 ph2_b low low vdd 0 bootswitch
xsampler vdd 0 topp topn botp botn outp outn vcmin vcm ph1 ph1_b ph1e reset reset_b sampler
xota vdd 0 gaten gatep outp outn ctrl bp vctrl low high ph1 ph1_b reset reset_b cm1 loadgate ota_core
xcmfb vdd 0 outp outn ctrlreturn vcm vctrl ph1 ph1_b ph2 ph2_b reset reset_b low high cmfb
xloadp outp 0 load
xloadn outn 0 load

* LOOP BREAKS
* Each loop is broken by a series voltage source and a shunt current source at one point, so it keeps
* its own loads and needs no termination. The series sources also carry the DC servos below.
vdmtest dmtest 0 dc 0 ac 0
vreturnp topp returnp 0
vreturnn topn returnn 0
bseriesp injectp returnp v=v(difference)/2-v(dmtest)/2
bseriesn injectn returnn v=-v(difference)/2+v(dmtest)/2
vforwardp injectp gatep 0
vforwardn injectn gaten 0
ishuntp 0 returnp dc 0 ac 0
ishuntn returnn 0 dc 0 ac 0

vcmtest cmtest 0 dc 0 ac 0
vctrlreturn ctrlreturn ctrlsense 0
bctrlseries ctrlinject ctrlsense v=v(common)-v(ctrlsensedc)+v(cmtest)
vctrlforward ctrlinject ctrl 0
ictrlshunt 0 ctrlsense dc 0 ac 0

vcm1test cm1test 0 dc 0 ac 0
vcm1return cm1 cm1return 0
bcm1series cm1inject cm1return v=v(cm1test)
vcm1forward cm1inject loadgate 0
icm1shunt 0 cm1return dc 0 ac 0

* FIRST-STAGE TEST CURRENT
idifferencep 0 xota.n1p dc 0 ac 0
idifferencen xota.n1n 0 dc 0 ac 0

* DC-ONLY SERVOS
* Each servo is a bench-only source behind 1 Ohm and 1e9 F. It fixes the DC and is open at every ac frequency.
bdifference differenceraw 0 v=10*(v(outp)-v(outn))
rdifference differenceraw difference 1
cdifference difference 0 1e9
bcommon commonraw 0 v=v(vctrl)+10*((v(outp)+v(outn))/2-v(vcm))
rcommon commonraw common 1
ccommon common 0 1e9
bctrlsensefilter ctrlsenseraw 0 v=v(ctrlsense)
rctrlsensefilter ctrlsenseraw ctrlsensedc 1
cctrlsensefilter ctrlsensedc 0 1e9

* FLOATING NODES IN HOLD
* Capacitors are open in an operating point, so a conductance pulls each node to its settled transient
* value. It is controlled through the DC-only filters below, so it is 1 uS at DC and open at ac.
bgatep xflipp.gate 0 i=1u*(v(gatepdc)-v(outp)-boost)
bgaten xflipn.gate 0 i=1u*(v(gatendc)-v(outn)-boost)
gsense xcmfb.sense 0 sensedc common 1u
btopp topp 0 i=1u*(v(toppdc)-v(vcmin))
btopn topn 0 i=1u*(v(topndc)-v(vcmin))
bgatepfilter gatepraw 0 v=v(xflipp.gate)
rgatepfilter gatepraw gatepdc 1
cgatepfilter gatepdc 0 1e9
bgatenfilter gatenraw 0 v=v(xflipn.gate)
rgatenfilter gatenraw gatendc 1
cgatenfilter gatendc 0 1e9
bsensefilter senseraw 0 v=v(xcmfb.sense)
rsensefilter senseraw sensedc 1
csensefilter sensedc 0 1e9
btoppfilter toppraw 0 v=v(topp)
rtoppfilter toppraw toppdc 1
ctoppfilter toppdc 0 1e9
btopnfilter topnraw 0 v=v(topn)
rtopnfilter topnraw topndc 1
ctopnfilter topndc 0 1e9

* FLIP-AROUND SWITCH COPY
* The extracted switch's devices carry no stable names, so the on-resistance in the operating point comes
* from a copy whose gate is held as the flip-around gates are, carrying 100 uA.
vprobea probea 0 {vdd/2}
xprobe probea probeb high low low low vdd 0 bootswitch
iprobe probeb 0 dc 100u
bgateprobe xprobe.gate 0 i=1u*(v(gateprobedc)-v(probea)-boost)
bgateprobefilter gateproberaw 0 v=v(xprobe.gate)
rgateprobefilter gateproberaw gateprobedc 1
cgateprobefilter gateprobedc 0 1e9

* STARTING GUESS
.nodeset v(xprobe.gate)={vdd/2+boost} v(xprobe.top)={vdd/2+boost}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ctrl)={vdd/2} v(ctrlreturn)={vdd/2} v(common)={vdd/2}
.nodeset v(xflipp.gate)={vdd/2+boost} v(xflipn.gate)={vdd/2+boost} v(xflipp.top)={vdd/2+boost} v(xflipn.top)={vdd/2+boost}
.nodeset v(xota.n1p)=0.45 v(xota.n1n)=0.45 v(cm1)=0.45 v(loadgate)=0.45 v(xota.zp)=0.45 v(xota.zn)=0.45 v(xota.s)=0.47 v(xota.g)=0.07
.nodeset v(xota.tail)={0.68*vdd} v(gatep)={0.3*vdd} v(gaten)={0.3*vdd} v(xota.bp7)={vdd-0.6} v(xota.sink)=0.3

.endif

.control
set wr_singlescale
set wr_vecnames
save v(vcm) v(loneb) v(xlone.gate)
tran 0.1n 170n
let boost_now = v(xlone.gate)-v(vcm)
let drop = v(vcm)-v(loneb)
meas tran boost_v find boost_now at=165n
meas tran drop_before find drop at=135n
meas tran drop_during find drop at=165n
let ron_tran_ohm = (drop_during-drop_before)/100u
set boost_value = $&boost_v
set ron_tran_value = $&ron_tran_ohm

alterparam boost=$boost_value
alterparam part=2
reset

op
set opplot = $curplot
let vg_v = v(xota.g)
let ron_op_ohm = (v(probea)-v(probeb))/100u
let offset_v = v(outp)-v(outn)
let outcm_v = (v(outp)+v(outn))/2
let s_minus_n1_mv = (v(xota.s)-(v(xota.n1p)+v(xota.n1n))/2)*1e3
let boost_v = $boost_value
let ron_tran_ohm = $ron_tran_value
let supply_op_ua = -i(vdd)*1e6
let ctrl_op_v = v(ctrl)
set supply_op_value = $&supply_op_ua
set ctrl_op_value = $&ctrl_op_v
print boost_v ron_tran_ohm ron_op_ohm vg_v offset_v outcm_v s_minus_n1_mv supply_op_ua ctrl_op_v
wrdata loop_op.txt ron_op_ohm ron_tran_ohm boost_v vg_v

* EACH AC RUN FROM A FRESH CIRCUIT
* Plots are named from curplot, since the earlier transients and measures shift ngspice's numbering.
* After an ac run the next operating point starts from a state that sends it into source stepping and
* the transient fallback, so every ac run follows a reset and sets its own sources again.
* FIRST STAGE AT 100 HZ
* The stage regenerates when its net differential output conductance falls to zero. At 100 Hz the Miller
* capacitors load n1 by well under 0.1 uS. By superposition, n1 = A1 v(inputs) + Z i, so the gain A1
* from the voltage injection and the response to a test current at n1 give Z without opening the loop.
reset
alter vdmtest acmag=1
ac lin 1 100 100
let first_gain = (v(xota.n1p)-v(xota.n1n))/(v(gatep)-v(gaten))
let first_gain_db = db(first_gain)
set gainplot = $curplot
set first_stage_gain = $&first_gain_db
reset
alter idifferencep acmag=0.5
alter idifferencen acmag=0.5
ac lin 1 100 100
let first_impedance = (v(xota.n1p)-v(xota.n1n))-{$gainplot}.first_gain*(v(gatep)-v(gaten))
let first_conductance = real(1/first_impedance)*1e6
set first_stage_conductance = $&first_conductance
echo "first_stage_gain_db = $first_stage_gain"
echo "first_stage_net_us = $first_stage_conductance"

* DIFFERENTIAL LOOP
reset
alter vdmtest acmag=1
ac dec 20 10k 10g
let voltage_ratio = -(v(topp)-v(topn))/(v(gatep)-v(gaten))
set dmplot = $curplot
reset
alter ishuntp acmag=0.5
alter ishuntn acmag=0.5
ac dec 20 10k 10g
let current_ratio = -(i(vreturnp)-i(vreturnn))/(i(vforwardp)-i(vforwardn))
let dm = ({$dmplot}.voltage_ratio*current_ratio-1)/({$dmplot}.voltage_ratio+current_ratio+2)
wrdata loop_dm.txt dm

* COMMON-MODE LOOP
reset
alter vcmtest acmag=1
ac dec 20 10k 10g
let voltage_ratio = -v(ctrlreturn)/v(ctrl)
set cmplot = $curplot
reset
alter ictrlshunt acmag=1
ac dec 20 10k 10g
let current_ratio = -i(vctrlreturn)/i(vctrlforward)
let cm = ({$cmplot}.voltage_ratio*current_ratio-1)/({$cmplot}.voltage_ratio+current_ratio+2)
wrdata loop_cm.txt cm

* FIRST-STAGE COMMON-MODE LOOP
reset
alter vcm1test acmag=1
ac dec 20 10k 10g
let voltage_ratio = -v(cm1)/v(loadgate)
set cm1plot = $curplot
reset
alter icm1shunt acmag=1
ac dec 20 10k 10g
let current_ratio = -i(vcm1return)/i(vcm1forward)
let cm1 = ({$cm1plot}.voltage_ratio*current_ratio-1)/({$cm1plot}.voltage_ratio+current_ratio+2)
wrdata loop_cm1.txt cm1

* INPUT PAIR HEADROOM
let pair_vds_v = {$opplot}.v(xota.tail)-{$opplot}.v(xota.n1p)
echo "pair_vds_v = $&pair_vds_v"

* SUPPLY CURRENT IN A SETTLED HOLD
* ota_core has one supply pin and its extracted devices carry no stable names, and a source in series
* with that pin tipped operating points under a planted fault out of convergence. So the whole
* circuit's supply current in the operating point is compared with a transient, which also prints the
* core's share of it. It runs last, so the operating point above starts as it did before.
alterparam part=3
reset
save i(vdd) i(vota) v(ctrl) v(ph2)
* a 0.5 ns step gave the same currents as 0.2 ns at typical and fast_cold in less CPU
* at 10 MS/s, and the step follows the period
let clock = @vclock[pulse]
let stepsize = 0.5n*clock[6]/100n
let stop = (clock[7]+2)*clock[6]
let start = stop-clock[6]/2
set stepvalue = $&stepsize
set startvalue = $&start
set stopvalue = $&stop
tran $stepvalue $stopvalue
meas tran supply_tran_a avg i(vdd) from=$startvalue to=$stopvalue
meas tran ota_tran_a avg i(vota) from=$startvalue to=$stopvalue
meas tran ctrl_tran_v avg v(ctrl) from=$startvalue to=$stopvalue
meas tran ph2_end find v(ph2) at=$stopvalue
let supply_op_ua = $supply_op_value
let supply_tran_ua = -supply_tran_a*1e6
let ota_tran_ua = ota_tran_a*1e6
let ctrl_op_v = $ctrl_op_value
let ph2_end_v = ph2_end
wrdata loop_current.txt supply_op_ua supply_tran_ua ota_tran_ua ctrl_op_v ctrl_tran_v ph2_end_v
.endc
.end
