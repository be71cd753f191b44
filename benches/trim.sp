* pausehold trim: co-simulated search from the settled operating point
.include lib/slice.sp
.include lib/buffers.sp
.include lib/trim_logic.sp

* KLU factors the extracted core about a third faster, and the clock edges rather than
* the 10 ns ceiling set the time step
.options klu
.param strobe=1

* search logic on the sample clock, out of reset at 0.3 us
Vrst rst_n 0 PWL(0 0 0.3u 0 0.302u {vdd})
Xsearch vdd 0 p1 rst_n cmp_q cal th t0 t1 t2 t3 t4 done ph_trim_logic_wait4

* column: 0.6 V between the inputs during the search, then equal inputs at 0.45 V and 0.75 V
Vstimp stimp 0 PWL(0 0.9 4.52u 0.9 4.525u 0.45 5.52u 0.45 5.525u 0.75)
Vstimn stimn 0 PWL(0 0.3 4.52u 0.3 4.525u 0.45 5.52u 0.45 5.525u 0.75)

.control
tran 1n 6.5u 0 10n
let vd = v(outp) - v(outn)

* raw offset at code 16 with the half unit on, during the wait, read before the strobe
meas tran os_raw find vd at=1.94u

* trimmed offset with cal low, at both input levels
meas tran os_low find vd at=5.49u
meas tran os_high find vd at=6.49u
meas tran cal_end find v(cal) at=6.49u
meas tran done_end find v(done) at=6.49u
let half = v(vdd)[0]/2
if cal_end gt half or done_end lt half
  echo "Error: the search did not finish before the offset was read"
end

* final code from the logic outputs
let code = 0
meas tran bit4 find v(t4) at=6.49u
meas tran bit3 find v(t3) at=6.49u
meas tran bit2 find v(t2) at=6.49u
meas tran bit1 find v(t1) at=6.49u
meas tran bit0 find v(t0) at=6.49u
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let os_raw_mv = 1000*abs(os_raw)
let os_raw_signed_mv = 1000*os_raw
let os_low_mv = 1000*os_low
let os_high_mv = 1000*os_high
let os_trim_mv = max(abs(os_low_mv), abs(os_high_mv))
echo "trim_code = $&code"
echo "os_raw_mv = $&os_raw_mv"
echo "os_raw_signed_mv = $&os_raw_signed_mv"
echo "os_045_mv = $&os_low_mv"
echo "os_075_mv = $&os_high_mv"
echo "os_trim_mv = $&os_trim_mv"
rusage time
.endc
.end
