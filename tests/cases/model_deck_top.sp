* model deck assembly case
.include model_deck_child.sp
Vdd vdd 0 1.2
X1 vdd 0 out ph_bias
.end
