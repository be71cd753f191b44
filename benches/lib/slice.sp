* slice rig for the transient benches
.include ../../circuits/pausehold.sp
.include clocks.sp
.include load.sp

* defaults: 2 MS/s, no strobe, supply already up
.param period=500n strobe=0 ramp=0

* supply and reference, ramped from zero in 1 us when ramp=1
Vdd vdd 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
Iref vdd iref PWL(0 {10u*(1-ramp)} 1u 10u)

* clocks from their own bench rail, so that their drivers stay out of the slice's power
Vclk vclk 0 {vdd}
Xclocks vclk 0 p1e p1 p2 cmp_clk ph_clocks period={period} strobe={strobe}

* slice and ADC loads
Xdut vdd 0 vinp vinn outp outn iref p1e p1 p2 cal cmp_clk cmp_q t0 t1 t2 t3 t4 th pausehold
Xloadp outp 0 ph_load
Xloadn outn 0 ph_load

* trim logic input as the comparator's load
Xq cmp_q 0 0 vdd vdd cmp_qb sky130_fd_sc_hd__inv_1
.include cmfb_start.sp
