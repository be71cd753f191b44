* Column buffer Thevenin source

* The bench drives stim with an ideal waveform. The res_high_po of about
* 3 kOhm (995 Ohm/um plus 960 Ohm of heads) is the buffer's output impedance,
* which the sampler's divider ratio assumes.
.subckt ph_source stim out vss
XR stim out vss sky130_fd_pr__res_high_po_0p35 l=2.05
.ends ph_source
