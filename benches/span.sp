* pausehold span: trim reach on each side of mid-code
.include lib/slice.sp
.include lib/buffers.sp

* inputs grounded by cal, column at mid level
Vcal cal 0 {vdd}
Vstimp stimp 0 0.6
Vstimn stimn 0 0.6

* codes 16, 15, 0, 31 and 16 with th high, three samples each, changed at the start of p1
Vt4 t4 0 PWL(0 {vdd} 1.5u {vdd} 1.502u 0 4.5u 0 4.502u {vdd})
Vt3 t3 0 PWL(0 0 1.5u 0 1.502u {vdd} 3u {vdd} 3.002u 0 4.5u 0 4.502u {vdd} 6u {vdd} 6.002u 0)
Vt2 t2 0 PWL(0 0 1.5u 0 1.502u {vdd} 3u {vdd} 3.002u 0 4.5u 0 4.502u {vdd} 6u {vdd} 6.002u 0)
Vt1 t1 0 PWL(0 0 1.5u 0 1.502u {vdd} 3u {vdd} 3.002u 0 4.5u 0 4.502u {vdd} 6u {vdd} 6.002u 0)
Vt0 t0 0 PWL(0 0 1.5u 0 1.502u {vdd} 3u {vdd} 3.002u 0 4.5u 0 4.502u {vdd} 6u {vdd} 6.002u 0)
Vth th 0 PWL(0 0 6u 0 6.002u {vdd})

* KLU factors the extracted core about a third faster, and the clock edges rather than
* the 10 ns ceiling set the time step
.options klu

.control
tran 1n 7.5u 0 10n
let vd = v(outp) - v(outn)

* read the last sample of each code at the end of p2
meas tran os16 find vd at=1.49u
meas tran os15 find vd at=2.99u
meas tran os0 find vd at=4.49u
meas tran os31 find vd at=5.99u
meas tran os16h find vd at=7.49u
let middle = (os15 + os16)/2
let lsb_mv = 1000*(os15 - os16)
let low_mv = 1000*abs(os0 - middle)
let high_mv = 1000*abs(os31 - middle)
let span_mv = min(low_mv, high_mv)
echo "lsb_mv = $&lsb_mv"
echo "reach_code0_mv = $&low_mv"
echo "reach_code31_mv = $&high_mv"
echo "span_mv = $&span_mv"
let half_mv = 1000*(os16h - os16)
echo "half_mv = $&half_mv"
rusage time
.endc
.end
