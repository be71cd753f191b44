* pausehold cm: held output common mode against vdd/2
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

.param vicm=0.6 ramp_check=1

* flag for the second run, read back by the control section
Vcheck check 0 {ramp_check}

* column: +0.3 V and -0.3 V differential on vicm, alternating, changed early in p1
Vstimp stimp 0 PULSE({vicm+0.15} {vicm-0.15} 1.02u 5n 5n 495n 1u)
Vstimn stimn 0 PULSE({vicm-0.15} {vicm+0.15} 1.02u 5n 5n 495n 1u)

.control
* The CMFB removes about a quarter of an error each period, so each run lasts until what is
* left of the start is well under 0.1 mV. The first starts from the operating point that the
* start-up aid sets. With ramp_check=1 the second repeats the input from the supply ramp with
* no aid, and the two readings are compared.
tran 1n 12u 0 2n
let ocm = (v(outp) + v(outn))/2
let acm = (v(xdut.ap) + v(xdut.an))/2
let vhalf = v(vdd)/2

* read the last two samples, each way
meas tran target find vhalf at=11.99u
meas tran cm_end_a find ocm at=11.49u
meas tran cm_end_b find ocm at=11.99u
meas tran cm_200_a find ocm at=11.44u
meas tran cm_200_b find ocm at=11.94u
meas tran cm_early_b find ocm at=1.99u
meas tran acm_p1 find acm at=11.72u
meas tran acm_p2 find acm at=11.99u
meas tran check_flag find v(check) at=11.99u
let err_a = abs(cm_end_a - target)*1000
let err_b = abs(cm_end_b - target)*1000
let ocm_err_mv = max(err_a, err_b)
let ocm_signed_mv = 1000*((cm_end_a + cm_end_b)/2 - target)
let err_200_mv = 1000*max(abs(cm_200_a - target), abs(cm_200_b - target))
let start_mv = 1000*(cm_early_b - cm_end_b)
echo "ocm_200ns_err_mv = $&err_200_mv"
echo "ocm_start_offset_mv = $&start_mv"
echo "ocm_err_mv = $&ocm_err_mv"
echo "ocm_signed_mv = $&ocm_signed_mv"
set aid_a = "$&cm_end_a"
set aid_b = "$&cm_end_b"

* repeat from the supply ramp
if check_flag gt 0.5
  alterparam ramp=1
  reset
  tran 1n 12u 0 2n
  let ocm = (v(outp) + v(outn))/2
  let vhalf = v(vdd)/2
  meas tran target find vhalf at=11.99u
  meas tran cm_end_a find ocm at=11.49u
  meas tran cm_end_b find ocm at=11.99u
  let ramp_err_mv = 1000*max(abs(cm_end_a - target), abs(cm_end_b - target))
  let diff_mv = 1000*max(abs(cm_end_a - $aid_a), abs(cm_end_b - $aid_b))
  echo "ocm_ramp_err_mv = $&ramp_err_mv"
  echo "ramp_diff_mv = $&diff_mv"
end
.endc
.end
