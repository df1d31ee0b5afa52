* Behavioural ring oscillator on its fed supply, and divide-by-8, for the loop bench's settling run
* The loop bench fits every parameter at the corner. The ring's supply node vring settles in tau to
* vring0 + slope (vctrl - v0) + push (vdda - vdda0) + lag drive, where drive follows vdda - vdda0 in tau_drive,
* as the feed's gate filter passes part of the supply's pull late. The frequency is f0 + k1 dv + k2 dv^2 along
* the settled vring, plus kring for each volt that vring stands off it and direct for each volt of vdda. A step
* of vctrl thus moves the ring at the held gain at first and at the settled gain after tau.
* The ring's phase is kept in cycles on a 1 nF node, and fb rises each time it passes a multiple of 8, with a
* 20 ps edge like the reference's. The ring stands at the phase that the deck's .ic gives it until t_start, and
* vdda reaches vring only from then on, so the supply's ramp leaves vring at its start.
.subckt ring_divided vctrl fb vdda vdd vss f0=2g k1=1g k2=0 v0=0.42 kring=0 vring0=0.46 slope=0 push=0
+ lag=0 tau_drive=100n direct=0 vdda0=0.7 tau=100n cin=20f ileak=0 gleak=0 t_start=4n sharp=70

* the ring's load on vctrl
Cin vctrl vss {cin}
Bleak vctrl vss I = {ileak} + {gleak}*(v(vctrl)-{v0})

* start gate
Bstart start vss V = 0.5+0.5*tanh((time-{t_start})/5e-12)

* fed supply
Bdrive vss drive I = ((v(vdda)-{vdda0})*v(start) - v(drive))*1e-9/{tau_drive}
Cdrive drive vss 1n
Bvring vss vring I = ({vring0} + {slope}*(v(vctrl)-{v0}) + {push}*(v(vdda)-{vdda0})*v(start) + {lag}*v(drive)
+ - v(vring))*1e-9/{tau}
Cvring vring vss 1n

* frequency in GHz
Bfrequency frequency vss V = ({f0} + {k1}*(v(vctrl)-{v0}) + {k2}*(v(vctrl)-{v0})*(v(vctrl)-{v0})
+ + {kring}*(v(vring)-{vring0}-{slope}*(v(vctrl)-{v0})) + {direct}*(v(vdda)-{vdda0})*v(start))*1e-9

* phase in ring cycles
Bphase vss phase I = v(frequency)*v(start)
Cphase phase vss 1n
Rphase phase vss 1e15

* fb: sharp sets the edge, 20 ps from 10 to 90 % at 2 GHz; the output resistance is a TSPC stage's
Bfb fbi vss V = v(vdd)/2*(1+tanh({sharp}*sin(0.7853981634*v(phase))))
Rfb fbi fb 500
.ends
