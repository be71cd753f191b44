* ph_cmfb: half switched-capacitor CMFB on the tail

.subckt ph_cmfb vdd vss vtail vcmfb vbp vbn p1 p2 vtref vcref

* With nf fingers of width wf, each diffusion strip is 0.29 um long (area 0.29*wf, perimeter
* 2*(wf + 0.29)). Drain takes floor(nf/2) strips and source the rest, or (nf + 1)/2 each for odd nf.

* clock complements
* Cs rests on the references whenever p1 is low, so it keeps a defined charge in the
* non-overlap gaps and at the operating point. Its reference switches open two gate
* delays after p1 rises and the Cc switches close one delay later, and the order is
* reversed when p1 falls, so the two pairs never conduct together.
XMNI1 p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI1 p1b p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 p1c p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI2 p1c p1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI3 p1d p1c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI3 p1d p1c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference-switch gate, high while p1 or its delayed copy is high
XMNO1 nor p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNO2 nor p1c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPO1 no1 p1c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO2 nor p1 no1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI4 ref nor vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI4 ref nor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Vr divider at vdd/4
XRV1 vdd rv2 vss sky130_fd_pr__res_high_po_0p35 l=300
XRV2 rv2 rv3 vss sky130_fd_pr__res_high_po_0p35 l=300
XRV3 rv3 vr vss sky130_fd_pr__res_high_po_0p35 l=300
XRV4 vr vss vss sky130_fd_pr__res_high_po_0p35 l=300

* Folding-branch replica, a quarter of one side built from single fingers of the ota's devices.
* Its CMFB device takes whatever current is left at the replica folding node, exactly as the
* real pair does, because a local loop forces the replica cascode to carry the load current.
* tail and input device, gate at Vr
XMRT vtref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.325 l=1 nf=1 ad=0.96425 as=0.96425 pd=7.23 ps=7.23
XMRI rf vr vtref vtref sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* folding sink, one finger less the trim DAC's mean share
XMRS rf vbn vss vss sky130_fd_pr__nfet_01v8 w=8.28 l=4 nf=1 ad=2.4012 as=2.4012 pd=17.14 ps=17.14
* CMFB device
XMRF vdd vcref rf vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* cascode and cascoded load
XMRC xr vbncr rf vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRLC xr vbpcr lr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRL lr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28

* local cascode gates, as vbnc and vbpc in the bias
XMRB1 pr2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.84 l=1 nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMRB4 vbncr vbpcr pr2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB vbncr vbncr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB2 vbpcr vbn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=4 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMRB3 vbpcr vbpcr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loop amplifier, vcref rises when the replica cascode carries more than its load
XMX vcref xr vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXL vcref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* Miller capacitor and nulling resistor, about 80 degrees with Cs on vcref
XCM xr cz sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRM cz vcref vss sky130_fd_pr__res_high_po_0p35 l=20

* CMFB capacitors
XCC vtail vcmfb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS sa sb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Cs across Cc in p1, on the references otherwise, so hold stays quiet
XS1 sa p1d vtail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 sb p1d vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 sa ref vtref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 sb ref vcref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ph_cmfb
