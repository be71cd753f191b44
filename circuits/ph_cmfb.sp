* ph_cmfb: half switched-capacitor CMFB on the tail

.subckt ph_cmfb vdd vss vtail vcmfb vbp vbpc vbn vbnc vbdac p1 p2 vtref vcref

* With nf fingers of width wf, each diffusion strip is 0.29 um long (area 0.29*wf, perimeter
* 2*(wf + 0.29)). Drain takes floor(nf/2) strips and source the rest, or (nf + 1)/2 each for odd nf.

* switch timing
* Cs is charged to the references while p2 is high and placed across Cc in a window that
* opens two gate delays after p1 rises and closes 150 to 180 ns later, when the reset has
* settled. All four switches are therefore open across every edge of p1 and p2, so a clock
* line that couples to Cs kicks it only while it floats and moves none of its charge. The
* window ends on a delay of its own, since ph_amp has no edge between p1 rising and p1 falling;
* the charge sharing that it allows for settles in a few ns. The first window follows a p2, so
* the charge that Cs holds at the operating point never reaches Cc.
XMNI1 p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI1 p1b p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 p1c p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI2 p1c p1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* window delay: 548 kohm (two resistors in series, each drawn like a leg of the Vr divider)
* into the gates of two long PMOS, in inversion below the crossing. A window that ended 30 to
* 50 ns into reset set the held common mode by its length, while the voltage across Cc still
* moved; this one ends 150 to 180 ns after p1 rises over tt, ss and ff at 1.1 and 1.3 V, 0 and
* 70 C (ph_cmfb alone with ideal bias), and 50 ns before p1 falls. Each half of the pair sits
* at one end of its row, so that the rows mirror about their axis.
XRD1 p1c dm vss sky130_fd_pr__res_high_po_0p35 l=300
XRD2 dm dl vss sky130_fd_pr__res_high_po_0p35 l=300
XMCD1 vdd dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=14 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMCD2 vdd dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=14 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* three inverters give the window's end a sharp edge, so that the switches open at one
* instant rather than along the slow ramp of dl
XMNI3 dlb dl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI3 dlb dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI5 dlc dlb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI5 dlc dlb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI6 late dlc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI6 late dlc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cc-switch gate, low while p1c is high and its delayed copy is not yet; the series NMOS are
* twice the unit width, as a NAND's are, and wide enough for a strap on either end
XMNO1 p1d p1c na1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO2 na1 late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO1 p1d p1c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO2 p1d late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference-switch gate, low while p2 is high
XMNI4 ref p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI4 ref p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Vr divider, 0.2465 vdd
* The foot is 5.52 um short of the other legs, which centres the held common mode between
* ff at 1.1 V, 70 C and sf at 1.1 V, 0 C. Leg lengths stay on a 0.72 um grid, 0.06 um a leg.
XRV1 vdd rv2 vss sky130_fd_pr__res_high_po_0p35 l=300
XRV2 rv2 rv3 vss sky130_fd_pr__res_high_po_0p35 l=300
XRV3 rv3 vr vss sky130_fd_pr__res_high_po_0p35 l=300
XRV4 vr vss vss sky130_fd_pr__res_high_po_0p35 l=294.48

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
* Miller capacitor and nulling resistor, about 80 degrees with the first cut's 7 x 7 um Cs on
* vcref; not measured again with the present Cs
XCMA xr cz sky130_fd_pr__cap_mim_m3_1 w=4.5 l=16
XCMB xr cz sky130_fd_pr__cap_mim_m3_1 w=4.5 l=16
XRM cz vcref vss sky130_fd_pr__res_high_po_0p35 l=20

* CMFB capacitors
* Cc, 360 um2, divides the tail's motion against the CMFB pair's gates and the wiring on vcmfb,
* and that divider sets the common-mode loop's speed in hold. Cs, 281 um2, takes about 45 % of
* an error out in each window. Each capacitor here is two halves, drawn either side of the axis
* so that the amplifier's paired nets face the same nets on both sides.
XCCA vtail vcmfb sky130_fd_pr__cap_mim_m3_1 w=6 l=30
XCCB vtail vcmfb sky130_fd_pr__cap_mim_m3_1 w=6 l=30
XCSA sa sb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=25.5
XCSB sa sb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=25.5

* Cs across Cc in the window in p1 and on the references in p2, so hold stays quiet
XS1 sa p1d vtail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 sb p1d vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 sa ref vtref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 sb ref vcref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ph_cmfb
