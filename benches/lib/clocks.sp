* pausehold bench clocks

* Phase generator, 500 ns period by default. A longer period stretches only the
* hold phase and moves the strobe to its end. The strobe parameter enables the
* comparator clock, which stays low unless a calibration bench sets strobe=1.
.subckt ph_clocks vdd vss p1e p1 p2 cmp_clk strobe=0 period=500n

* timing sources
Vp1e p1e_src vss PULSE(0 {vdd} 0 2n 2n 227n {period})
Vp1 p1_src vss PULSE(0 {vdd} 0 2n 2n 230n {period})
Vp2 p2_src vss PULSE(0 {vdd} 239n 2n 2n {period-247n} {period})
Vcmp cmp_src vss PULSE(0 {strobe*vdd} {period-56n} 2n 2n 43n {period})

* two inverters per clock
Xp1e_a p1e_src vss vss vdd vdd p1e_b sky130_fd_sc_hd__inv_1
Xp1e_b p1e_b vss vss vdd vdd p1e sky130_fd_sc_hd__inv_4
Xp1_a p1_src vss vss vdd vdd p1_b sky130_fd_sc_hd__inv_1
Xp1_b p1_b vss vss vdd vdd p1 sky130_fd_sc_hd__inv_4
Xp2_a p2_src vss vss vdd vdd p2_b sky130_fd_sc_hd__inv_1
Xp2_b p2_b vss vss vdd vdd p2 sky130_fd_sc_hd__inv_4
Xcmp_a cmp_src vss vss vdd vdd cmp_b sky130_fd_sc_hd__inv_1
Xcmp_b cmp_b vss vss vdd vdd cmp_clk sky130_fd_sc_hd__inv_4
.ends ph_clocks
