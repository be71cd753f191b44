* Column buffer Thevenin source

* The bench drives stim with an ideal waveform. The 3 kOhm of res_high_po is
* the output impedance of the column buffer, about 995 Ohm/um plus 960 Ohm of heads.
.subckt ph_source stim out vss
XR stim out vss sky130_fd_pr__res_high_po_0p35 l=2.05
.ends ph_source
