* Behavioural vctrl preset
.subckt vctrl_preset vctrl hold holdb vdd vss
Bset target vss V = 0.6*v(vdd)
Shold vctrl target hold vss closed
.model closed sw(vt=0.35 ron=500 roff=1t)
.ends
