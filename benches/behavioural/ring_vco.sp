* Behavioural ring oscillator
.subckt ring_vco vctrl band0 band1 band2 band3 band4 outp outn vdd vss
.param f_mid=2.0g kvco_b=1.41g step_b=0.025
* band code from the gate voltages
Bcode code vss V = (v(band0)>0.35)*1 + (v(band1)>0.35)*2 + (v(band2)>0.35)*4 + (v(band3)>0.35)*8 + (v(band4)>0.35)*16
* phase in cycles
Bfreq vss phase I = (f_mid*(1-step_b*(v(code)-16)) + kvco_b*(v(vctrl)-0.42))*1e-9
Cphase phase vss 1n
.ic v(phase)=0
Bp outp vss V = v(vdd)/2*(1+tanh(8*sin(6.283185307*v(phase))))
Bn outn vss V = v(vdd)/2*(1-tanh(8*sin(6.283185307*v(phase))))
.ends
