* pausehold noise: sampled-noise estimate from .noise
.include lib/held.sp
.include ../circuits/pausehold.sp

.param hold=1

Xdut vdd 0 vinp vinn outp outn iref p1e p1 p2 cal cmp_clk cmp_q t0 t1 t2 t3 t4 th pausehold


* temperature for kT, and a dummy input that .noise asks for
Btemp tkelvin 0 v={temper + 273.15}
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.control
* read the absolute temperature
op
let tk = v(tkelvin)
set tk_value = "$&tk"

* The reset freezes the amplifier's noise on the summing nodes when p1e falls, and the held
* output is read 260 ns later, so noise slower than that is removed like an offset. Both
* spectra are weighted by 1 - cos(2 pi f T) with T = 260 ns: the sum of the two weighted
* terms is |1 - exp(-j 2 pi f T)|^2 times the common spectrum at low frequency, and their
* plain sum above the loop bandwidths. The divider noise in hold is weighted too, which
* drops its share under 1 MHz, a few percent of its whole.
set tcds = 260e-9

* hold phase: opamp and divider noise at the output
alterparam hold=1
* ngspice's accounting restarts at each reset, so it is printed before each one
rusage time
reset
noise v(outp,outn) vnin dec 40 10k 1g
setplot previous
let n = length(frequency)
let weight = 1 - cos(2*pi*frequency*$tcds)
let density = weight*onoise_spectrum^2
let step = frequency[1,n-1] - frequency[0,n-2]
let hold_v2 = mean(step*(density[1,n-1] + density[0,n-2])/2)*(n - 1)
let plain = onoise_spectrum^2
let hold_plain_v2 = mean(step*(plain[1,n-1] + plain[0,n-2])/2)*(n - 1)
set hold_value = "$&hold_v2"
set hold_plain_value = "$&hold_plain_v2"

* reset phase: noise on the summing nodes, frozen at the sampling instant
alterparam hold=0
rusage time
reset
noise v(xdut.ap,xdut.an) vnin dec 40 10k 1g
setplot previous
let n = length(frequency)
let weight = 1 - cos(2*pi*frequency*$tcds)
let density = weight*onoise_spectrum^2
let step = frequency[1,n-1] - frequency[0,n-2]
let a2 = mean(step*(density[1,n-1] + density[0,n-2])/2)*(n - 1)
let plain = onoise_spectrum^2
let a2_plain = mean(step*(plain[1,n-1] + plain[0,n-2])/2)*(n - 1)

* combine with kT/C of C1 on both sides and of the C2, Ccc and Cls plates moved onto Cf
* Capacitors are the sampler's units of 0.125 pF, with 0.1 pF of input pair on each summing node.
let unit = 0.125e-12
let c1 = 4*unit
let cf = 4*unit
let cplates = 7*unit
let ca = 0.1e-12 + 11*unit
let kt = 1.380649e-23*$tk_value
let hold_v2 = $hold_value
let reset_v2 = a2*(ca/cf)^2
let plates_v2 = 2*kt/c1 + 2*kt*cplates/cf^2
let total = sqrt(hold_v2 + reset_v2 + plates_v2)*1e6
let unweighted = sqrt($hold_plain_value + a2_plain*(ca/cf)^2 + plates_v2)*1e6
let hold_uv = sqrt(hold_v2)*1e6
let reset_uv = sqrt(reset_v2)*1e6
let plates_uv = sqrt(plates_v2)*1e6
echo "vn_hold_uvrms = $&hold_uv"
echo "vn_reset_frozen_uvrms = $&reset_uv"
echo "vn_ktc_uvrms = $&plates_uv"
echo "vn_unweighted_uvrms = $&unweighted"
echo "vn_uvrms = $&total"
rusage time
.endc
.end
