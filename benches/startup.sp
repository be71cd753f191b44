* pausehold startup: supply ramp through the trim search to a held sample
.include lib/slice.sp
.include lib/buffers.sp
.include lib/trim_logic.sp

* The slice's supply and reference ramp from zero with no operating point, while the
* clocks run from their own rail. The search logic leaves reset once the supply is up
* and waits its full 64 samples before the first decision.
.param ramp=1 strobe=1

* KLU factors the extracted core about a third faster, and the clock edges rather than
* the 10 ns ceiling set the time step
.options klu

Vrst rst_n 0 PWL(0 0 1.2u 0 1.202u {vdd})
Xsearch vdd 0 p1 rst_n cmp_q cal th t0 t1 t2 t3 t4 done ph_trim_logic

* column at full scale throughout, so the search runs with a live input
Vstimp stimp 0 0.75
Vstimn stimn 0 0.15

.control
tran 1n 38u 0 10n uic
let ocm = (v(outp) + v(outn))/2
let vd = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)

* held common mode 200 ns into each hold phase, before the strobe
let count = 76
let held = vector(76)
let index = 0
while index lt count
  let when = index*500n + 440n
  meas tran sample find ocm at=$&when
  let held[index] = sample
  let index = index + 1
end

* last sample outside 30 mV of the final value
let final = held[75]
let settled = 0
let index = 0
while index lt count
  if abs(held[index] - final) ge 0.03
    let settled = index + 1
  end
  let index = index + 1
end
let t_us = (settled*500n + 440n)*1e6
let final_mv = final*1000
echo "final_cm_mv = $&final_mv"
echo "t_us = $&t_us"

* first held sample after the search, against its input at the sampling instant
meas tran done_end find v(done) at=37.9u
meas tran vdd_end find v(vdd) at=37.9u
meas tran held_out find vd at=37.99u
meas tran held_in find vin at=37.72u
let held_err_mv = 1000*abs(held_out - held_in)
if done_end lt vdd_end/2
  echo "Error: the search had not finished by the last sample"
end
echo "held_err_mv = $&held_err_mv"
rusage time
.endc
.end
