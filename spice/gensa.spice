* GENSA sample-and-hold, top level

.subckt sh_core vdd vss inp inn outp outn vcm iref clk pd bias_en precharge run half quarter double

* BIAS AND CLOCK PHASES
xbias vdd vss iref pd bias_en half quarter double bp vctrl vcmin bias
xclock clk run ph1 ph1_b ph1e ph1e_b ph2 ph2_b reset reset_b vdd vss clkgen

* INPUT SWITCHES
xinputp inp botp ph1 ph1_b precharge pd vdd vss bootswitch
xinputn inn botn ph1 ph1_b precharge pd vdd vss bootswitch

* FLIP-AROUND SWITCHES
xflipp outp botp ph2 ph2_b precharge pd vdd vss bootswitch
xflipn outn botn ph2 ph2_b precharge pd vdd vss bootswitch

* SAMPLING CAPACITORS AND RESET
xsampler vdd vss topp topn botp botn outp outn vcmin vcm ph1 ph1_b ph1e reset reset_b sampler

* AMPLIFIER
xota vdd vss topn topp outp outn ctrl bp vctrl pd bias_en ph1 ph1_b reset reset_b cm1 cm1 ota_core
xcmfb vdd vss outp outn ctrl vcm vctrl ph1 ph1_b ph2 ph2_b reset reset_b pd bias_en cmfb

.ends sh_core

.include ../build/wake_sequencer.spice

.subckt gensa vdd vss inp inn outp outn vcm iref clk pd rate1 rate0 ready
xcore vdd vss inp inn outp outn vcm iref clk pd bias_en precharge run half quarter double sh_core
xsequencer clk pd rate1 rate0 bias_en precharge run ready half quarter double vdd vss wake_sequencer
.ends gensa
