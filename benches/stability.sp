* pausehold stability: loop gain with the switches held
.include lib/held.sp
.include $ROOT/build/bench/pausehold_loop.sp

.param hold=1 vdm=0 vcm=0 idm=0 icm=0

* the CMFB's reference Vr, which sets the summing nodes' level, read under its extracted and its
* schematic name, since signoff does not map a name two instances deep; the name that the
* netlist lacks is a node of its own, held at 0 V by its resistor
Evrx vrx 0 xdut.xamp.xcmfb_vr 0 1
Evrs vrs 0 xdut.xamp.xcmfb.vr 0 1
Rvrx xdut.xamp.xcmfb_vr 0 1t
Rvrs xdut.xamp.xcmfb.vr 0 1t

Xdut vdd 0 vinp vinn outp outn iref p1e p1 p2 cal cmp_clk cmp_q t0 t1 t2 t3 t4 th pausehold_loop
+ vinj_p={vdm+vcm} vinj_n={vcm-vdm} iinj_p={idm+icm} iinj_n={icm-idm}


.control
set pm_reset = 1000

* keep each loop's magnitude and phase for the plots
set wr_singlescale
set wr_vecnames

* each phase: operating-point check, then the differential (kind 1) and common-mode (kind 0) loops
foreach phase 1 0
  alterparam hold=$phase
  alterparam vdm=0
  alterparam vcm=0
  alterparam idm=0
  alterparam icm=0
  * ngspice's accounting restarts at each reset, so it is printed before each one
  rusage time
  reset
  op
  let vr = v(vrx) + v(vrs)
  let vop = v(outp)
  let von = v(outn)
  let vap = v(xdut.ap)
  let van = v(xdut.an)
  let target = vr + $phase*v(vdd)/4
  echo "operating point, hold $phase: outp $&vop outn $&von ap $&vap an $&van"

  * The common mode may sit as far from its target as the ocm row allows (30 mV), while
  * the two sides must agree within 10 mV, the balanced state that the slice holds.
  let out_cm_err = abs((vop + von)/2 - target)
  let a_cm_err = abs((vap + van)/2 - vr)
  let out_dm_err = abs(vop - von)
  let a_dm_err = abs(vap - van)
  if out_cm_err gt 0.03 or a_cm_err gt 0.03 or out_dm_err gt 0.01 or a_dm_err gt 0.01
    echo "Error: the operating point is off the phase state (hold $phase), so no margin is read"
    quit 1
  end

  foreach kind 1 0
    * inject voltage in series with the outputs
    let sign_value = 2*$kind - 1
    set sign = "$&sign_value"
    let half = 0.5*$kind
    set dm = "$&half"
    let half = 0.5*(1 - $kind)
    set cm = "$&half"
    alterparam vdm=$dm
    alterparam vcm=$cm
    alterparam idm=0
    alterparam icm=0
    rusage time
    reset
    ac dec 40 1k 1g
    let tv = -(v(xdut.outp_amp) - $sign*v(xdut.outn_amp))/(v(outp) - $sign*v(outn))
    set voltage_plot = $curplot

    * inject current into the amplifier side
    alterparam vdm=0
    alterparam vcm=0
    alterparam idm=$dm
    alterparam icm=$cm
    rusage time
    reset
    ac dec 40 1k 1g
    let ib = i(v.xdut.vinjp) - $sign*i(v.xdut.vinjn)
    let ti = -(1 - ib)/ib
    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = 180/pi*cph(loop)
    wrdata loop_hold{$phase}_kind{$kind}.txt loop_mag loop_phase
    let dc_gain = db(loop[0])
    meas ac f_cross when loop_mag=1 fall=1
    meas ac phase_cross find loop_phase when loop_mag=1 fall=1
    let pm = 180 + phase_cross
    let f_mhz = f_cross/1e6
    let start_phase = loop_phase[0]
    echo "loop hold $phase kind $kind: dc gain $&dc_gain dB at phase $&start_phase, crossing $&f_mhz MHz"
    if $phase = 1 and $kind = 1
      echo "pm_dm_deg = $&pm"
      echo "ugf_dm_mhz = $&f_mhz"
    end
    if $phase = 1 and $kind = 0
      echo "pm_cm_deg = $&pm"
      echo "ugf_cm_mhz = $&f_mhz"
    end
    if $phase = 0
      if pm lt $pm_reset
        set pm_reset = "$&pm"
      end
    end
  end
end
echo "pm_reset_deg = $pm_reset"
rusage time
.endc
.end
