* ph_trimdac: 5-bit steered current trim

.subckt ph_trimdac vdd vss t0 t1 t2 t3 t4 th fp fn vbdac

* With nf fingers of width wf, each diffusion strip is 0.29 um long (area 0.29*wf, perimeter
* 2*(wf + 0.29)). Drain takes floor(nf/2) strips and source the rest, or (nf + 1)/2 each for odd nf.

* bit 0, 1 unit, with one unit switch for every unit source so that every cell drain sits alike
XMNA0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPA0 b0 t0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB0 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB0 c0 b0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU0 u0 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP0 fp b0 u0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN0 fn c0 u0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
XMNA1 b1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPA1 b1 t1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB1 c1 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1 u1 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMSP1 fp b1 u1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMSN1 fn c1 u1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* bit 2, 4 units
XMNA2 b2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPA2 b2 t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB2 c2 b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2 u2 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMSP2 fp b2 u2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMSN2 fn c2 u2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* bit 3, 8 units
XMNA3 b3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPA3 b3 t3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB3 c3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB3 c3 b3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3 u3 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMSP3 fp b3 u3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMSN3 fn c3 u3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* bit 4, 16 units
XMNA4 b4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPA4 b4 t4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB4 c4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB4 c4 b4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4 u4 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMSP4 fp b4 u4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMSN4 fn c4 u4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* half unit on th, two unit devices in series, steered to fn when th is high
XMNAH bh th vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPAH bh th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBH ch bh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPBH ch bh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUH1 uh1 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUH2 uh vbdac uh1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPH fp ch uh vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNH fn bh uh vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ph_trimdac
