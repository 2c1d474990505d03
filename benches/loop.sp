* GENSA loop: hold-mode return ratios, differential loop broken at the OTA inputs, common-mode loop at ctrl
.include fixture.spice
.param vdd=1.2
.param boost=1 part=1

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

.else

* CELLS AS IN SH_CORE
xbias vdd 0 iref low high bp bp7 bn vctrl vcmin bias
xclock low high ph1 ph1_b ph1e ph1e_b ph2 ph2_b reset reset_b vdd 0 clkgen
xinputp inp botp ph1 ph1_b low low vdd 0 bootswitch
xinputn inn botn ph1 ph1_b low low vdd 0 bootswitch
xflipp outp botp ph2 ph2_b low low vdd 0 bootswitch
xflipn outn botn ph2 ph2_b low low vdd 0 bootswitch
xsampler vdd 0 topp topn botp botn outp outn vcmin vcm ph1 ph1_b ph1e reset reset_b sampler
xota vdd 0 testn testp outp outn testctrl bp bp7 bn low ph1 ph1_b reset reset_b ota_core
xcmfb vdd 0 outp outn ctrlreturn vcm vctrl ph1 ph1_b ph2 ph2_b reset reset_b low high cmfb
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
btail tailraw 0 v=v(xota.tail)
rtail tailraw tail 1
ctail tail 0 1e9

* DIFFERENTIAL TEST AT THE OTA INPUTS
vdmtest dmtest 0 dc 0 ac 1
vshift shift 0 0
btestn testn 0 v=v(vcmin)+v(shift)-v(difference)/2+v(dmtest)/2
btestp testp 0 v=v(vcmin)+v(shift)+v(difference)/2-v(dmtest)/2

* TOP-PLATE TERMINATION
xreplicap tail topp tail tail sg13_lv_pmos w=60u l=0.5u ng=12 as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05
xreplican tail topn tail tail sg13_lv_pmos w=60u l=0.5u ng=12 as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05
gtopp topp 0 toppdc vcmin 1u
gtopn topn 0 topndc vcmin 1u

* COMMON-MODE TEST AT CTRL
vcmtest cmtest 0 dc 0 ac 0
btestctrl testctrl 0 v=v(common)+v(cmtest)

* CTRL TERMINATION
xreplicactrl1 vdd ctrlreturn vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.2e-12 ad=5.7e-12 ps=4.288e-05 pd=3.228e-05
xreplicactrl2 vdd ctrlreturn vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.2e-12 ad=5.7e-12 ps=4.288e-05 pd=3.228e-05

* FLOATING NODES IN HOLD
* Capacitors are open in an operating point, so a conductance pulls each node to its settled transient
* value. It is controlled through the DC-only filters below, so it is 1 uS at DC and open at ac.
bgatep xflipp.gate 0 i=1u*(v(gatepdc)-v(outp)-boost)
bgaten xflipn.gate 0 i=1u*(v(gatendc)-v(outn)-boost)
gsense xcmfb.sense 0 sensedc common 1u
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
* Nodes held only by subthreshold leakage (the switch cascodes) stall the operating point at fast_hot.
* A 1 TOhm shunt on every node settles them and is negligible at 10 kHz.
.option rshunt=1e12
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ctrlreturn)={vdd/2} v(testctrl)={vdd/2} v(common)={vdd/2}
.nodeset v(xflipp.gate)={vdd/2+boost} v(xflipn.gate)={vdd/2+boost} v(xflipp.top)={vdd/2+boost} v(xflipn.top)={vdd/2+boost}
.nodeset v(xota.n1p)=0.55 v(xota.n1n)=0.55 v(xota.cm1)=0.55 v(xota.zp)=0.55 v(xota.zn)=0.55 v(xota.s)=0.55 v(xota.g)=0.14 v(xota.tail)={0.68*vdd}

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

save all @n.xflipp.xm1.nsg13_lv_nmos[gds] @n.xota.xm1.nsg13_lv_pmos[vds] @n.xota.xm1.nsg13_lv_pmos[vdss] @n.xota.xm5.nsg13_lv_pmos[vds] @n.xota.xm5.nsg13_lv_pmos[vdss]
op
let vg_v = v(xota.g)
let ron_op_ohm = 1/@n.xflipp.xm1.nsg13_lv_nmos[gds]
let pair_headroom_v = abs(@n.xota.xm1.nsg13_lv_pmos[vds])-abs(@n.xota.xm1.nsg13_lv_pmos[vdss])
let offset_v = v(outp)-v(outn)
let outcm_v = (v(outp)+v(outn))/2
let boost_v = $boost_value
let ron_tran_ohm = $ron_tran_value
print boost_v
print ron_tran_ohm
print ron_op_ohm
print vg_v
print pair_headroom_v
print offset_v
print outcm_v
wrdata loop_op.txt ron_op_ohm ron_tran_ohm boost_v vg_v pair_headroom_v

ac dec 20 10k 10g
let dm = -(v(topn)-v(topp))/(v(testn)-v(testp))
wrdata loop_dm.txt dm

alter vdmtest acmag=0
alter vcmtest acmag=1
ac dec 20 10k 10g
let cm = -v(ctrlreturn)/v(testctrl)
wrdata loop_cm.txt cm

* INPUT COMMON MODE AT VCM +- 30 MV
* The hold-phase input common mode moves by beta times the input's, about 28 mV either way.
* Each sweep starts from the hold operating point and steps out, so that it converges by continuation.
dc vshift 0 -0.028 -0.007
let pair_vds = abs(@n.xota.xm1.nsg13_lv_pmos[vds])
let pair_vdsat = abs(@n.xota.xm1.nsg13_lv_pmos[vdss])
let tail_vds = abs(@n.xota.xm5.nsg13_lv_pmos[vds])
let tail_vdsat = abs(@n.xota.xm5.nsg13_lv_pmos[vdss])
let pair_headroom_low_v = pair_vds[4]-pair_vdsat[4]
let tail_headroom_low_v = tail_vds[4]-tail_vdsat[4]
print pair_headroom_low_v tail_headroom_low_v
dc vshift 0 0.028 0.007
let pair_vds = abs(@n.xota.xm1.nsg13_lv_pmos[vds])
let pair_vdsat = abs(@n.xota.xm1.nsg13_lv_pmos[vdss])
let tail_vds = abs(@n.xota.xm5.nsg13_lv_pmos[vds])
let tail_vdsat = abs(@n.xota.xm5.nsg13_lv_pmos[vdss])
let pair_headroom_high_v = pair_vds[4]-pair_vdsat[4]
let tail_headroom_high_v = tail_vds[4]-tail_vdsat[4]
print pair_headroom_high_v tail_headroom_high_v
.endc
.end
