* pausehold power: mean supply power over whole periods
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* column: a 0.6 Vpp differential tone on 0.6 V
Vstimp stimp 0 SIN(0.6 0.15 218.75k)
Vstimn stimn 0 SIN(0.6 -0.15 218.75k)

.control
tran 1n 6u 0 2n

* average over ten periods after two of warm-up
meas tran i_vdd avg i(vdd) from=1u to=6u
meas tran v_vdd avg v(vdd) from=1u to=6u
let p_uw = -i_vdd*v_vdd*1e6
let i_ua = -i_vdd*1e6
echo "i_vdd_ua = $&i_ua"
echo "p_uw = $&p_uw"
.endc
.end
