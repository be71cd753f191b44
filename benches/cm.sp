* pausehold cm: held output common mode against vdd/2
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

.param vicm=0.6

* column: +0.3 V and -0.3 V differential on vicm, changed early in p1
Vstimp stimp 0 PWL(0 {vicm+0.15} 1.02u {vicm+0.15} 1.025u {vicm-0.15} 1.52u {vicm-0.15} 1.525u {vicm+0.15})
Vstimn stimn 0 PWL(0 {vicm-0.15} 1.02u {vicm-0.15} 1.025u {vicm+0.15} 1.52u {vicm+0.15} 1.525u {vicm-0.15})

.control
tran 1n 2u 0 2n
let ocm = (v(outp) + v(outn))/2
let acm = (v(xdut.ap) + v(xdut.an))/2
let vhalf = v(vdd)/2

* read the last two samples, each way
meas tran target find vhalf at=1.99u
meas tran cm_end_a find ocm at=1.49u
meas tran cm_end_b find ocm at=1.99u
meas tran cm_200_a find ocm at=1.44u
meas tran cm_200_b find ocm at=1.94u
meas tran acm_p1 find acm at=1.72u
meas tran acm_p2 find acm at=1.99u
let err_a = abs(cm_end_a - target)*1000
let err_b = abs(cm_end_b - target)*1000
let ocm_err_mv = max(err_a, err_b)
let err_200_mv = 1000*max(abs(cm_200_a - target), abs(cm_200_b - target))
echo "ocm_200ns_err_mv = $&err_200_mv"
echo "ocm_err_mv = $&ocm_err_mv"
.endc
.end
