* ph_cmfb: half switched-capacitor CMFB on the tail

.subckt ph_cmfb vdd vss vtail vcmfb vbp vbn p1 p2

* clock complements
XMNI1 p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI1 p1b p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI2 p2b p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Vr divider at vdd/4
XRV1 vdd rv2 vss sky130_fd_pr__res_high_po_0p35 l=300
XRV2 rv2 rv3 vss sky130_fd_pr__res_high_po_0p35 l=300
XRV3 rv3 vr vss sky130_fd_pr__res_high_po_0p35 l=300
XRV4 vr vss vss sky130_fd_pr__res_high_po_0p35 l=300

* tail replica, a fifth of one input-pair device at half its share
XMRT vtref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.11 l=1 nf=1 ad=0.6119 as=0.6119 pd=4.8 ps=4.8
XMRI rf vr vtref vtref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* replica folding node, a fifth of one side
XMRS rf vbn vss vss sky130_fd_pr__nfet_01v8 w=6.98 l=1 nf=1 ad=2.0242 as=2.0242 pd=14.54 ps=14.54
XMRC vdd vbncr rf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* local cascode gate, as vbnc in the bias
XMRB1 vbncr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=1 nf=1 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
XMRB vbncr vbncr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CMFB device replica, diode-connected at its nominal 2 uA
XMRP vcref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.06 l=1 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
XMRF vcref vcref rf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CMFB capacitors
XCC vtail vcmfb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS sa sb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Cs across Cc in p1, on the references in p2, so hold stays quiet
XS1 sa p1b vtail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 sb p1b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 sa p2b vtref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 sb p2b vcref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_vr vr vss 2f
Cw_vbncr vbncr vss 2f
Cw_rf rf vss 3f
Cw_sa sa vss 2f
Cw_sb sb vss 2f
Cw_vtref vtref vss 3f
Cw_vcref vcref vss 3f
Cw_p1b p1b vss 2f
Cw_p2b p2b vss 2f
.ends ph_cmfb
