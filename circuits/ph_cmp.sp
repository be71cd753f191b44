* StrongARM comparator with SR latch

* Multi-finger devices: drain strips nf/2, source strips nf/2+1, each strip
* 0.29 um long with area 0.29*w/nf and perimeter 2*(w/nf+0.29).

.subckt ph_cmp vdd vss inp inn clk q

* Input pair
* 120 um2 a device holds sigma(dVT) of the pair near 0.44 mV. l=1 rather than
* longer because the pair runs near threshold at a 0.55 V common mode.
XM1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XM2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* Tail switch
* wide enough to drop only a few millivolts, so the pair sets the current
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Cross-coupled latch
* The NMOS half reaches the input divided by about 20, so it gets 2 um2 a
* device. The PMOS half is divided by about 200 and stays small for speed.
XM3 lp ln dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM4 ln lp dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5 lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM6 ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* Precharge and equalise
* dp and dn are not precharged to vdd. They rest near vdd-VT through XM3 and
* XM4, which halves their swing, and XM9 equalises them so that no decision
* leaves a memory for the next. Small devices suffice in a 455 ns reset.
XM7 lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 dp clkb dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Output buffers
* They give lp and ln equal loads whatever state the SR latch holds. The
* threshold is skewed low because both outputs dip together before they part,
* and an even inverter would set and reset the latch at once.
XM12 set lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 set lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 reset ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 reset ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch of two NOR gates
* minimum devices, it only holds q for the logic input
XM16 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 sq reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 q qb sq vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 sqb set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 qb q sqb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
Cw_tail tail vss 3f
Cw_dp dp vss 5f
Cw_dn dn vss 5f
Cw_lp lp vss 2f
Cw_ln ln vss 2f
Cw_clkb clkb vss 1f
Cw_set set vss 1f
Cw_reset reset vss 1f
Cw_qb qb vss 1f

.ends ph_cmp
