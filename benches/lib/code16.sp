* trim code 16 with cal low
Vcal cal 0 0
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vth th 0 0
