* child with one listed and one own subcircuit
.subckt ph_bias vdd vss out
R1 vdd out 1k
.ends ph_bias
.subckt own_load a b
C1 a b 1p
.ends own_load
