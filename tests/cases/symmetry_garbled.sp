* ph_amp with a capacitor value written with a decimal comma

.subckt ph_amp vdd vss inp inn outp outn p1 p2
X0 fp inp vtail vtail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X1 fn inn vtail vtail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Cw0 fp vss 1.5f
Cw1 fn vss 1,5f
.ends ph_amp
