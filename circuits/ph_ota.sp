* ph_ota: folded-cascode two-stage opamp

.subckt ph_ota vdd vss inp inn outp outn vtail vcmfb fp fn vbp vbpc vbn vbnc p1 rp rn

* With nf fingers of width wf, each diffusion strip is 0.29 um long (area 0.29*wf, perimeter
* 2*(wf + 0.29)). Drain takes floor(nf/2) strips and source the rest, or (nf + 1)/2 each for odd nf.

* tail source, 24 uA, lvt for headroom at 1.1 V
* Fingers of the tail, input pair, sinks, CMFB pair, cascodes and loads are the units of the
* folding-branch replica in ph_cmfb, so change their finger width only together with it.
XMT vtail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.6 l=1 nf=8 ad=3.857 as=4.8213 pd=28.92 ps=36.15

* input pair in weak inversion, body tied to the tail to keep VSG low
XM1 fp inp vtail vtail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM2 fn inn vtail vtail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* folding sinks, 30.6 uA each (pair, CMFB pair, cascode and DAC share)
* L = 4 leaves 0.16 V of saturation voltage in the 0.19 V below the folding node, which
* cuts their gm from 540 to 340 uS, the largest noise source after the pair.
XMS1 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=34.9 l=4 nf=4 ad=5.0605 as=7.5907 pd=36.06 ps=54.09
XMS2 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=34.9 l=4 nf=4 ad=5.0605 as=7.5907 pd=36.06 ps=54.09

* CMFB pair, 7.5 uA a side at tt, drains at vdd
XMF1 vdd vcmfb fp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XMF2 vdd vcmfb fn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24

* NMOS cascodes, wide for a high gm against the CMFB pair at the folding node
XMC1 xp vbnc fp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMC2 xn vbnc fn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS cascode loads, 9.7 uA a side
XML1 lp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.4 l=1 nf=4 ad=1.653 as=2.4795 pd=12.56 ps=18.84
XML2 ln vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.4 l=1 nf=4 ad=1.653 as=2.4795 pd=12.56 ps=18.84
XMLC1 xp vbpc lp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMLC2 xn vbpc ln vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* second stage, 35 uA a side
XM3 outp xp vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4 outn xn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
XMP4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

* Miller capacitors, 0.58 pF, with zero resistors
* Sized for noise, which falls as 1/sqrt(Cc). The loop crosses near 7.6 MHz at tt and
* 6.5 MHz at ss_cold, where full-scale settling reaches 0.077 % of its 0.1 % limit.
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
