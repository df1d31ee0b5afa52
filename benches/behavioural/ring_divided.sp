* Behavioural ring oscillator and divide-by-8 for the loop bench's settling run
* The loop bench fits every parameter to ring runs of its own at the corner: f(vctrl) = f0 + k1 (v - v0) +
* k2 (v - v0)^2 from four ring runs around the preset and the lock point, and the mean current and gate
* capacitance that the ring's eight tuning devices draw from vctrl. The ring's phase is kept in cycles on a
* 1 nF node; fb rises each time it passes a multiple of 8, with a 20 ps edge like the reference's. No 2 GHz
* waveform exists here, so the run's step is set by the pump and the phase detector. The ring starts at
* the phase that the deck's .ic gives it and stands still until t_start, when the supply and bias have settled.
.subckt ring_divided vctrl fb vdd vss f0=2g k1=1g k2=0 v0=0.42 cin=20f ileak=0 gleak=0 t_start=4n
+ sharp=70
* the ring's load on vctrl
Cin vctrl vss {cin}
Bleak vctrl vss I = {ileak} + {gleak}*(v(vctrl)-{v0})
* phase in ring cycles: 1 nF charged by f in nA
Bfreq vss phase I = ({f0} + {k1}*(v(vctrl)-{v0}) + {k2}*(v(vctrl)-{v0})*(v(vctrl)-{v0}))*1e-9
+ *(0.5+0.5*tanh((time-{t_start})/5e-12))
Cphase phase vss 1n
Rphase phase vss 1e15
* fb: sharp sets the edge, 20 ps from 10 to 90 % at 2 GHz; the output resistance is a TSPC stage's
Bfb fbi vss V = v(vdd)/2*(1+tanh({sharp}*sin(0.7853981634*v(phase))))
Rfb fbi fb 500
.ends
