* GENSA sampler_alone: flip-around gain of the sampler around an ideal amplifier, two track and hold periods
.param vdd=1.2
* amplifier gain and differential input
.param gain=1e4
.param gm=1m
.param vid=0.5

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmin vcmin 0 {0.3*vdd}

* CLOCKS
* Track from 0 so the operating point is defined. ph1e falls 1 ns before ph1 (bottom-plate sampling),
* ph2 rises 1 ns after ph1 falls; period 100 ns
vph1 ph1 0 pulse({vdd} 0 49n 0.2n 0.2n 50.8n 100n)
vph1_b ph1_b 0 pulse(0 {vdd} 49n 0.2n 0.2n 50.8n 100n)
vph1e ph1e 0 pulse({vdd} 0 48n 0.2n 0.2n 51.8n 100n)
vph2 ph2 0 pulse(0 {vdd} 50n 0.2n 0.2n 47.8n 100n)
vreset reset 0 0
vreset_b reset_b 0 {vdd}

* INPUT, +vid in the first period and -vid in the second
vinp inp 0 pwl(0 {vdd/2+vid/2} 60n {vdd/2+vid/2} 61n {vdd/2-vid/2})
vinn inn 0 pwl(0 {vdd/2-vid/2} 60n {vdd/2-vid/2} 61n {vdd/2+vid/2})

* IDEAL SWITCHES
.model ideal sw(vt={vdd/2} vh=0 ron=1 roff=1e12)
strackp inp botp ph1 0 ideal
strackn inn botn ph1 0 ideal
sholdp outp botp ph2 0 ideal
sholdn outn botn ph2 0 ideal

* IDEAL AMPLIFIER
* A transconductance into 1 pF and gain/gm to vcm: DC gain as a VCVS of that gain, output common mode at vcm,
* and one pole, so the loop closes in about 1 ns without the stiff step of an instantaneous VCVS at the ph2 edge
goutp vcm outp topn topp {gm/2}
goutn vcm outn topp topn {gm/2}
routp outp vcm {gain/gm}
routn outn vcm {gain/gm}
cloadp outp 0 1p
cloadn outn 0 1p

* DEVICE UNDER TEST
xdut vdd 0 topp topn botp botn outp outn vcmin vcm ph1 ph1_b ph1e reset reset_b sampler

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(topp) v(topn)
tran 0.05n 200n
let held = v(outp)-v(outn)
let input = v(inp)-v(inn)
let summing = v(topp)-v(topn)
meas tran held_first find held at=95n
meas tran held_second find held at=195n
meas tran input_first find input at=45n
meas tran input_second find input at=145n
meas tran top_first find summing at=95n
let ratio = (held_first-held_second)/(input_first-input_second)
let signed = 100*(1-ratio)
let error = abs(signed)
let offset = 1e6*(held_first+held_second)/2
let top = 1e6*top_first
echo "gain_error_pct = $&error"
echo "gain_error_signed_pct = $&signed"
echo "offset_uv = $&offset"
echo "summing_node_uv = $&top"
.endc
.end
