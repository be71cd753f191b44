* ph_amp with known pair and clock figures
* Worst pair figure 1.0 fF: xota_xp to rn 0.2 fF against xota_xn to rp 1.2 fF.
* Worst clock figure 0.45 fF: p1 to fn.

.subckt ph_bias vdd vss fp p1
* another cell's capacitors, which must be left out
C0 fp vss 100f
C1 p1 fn 9f
X0 fp p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ph_bias

.subckt ph_amp vdd vss inp inn outp outn vbp vbpc vbn vbnc vbdac t0 t1 t2 t3 t4 th p1 p2
X0 fp inp vtail vtail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 fn inn vtail vtail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 xota_xp vbnc fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X3 xota_xn vbnc fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X4 xota_xp vbpc xota_lp vdd
+ sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X5 xota_xn vbpc xota_ln vdd
+ sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X6 outp xota_xp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X7 outn xota_xn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X8 xota_zp outp vss sky130_fd_pr__res_high_po_0p35 l=3.7
X9 xota_zn outn vss sky130_fd_pr__res_high_po_0p35 l=3.7
X10 rp p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X11 rn p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Cw0 fp fn 3e-15
Cw1 fp vss 10f
Cw2 fn 0 10f
Cw3 inp fp 1.5e-15
Cw4 inn fn 1.5e-15
Cw5 fn p1 0.45f
Cw6 fp p1 2.5e-16
Cw7 xcmfb_p1b inp 0.3f
Cw8 xcmfb_p1c inn 0.3fF
Cw9 p1 vss 5f
Cw10 p1 outp 2f
Cw11 outn p1 2f
Cw12 xota_xn rp 1.2f
Cw13 xota_xp rn 2e-16
Cw14 xota_xp vss 0.7f
Cw15 outp vss 4.7f
Cw16 outn 0 4.7F
Cw17 xota_zp xota_xp 2.2f
Cw18 xota_zn xota_xn 2.2f
Cw19 xota_lp vdd 0.001p
Cw20 xota_ln vdd 1e-3p
Cw21 rn vss 0.6f
.ends ph_amp
