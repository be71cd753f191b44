* ph_amp: opamp with CMFB and trim DAC
.include ph_ota.sp
.include ph_cmfb.sp
.include ph_trimdac.sp

.subckt ph_amp vdd vss inp inn outp outn vbp vbpc vbn vbnc vbdac t0 t1 t2 t3 t4 th p1 p2
xota vdd vss inp inn outp outn vtail vcmfb fp fn vbp vbpc vbn vbnc p1 rp rn ph_ota
xcmfb vdd vss vtail vcmfb vbp vbpc vbn vbnc vbdac p1 p2 vtref vcref ph_cmfb
xdac vdd vss t0 t1 t2 t3 t4 th fp fn vbdac ph_trimdac
.ends ph_amp
