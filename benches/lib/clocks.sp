* pausehold bench clocks

* The reset phase keeps its 500 ns timing for any period, and a longer
* period only stretches the hold. The comparator clock stays low unless a
* calibration bench sets strobe=1, and it always falls 5 ns before p2.
.subckt ph_clocks vdd vss p1e p1 p2 cmp_clk period=500n strobe=0

* time the phases
* p1e and p1 start high, so that an operating point is taken in the reset phase, where
* every summing node and reset-capacitor plate has a DC path. With p1 low at time zero
* the plates float and the first samples start from an arbitrary charge.
Vp1e p1e_src vss PULSE({vdd} 0 229n 2n 2n {period - 231n} {period})
Vp1 p1_src vss PULSE({vdd} 0 232n 2n 2n {period - 234n} {period})
Vp2 p2_src vss PULSE(0 {vdd} 239n 2n 2n {period - 247n} {period})
Vcmp cmp_src vss PULSE(0 {strobe*vdd} {period - 56n} 2n 2n 43n {period})

* buffer each phase through two kit inverters
Xp1e_a p1e_src vss vss vdd vdd p1e_b sky130_fd_sc_hd__inv_1
Xp1e_b p1e_b vss vss vdd vdd p1e sky130_fd_sc_hd__inv_4
Xp1_a p1_src vss vss vdd vdd p1_b sky130_fd_sc_hd__inv_1
Xp1_b p1_b vss vss vdd vdd p1 sky130_fd_sc_hd__inv_4
Xp2_a p2_src vss vss vdd vdd p2_b sky130_fd_sc_hd__inv_1
Xp2_b p2_b vss vss vdd vdd p2 sky130_fd_sc_hd__inv_4
Xcmp_a cmp_src vss vss vdd vdd cmp_b sky130_fd_sc_hd__inv_1
Xcmp_b cmp_b vss vss vdd vdd cmp_clk sky130_fd_sc_hd__inv_4
.ends ph_clocks
