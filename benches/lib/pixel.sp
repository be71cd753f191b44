* Pixel column model
.include source.sp

* 4T pixel
* Transfer and reset are PMOS with their well on vrst, so both carry the full
* reset level and the photodiode shares its charge with the floating diffusion
* down to full scale. The bench sinks the photocurrent from pd.
.subckt ph_pixel vpix vrst vss col sel rst_b tx_b pd
XPD pd vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTX fd tx_b pd vrst sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRST fd rst_b vrst vrst sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFD fd vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XSF vpix fd sf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSEL sf sel col vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ph_pixel

* Column buffer
* Two-stage follower on the pixel rail with ph_source (source.sp) at its output.
* The output stage sources 100 uA. With less, the pull-up limits the rising slew
* into the 3 kOhm load, the first stage collapses and the output overshoots by 0.25 V.
.subckt ph_buffer vpix vss in out pbias
XT tail pbias vpix vpix sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XI1 y1 fb tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XI2 y2 in tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1 y1 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 y2 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD fb y2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP fb pbias vpix vpix sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRZ y2 zero vss sky130_fd_pr__res_high_po_0p35 l=0.5
XCC zero fb sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XR fb out vss ph_source
.ends ph_buffer

* Column with two rows, CDS storage and buffers
* Row B is read in even periods and row A in odd ones, each into its own
* storage bank. A bank drives the buffers through the whole period after its
* read. The banks swap 8 ns into p1, so the S/H inputs move only early in p1.
.subckt ph_column vpix vrst vss vinp vinn pda pdb rail=1.8

* bias the column and buffers
Ibias vpix nbias 10u
XNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNP pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB pbias pbias vpix vpix sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCOL col nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCW col vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* place the rows
XA vpix vrst vss col sel_a rst_b tx_a_b pda ph_pixel
XB vpix vrst vss col sel_b rst_b tx_b_b pdb ph_pixel

* store reset and signal levels
XSRA col shr_a cra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSSA col shs_a csa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRB col shr_b crb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSSB col shs_b csb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRA cra vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSA csa vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB crb vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSB csb vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* select a bank for the buffers
XMRA cra mux_a reset_level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA csa mux_a signal_level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB crb mux_b reset_level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB csb mux_b signal_level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer the selected levels
XBP vpix vss reset_level vinp pbias ph_buffer
XBN vpix vss signal_level vinn pbias ph_buffer

* time the rows over two periods
* Every source is inverted once by its driver below.
Vsel_a sel_a_n vss PULSE({rail} 0 505n 1n 1n 480n 1000n)
Vsel_b sel_b_n vss PULSE({rail} 0 5n 1n 1n 480n 1000n)
Vrst rst vss PULSE(0 {rail} 20n 1n 1n 80n 500n)
Vtxr_a txr_a vss PULSE(0 {rail} 770n 1n 1n 50n 1000n)
Vtxc_a txc_a vss PULSE(0 {rail} 30n 1n 1n 60n 1000n)
Vtxr_b txr_b vss PULSE(0 {rail} 270n 1n 1n 50n 1000n)
Vtxc_b txc_b vss PULSE(0 {rail} 530n 1n 1n 60n 1000n)
Vshr_a shr_a_n vss PULSE({rail} 0 650n 1n 1n 100n 1000n)
Vshs_a shs_a_n vss PULSE({rail} 0 850n 1n 1n 120n 1000n)
Vshr_b shr_b_n vss PULSE({rail} 0 150n 1n 1n 100n 1000n)
Vshs_b shs_b_n vss PULSE({rail} 0 350n 1n 1n 120n 1000n)

* Bank A starts selected so that the buffer inputs are driven at the operating point.
Vmux_a mux_a_n vss PULSE(0 {rail} 499n 1n 1n 508n 1000n)
Vmux_b mux_b_n vss PULSE({rail} 0 507.5n 1n 1n 491n 1000n)

* drive the pixel and storage gates
* Each transfer gate opens for the read and again to clear the photodiode
* in the row's idle period, while reset is on.
Xdsel_a sel_a_n vss vss vpix vpix sel_a sky130_fd_sc_hd__inv_1
Xdsel_b sel_b_n vss vss vpix vpix sel_b sky130_fd_sc_hd__inv_1
Xdrst rst vss vss vpix vpix rst_b sky130_fd_sc_hd__inv_1
Xdtx_a txr_a txc_a vss vss vpix vpix tx_a_b sky130_fd_sc_hd__nor2_1
Xdtx_b txr_b txc_b vss vss vpix vpix tx_b_b sky130_fd_sc_hd__nor2_1
Xdshr_a shr_a_n vss vss vpix vpix shr_a sky130_fd_sc_hd__inv_1
Xdshs_a shs_a_n vss vss vpix vpix shs_a sky130_fd_sc_hd__inv_1
Xdshr_b shr_b_n vss vss vpix vpix shr_b sky130_fd_sc_hd__inv_1
Xdshs_b shs_b_n vss vss vpix vpix shs_b sky130_fd_sc_hd__inv_1
Xdmux_a mux_a_n vss vss vpix vpix mux_a sky130_fd_sc_hd__inv_1
Xdmux_b mux_b_n vss vss vpix vpix mux_b sky130_fd_sc_hd__inv_1
.ends ph_column
