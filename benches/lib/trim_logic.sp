* Trim search logic

* The bridges take their levels from the parameter vdd, which every deck
* defines, and not from the vdd pin, which carries no current. Inputs switch
* at vdd/2 and outputs swing from vss to vss + vdd with 2 ns edges.

.subckt ph_trim_logic vdd vss clk rst_n cmp_q cal th t0 t1 t2 t3 t4 done
Asense [%vd(clk vss) %vd(rst_n vss) %vd(cmp_q vss)] [dclk drst dcmp] trim_sense
Asearch [dclk drst dcmp] [dcal dth dt0 dt1 dt2 dt3 dt4 ddone] trim_search
Adrive [dcal dth dt0 dt1 dt2 dt3 dt4 ddone] [%vd(cal vss) %vd(th vss) %vd(t0 vss)
+ %vd(t1 vss) %vd(t2 vss) %vd(t3 vss) %vd(t4 vss) %vd(done vss)] trim_drive
.model trim_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model trim_search d_cosim simulation="$ROOT/build/cosim/ph_trim.so" delay=1n
.model trim_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=2n t_fall=2n
.ends ph_trim_logic

* Four settling samples, for benches that start from the settled operating point
.subckt ph_trim_logic_wait4 vdd vss clk rst_n cmp_q cal th t0 t1 t2 t3 t4 done
Asense [%vd(clk vss) %vd(rst_n vss) %vd(cmp_q vss)] [dclk drst dcmp] trim_sense
Asearch [dclk drst dcmp] [dcal dth dt0 dt1 dt2 dt3 dt4 ddone] trim_search
Adrive [dcal dth dt0 dt1 dt2 dt3 dt4 ddone] [%vd(cal vss) %vd(th vss) %vd(t0 vss)
+ %vd(t1 vss) %vd(t2 vss) %vd(t3 vss) %vd(t4 vss) %vd(done vss)] trim_drive
.model trim_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model trim_search d_cosim simulation="$ROOT/build/cosim/ph_trim_wait4.so" delay=1n
.model trim_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=2n t_fall=2n
.ends ph_trim_logic_wait4
