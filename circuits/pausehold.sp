* pausehold: column sample-and-hold slice
.include ph_bias.sp
.include ph_amp.sp
.include ph_sampler.sp
.include ph_cmp.sp

.subckt pausehold vdd vss vinp vinn outp outn iref p1e p1 p2 cal cmp_clk cmp_q t0 t1 t2 t3 t4 th

* bias and amplifier
Xbias vdd vss iref vbp vbpc vbn vbnc vbdac ph_bias
* A+ drives the amplifier input whose loop through Cf is negative
Xamp vdd vss an ap outp outn vbp vbpc vbn vbnc vbdac t0 t1 t2 t3 t4 th p1 p2 ph_amp

* sampling branch
Xsampler vdd vss vinp vinn ap an outp outn p1e p1 p2 cal ph_sampler

* comparator on the held output, strobed only while cal is high
Xgate cmp_clk cal vss vss vdd vdd strobe sky130_fd_sc_hd__and2_1
Xcmp vdd vss outp outn strobe cmp_q ph_cmp

* wire loads
Cw_ap ap vss 10f
Cw_an an vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_vbp vbp vss 15f
Cw_vbpc vbpc vss 15f
Cw_vbn vbn vss 15f
Cw_vbnc vbnc vss 15f
Cw_vbdac vbdac vss 10f
Cw_strobe strobe vss 5f
.ends pausehold
