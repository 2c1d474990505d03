* GENSA ota_loop: ota_core alone in its hold-mode feedback network, loop broken at its inputs
.param vdd=1.2
* sample rate in MS/s: 2.5, 5, 10 or 20
.param rate=10

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
* the bias cell's switched diode sets every mirror to rate/10 of its 10 MS/s current
iref vdd bn {10u*rate/10}

* BIAS MIRRORS
* Kit devices at the densities of the bias cell, so the core sees the currents it sees in the whole circuit.
xbn bn bn 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06
xbpsink bp bn 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06
xbp bp bp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28e-12 ad=6.08e-12 ps=4.364e-05 pd=3.504e-05
xctrlsink vctrl bn 0 0 sg13_lv_nmos w=10u l=1u ng=5 as=2.2e-12 ad=2.2e-12 ps=1.42e-05 pd=1.42e-05
xctrl vctrl vctrl vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
vcm vcm 0 {vdd/2}
vcmin vcmin 0 {0.3*vdd}

* HOLD STATE
vph1 ph1 0 0
vph1_b ph1_b 0 {vdd}
vreset reset 0 0
vreset_b reset_b 0 {vdd}
vpd pd 0 0
vpd_b pd_b 0 {vdd}

* CORE AND ITS FEEDBACK NETWORK
xota vdd 0 gaten gatep outp outn ctrl bp vctrl pd pd_b ph1 ph1_b reset reset_b cm1 loadgate ota_core
xsamplep topp outp cap_cmim w=44.7u l=44.7u
xsamplen topn outn cap_cmim w=44.7u l=44.7u
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

* DC-ONLY SERVOS
* Each servo is a bench-only source behind 1 Ohm and 1e9 F. It fixes the DC and is open at every ac frequency.
bdifference differenceraw 0 v=10*(v(outp)-v(outn))
rdifference differenceraw difference 1
cdifference difference 0 1e9
bcommon commonraw 0 v=v(vctrl)+10*((v(outp)+v(outn))/2-v(vcm))
rcommon commonraw common 1
ccommon common 0 1e9
* The servo's DC term trims ctrl, its direct term closes the output common mode at ac as the CMFB does.
bctrl ctrl 0 v=v(common)+0.5*((v(outp)+v(outn))/2-v(vcm))
btoppfilter toppraw 0 v=v(topp)
rtoppfilter toppraw toppdc 1
ctoppfilter toppdc 0 1e9
btopnfilter topnraw 0 v=v(topn)
rtopnfilter topnraw topndc 1
ctopnfilter topndc 0 1e9
gtopp topp 0 toppdc vcmin 1u
gtopn topn 0 topndc vcmin 1u

* DIFFERENTIAL BREAK AT THE CORE INPUTS
* Series voltage and shunt current injection, so the loop keeps its own loads and no termination is needed.
vdmtest dmtest 0 dc 0 ac 0
vreturnp topp returnp 0
vreturnn topn returnn 0
bseriesp injectp returnp v=v(difference)/2-v(dmtest)/2
bseriesn injectn returnn v=-v(difference)/2+v(dmtest)/2
vforwardp injectp gatep 0
vforwardn injectn gaten 0
ishuntp 0 returnp dc 0 ac 0
ishuntn returnn 0 dc 0 ac 0

* FIRST-STAGE COMMON-MODE BREAK
vcm1test cm1test 0 dc 0 ac 0
vcm1return cm1 cm1return 0
bcm1series cm1inject cm1return v=v(cm1test)
vcm1forward cm1inject loadgate 0
icm1shunt 0 cm1return dc 0 ac 0

* FIRST-STAGE TEST CURRENT
idifferencep 0 xota.n1p dc 0 ac 0
idifferencen xota.n1n 0 dc 0 ac 0

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(common)={vdd/2} v(xota.tail)={0.68*vdd}

.control
set wr_singlescale
set wr_vecnames
op
let outcm_v = (v(outp)+v(outn))/2
print outcm_v v(xota.g) v(xota.n1p) v(xota.s)

* EACH AC RUN FROM A FRESH CIRCUIT
* After an ac run the next operating point starts from a bad state, so every ac run follows a reset.

* FIRST STAGE AT 100 HZ
* The stage regenerates when its net differential output conductance falls to zero. By superposition,
* n1 = A1 v(inputs) + Z i, from the voltage injection and a test current at n1.
reset
alter vdmtest acmag=1
ac lin 1 100 100
let first_gain = (v(xota.n1p)-v(xota.n1n))/(v(gatep)-v(gaten))
let first_gain_db = db(first_gain)
set first_stage_gain = $&first_gain_db
reset
alter idifferencep acmag=0.5
alter idifferencen acmag=0.5
ac lin 1 100 100
let first_impedance = (v(xota.n1p)-v(xota.n1n))-ac1.first_gain*(v(gatep)-v(gaten))
let first_conductance = real(1/first_impedance)*1e6
set first_stage_conductance = $&first_conductance
echo "first_stage_gain_db = $first_stage_gain"
echo "first_stage_net_us = $first_stage_conductance"

* DIFFERENTIAL LOOP
reset
alter vdmtest acmag=1
ac dec 20 10k 10g
let voltage_ratio = -(v(topp)-v(topn))/(v(gatep)-v(gaten))
reset
alter ishuntp acmag=0.5
alter ishuntn acmag=0.5
ac dec 20 10k 10g
let current_ratio = -(i(vreturnp)-i(vreturnn))/(i(vforwardp)-i(vforwardn))
let dm = (ac3.voltage_ratio*current_ratio-1)/(ac3.voltage_ratio+current_ratio+2)
wrdata ota_loop_dm.txt dm

* FIRST-STAGE COMMON-MODE LOOP
reset
alter vcm1test acmag=1
ac dec 20 10k 10g
let voltage_ratio = -v(cm1)/v(loadgate)
reset
alter icm1shunt acmag=1
ac dec 20 10k 10g
let current_ratio = -i(vcm1return)/i(vcm1forward)
let cm1 = (ac5.voltage_ratio*current_ratio-1)/(ac5.voltage_ratio+current_ratio+2)
wrdata ota_loop_cm1.txt cm1
.endc
.end
