* GENSA noise: .noise of the sampled part in track and of the closed loop in hold
.include fixture.spice
.param vdd=1.2
.param boost=1 part=1

* KLU breaks .noise
.option sparse

* SUPPLY, REFERENCE AND SOURCES
vdd vdd 0 {vdd}
xref vdd iref reference
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 50
vinp inputp 0 dc {vdd/2} ac 1
rinp inputp inp 50
vinn inputn 0 {vdd/2}
rinn inputn inn 50
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo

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

.elseif (part == 2)

* TRACK STATE
xbias vdd 0 iref low high low low low bp vctrl vcmin bias
xclock high high ph1 ph1_b ph1e ph1e_b ph2 ph2_b reset reset_b vdd 0 clkgen
xinputp inp botp ph1 ph1_b low low vdd 0 bootswitch
xinputn inn botn ph1 ph1_b low low vdd 0 bootswitch
xflipp outp botp ph2 ph2_b low low vdd 0 bootswitch
xflipn outn botn ph2 ph2_b low low vdd 0 bootswitch
xsampler vdd 0 topp topn botp botn outp outn vcmin vcm ph1 ph1_b ph1e reset reset_b sampler
xota vdd 0 topn topp outp outn ctrl bp vctrl low high ph1 ph1_b reset reset_b cm1 cm1 ota_core
xcmfb vdd 0 outp outn ctrl vcm vctrl ph1 ph1_b ph2 ph2_b reset reset_b low high cmfb
xloadp outp 0 load
xloadn outn 0 load

* HELD CHARGE
bsampled sampled 0 v=(v(botp)-v(topp))-(v(botn)-v(topn))

* DC-ONLY SERVO
* The servo is a bench-only source behind 1 Ohm and 1e9 F. It fixes the DC and is open at every ac frequency.
bcommon commonraw 0 v=v(vctrl)+10*((v(outp)+v(outn))/2-v(vcm))
rcommon commonraw common 1
ccommon common 0 1e9

* FLOATING NODES IN TRACK
* Capacitors are open in an operating point, so a noiseless conductance pulls each node to its settled
* transient value. It is controlled through DC-only filters, so it is 1 uS at DC and open at ac.
bgatep xinputp.gate 0 i=1u*(v(gatepdc)-v(inp)-boost)
bgaten xinputn.gate 0 i=1u*(v(gatendc)-v(inn)-boost)
gsense xcmfb.sense 0 sensedc common 1u
bgatepfilter gatepraw 0 v=v(xinputp.gate)
rgatepfilter gatepraw gatepdc 1
cgatepfilter gatepdc 0 1e9
bgatenfilter gatenraw 0 v=v(xinputn.gate)
rgatenfilter gatenraw gatendc 1
cgatenfilter gatendc 0 1e9
bsensefilter senseraw 0 v=v(xcmfb.sense)
rsensefilter senseraw sensedc 1
csensefilter sensedc 0 1e9

* STARTING GUESS
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ctrl)={vdd/2} v(common)={vdd/2}
.nodeset v(xinputp.gate)={vdd/2+boost} v(xinputn.gate)={vdd/2+boost} v(xinputp.top)={vdd/2+boost} v(xinputn.top)={vdd/2+boost}
* the drawn bias needs its outputs guessed at slow_hot, where every homotopy failed without them
.nodeset v(bp)={vdd-0.55} v(vctrl)={vdd-0.55} v(vcmin)={0.3*vdd}

.else

* HOLD STATE
xbias vdd 0 iref low high low low low bp vctrl vcmin bias
xclock low high ph1 ph1_b ph1e ph1e_b ph2 ph2_b reset reset_b vdd 0 clkgen
xinputp inp botp ph1 ph1_b low low vdd 0 bootswitch
xinputn inn botn ph1 ph1_b low low vdd 0 bootswitch
xflipp outp botp ph2 ph2_b low low vdd 0 bootswitch
xflipn outn botn ph2 ph2_b low low vdd 0 bootswitch
xsampler vdd 0 topp topn botp botn outp outn vcmin vcm ph1 ph1_b ph1e reset reset_b sampler
xota vdd 0 topn topp outp outn ctrl bp vctrl low high ph1 ph1_b reset reset_b cm1 cm1 ota_core
xcmfb vdd 0 outp outn ctrl vcm vctrl ph1 ph1_b ph2 ph2_b reset reset_b low high cmfb
xloadp outp 0 load
xloadn outn 0 load

* DC-ONLY SERVOS
* Each servo is a bench-only source behind 1 Ohm and 1e9 F. It fixes the DC and is open at every ac frequency.
bdifference differenceraw 0 v=10*(v(outp)-v(outn))
rdifference differenceraw difference 1
cdifference difference 0 1e9
bcommon commonraw 0 v=v(vctrl)+10*((v(outp)+v(outn))/2-v(vcm))
rcommon commonraw common 1
ccommon common 0 1e9

* FLOATING NODES IN HOLD
* Capacitors are open in an operating point, so a noiseless conductance pulls each node to its settled
* transient value. It is controlled through DC-only filters, so it is 1 uS at DC and open at ac.
bgatep xflipp.gate 0 i=1u*(v(gatepdc)-v(outp)-boost)
bgaten xflipn.gate 0 i=1u*(v(gatendc)-v(outn)-boost)
gsense xcmfb.sense 0 sensedc common 1u
btopp topp 0 i=1u*(v(toppdc)-v(vcmin)-v(difference)/2)
btopn topn 0 i=1u*(v(topndc)-v(vcmin)+v(difference)/2)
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

* STARTING GUESS
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ctrl)={vdd/2} v(common)={vdd/2}
.nodeset v(xflipp.gate)={vdd/2+boost} v(xflipn.gate)={vdd/2+boost} v(xflipp.top)={vdd/2+boost} v(xflipn.top)={vdd/2+boost}

.endif

.control
set wr_singlescale
set wr_vecnames
save v(vcm) v(xlone.gate)
tran 0.1n 170n
let boost_now = v(xlone.gate)-v(vcm)
meas tran boost_v find boost_now at=165n
set boost_value = $&boost_v
echo "boost_v = $boost_value"

alterparam boost=$boost_value
alterparam part=2
reset
noise v(sampled) vinp dec 20 1k 100g
setplot noise1
wrdata noise_sampled.txt onoise_spectrum

alterparam part=3
reset
op
let offset_v = v(outp)-v(outn)
let outcm_v = (v(outp)+v(outn))/2-v(vcm)
wrdata noise_op.txt offset_v outcm_v
noise v(outp,outn) vinp dec 20 1k 1g
setplot noise3
wrdata noise_hold.txt onoise_spectrum
echo "noise figures are an estimate from .noise in track and in hold"
.endc
.end
