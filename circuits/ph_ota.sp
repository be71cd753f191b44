* ph_ota: folded-cascode two-stage opamp

.subckt ph_ota vdd vss inp inn outp outn vtail vcmfb fp fn vbp vbpc vbn vbnc p1 rp rn

* With nf fingers of width wf, each diffusion strip is 0.29 um long (area 0.29*wf, perimeter
* 2*(wf + 0.29)). Drain takes floor(nf/2) strips and source the rest, or (nf + 1)/2 each for odd nf.

* tail source, 23 uA, lvt for headroom at 1.1 V
* L = 2 and four times the first cut's area, for the common mode under mismatch. At L = 3
* the tail came within 0.1 V of triode in the reset phase at ss_cold, and the held value
* there fell 10 mV short at full scale.
* Fingers of the tail, input pair, sinks, CMFB pair, cascodes and loads are the units of the
* folding-branch replica in ph_cmfb, so change their finger width only together with it.
XMT vtail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=53.2 l=2 nf=8 ad=7.714 as=9.6425 pd=55.52 ps=69.4

* input pair in weak inversion, body tied to the tail to keep VSG low
XM1 fp inp vtail vtail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM2 fn inn vtail vtail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* folding sinks, 32 uA each (pair, CMFB pair, cascode and DAC share)
* L = 4 leaves 0.16 V of saturation voltage in the 0.19 V below the folding node, which
* cuts their gm from 540 to 340 uS, the largest noise source after the pair.
XMS1 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=35.4 l=4 nf=4 ad=5.133 as=7.6995 pd=36.56 ps=54.84
XMS2 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=35.4 l=4 nf=4 ad=5.133 as=7.6995 pd=36.56 ps=54.84

* CMFB pair, 7 uA a side at tt, drains at vdd
* L = 2.5 sets its gm to 0.3 of the cascode's at every corner, so that it takes under a
* quarter of the signal current. 12.5 um2 a device, for the common mode under mismatch.
XMF1 vdd vcmfb fp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XMF2 vdd vcmfb fn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24

* NMOS cascodes, wide and in weak inversion for a high gm against the CMFB pair
XMC1 xp vbnc fp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMC2 xn vbnc fn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* PMOS cascode loads, 12 uA a side
* Their current is raised from the first cut's 9.7 uA for the cascode's gm. L = 3 keeps
* their mismatch current low, which the CMFB pair's smaller gm turns into common mode.
XML1 lp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42.9 l=3 nf=4 ad=6.2205 as=9.33075 pd=44.06 ps=66.09
XML2 ln vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42.9 l=3 nf=4 ad=6.2205 as=9.33075 pd=44.06 ps=66.09
XMLC1 xp vbpc lp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMLC2 xn vbpc ln vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* second stage, 33 uA a side
XM3 outp xp vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4 outn xn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30.9 l=1 nf=6 ad=4.4805 as=5.974 pd=32.64 ps=43.52
XMP4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30.9 l=1 nf=6 ad=4.4805 as=5.974 pd=32.64 ps=43.52

* Miller capacitors, 0.58 pF, with zero resistors
* Sized for noise, which falls as 1/sqrt(Cc). With the CMFB pair taking less of the signal
* current the loop crosses near 8.9 MHz at tt and 8.1 MHz at ss_cold. A larger Cc slowed the
* reset loop enough that the summing nodes were still 4 mV apart at the sampling instant.
XCC1 xp zp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCC2 xn zn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XRZ1 zp outp vss sky130_fd_pr__res_high_po_0p35 l=3.7
XRZ2 zn outn vss sky130_fd_pr__res_high_po_0p35 l=3.7

* reset Miller capacitors, switched in during p1
* The switch sits on the output side, which rests at vdd/4 in reset. It is lvt, because a
* plain NMOS at ss_cold has 0.1 V of overdrive there and leaves the plate 0.2 V off the
* output at the sampling instant. Its on-resistance acts as the zero resistor of this branch.
XCR1 xp rp sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
XCR2 xn rn sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
XMR1 rp p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 rn p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ph_ota
