* ph_amp: opamp with CMFB and trim DAC

.subckt ph_amp vdd vss inp inn outp outn vbp vbpc vbn vbnc vbdac t0 t1 t2 t3 t4 th p1 p2
xota vdd vss inp inn outp outn vtail vcmfb fp fn vbp vbpc vbn vbnc p1 ph_ota
xcmfb vdd vss vtail vcmfb vbp vbn p1 p2 ph_cmfb
xdac vdd vss t0 t1 t2 t3 t4 th fp fn vbdac ph_trimdac

* wire loads
Cw_vtail vtail vss 3f
Cw_vcmfb vcmfb vss 3f
Cw_fp fp vss 5f
Cw_fn fn vss 5f
.ends ph_amp
