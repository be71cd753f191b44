* held-switch rig for the ac and noise benches
.include ../../circuits/ph_amp.sp
.include load.sp
.include source.sp
.include code16.sp
.include cmfb_start.sp

.param ramp=0

* supply, reference and clocks held in one phase
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vp1e p1e 0 {vdd*(1-hold)}
Vp1 p1 0 {vdd*(1-hold)}
Vp2 p2 0 {vdd*hold}
Vstrobe cmp_clk 0 0

* column at mid level through the buffer impedance
Vcol col 0 0.6
Xsourcep col vinp 0 ph_source
Xsourcen col vinn 0 ph_source

* ADC loads
Xloadp outp 0 ph_load
Xloadn outn 0 ph_load

* Each Cf is bridged by 1 Gohm carrying the current that rebuilds vdd/4 across it in hold,
* because the summing nodes otherwise hold only charge and the .op lands on a state that never occurs.
Rbfp outp xdut.ap 1G
Ibfp xdut.ap outp {hold*vdd/4/1G}
Rbfn outn xdut.an 1G
Ibfn xdut.an outn {hold*vdd/4/1G}
