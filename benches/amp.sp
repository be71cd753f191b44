* amp: opamp loop gain in hold and reset
.include ../circuits/ph_bias.sp
.include ../circuits/ph_amp.sp
.include $ROOT/build/bench/pausehold_sch.sp

* supplies and reference, one set for each configuration
Vddh vddh 0 {vdd}
Vddr vddr 0 {vdd}
Iref_h vddh irefh 10u
Iref_r vddr irefr 10u
Vvr vr 0 {vdd/4}

* hold: p1 low, p2 high, code 16
xbiash vddh 0 irefh vbph vbpch vbnh vbnch vbdach ph_bias
xamph vddh 0 gph gnh outph outnh vbph vbpch vbnh vbnch vbdach 0 0 0 0 vddh 0 0 vddh ph_amp

* hold: loop injection between each summing node and its opamp input
Vinjhn gnh aph dc 0 ac 0
Vinjhp gph amh dc 0 ac 0
Iinjhn 0 gnh dc 0 ac 0
Iinjhp 0 gph dc 0 ac 0

* hold: feedback and sampling capacitors, loads
xcfhp outph aph sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcfhn outnh amh sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc1hp aph 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc1hn amh 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc2hp aph 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc2hn amh 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccchp aph 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xccchn amh 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xclshp aph 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xclshn amh 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xclhp outph 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xclhn outnh 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* hold: weak DC paths for the charge-only nodes
* Each Cf is bridged by 1 Gohm carrying the current that holds vdd/4 across it, and Cc by
* 1 Gohm in series with the replica difference that the switched capacitor leaves on it, as
* in the stability bench. The floating reset-capacitor plates rest at Vr.
Rbhp outph aph 1g
Rbhn outnh amh 1g
Ibhp aph outph {vdd/4/1e9}
Ibhn amh outnh {vdd/4/1e9}
Ecmh cmh xamph.vcmfb xamph.vtref xamph.vcref 1
Rcmh xamph.vtail cmh 1g
Rrph xamph.rp vr 1g
Rrnh xamph.rn vr 1g

* reset: p1 high, p2 low, each output tied to its summing node
xbiasr vddr 0 irefr vbpr vbpcr vbnr vbncr vbdacr ph_bias
xampr vddr 0 gpr gnr outpr outnr vbpr vbpcr vbnr vbncr vbdacr t0 t1 t2 t3 t4 th vddr 0 ph_amp
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Vth th 0 0

* reset: loop injection
Vinjrn gnr apr dc 0 ac 0
Vinjrp gpr amr dc 0 ac 0
Iinjrn 0 gnr dc 0 ac 0
Iinjrp 0 gpr dc 0 ac 0

* reset: switches of the sampler's size, capacitors, loads
xswrp outpr vddr apr 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswrn outnr vddr amr 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcfrp outpr apr sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcfrn outnr amr sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc1rp apr 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc1rn amr 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc2rp apr 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc2rn amr 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcccrp apr 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcccrn amr 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xclsrp apr 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xclsrn amr 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xclrp outpr 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xclrn outnr 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* reset: the switched capacitor sits across Cc, so vcmfb still needs a DC path
Ecmr cmr xampr.vtail xampr.vcref xampr.vtref 1
Rcmr cmr xampr.vcmfb 100meg
* In reset every CMFB switch is open outside its window, so the switched capacitor's plates
* rest on their references through 1 Gohm
Rsar xampr.xcmfb.sa xampr.vtref 1g
Rsbr xampr.xcmfb.sb xampr.vcref 1g

* schematic copy in reset, each output on its summing node, for device gm by name
Vdds vdds 0 {vdd}
Irefs vdds irefs 10u
xbiass vdds 0 irefs vbps vbpcs vbns vbncs vbdacs ph_bias_sch
xamps vdds 0 outns outps outps outns vbps vbpcs vbns vbncs vbdacs 0 0 0 0 vdds 0 vdds 0 ph_amp_sch
Ecms cms xamps.vtail xamps.vcref xamps.vtref 1
Rcms cms xamps.vcmfb 100meg
Rsas xamps.xcmfb.sa xamps.vtref 1g
Rsbs xamps.xcmfb.sb xamps.vcref 1g

* the CMFB's reference Vr of the amplifier in hold, which sets the summing nodes' level, by
* its schematic name, which signoff maps to the extracted one
Evr vrx 0 xamph.xcmfb.vr 0 1

* starting point for the operating point
* With the tail guessed at vdd/4 + 0.5 V the first solve converges at every corner. From
* vdd/4 + 0.4 or 0.45 V it failed at ss_cold or at fs, 1.1 V, 0 C, and the stepping that
* followed ended off the phase levels.
.nodeset v(outph)={vdd/2} v(outnh)={vdd/2} v(aph)={vdd/4} v(amh)={vdd/4}
.nodeset v(outpr)={vdd/4} v(outnr)={vdd/4} v(apr)={vdd/4} v(amr)={vdd/4} v(outps)={vdd/4} v(outns)={vdd/4}
.nodeset v(xamph.vtail)={vdd/4+0.5} v(xampr.vtail)={vdd/4+0.5} v(xamps.vtail)={vdd/4+0.5}
.nodeset v(xamph.vcmfb)=0.9 v(xampr.vcmfb)=0.9 v(xamps.vcmfb)=0.9
.nodeset v(xamph.vcref)=0.9 v(xampr.vcref)=0.9 v(xamps.vcref)=0.9
.nodeset v(xamph.fp)=0.2 v(xamph.fn)=0.2 v(xampr.fp)=0.2 v(xampr.fn)=0.2 v(xamps.fp)=0.2 v(xamps.fn)=0.2
* inner nodes under their schematic and their extracted names; the absent ones are ignored
.nodeset v(xamph.xota.xp)=0.55 v(xamph.xota.xn)=0.55 v(xampr.xota.xp)=0.55 v(xampr.xota.xn)=0.55
.nodeset v(xamph.xota_xp)=0.55 v(xamph.xota_xn)=0.55 v(xampr.xota_xp)=0.55 v(xampr.xota_xn)=0.55
.nodeset v(xamph.xcmfb.rf)=0.2 v(xampr.xcmfb.rf)=0.2 v(xamph.xcmfb.xr)=0.57 v(xampr.xcmfb.xr)=0.57
.nodeset v(xamph.xcmfb_rf)=0.2 v(xampr.xcmfb_rf)=0.2 v(xamph.xcmfb_xr)=0.57 v(xampr.xcmfb_xr)=0.57
.nodeset v(xamps.xota.xp)=0.55 v(xamps.xota.xn)=0.55 v(xamps.xcmfb.rf)=0.2 v(xamps.xcmfb.xr)=0.57
* Keep gmin far under the bridges' 1 nS. At the default 1 pS the first solve fails at ss_hot,
* and at 1e-15 S it failed at tt on the extracted core, where 1e-13 S moves the point by 0.03 mV.
.option itl1=500 gminsteps=20 gmin=1e-14

.control
op

* operating point against the phase levels
let vdd_v = v(vddh)
let vr_level = v(vrx)
* kept as a variable, since each later operating point is a plot of its own
set vr_v = "$&vr_level"
let vr_copy = v(xamps.xcmfb.vr)
let hold_out_cm_mv = 1000*((v(outph) + v(outnh))/2 - vr_level - vdd_v/4)
let hold_sum_cm_mv = 1000*((v(aph) + v(amh))/2 - vr_level)
let hold_out_pair_mv = 1000*(v(outph) - v(outnh))
let hold_sum_pair_mv = 1000*(v(aph) - v(amh))
let reset_out_cm_mv = 1000*((v(outpr) + v(outnr))/2 - vr_level)
let reset_out_pair_mv = 1000*(v(outpr) - v(outnr))
let copy_out_cm_mv = 1000*((v(outps) + v(outns))/2 - vr_copy)
let vtail = v(xamph.vtail)
let vcmfb = v(xamph.vcmfb)
let vfold = v(xamph.fp)
let i_vdd_ua = -i(vddh)*1e6
echo hold_out_cm_mv = $&hold_out_cm_mv
echo hold_sum_cm_mv = $&hold_sum_cm_mv
echo hold_out_pair_mv = $&hold_out_pair_mv
echo hold_sum_pair_mv = $&hold_sum_pair_mv
echo reset_out_cm_mv = $&reset_out_cm_mv
echo reset_out_pair_mv = $&reset_out_pair_mv
echo copy_out_cm_mv = $&copy_out_cm_mv
echo vtail = $&vtail
echo vcmfb = $&vcmfb
echo vfold = $&vfold
echo i_vdd_ua = $&i_vdd_ua

* The common modes may sit as far from their levels (Vr at the summing nodes and in reset, Vr
* + vdd/4 at the held outputs) as the ocm row allows (30 mV), and the two sides of each pair
* must agree within 10 mV, as in the stability bench.
if abs(hold_out_cm_mv) gt 30 or abs(hold_sum_cm_mv) gt 30
  echo Error: hold common mode off its phase levels
  quit 1
end
if abs(hold_out_pair_mv) gt 10 or abs(hold_sum_pair_mv) gt 10
  echo Error: hold pairs apart
  quit 1
end
if abs(reset_out_cm_mv) gt 30 or abs(reset_out_pair_mv) gt 10 or abs(copy_out_cm_mv) gt 30
  echo Error: reset rig or schematic copy off Vr
  quit 1
end

* reset output at code 16, the start of the trim reach
let vdd_t = v(vddr)
set vhigh = "$&vdd_t"
let vod = v(outpr)-v(outnr)
set s16 = "$&vod"

* signal current that the CMFB pair takes from the cascode, from the copy
let gm_cmfb = @m.xamps.xota.xmf1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_casc = @m.xamps.xota.xmc1.msky130_fd_pr__nfet_01v8[gm]
let gm_cmfb_us = gm_cmfb*1e6
let gm_casc_us = gm_casc*1e6
let cmfb_gm_ratio = gm_cmfb/gm_casc
echo gm_cmfb_us = $&gm_cmfb_us
echo gm_casc_us = $&gm_casc_us
echo cmfb_gm_ratio = $&cmfb_gm_ratio

* differential injection, voltage then current
alter vinjhn acmag=1
alter vinjhp acmag=1
alter vinjhp acphase=180
alter vinjrn acmag=1
alter vinjrp acmag=1
alter vinjrp acphase=180
ac dec 40 1 1g
alter vinjhn acmag=0
alter vinjhp acmag=0
alter vinjrn acmag=0
alter vinjrp acmag=0
alter iinjhn acmag=1
alter iinjhp acmag=1
alter iinjhp acphase=180
alter iinjrn acmag=1
alter iinjrp acmag=1
alter iinjrp acphase=180
ac dec 40 1 1g

* common-mode injection, voltage then current
alter iinjhn acmag=0
alter iinjhp acmag=0
alter iinjrn acmag=0
alter iinjrp acmag=0
alter vinjhp acphase=0
alter vinjrp acphase=0
alter iinjhp acphase=0
alter iinjrp acphase=0
alter vinjhn acmag=1
alter vinjhp acmag=1
alter vinjrn acmag=1
alter vinjrp acmag=1
ac dec 40 1 1g
alter vinjhn acmag=0
alter vinjhp acmag=0
alter vinjrn acmag=0
alter vinjrp acmag=0
alter iinjhn acmag=1
alter iinjhp acmag=1
alter iinjrn acmag=1
alter iinjrp acmag=1
ac dec 40 1 1g

* combine the two injections into the loop gain
* Voltage ratio tv and current ratio ti give the loop gain exactly as
* t = (tv*ti - 1)/(tv + ti + 2), the double-injection rule.
let tvdh = -(ac1.v(aph)-ac1.v(amh))/(ac1.v(gnh)-ac1.v(gph))
let tidh = (ac2.i(vinjhn)-ac2.i(vinjhp))/((1-ac2.i(vinjhn))-(-1-ac2.i(vinjhp)))
let tdm = (tvdh*tidh-1)/(tvdh+tidh+2)
let tvdr = -(ac1.v(apr)-ac1.v(amr))/(ac1.v(gnr)-ac1.v(gpr))
let tidr = (ac2.i(vinjrn)-ac2.i(vinjrp))/((1-ac2.i(vinjrn))-(-1-ac2.i(vinjrp)))
let tdmr = (tvdr*tidr-1)/(tvdr+tidr+2)
let tvch = -(ac3.v(aph)+ac3.v(amh))/(ac3.v(gnh)+ac3.v(gph))
let tich = (ac4.i(vinjhn)+ac4.i(vinjhp))/((1-ac4.i(vinjhn))+(1-ac4.i(vinjhp)))
let tcm = (tvch*tich-1)/(tvch+tich+2)
let tvcr = -(ac3.v(apr)+ac3.v(amr))/(ac3.v(gnr)+ac3.v(gpr))
let ticr = (ac4.i(vinjrn)+ac4.i(vinjrp))/((1-ac4.i(vinjrn))+(1-ac4.i(vinjrp)))
let tcmr = (tvcr*ticr-1)/(tvcr+ticr+2)
let adm = (ac1.v(outph)-ac1.v(outnh))/(ac1.v(gph)-ac1.v(gnh))
let mdm = db(tdm)
let mdmr = db(tdmr)
let mcm = db(tcm)
let mcmr = db(tcmr)
let pdmu = 180+cph(tdm)*180/pi
let pdmru = 180+cph(tdmr)*180/pi
let pcmu = 180+cph(tcm)*180/pi
let pcmru = 180+cph(tcmr)*180/pi
let madm = db(adm)
let pcmr = pcmru - 360*floor((pcmru+180)/360)
let pcm = pcmu - 360*floor((pcmu+180)/360)
let pdmr = pdmru - 360*floor((pdmru+180)/360)
let pdm = pdmu - 360*floor((pdmu+180)/360)
let mtv = db(tvdh)
let ptv = 180+cph(tvdh)*180/pi

* crossings and margins
* A failed meas leaves the vector it would replace, so each starts at -1e9 and is checked.
foreach figure pm_tv_only ugf_hz pm_dm_deg ugf_cm_hz pm_cm_deg ugf_reset_hz pm_reset_dm_deg ugf_reset_cm_hz pm_reset_cm_deg dc_gain_db gbw_hz
  let $figure = -1e9
end
meas ac pm_tv_only find ptv when mtv=0 fall=1
meas ac ugf_hz when mdm=0 fall=1
meas ac pm_dm_deg find pdm when mdm=0 fall=1
meas ac ugf_cm_hz when mcm=0 fall=1
meas ac pm_cm_deg find pcm when mcm=0 fall=1
meas ac ugf_reset_hz when mdmr=0 fall=1
meas ac pm_reset_dm_deg find pdmr when mdmr=0 fall=1
meas ac ugf_reset_cm_hz when mcmr=0 fall=1
meas ac pm_reset_cm_deg find pcmr when mcmr=0 fall=1
meas ac dc_gain_db find madm at=1
meas ac gbw_hz when madm=0 fall=1
foreach figure pm_tv_only ugf_hz pm_dm_deg ugf_cm_hz pm_cm_deg ugf_reset_hz pm_reset_dm_deg ugf_reset_cm_hz pm_reset_cm_deg dc_gain_db gbw_hz
  if $figure = -1e9
    echo Error: $figure not measured between 1 Hz and 1 GHz
    quit 1
  end
end

* differential and common-mode loops side by side
let ugf_mhz = ugf_hz/1e6
let ugf_cm_mhz = ugf_cm_hz/1e6
let ugf_reset_mhz = ugf_reset_hz/1e6
let ugf_reset_cm_mhz = ugf_reset_cm_hz/1e6
let gbw_mhz = gbw_hz/1e6
echo ugf_mhz = $&ugf_mhz
echo ugf_cm_mhz = $&ugf_cm_mhz
echo ugf_reset_mhz = $&ugf_reset_mhz
echo ugf_reset_cm_mhz = $&ugf_reset_cm_mhz
echo gbw_mhz = $&gbw_mhz

* trim reach from code 16 in the reset loop, input-referred
alter vth dc=$vhigh
op
let vod = v(outpr)-v(outnr)
set s16h = "$&vod"
let cm_mv = 1000*abs((v(outpr) + v(outnr))/2 - $vr_v)
set cm_s16h = "$&cm_mv"
alter vth dc=0
alter vt4 dc=0
op
let vod = v(outpr)-v(outnr)
set s0 = "$&vod"
let cm_mv = 1000*abs((v(outpr) + v(outnr))/2 - $vr_v)
set cm_s0 = "$&cm_mv"
alter vt0 dc=$vhigh
alter vt1 dc=$vhigh
alter vt2 dc=$vhigh
alter vt3 dc=$vhigh
op
let vod = v(outpr)-v(outnr)
set s15 = "$&vod"
let cm_mv = 1000*abs((v(outpr) + v(outnr))/2 - $vr_v)
set cm_s15 = "$&cm_mv"
alter vt4 dc=$vhigh
op
let vod = v(outpr)-v(outnr)
set s31 = "$&vod"
let cm_mv = 1000*abs((v(outpr) + v(outnr))/2 - $vr_v)
set cm_s31 = "$&cm_mv"
if $cm_s16h gt 30 or $cm_s0 gt 30 or $cm_s15 gt 30 or $cm_s31 gt 30
  echo Error: reset rig off Vr at a trim code
  quit 1
end
let lsb_mv = ($s15 - $s16)*1e3
let half_mv = ($s16h - $s16)*1e3
let reach_low_mv = ($s0 - $s16)*1e3
let reach_high_mv = ($s16 - $s31)*1e3
let offset_mv = $s16*1e3
echo trim_lsb_mv = $&lsb_mv
echo trim_half_mv = $&half_mv
echo trim_reach_down_mv = $&reach_low_mv
echo trim_reach_up_mv = $&reach_high_mv
echo vod_code16_mv = $&offset_mv
rusage time
.endc
.end
