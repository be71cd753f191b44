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

* hold phase: opamp and divider noise at the output
* The estimate starts at 10 kHz, because slower noise is common to the reset and hold instants
* and the 1 Gohm bridges would otherwise add noise that the circuit does not have.
alterparam hold=1
reset
noise v(outp,outn) vnin dec 20 10k 1g
setplot noise2
let v2 = onoise_total^2
set hold_value = "$&v2"

* reset phase: noise on the summing nodes, frozen at the sampling instant
alterparam hold=0
reset
noise v(xdut.ap,xdut.an) vnin dec 20 10k 1g
setplot noise4
let a2 = onoise_total^2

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
let hold_uv = sqrt(hold_v2)*1e6
let reset_uv = sqrt(reset_v2)*1e6
let plates_uv = sqrt(plates_v2)*1e6
echo "vn_hold_uvrms = $&hold_uv"
echo "vn_reset_frozen_uvrms = $&reset_uv"
echo "vn_ktc_uvrms = $&plates_uv"
echo "vn_uvrms = $&total"
.endc
.end
