* GENSA cmfb_alone: the CMFB alone, its outputs driven with known common modes and differences
.include fixture.spice
.param vdd=1.2

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
* vctrl_nom as the bias cell makes it: a PMOS diode at the current of its sink
iref vdd bn 10u
xbn bn bn 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06
xctrlsink vctrl bn 0 0 sg13_lv_nmos w=10u l=1u ng=5 as=2.2e-12 ad=2.2e-12 ps=1.42e-05 pd=1.42e-05
xctrl vctrl vctrl vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05

* CLOCK PHASES AT 10 MHZ
* Two periods of reset first, as at wake-up, then ph1 and ph2 with 1 ns of non-overlap on each edge
vreset reset 0 pwl(0 {vdd} 190n {vdd} 190.2n 0)
vreset_b reset_b 0 pwl(0 0 190n 0 190.2n {vdd})
vph1 ph1 0 pulse(0 {vdd} 201n 0.2n 0.2n 46.8n 100n)
vph1_b ph1_b 0 pulse({vdd} 0 201n 0.2n 0.2n 46.8n 100n)
vph2 ph2 0 pulse(0 {vdd} 251n 0.2n 0.2n 46.8n 100n)
vph2_b ph2_b 0 pulse({vdd} 0 251n 0.2n 0.2n 46.8n 100n)
vpd pd 0 0
vpd_b pd_b 0 {vdd}

* OUTPUTS
* Five settings, each held until the sensed level settles, changed in the gap after ph2:
* common mode 0, difference 0 (to 6 us), difference +0.5 V (to 10 us), -0.5 V (to 14 us),
* common mode +0.1 V (to 22 us) and -0.1 V (to 30 us), both with no difference
voutp outpsource vcm pwl(0 0 5.9997u 0 6.0004u 0.25 9.9997u 0.25 10.0004u -0.25 13.9997u -0.25 14.0004u 0.1
+ 21.9997u 0.1 22.0004u -0.1 30u -0.1)
voutn outnsource vcm pwl(0 0 5.9997u 0 6.0004u -0.25 9.9997u -0.25 10.0004u 0.25 13.9997u 0.25 14.0004u 0.1
+ 21.9997u 0.1 22.0004u -0.1 30u -0.1)

* The outputs are driven through 50 Ohm, as the fixture drives every pin, into their 1 pF loads, so the
* switched capacitors draw their charge from a source with an impedance
routp outpsource outp 50
routn outnsource outn 50
xloadp outp 0 load
xloadn outn 0 load

* LOAD ON CTRL
* Gates of M10 and M11 of ota_core (2 x 45 um / 0.5 um PMOS): Cgg 0.34 pF at Vsg 0.45 V, typical
cctrl ctrl vdd 0.34p

xcmfb vdd 0 outp outn ctrl vcm vctrl ph1 ph1_b ph2 ph2_b reset reset_b pd pd_b cmfb

.save v(xcmfb.sense) v(vctrl) v(outp) v(outn) v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* one sample a period, 0.5 ns before ph1 rises, while sense is held alone
tran 100n 30u 99.5n 1n
linearize v(xcmfb.sense) v(vctrl) v(outp) v(outn) v(vcm)
let sensed = v(xcmfb.sense)-v(vctrl)
let common = (v(outp)+v(outn))/2-v(vcm)
let difference = v(outp)-v(outn)
wrdata cmfb_alone.txt sensed common difference
.endc
.end
