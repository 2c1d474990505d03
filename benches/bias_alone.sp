* GENSA bias_alone: the bias cell in each rate mode, its mirror and its vcm_in divider against 10 MS/s
.include fixture.spice
.param vdd=1.2

* SUPPLY
vdd vdd 0 {vdd}
vpd pd 0 0
vpd_b pd_b 0 {vdd}
vhigh high 0 {vdd}
vsweep sweep 0 0

* ONE CELL A MODE
* pins half, quarter and double as the sequencer sets them: 10 MS/s all low, 20 MS/s double high,
* 5 MS/s half high, 2.5 MS/s half and quarter high
xnominal vdd 0 iref_nominal pd pd_b 0 0 0 bp_nominal vctrl_nominal vcmin_nominal bias
xdouble vdd 0 iref_double pd pd_b 0 0 high bp_double vctrl_double vcmin_double bias
xhalf vdd 0 iref_half pd pd_b high 0 0 bp_half vctrl_half vcmin_half bias
xquarter vdd 0 iref_quarter pd pd_b high high 0 bp_quarter vctrl_quarter vcmin_quarter bias

* 10 uA into each iref, from the reference of the whole circuit's benches
xref_nominal vdd iref_nominal reference
xref_double vdd iref_double reference
xref_half vdd iref_half reference
xref_quarter vdd iref_quarter reference

* One PMOS mirror unit of the OTA on each bp, its drain held at mid-supply, in saturation in every mode
xunit_nominal drain_nominal bp_nominal vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xunit_double drain_double bp_double vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xunit_half drain_half bp_half vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xunit_quarter drain_quarter bp_quarter vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
vdrain_nominal drain_nominal 0 {vdd/2}
vdrain_double drain_double 0 {vdd/2}
vdrain_half drain_half 0 {vdd/2}
vdrain_quarter drain_quarter 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* one operating point, written through a sweep of one point so that the file has a scale
dc vsweep 0 0 1
let unit_nominal = i(vdrain_nominal)
let unit_double = i(vdrain_double)
let unit_half = i(vdrain_half)
let unit_quarter = i(vdrain_quarter)
wrdata bias_alone.txt v(vdd) unit_nominal unit_double unit_half unit_quarter v(vcmin_nominal) v(vcmin_double) v(vcmin_half) v(vcmin_quarter) v(vctrl_nominal) v(vctrl_double) v(vctrl_half) v(vctrl_quarter)
.endc
.end
