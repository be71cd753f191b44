* ph_bias: cascode bias lines from a 10 uA reference

.subckt ph_bias vdd vss iref vbp vbpc vbn vbnc vbdac

* With nf fingers of width wf, each diffusion strip is 0.29 um long (area 0.29*wf, perimeter
* 2*(wf + 0.29)). Drain takes floor(nf/2) strips and source the rest, or (nf + 1)/2 each for odd nf.

* reference diode, same density and length as the folding sinks
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=11 l=4 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
* filter vbn from the reference pin
XRF iref vbn vss sky130_fd_pr__res_high_po_0p35 l=20
XCF vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vbp: 5.5 uA into a self-biased PMOS cascode stack
* The diode is two fingers of the tail, so that the tail, loads and replica copy it at their
* own length.
XMN1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.1 l=4 nf=1 ad=1.769 as=1.769 pd=12.78 ps=12.78
XMP1 pm1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.3 l=2 nf=2 ad=1.9285 as=3.857 pd=13.88 ps=27.76
XMPC1 vbp vbpc pm1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbpc: 1.6 uA through a narrow PMOS diode, low enough to leave the loads 0.25 V at ss_cold
XMN2 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMPB vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vbnc: 2 uA into a long NMOS diode
XMP2 pm2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.84 l=1 nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMPC2 vbnc vbpc pm2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbdac: 5 uA into fifty DAC unit fingers
* The sink is one whole finger of the reference diode, because a narrow 1 uA copy was
* 28 % low to 12 % high across the corners and took the trim span with it.
XMN3 vbdac vbn vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMPD vbdac vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08

* wire loads
Cw_pm1 pm1 vss 1f
Cw_pm2 pm2 vss 1f
.ends ph_bias
