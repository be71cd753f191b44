* Column ADC input load

* 1 pF of MIM at 2 fF/um2 over (w + 0.15)(l + 0.15)
.subckt ph_load node vss
XC node vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends ph_load
