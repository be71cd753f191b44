* pausehold feedthrough: differential input step during hold
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* A 1 us period leaves the output settled long before the step, which comes 260 ns into the
* hold phase of the third period: the column moves from equal inputs to 0.6 V differential
* and returns early in the next p1, which the column storage never does in use. C1 = C2
* cancels the step at the summing nodes, so the held output moves only by the mismatch
* between the two branches. The second period holds the same level with no step.
.param period=1u
Vstimp stimp 0 PWL(0 0.6 2.5u 0.6 2.502u 0.9 3.02u 0.9 3.022u 0.6)
Vstimn stimn 0 PWL(0 0.6 2.5u 0.6 2.502u 0.3 3.02u 0.3 3.022u 0.6)

.control
tran 1n 3.5u 0 2n
let vd = v(outp) - v(outn)

* held output before and after the step time, in the quiet and the stepped period
meas tran quiet_before find vd at=1.49u
meas tran quiet_end find vd at=1.99u
meas tran step_before find vd at=2.49u
meas tran step_end find vd at=2.99u
let drift_mv = 1000*(quiet_end - quiet_before)
let ft_mv = 1000*abs((step_end - step_before) - (quiet_end - quiet_before))
echo "quiet_drift_mv = $&drift_mv"
echo "ft_mv = $&ft_mv"
rusage time
.endc
.end
