* GENSA bootswitch_alone: one input switch from 50 Ohm into 3 pF, 4.84375 MHz tone, 10 MHz clock
.param vdd=1.2

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
von on 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n)
von_b on_b 0 pulse({vdd} 0 0 0.1n 0.1n 49.9n 100n)
vprecharge precharge 0 0
vpd pd 0 0

* TONE: 0.25 V amplitude per side around vdd/2, bin 31 of 64 samples at 10 MS/s
vtone tone 0 sin({vdd/2} 0.25 4.84375meg)
rsource tone a 50

* DEVICE UNDER TEST AND ITS SAMPLING CAPACITOR
xdut a b on on_b precharge pd vdd 0 bootswitch
xsample b 0 cap_cmim w=44.7u l=44.7u

.control
set num_threads=1
* Tracking is read while on is still high, at the 50 % point of its falling edge, where the top plate opens in the S/H.
* Four periods charge the boost capacitor, 64 make the record.
save v(on) v(b) v(a) v(vdd) v(xdut.bottom) v(xdut.cascode) v(xdut.gate) v(xdut.link)
tran 0.1n 6.85u
set wr_singlescale
set wr_vecnames
wrdata bootswitch_alone.txt v(on) v(b) v(a) v(vdd) v(xdut.bottom) v(xdut.cascode) v(xdut.gate) v(xdut.link)
.endc
.end
