* ph_sampler: cross-coupled passive sampling branch
.subckt ph_sampler vdd vss vinp vinn ap an outp outn p1e p1 p2 cal

* Capacitors are 0.125 pF units (7.75 um square MIM), top plate on the summing node side.
* C1 = C2 = Cf = 4 units, Ccc = 2 units (one on each X node), Cls = 1 unit.
* alpha = (R2 + Ron) / (Rs + R1 + R2 + Ron) = 0.4 with the 3 kohm column buffer,
* so that alpha * (C1 + C2 + Ccc) = C1 removes the input common mode.

* input dividers, R1 split for the cal midpoint ground
* R1 = 2 x 8.5 kohm: Rs + R1 = 20 kohm keeps tau near 12 ns on C1 in p1
XR1ap vinp midp vss sky130_fd_pr__res_high_po_0p35 l=7.58
XR1bp midp xp vss sky130_fd_pr__res_high_po_0p35 l=7.58
XR1an vinn midn vss sky130_fd_pr__res_high_po_0p35 l=7.58
XR1bn midn xn vss sky130_fd_pr__res_high_po_0p35 l=7.58
* R2 = 13.2 kohm, plus about 0.13 kohm of S1 gives R2 + Ron = 13.33 kohm
XR2p xp footp vss sky130_fd_pr__res_high_po_0p35 l=12.3
XR2n xn footn vss sky130_fd_pr__res_high_po_0p35 l=12.3

* S1, divider foot to ground in p2
* lvt, w=6: Ron near 0.13 kohm with the full clock swing on the gate
XMS1p footp p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS1n footn p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cal grounds X and the R1 midpoint
* A live input leaves vin*(Ron/11.5k)*(Ron/8.5k) on X, which C2 passes to the output in full,
* because its plate was grounded in p1. Ron near 0.1 kohm keeps that under 0.1 mV at 0.6 V.
XMcxp xp cal vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcxn xn cal vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcmp midp cal vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcmn midn cal vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* C1, X to its own summing node
XC1p1 ap xp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC1p2 ap xp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC1p3 ap xp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC1p4 ap xp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC1n1 an xn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC1n2 an xn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC1n3 an xn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC1n4 an xn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* C2, the opposite X node to each summing node in p2
XC2p1 ap c2p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC2p2 ap c2p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC2p3 ap c2p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC2p4 ap c2p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC2n1 an c2n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC2n2 an c2n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC2n3 an c2n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XC2n4 an c2n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XM2gp c2p p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2gn c2n p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt, w=6: an input at 0.9 V puts its X node near 0.36 V, where at ss, 1.1 V, 0 C the switch has
* little drive. In hold the summing nodes' common-mode rise draws current through C2, and the
* switch on the higher X node drops more of it than its twin; the held difference carries that
* until the common mode settles, 0.02 % of 0.6 V 200 ns into hold at a 0.75 V input common mode
* (settle_vicm, ss_cold). The Ccc switches carry the same current from both summing nodes, so
* their drop stays common mode and w=1 serves.
XM2xp c2p p2 xn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2xn c2n p2 xp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Ccc halves, one unit from each summing node to each X node in p2
XCccpp ap cpp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCccpn ap cpn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCccnp an cnp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCccnn an cnn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XMcgpp cpp p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcgpn cpn p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcgnp cnp p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcgnn cnn p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcxpp cpp p2 xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcxpn cpn p2 xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcxnp cnp p2 xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcxnn cnn p2 xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cls, plate to vdd in p1 and to ground in p2, lifts the hold common mode by vdd/4
XClsp ap clsp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XClsn an clsn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XMlvp clsp p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlvn clsn p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlgp clsp p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlgn clsn p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cf, output to summing node
XCfp1 ap outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCfp2 ap outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCfp3 ap outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCfp4 ap outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCfn1 an outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCfn2 an outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCfn3 an outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCfn4 an outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* unity-gain reset, output to summing node in p1e
* both ends rest at vdd/4, so an NMOS with 0.9 V of drive is enough
XMrp outp p1e ap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrn outn p1e an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* local p1 complement for the Cls pull-up
XMip1 p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin1 p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ph_sampler
