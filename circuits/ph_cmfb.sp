* ph_cmfb: half switched-capacitor CMFB on the tail

.subckt ph_cmfb vdd vss vtail vcmfb vbp vbpc vbn vbnc vbdac p1 p2 vtref vcref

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

* Folding-branch replica, a quarter of one side
* Each device is four of its ota counterpart's fingers in series by four in parallel, so it
* carries a quarter of one side's current with sixteen times the area. Change a finger here
* only together with the ota. The replica's CMFB device takes whatever current is left at rf,
* as the real pair does, because a local loop forces the replica cascode to carry the load
* current.
* tail and input device, gate at Vr
XMRT1 vtref vbp rt1 vdd sky130_fd_pr__pfet_01v8_lvt w=26.6 l=2 nf=4 ad=3.857 as=5.7855 pd=27.76 ps=41.64
XMRT2 rt1 vbp rt2 vdd sky130_fd_pr__pfet_01v8_lvt w=26.6 l=2 nf=4 ad=3.857 as=5.7855 pd=27.76 ps=41.64
XMRT3 rt2 vbp rt3 vdd sky130_fd_pr__pfet_01v8_lvt w=26.6 l=2 nf=4 ad=3.857 as=5.7855 pd=27.76 ps=41.64
XMRT4 rt3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.6 l=2 nf=4 ad=3.857 as=5.7855 pd=27.76 ps=41.64
XMRI1 rf vr ri1 vtref sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMRI2 ri1 vr ri2 vtref sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMRI3 ri2 vr ri3 vtref sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMRI4 ri3 vr vtref vtref sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* folding sink, and four trim DAC units, the DAC's mean share of a quarter side
XMRS1 rf vbn rs1 vss sky130_fd_pr__nfet_01v8 w=35.4 l=4 nf=4 ad=5.133 as=7.6995 pd=36.56 ps=54.84
XMRS2 rs1 vbn rs2 vss sky130_fd_pr__nfet_01v8 w=35.4 l=4 nf=4 ad=5.133 as=7.6995 pd=36.56 ps=54.84
XMRS3 rs2 vbn rs3 vss sky130_fd_pr__nfet_01v8 w=35.4 l=4 nf=4 ad=5.133 as=7.6995 pd=36.56 ps=54.84
XMRS4 rs3 vbn vss vss sky130_fd_pr__nfet_01v8 w=35.4 l=4 nf=4 ad=5.133 as=7.6995 pd=36.56 ps=54.84
XMRD1 rf vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD2 rf vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD3 rf vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD4 rf vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CMFB device
XMRF1 vdd vcref rfc1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XMRF2 rfc1 vcref rfc2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XMRF3 rfc2 vcref rfc3 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XMRF4 rfc3 vcref rf vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
* cascode and cascoded load, on the ota's own cascode bias lines
XMRC1 xr vbnc rc1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMRC2 rc1 vbnc rc2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMRC3 rc2 vbnc rc3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMRC4 rc3 vbnc rf vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMRLC1 xr vbpc rlc1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMRLC2 rlc1 vbpc rlc2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMRLC3 rlc2 vbpc rlc3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMRLC4 rlc3 vbpc lr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMRL1 lr vbp rl1 vdd sky130_fd_pr__pfet_01v8_lvt w=42.9 l=3 nf=4 ad=6.2205 as=9.33075 pd=44.06 ps=66.09
XMRL2 rl1 vbp rl2 vdd sky130_fd_pr__pfet_01v8_lvt w=42.9 l=3 nf=4 ad=6.2205 as=9.33075 pd=44.06 ps=66.09
XMRL3 rl2 vbp rl3 vdd sky130_fd_pr__pfet_01v8_lvt w=42.9 l=3 nf=4 ad=6.2205 as=9.33075 pd=44.06 ps=66.09
XMRL4 rl3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42.9 l=3 nf=4 ad=6.2205 as=9.33075 pd=44.06 ps=66.09

* loop amplifier, vcref rises when the replica cascode carries more than its load
XMX vcref xr vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXL vcref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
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
