* ph_amp without xota_ln, which only another cell has

.subckt ph_amp vdd vss inp inn outp outn p1 p2
X0 fp inp vtail vtail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X1 fn inn vtail vtail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X2 xota_xp vbpc xota_lp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X3 xota_xn vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Cw0 outp xota_zp 1f
Cw1 outn xota_zn 1f
Cw2 rp p1 1f
Cw3 rn p1 1f
.ends ph_amp

.subckt ph_other vdd xota_ln
Cw0 xota_ln vdd 1f
.ends ph_other
