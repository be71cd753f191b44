* pausehold power: mean supply power over whole periods
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp
.include $ROOT/build/bench/pausehold_sch.sp

* column: a 0.6 Vpp differential tone on 0.6 V
Vstimp stimp 0 SIN(0.6 0.15 218.75k)
Vstimn stimn 0 SIN(0.6 -0.15 218.75k)

* A schematic copy of the slice runs beside the signed-off one, on its own supply, inputs and
* loads, so that its device currents can be read by name. The figure p_uw is the signed-off
* slice's own; the copy only splits the current into its branches.
Vdds vdds 0 {vdd}
Irefs vdds irefs 10u
Xsourceps stimp vinps 0 ph_source
Xsourcens stimn vinns 0 ph_source
Xsch vdds 0 vinps vinns outps outns irefs p1e p1 p2 cal cmp_clk cmp_qs t0 t1 t2 t3 t4 th pausehold_sch
Xloadps outps 0 ph_load
Xloadns outns 0 ph_load
Xqs cmp_qs 0 0 vdds vdds cmp_qbs sky130_fd_sc_hd__inv_1
Xaids xsch.xamp.vtail xsch.xamp.vcmfb xsch.xamp.vtref xsch.xamp.vcref ph_cmfb_start

.control
save v(vdd) i(vdd) i(vdds)
save @m.xsch.xamp.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsch.xamp.xota.xms1.msky130_fd_pr__nfet_01v8[id] @m.xsch.xamp.xota.xms2.msky130_fd_pr__nfet_01v8[id]
save @m.xsch.xamp.xota.xmf1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsch.xamp.xota.xmf2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xsch.xamp.xota.xml1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsch.xamp.xota.xml2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsch.xamp.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsch.xamp.xota.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsch.xamp.xcmfb.xmrt4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsch.xamp.xcmfb.xmrl4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsch.xamp.xcmfb.xmrd1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsch.xamp.xcmfb.xmxl.msky130_fd_pr__pfet_01v8_lvt[id] @r.xsch.xamp.xcmfb.xrv1.x0.rbody[i]
save @m.xsch.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsch.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsch.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsch.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 6u 0 2n

* average over ten periods after two of warm-up
meas tran i_vdd avg i(vdd) from=1u to=6u
meas tran v_vdd avg v(vdd) from=1u to=6u
let p_uw = -i_vdd*v_vdd*1e6
let i_ua = -i_vdd*1e6
echo "i_vdd_ua = $&i_ua"
echo "p_uw = $&p_uw"

* split the copy's supply current into its branches
* Every branch but the folding sinks draws from vdd. The sinks return the tail, CMFB-pair and
* DAC currents to ground, and are printed for the folding budget.
let tail = abs(@m.xsch.xamp.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[id])
let sinks = abs(@m.xsch.xamp.xota.xms1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xsch.xamp.xota.xms2.msky130_fd_pr__nfet_01v8[id])
let cmfb_pair = abs(@m.xsch.xamp.xota.xmf1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xsch.xamp.xota.xmf2.msky130_fd_pr__nfet_01v8_lvt[id])
let loads = abs(@m.xsch.xamp.xota.xml1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xsch.xamp.xota.xml2.msky130_fd_pr__pfet_01v8_lvt[id])
let stage2 = abs(@m.xsch.xamp.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xsch.xamp.xota.xmp4.msky130_fd_pr__pfet_01v8_lvt[id])
let replicas = abs(@m.xsch.xamp.xcmfb.xmrt4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xsch.xamp.xcmfb.xmrl4.msky130_fd_pr__pfet_01v8_lvt[id]) + 4*abs(@m.xsch.xamp.xcmfb.xmrd1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xsch.xamp.xcmfb.xmxl.msky130_fd_pr__pfet_01v8_lvt[id])
let divider = abs(@r.xsch.xamp.xcmfb.xrv1.x0.rbody[i])
let bias = abs(@m.xsch.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xsch.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xsch.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]) + 10u
let dac = abs(@m.xsch.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id])
let copy_total = abs(i(vdds))
foreach branch tail sinks cmfb_pair loads stage2 replicas divider bias dac copy_total
  meas tran mean_$branch avg $branch from=1u to=6u
  let ua = mean_$branch*1e6
  echo "sch_ua_$branch = $&ua"
end
let rest = mean_copy_total - mean_tail - mean_cmfb_pair - mean_loads - mean_stage2 - mean_replicas - mean_divider - mean_bias - mean_dac
let rest_ua = rest*1e6
echo "sch_ua_switches_and_comparator = $&rest_ua"
rusage time
.endc
.end
