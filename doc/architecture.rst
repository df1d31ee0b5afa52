INSTRA architecture
===================

INSTRA is a type-II charge-pump PLL on the ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V (0.665 to
0.735 V), from -40 to 125 C. It multiplies the chip's 250 MHz reference by 8 in a 2.0 GHz ring oscillator, divides
by 2 in CML to the 1.0 GHz LO and drives the LO into 1 pF per side through a CML driver. The driver's 3.0 mA tail is
biased by an IR drop across a trimmed resistor, the impedance scaling of "CMOS Low-jitter Clock Driver Design",
section 5.4, instead of a diode-connected mirror whose flicker noise would set the close-in phase noise. The mirror
stays as the fallback mode. The logic, ``instra_ctrl``, runs the start-up, the band search, lock detection and the
trim, and holds the registers.

Every analog block is a hand-written SPICE subcircuit in ``circuits/``. Resistors and capacitors are ideal elements
scaled by the corner parameters ``rscale`` and ``cscale``, every local net carries ``cwire`` (0.15 fF), and every
device carries the junction geometry of its fins. The logic is SystemVerilog in ``rtl/``.

Block diagram
-------------

::

  refclk 250M -+-> pfd --up/dn--> cp --> loop_filter --vctrl--> ring_vco --2.0G--> cml_div2 --LO 1.0G--> cml_driver --> lo_p, lo_n
               |    ^                (vdum held by ota5t)   ^   ^ band[4:0]          |                      ^ vtail
               |    |                vctrl_preset (hold)                             |                      |
               |    +---- fb 250M <-- tspc_div4 <-- cml2cmos <-----------------------+          driver_bias (mirror | resistive, replica trim)
               v
          instra_ctrl: sequencer, band search, lock detect, trim, registers

Blocks
------

=============== ==================================================================================================
Block           Function
=============== ==================================================================================================
tspc_dff        TSPC flip-flop with reset (clk d q rst), the PFD's two flops
pfd             parent of two ``tspc_dff`` and a kit reset path, held in reset while cp_en is low
cp              current-steering charge pump, 50 uA up and down, steered between vctrl and the dummy node vdum
ota5t           five-transistor OTA with an NMOS input pair as a unity-gain buffer that holds vdum at vctrl
loop_filter     R in series with C1, and C2, from vctrl to vss
vctrl_preset    transistor switches that tie vctrl to a 0.6 vdd divider while hold is high
ring_feed       the ring's supply: a 1:7 PMOS mirror of a 100 uA vbn copy that feeds vring with 0.7 mA, its gate
                filtered to vdda, and 500 pF of decoupling on vring
ring_vco        four pseudo-differential inverter stages on vring, NMOS footers on vctrl beside an always-on footer,
                a 5-bit binary capacitor bank on every node
cml_div2        CML master-slave divide-by-2 with resistor loads, tails copied from vbn, clock pairs coupled from
                the ring and biased at 0.7 vdd
cml2cmos        AC-coupled self-biased inverters that turn the LO into a rail-to-rail clock
tspc_div4       two TSPC divide-by-2 stages, the 250 MHz feedback clock fb
cml_driver      CML predriver (1.0 mA, 300 Ohm loads, 512-fin pair, 80 nm tail) and output stage (3.0 mA, 80 Ohm
                loads), tails on vtail
driver_bias     50 uA diode (vbn), the 1:60 mirror, the main and replica strings each held by a current loop, the
                auto-zeroed comparator and the mode switch onto vtail
instra_core     parent of every block above, the IP without its logic
instra_ctrl     the logic (``rtl/``)
=============== ==================================================================================================

Signals between the blocks
--------------------------

================== ================================ ===============================================================
Signal             From, to                         Meaning
================== ================================ ===============================================================
refclk             chip, to pfd and instra_ctrl     250 MHz reference, the logic's clock
fb                 tspc_div4, to pfd and logic      ring frequency divided by 8
up, upb, dn, dnb   pfd, to cp                       pump commands and their complements
vctrl              cp and loop_filter, to ring_vco  oscillator control, 0.34 to 0.53 V in lock
vdum               cp, held by ota5t                dummy node that takes the steered current while idle
vring              ring_feed, to ring_vco           the ring's supply, set by the feed's current (0.44 to 0.50 V)
vdda               chip, to ring_feed, cp, ota5t,   analog supply of the feed, the pump and the filter, at vdd or
                   loop_filter                      from a quieter supply of the same range
vbn                driver_bias, to cp, ota5t,       NMOS bias copied from the 50 uA diode
                   cml_div2, ring_feed
band<4:0>          logic, to ring_vco               oscillator band, a set bit adds capacitance (slower)
hold, holdb        logic, to vctrl_preset           preset vctrl during the band search
cp_en              logic, to cp and pfd             pump and phase detector enable, low while hold is high
main_s<31:0>       logic, to driver_bias            main string's tap select, bit k alone set at code k
rep_s<31:0>        logic, to driver_bias            replica string's tap select, same form
mode               logic, to driver_bias            1 resistive bias, 0 mirror
az, strobe         logic, to driver_bias            comparator auto-zero and decision clock
xchg               logic, to driver_bias            high in the start-up trim's first pass, switches nothing
comp               driver_bias, to logic            1 when the replica is above the diode's gate
vtail              driver_bias, to cml_driver       gate of both driver tails
iref50, irb, irr   chip bias generator              50 uA, 25 uA and 25 uA into the IP (irb and irr start
                                                    driver_bias's two current loops)
================== ================================ ===============================================================

The loop
--------

The charge pump sources and sinks 50 uA. The sink is a copy of the 50 uA diode, and the source is set by a replica
branch whose drain an amplifier holds at vctrl, so the two currents match within 5 % over 0.34 to 0.53 V at every
corner. The OTA buffer holds the dummy node within 5 mV of vctrl over the same window, so no charge is shared when a
pump switch steers. The loop filter is R = 6.0 kOhm, C1 = 16 pF and C2 = 0.444 pF, designed for the ring's gain
with vring held, 1.4 to 1.9 GHz/V over the corners at the lock point, with N = 8, a crossover near 10 MHz at tt, the
zero at a sixth of it and C2 = C1 / 36. With the doublet of the fed ring and half a reference period of sampling
delay, the crossover is 10.1 MHz with 69 degrees of margin at tt, and 6.4 to 12.5 MHz with at least 62 degrees over
the corners' gains with R and C 20 % either way (model, by hand). The loop's parameters are measured at each corner
by the
model bench, which prints the bandwidth and phase margin that follow.

The PFD is tristate. Its reset passes through a kit NAND of up and dn, a second kit NAND with cp_en and four kit
inverters, which give a reset pulse of 53.4 ps at tt (cp bench in CI on commit 4bd2835, schematic) and remove the
dead zone. While cp_en is low both flops stay in
reset, so the first comparison after the pump's release starts clean. cp_en drives the second NAND's lower device,
which holds that NAND's inner node at vss.

The oscillator's bands are set so that 2.000 GHz at the preset of 0.6 vdd falls inside the band range at every
corner. Each ring node carries 10 fF of fixed load and a bank of 3.0 fF units (3, 6, 12, 24 and 48 fF), which puts
2.000 GHz at the preset on band 6 at ss, 11 at tt and 17 at ff on the fed supply (vco bench with ``signoff sim`` on
the work tree of 2026-12-23, schematic). The band search starts at band 16 and halves its step, so at ss it tries
band 4 at most and at tt band 8. The fastest band reaches 3.29, 2.90 and 3.63 GHz at tt, ss and ff at the top of
vctrl, and the divider chain gives fb at an eighth of the ring in every band (Divider chain). The band search picks
the band, and the loop then pulls vctrl to the lock point. The preset sits
near the middle of the pump's window, so that the lock point stays inside 0.34 to 0.53 V.

The oscillator's supply
-----------------------

The ring does not run from vdd. ``ring_feed`` sources a fixed 0.7 mA into the ring's own supply node vring, and vring
settles where the ring's mean current equals it, near 0.45 V at ss, below 0.45 V at tt and ff. The frequency then
follows vctrl through the footers and follows vdd only through the feed's output conductance. The feed copies vbn
into 100 uA with a 128-fin NMOS on half the diode's source resistor, and a PMOS diode mirrors it 1 to 7 into a
2240-fin, 80 nm source. The source runs at 0.3 uA a fin, in weak inversion, and keeps about 0.21 V across it at ss,
where vdda is 0.665 V. Its gate reaches the diode through 2 kOhm with 100 pF to vdda. The capacitor makes
the source's gate ride on vdda, so a supply ripple leaves its gate-source voltage alone, and the filter's 0.8 MHz
corner keeps the copy's, the diode's and vbn's noise out of the ring's current above it. Below the corner that noise
and the 2 kOhm's own 5.7 nV/rtHz reach the ring seven times over, where the loop's gain suppresses them, and above
it only the source's own noise reaches the ring. The jitter estimate carries the feed as a source of its own.

A ripple on vdda moves the feed's current by its output conductance, about 0.45 mS at ss, and that current divides
between the ring (a few mS of mean-current slope) and the 500 pF on vring (31 mS at 10 MHz). So vring moves by
about 1/70 of the ripple at 10 MHz and less above. A ring held at a fixed supply moves by 5 to 6 GHz/V of vring, so
1 mV of ripple moves the ring by 0.09 to 0.13 GHz/V at 10 MHz and by 0.03 to 0.05 GHz/V at 50 MHz, against the
3.13 GHz/V that the ring pushed when it ran from vdd. At DC the decoupling no longer helps, and the pushing is the
feed's output conductance over the ring's slope: 0.470, 0.545 and 0.500 GHz/V at tt, ss and ff at the lock point
(vco bench by hand on commit 646a33b, schematic).

The spur at the LO for 1 mV peak of ripple at fm follows from the ring's measured deviation delta_f through the
loop's supply transfer H_s(fm) from the model, halved by the divide-by-2:

    spur = 20 log10(delta_f / 2 / (2 fm)) + 20 log10 |H_s(fm)|

where delta_f / 2 is the LO's deviation and |H_s| is the loop's peaking (above 1) or suppression (below 1) of a
frequency disturbance at fm. The check on the ring as it ran from vdd: 3.13 GHz/V gives delta_f = 3.13 MHz, so
1.565 MHz at the LO and 20 log10(1.565 / 100) = -36.1 dBc at 50 MHz before the loop's 1.7 dB of peaking. The model
bench measures delta_f from a sine on vdd and vdda, both tones demodulated from one run over two cycles of 10 MHz, at vctrl 0.34 V,
the lock point and 0.53 V, and the rows take the worst of the three at every corner.

The same node gives the ring two gains. A fast change of vctrl meets vring held by the 500 pF, so the ring moves by
its held-supply gain, 1.755 GHz/V at tt. Over a time constant of 79 ns (118 at ss, 49 at ff) vring settles to the
ring's new current balance, which moves it against the change, and the gain falls to 0.915 GHz/V (vco bench by hand
on commit 646a33b; 1.39 to 1.87 GHz/V held and 0.64 to 1.12 GHz/V settled over the corners). The loop sees the held gain at its 10 MHz
crossover, and the doublet of the two lies near 1 to 2 MHz, where the loop's gain is high. The model carries both
gains and the time constant, measured at every corner.

The feed is a plain mirror with no loop of its own, so it starts as soon as vbn does. The 200 ns of its gate filter
and the 500 pF charged by 0.7 mA put vring within 1 % of its settled value, with the ring at full swing, 1,372 ns
after a 1 ns supply ramp at tt, 1,876 ns at ss and 921 ns at ff (references bench by hand, schematic), and 1,933 and
907 ns at the two crossings. The row ``ring_supply_start`` holds it under 2 us at tt, ss and ff, and the chip
releases the logic's reset no sooner than 2 us after vdd, vdda and iref50 are up.

A supply that drifts slowly across the whole 0.665 to 0.735 V range after the band search moves the lock point by
the DC pushing over the settled gain times the drift. The oscillator bench checks it statically at every corner: the
lock point moved by the pushing over the settled gain times the whole 70 mV, either way, because the search may
have run at either end of the range, must stay inside the pump's 0.34 to 0.53 V window, and
``supply_drift_window`` is the least margin left (47.4, 24.3 and 40.1 mV at tt, ss and ff, vco bench with ``signoff
sim`` on the work tree of 2026-12-23). The loop bench steps the supply by 35 mV in 1 ns in the settling run, 100
reference cycles after the settling rule holds, and judges the slips, the logic's lock output and vctrl's margin to
the window (Settling rule). The pump, its buffer and the filter share the feed's supply
port vdda, so a chip can feed all of them from a quieter supply than the logic's.

Divider chain
-------------

``cml_div2`` is a master-slave pair of CML latches, each with a 0.4 mA tail copied from vbn and 680 Ohm loads. The
ring's outputs swing from 0 to vring, about 0.4 V, so a clock pair driven straight from them would cross near 0.2 V,
where both clock devices are nearly off and the tail collapses at every crossing. The clock pairs therefore take the
ring through 50 fF and sit on a 0.7 vdd bias through 20 kOhm, a high-pass near 150 MHz, below the slowest band. The
held output stays at 108 mV or more in every band at every corner and crossing (INSTRA datasheet, Divider
chain), where ``cml2cmos`` switches at zero. ``cml2cmos`` is AC-coupled and self-biased at its own trip
point, turns the LO into a rail-to-rail clock and clocks ``tspc_div4``, whose output fb goes to the phase detector
and the logic.

The band search can try any band, so the chain must give fb at an eighth of the ring in all 32 of them. The model
bench, and the chain bench at the two crossings, step the ring on its feed through every band at the preset in one
transient, with the chain, the driver and 1 pF per side loaded as in the core. Each band is read from its band change
to the next, about four ring periods: every ``cml2cmos`` period that ends there must hold two ring edges, and every
fb half period two ``cml2cmos`` edges. ``divider_bands`` counts the bands that miss at tt, ss and ff, and
``divider_bands_cold`` and ``divider_bands_hot`` at the crossings. The model and the logic bench take each band's
division from the sweep. The divider bench also drives the chain from a stimulus ring at 3.5 GHz at every corner
(``divider_3g5``).

Driver bias and trim
--------------------

The output tail and the diode are built alike, 60 to 1 in fins, each with a source resistor that drops about 100 mV,
so that a voltage error moves the current less. The predriver tail has 4352 fins at l = 80 nm on the same 1:20 source
resistor, for less flicker, and runs within 1 % of a third of the output tail at every corner and crossing. In
the fallback mode the tail gate is the diode's gate, a 1:60 mirror of iref50. In resistive mode the tail gate is the
top of the main string, and the trim makes that voltage equal to the diode's gate voltage. The main code resets to
16, mid-span, so that the string's top sits near its trimmed value when the first trim moves the driver to the
resistive mode.

The string is impedance-scaled. A tail gate set by a current through a resistor carries the resistor's 4kTR and the
current's relative noise times the gate voltage, while the mirror's own noise is the 64-fin diode's flicker, 18.6 to
38.4 nV/rtHz at 1 kHz over the corners and crossings (``sizing/noise.py`` and the driver bench, schematic). A 13.9
kOhm string at 25 uA left only 14.4 nV/rtHz of 4kTR, so no quieter current could win by 6 dB. Each string is
550 Ohm, carries 0.45 to 0.9 mA and has 3 nV/rtHz of 4kTR.

No current from the chip's bias generator is quiet enough for that string, so each string has a current loop of its
own. The loop's PMOS output (4096 fins, l = 80 nm, 75 Ohm source resistor) drives the string's top. A sensing pair of
two 4096-fin, l = 80 nm NMOS devices in series holds a tap of the string at its gate voltage, so the top is that
voltage times the ratio of the whole string to the part under the tap. A PMOS copy at half the output's size gives
the pair half the string current, which puts the pair in weak inversion at 0.055 to 0.11 uA a fin and its gate at 0.11 to
0.28 V over the corners, about 0.7 of vbn. The pair's drain drives a 32-fin NMOS into a 32-fin PMOS diode, which
gates the output and the copy. 100 pF on the pair's drain, in series with 20 Ohm, is the dominant pole. Because the
pair's bias follows the string current, the loop holds itself. With x the pair's I/gm over its gate voltage (0.15 to
0.45 over the corners), the copy's and the output's own noise pass by x / (1 - x) and the pair's own noise by the
ratio over (1 - x), and the loop's gain is (1 - x) of what it would be with a fixed bias. The source resistors keep
the first small.

At -40 C the pair's gm in weak inversion puts the unity gain of a plain 100 pF at 75 to 89 MHz, close to the pole of
the string's top with its 2 pF and the driver's tail gates, where the margin at ff was 41 degrees. The 20 Ohm puts a
zero at 80 MHz at tt, which gives 69.4 to 81.3 degrees of phase margin and at least 15.4 dB of gain margin at every
corner and crossing (references bench in CI on commit 96ec3dc, schematic). A larger resistor pushes the crossover
into the higher poles and loses gain margin (40 Ohm left 10 dB at ff, by hand).

irb and irr each take a 16-fin diode whose 4-fin copy draws 6.4 to 6.6 uA from the loop's PMOS diode and starts the
loop from a supply ramp. A 2-fin PMOS switch in series with that copy is gated by a watch node, which a 16-fin PMOS on
the loop's gate drives against a 1-fin copy of the start diode (1.6 uA). Once the loop's output carries current, the
watch node rises to within 0.1 V of vdd and the start is switched off. If the loop stops, the 1.6 uA pulls the node
low and the start returns. The loop has no zero-current state: with the supply up, a sweep of the pair's drain from
0 V to its operating value finds one operating point at every condition (by hand on commit 31a85c8). Neither the
generator's current nor its noise reaches the string, and a 10 % step of the generator moves the tops by at most
0.57 ppm (references bench in CI on commit 96ec3dc, schematic).

The code moves the tap. The ratio steps from 0.7 to 1.3 times 1.54 in 31 equal relative steps of 2.0 %, and the
replica's taps sit half a step higher. Each of a string's 32 taps reaches the pair's gate through one 512-fin NMOS
switch, gated by its own bit of the string's select word, and the logic sets exactly one bit of each word. No switch
carries current, so the switch is sized for its noise and its pole alone. Its 13 to 26 Ohm gives under 0.7 nV/rtHz,
and with the pair's 0.5 to 0.6 pF of gate it adds a pole above 1 GHz. Leakage through the off switches moves the
string's top by under 0.15 mV at any code (operating points by hand on commit ee0eb83, schematic). The tap strings
and their switches are written by ``scripts/write_tap_strings.py``. The comparator compares
the replica's top with the diode's gate. Counting the replica code up from 0, the first code at which the replica
rises above the gate is therefore the code nearest the target, which the main string then takes.

Both strings have a loop each, and they match within a tenth of a code (the sensing pair has 0.33 mV of threshold
sigma), so the exchange of the earlier design is gone. ``xchg`` is still a port of driver_bias and switches nothing.
The logic still runs the start-up trim with and without it, and the two passes find the same code within a
decision, so the stored difference is 0 or 1 and a retrim adds it as before.

At ss, -40 C and 0.665 V the output device keeps 4kT/q of Vsd up to code 26, against the trim's code of 15 there,
and at ss, 125 C the loops keep 66 degrees and 250 mV of Vsd at code 25, two above the trim's code. The references
bench checks the loops at codes 0, 16 and 20 at every corner and crossing, from a supply ramp, for a 10 % step of the
generator's current, and for phase and gain margin by an AC loop break. Each of its operating points starts from the
ramp's last sample of every node, because ngspice finds no operating point from a cold start at ff and at ss, -40 C,
0.665 V.

The comparator is auto-zeroed. Two preamplifier stages of gain about 6 each (33 to 37 in all at tt) store their
offsets on 400 fF input and 50 fF coupling capacitors while ``az`` is high, and the latch side of the 50 fF output
capacitors is held at vdd. A clocked latch with a 32-fin input pair and 8-fin cross pairs decides on the rising edge
of ``strobe``. ``az`` is high while the comparator is idle, ``strobe`` rises at least two reference cycles after
``az`` falls, and ``comp`` is valid about 1 ns after ``strobe`` and holds until the next strobe.

Error budget of the trimmed tail by hand, worked at ff where the tail's sensitivity to its gate voltage is highest
(about 3.1):

=============================================== ============ =================================================
Error source (tail error, limit 8 %)            Budget at ff How it is held
=============================================== ============ =================================================
quantisation, half a step                       3.1 %        equal relative steps of 2.0 %, half a step in the
                                                             replica
comparator residual offset and kT/C noise       0.3 %        0.25 mV rms at the input
diode against tail mismatch                     3.2 %        at least 64 fins in the diode (worst of 20 samples)
main loop against replica loop                  0.9 %        two 4096-fin devices in each sensing pair
gate leakage and switch noise at the tap        0.3 %        no switch carries the string current
total                                           7.8 %
=============================================== ============ =================================================

The comparator's residual is about 0.2 mV of latch offset and 0.16 mV of kT/C noise at its input (0.9 % of tail a
mV at ff). The sum is linear and each term is taken at its worst sample, so the trim bench's samples land well
inside it.

The trim bench follows the logic's sequence in operating-point and transient steps rather than running the RTL.
Every device of driver_bias and cml_driver takes a threshold shift of 15 mV / sqrt(nfin), from seeds 7001 to 7020.
Each code's operating point is taken from code 0 upward as the logic steps, starting from a transient that holds
every code for 60 ns, and each code within 1.5 mV of the diode's gate is decided in a transient with the logic's
timing (az falls, strobe rises 8 ns later, comp is read 1 ns after strobe). The kT/C noise, which ngspice's devices do
not carry in a transient, enters as a seeded shift of vbn for each decision. One sample trims at start-up at -40 C
and is retrimmed twice at 125 C, and another the other way, at the corner's process and supply. A sample whose trim
fails or ends in the mirror counts as 100 %. As the logic does every 65.5 us, the bench retrims a drifted sample until
two retrims in a row agree, at most six times, and its code moves only then.

Driver noise
------------

The driver bench estimates the driver's additive phase noise at 1 kHz in both modes and its period jitter in the
resistive mode. ngspice has no periodic noise analysis and its devices are silent in transient, so both are
estimates from simulated sensitivities and device noise. iref50, irb and irr come from PMOS sources of one bench bias
generator, a 16-fin diode shared by a private source for each output. The generator's flicker reaches the fallback
through iref50, and the resistive mode only while a start device is on.

Both modes are compared at 3.0 mA. The resistive mode runs at the main code whose tail lies nearest 3.0 mA at its
operating point, one step from the trim's code or at it, and the mirror runs with the generator's current scaled so
that its tail is 3.0 mA within 0.2 %. Both tails must then lie within 2.5 % of 3.0 mA in the transient and both
swings must reach 400 mV, or the bench stops. Row 5 is judged at the worst of the generator's sources, each anywhere
between silent and its stated level, so the gain is taken in four cases: every source at its level, every source
silent (the IP's own devices alone), iref50's own source silent, and iref50's own source and the shared diode silent.
The row's figure is the least of the four. Each case comes from the same noise runs, because every device's share of
vtail's noise is listed at every offset of one .noise sweep, ten a decade from 1 kHz to 1 GHz, and a silent source's
share is left out.

The sensitivities are found in the resistive mode at the compared code. One transient carries charge kicks
(8 ps wide, 0.3 to 1 fC) at six sites: the output and predriver tails, both common nodes, outp and pre_p. Each site is
kicked 15, 55, 120 and 330 ps before a rising edge and before a falling edge, one kick every two LO cycles. Each edge
shift is read against the edge before its kick, and the n side is the p side half a period later. Five more
transients each carry a steady voltage in series with a gate, where the gate-referred noise that it stands for sits:
3 mV at vtail (both tails), 4 mV at inn (Npre_b), 3 mV at Nout_a's gate and 3 mV at each tail's gate alone. They give
the mean edge shift per volt of each, and replace the kick sums for the slow noise of the tails and pairs, whose kick
responses cancel within the cycle. vtail's noise takes the slope of both tails together. Each tail's own noise and
its source resistor take the slope of that tail alone, because the two tails move the edges in opposite directions
(at ss -114.9 ps/V for the predriver's tail and 47.4 ps/V for the output's, -64.7 ps/V together). A current into inn
or pre_p is not used, because it would also move the divider's latch or Npre_b's drain. The load and source
resistors are read from the netlist.

.noise gives each driver device's drain-current noise (flicker and white) at each kick phase, on the terminal voltages
that the device has there. It also gives vtail's noise in each mode, with each bias device's share. A slow source
moves the mean of the rising and falling edge by its sensitivity times its noise. The phase noise is
L(f) = (2 pi f0)^2 S_t(f) / 2. The period jitter sums the squared period changes of the kicks, weighted by each white
source's density at that phase, plus each slow source's edge spectrum times 4 sin^2(pi f T).

From the driver bench in CI on a fresh clone of commit 971d80a, schematic, both modes at the same tail current near
3.0 mA. The datasheet adds the crossings.

=========================================== =========== =========== ===========
Driver noise, schematic, estimate           tt          ss          ff
=========================================== =========== =========== ===========
resistive mode at 1 kHz, dBc/Hz             -174.0      -167.1      -182.2
fallback, generator at its level, dBc/Hz    -149.5      -145.9      -155.1
fallback, generator silent, dBc/Hz          -164.7      -160.3      -170.5
gain, least case, dB (min 6)                9.35        6.78        11.71
period jitter, resistive, fs (max 300)      153.7       203.1       141.4
=========================================== =========== =========== ===========

The string and its loop give 4.3 nV/rtHz at vtail at 1 kHz at tt by hand (3.55 of it from the sensing pair 2.5, the
string's foot and head 1.5 and 0.8, the mode switch 1.2 and 0.9, the copy 1.1), about 15 dB under the fallback
diode's 25.6 nV/rtHz, so the resistive mode's noise at 1 kHz is the driver's own. At ss it is mostly the input pair's
flicker (31.8 % each device), then the predriver tail (6.1 %) and the output tail (4.2 %). With the generator silent
the fallback is the diode plus that same noise, and the diode reaches the LO through vtail's slope, the difference of
the two tails' opposite slopes. A 1280-fin, 20 nm predriver tail took a slope two to three times larger than vtail's
and its own flicker capped the gain at 2.9 to 4.7 dB (``doc/attempts/driver_pn_gain-1.rst`` to
``driver_pn_gain-3.rst``). The predriver tail now has 4352 fins at l = 80 nm, so its gate-referred flicker is about
11 dB under that of the 20 nm copy, and the larger tail also made vtail's slope two to three times steeper (-64.7
against -28.6 ps/V at ss), which raises the diode's share by about 7 dB. The input pair has 512 fins a side, because
the steeper slopes raised its share too. The gain was 6.97 to 12.41 dB at every condition in that attempt
(``doc/attempts/driver_pn_gain-4.rst``), and is 6.78 to 11.71 dB with the divider's coupled clock pairs. Over part of each cycle at ss the output tail's drain dips 28 mV under its
saturation margin while the pair crosses, with 67.5 mV of mean margin.

Above 1 MHz the resistive mode's noise rises to a peak just above the bias loop's crossover and falls again past it
(``doc/plots/driver_phase_noise.png``). The peak is the noise of the loop's second stage, the 32-fin Nmain_amp and
the 32-fin PMOS diode Nmain_diode that gates the 4096-fin output. The loop suppresses that noise by its gain, so it
grows with the offset up to the crossover. Above the crossover the output carries it onto the string's top unchecked,
until the pole of the top's 2 pF, the string and the tails' gates rolls it off. In the driver bench's .noise of vtail
by device at tt, Nmain_amp gives 0.37 nV/rtHz at 1 MHz and 11.7 at 100 MHz, Nmain_diode about the same, and together
they carry 16.2 of vtail's 16.9 nV/rtHz there. The string's own resistors stay flat instead (Rmain_foot 1.43 nV/rtHz
up to 30 MHz), and the filter of the string's top only lowers every share past the peak (Rmain_foot 0.17 nV/rtHz at
1 GHz). vtail's peak follows the loop's crossover over the corners: 31.6 MHz at ss against a unity gain at 16.7 MHz,
63.1 MHz at tt against 48.9 MHz and 125.9 MHz at ff against 108.9 MHz. These come from the driver bench by hand with
``signoff sim`` on the work tree of 2026-12-22 (on commit 5d39473, schematic, estimate) and from the references
bench's main loop at code 16 in the ``signoff run`` of CI on commit 5c9504f. The resistive mode stays 25.9 dB or more
under the loop's own LO noise at every offset up to 500 MHz, half the LO frequency, above which the LO's phase noise folds, so the LO's far-out floor is the loop's (INSTRA datasheet,
Driver noise), and the second stage keeps its size.

The logic
---------

``instra_ctrl`` runs on refclk with an active-low asynchronous reset that is released synchronously, two cycles
after ``rst_n`` rises. fb is a second clock domain with a reset synchroniser of its own. Three free-running 8-bit Gray
counters run on fb. The first advances on every rising fb edge and the second on every falling one, and both serve
the lock detector through the runt filter (Lock). The third advances on every second rising fb edge and serves the
band search, because a fast trial band runs fb at up to 437 MHz (a 3.5 GHz ring), where a code that moved on every edge could move twice between two 250 MHz samples. Each counter is sampled in the refclk
domain through two-flop synchronisers. The logic adds the difference of successive samples into a 12-bit edge count,
so that no window up to 256 cycles can wrap it, and differences that count at the ends of each counting window. Each
bit of ``temp_code`` is synchronised, and a code is accepted once it has been stable for 4 cycles. Each trim code is
decoded to its 31-bit thermometer word (``therm_decode``, bit k set for k at or above the code), and the tap select
word is taken at the word's edge: select bit k is set where thermometer bit k is set and bit k - 1 is clear, with
bit 31 read as set and bit -1 as clear. band, hold, holdb, cp_en, main_s, rep_s and mode leave the logic from
registers clocked on the falling edge of clk, so no decoding glitch reaches a switch, and none switches while the
phase detector compares on the rising reference edge. The pump's release, the mode change and the retrim's code
steps therefore land half a period from a comparison. lock, strobe, az, xchg and the read data change on the rising
edge. Yosys synthesises it (``read_slang``) with no latch.

The phase detector is held in reset while cp_en is low, so its flops start clean on the first edge after the pump's
release.

Start-up
~~~~~~~~

The IP starts by itself after reset, because the enable bit resets to 1. The band search and the trim run side by
side. The preset is off in reset and while the loop is disabled, because its divider draws up to 0.7 mA. The
search leaves its idle state on the third rising edge after reset release (E3), and ``hold`` rises at the falling
edge after it, 3.5 cycles after the release. The output register gates ``hold`` with the loop's enable, so a disable
written on E3 keeps ``hold`` low. The first count starts 31.5 cycles after ``hold`` rises. With band override set,
the search skips its decisions and releases the preset after the same 32 cycles.

The band search holds vctrl at the preset (``hold`` high, ``cp_en`` low) for 32 cycles at band 16. It then decides
the five band bits from the most significant. For each bit it waits 8 cycles after the band change and counts every
second fb edge over 128 reference cycles, so the target is 64. A count above 64 means that the ring is fast, so the
bit is set (slower). A count below half its target means that a divider has dropped edges, so the count is read as
fast and the search moves to slower bands. After the fifth decision the search counts the chosen band over 256
cycles (target 128), then its neighbour on the side that the chosen band's own count points to, and keeps the one
whose count is nearer the target. Then ``hold`` falls and ``cp_en`` rises. The last count register shows the
search's counts doubled, in fb edges. The chain gives fb at an eighth of the ring in every band at the preset
(Divider chain), so each count the search takes is its band's own frequency.

A ring that really runs under half its target (the slow bands at ss) would be read as dropping edges and sent to
ever slower bands. A search that ends on a band whose own 256-cycle count is still under half therefore runs once
more, and reads such counts as slow.

The trim counts the replica code up from 0. After each code change it waits 16 cycles for the replica to settle,
lowers ``az``, raises ``strobe`` two cycles later, reads ``comp`` three cycles after that and raises ``az`` again,
22 cycles a code. The late read lets a stopped reference (Reference watchdog) discard a decision strobed on the first
edge after the reference returns. The trim stops on the first code at which ``comp`` is 1. A flip at code 0, or none
by code 31, is a trim failure, which selects the mirror (``mode`` low) and sets a status bit. The start-up trim makes one pass with
``xchg`` high and one with it low. The code of the exchanged pass goes to the main string at once and ``mode``
rises. The difference between the two codes is stored (register 0x8). With the trim overridden and the mirror
forced, no code is needed, so the first trim counts as finished at once. ``mode`` still needs a code from a trim or a
register write, so clearing force mirror then leaves the driver on its mirror.

Search failure
~~~~~~~~~~~~~~

The search fails when the second pass still ends on a band whose 256-cycle count is under half its target, or when
it ends on band 0 with the ring slow, or on band 31 with the ring fast, more than an eighth of the target away. That
is over one band step and beyond the pump's vctrl window. A dead fb fails this way, because it counts nothing, and so
does a ring that can't reach 2.0 GHz in any band. On failure the preset stays on with the pump off, the search-failed
status bit is set, and the search runs again after 4096 cycles (16.4 us) or at the next enable or restart. The bit
clears when a later search ends on a band, or on a disable. While it waits, the band stays at 16, which keeps the
ring within the dividers' rating. A failed search with fb dead takes 1914 cycles from reset release (two passes,
logic case ``fb_stuck_from_reset`` in CI on commit 4bd2835, RTL around the plant model).

Lock
~~~~

Lock is asserted when the fb count of each of N consecutive windows of W reference cycles is within one of W, and the
first trim has finished. The windows run only while the pump is enabled, after the band search has released vctrl, and
their history is cleared whenever the pump is disabled. N and W are registers (8 and 32 after reset), so that a
transistor run can use short windows. A window length written while the windows run takes effect at the next window
boundary, and the windows start at the pump's release with the length and count that stand then. The first trim
finishes when it succeeds, when it fails into the mirror, when a code is written by register, or at once under trim
override with the mirror forced. Later retrims never drop lock. A disable or restart clears the first trim's result
unless the trim is overridden, so a written code survives a disable under trim override.

If the windows have not agreed N times in a row within N + 16 windows of the pump's release (768 cycles, 3.1 us,
with the windows that stand after reset), the band is given up. The loop then returns to the preset and the search,
as after a loss of lock. A second timeout without lock in between fails the search (Search failure), so a band that
counts right but can't lock ends in the failed state rather than in an endless round. Once the windows have agreed,
lock waits for the first trim, and a window off by two or more meanwhile restarts the timeout where it stood.

With band override and resume set, an enable or a restart starts the pump at once in the override band, without the
preset and the search, and keeps vctrl as it stands. This serves a relock from a stored band after a short disable.
The skip is decided when the search leaves its idle state, so the enable must be written after the loop was
disabled, because the search leaves idle on E3 after reset. Writing the enable bit while it is already 1 is no new
enable. If such a resume times out, the override band is dropped until the next enable or restart and the full search
runs. A loss of lock after a resume, or a timeout or a loss of lock without resume, reruns the preset and returns to
the override band after it. The trim is not rerun by resume: under trim override the written
code holds, and otherwise a disable has cleared the first trim, so the driver is back on its mirror and the start-up
trim runs again. The lock detector starts its windows when the pump is enabled, with the length and count that stand
then, and lock rises on the rising edge that ends the last window.

Once locked, the signed count difference of every window is summed from the moment of lock, and lock clears when the
sum reaches three in magnitude. A window off by two or more clears it at once. A locked ring stays within one count
in all, while a ring 0.7 % off frequency reaches three within about 450 cycles. A loss of lock sets a sticky status
bit and reruns the band search. A fb that stops while locked clears lock at the end of that window, or of the next
one when it stops in a window's last four cycles (two in the synchroniser and two in the runt filter), and the search that follows fails as above.

A runt on refclk adds a clock edge and would shorten one window by a reference period, which the sum would keep.
A runt filter between the edge counts and the lock detector therefore looks for it. fb's falls lie half a period from
refclk's edges in lock, so every reference period holds exactly one fall, while each period's rise count is ambiguous
by one. The lock windows therefore count falls, so a window that holds a runt reads one count short and never two. A
period without a fall, with single falls in the three periods before and the one after, and a missing rise in the
same or an adjacent sample is taken for a runt. The filter gives the period without a fall its count back, so the
window that the runt shortened reads true, and sets the sticky runt bit (register 0x9, bit 1). It holds the counts
two samples for this, so lock sees fb two cycles later than the counters.
A slip whose phase moves less than a quarter fb period a cycle misses its rise at least two samples from its fall,
so every slip stays in the sum. The rule fails where the runt's own pump pulse pulls fb's rise across the logic's
sampling edge (up to 183 ps early at tt in the plant). The rise then goes missing about 25 cycles after the fall,
exactly as for a slow slip, and the runt is counted as one. The plant also shows that a runt more than 1.5 ns
before the next reference edge lets the following real edge through the phase detector, so the loop slips forward a
cycle and the count sees that slip.

Reference watchdog
~~~~~~~~~~~~~~~~~~

Every detector above is clocked by refclk, so none of them acts while refclk is stopped. A watchdog in the fb domain
does. A toggle in the refclk domain changes every 8 reference cycles, and the fb domain counts its own cycles since
the toggle last changed, through a two-flop synchroniser. After 30 fb cycles without a change, which with the
synchroniser is at most 32 fb cycles after the last reference edge, it raises ``missing``, and the lock output is the
lock register gated by ``missing``. The toggle changes every 14 cycles of a 437 MHz fb, so a running reference never
trips it, and a count well under one 256-edge modulus of the Gray counters means that no outage can alias into a
clean window. Because the count starts at the toggle's last change, which can lie 8 reference cycles before the
stop, a stop of 24 fb cycles may already trip it at a fb of 250 MHz. The status register's lock bit is the gated
output.

``missing`` is synchronised back into the refclk domain. When refclk returns, its rising edge there clears the lock
register, sets the sticky reference-lost bit (and the loss-of-lock bit if the loop was locked) and reruns the search,
so lock comes back only through the search and the window rule. While the synchronised ``missing`` is high, a trim
pass in progress is dropped and no decision is taken, because the comparator held its auto-zeroed offset through the
outage. A start-up trim then starts again from code 0 with the exchange, with the driver back on its mirror, and a
retrim runs again as a fresh pair. ``missing`` clears after the fb domain has seen two
changes of the toggle, at least 8 reference cycles after the return, long after the refclk domain has sampled it.
``missing`` reaches the lock output and status bit 0 without a synchroniser, but it rises only while refclk is
stopped and falls only after the lock register has been cleared, so the gated lock never changes between two
running refclk edges. The SDC bounds that path to one fb period.
With fb stopped as well, nothing runs to detect the stop. The fb domain leaves reset only after the refclk domain,
so a fb that runs before refclk starts is not taken for a stopped reference.

Retrim
~~~~~~

A retrim runs without the exchange and adds the stored difference to its code. The main code changes only when two
successive retrims agree, and then moves one step every 250 cycles (1 us), so that the LO amplitude changes smoothly.
An accepted change of the temperature code starts two retrims back to back. A retrim also runs every 16384 cycles
(65.5 us) while locked, so that two agreeing retrims follow a drift within 131 us, under a tenth of a unit step even
at 10 C/ms. A retrim that fails once is ignored, and two successive failures select the mirror.

Implementation
~~~~~~~~~~~~~~

The flow bench takes the logic through the kit's stock OpenROAD flow on ASAP7 (``flow/config.mk``), synthesised at
the slow corner and repaired at the slow and fast corners, on one thread. Its SDC (``flow/constraint.sdc``) sets
clk at 250 MHz and fb at 437 MHz, the fastest that the dividers pass, with a 5 % derate. The two clocks are
asynchronous, and every signal between them enters a two-flop synchroniser. The SDC finds the synchronisers' first
stages and the reset synchronisers by their register names and bounds each path into them to one fb period, data
path only, with no hold check. No clock groups are declared, so a crossing that misses a synchroniser stays timed
and shows as a failure. The bench times the routed database one corner at a time and takes the power at the
typical corner with a stated activity. It stops after synthesis when the netlist misses setup by more than a whole
clk period with ideal clocks.

Ports
~~~~~

================================================ ========= ============================================================
Port                                             Direction Function
================================================ ========= ============================================================
clk                                              in        refclk, 250 MHz
rst_n                                            in        asynchronous reset, active low
fb                                               in        feedback clock from ``tspc_div4``
comp                                             in        trim decision, valid about 1 ns after ``strobe`` rises
temp_code[3:0]                                   in        chip temperature code, asynchronous
reg_we, reg_addr[3:0], reg_wdata[7:0]            in        register write port, synchronous to clk
reg_rdata[7:0]                                   out       register read data
band[4:0]                                        out       oscillator band
hold, holdb, cp_en                               out       vctrl preset and its complement, pump and phase detector
                                                           enable
main_s[31:0], rep_s[31:0]                        out       tap select words, bit k alone set at code k, bit 16 and
                                                           bit 0 after reset
mode                                             out       1 resistive bias, 0 mirror
az, strobe, xchg                                 out       comparator auto-zero and clock, current exchange
lock                                             out       lock indication, cleared within 32 fb cycles of a stopped
                                                           refclk
================================================ ========= ============================================================

hold and holdb come from their own flops and reset to 0 and 1. The register map and the start-up timing are in the
datasheet (Registers, Start-up and recovery).

Budgets
-------

============================================== ===========
Power at tt                                    mW
============================================== ===========
ring_feed and ring_vco (0.7 mA and its copy)   0.6
cml_div2, cml2cmos, tspc_div4                  1.1
pfd, cp, ota5t, driver_bias (loops 1.5)        1.8
cml_driver with predriver (3.0 + 1.0 mA)       2.8
logic (routed, flow bench)                     0.40
total, limit 20                                6.6
measured: analog (loop bench) and logic        5.45 + 0.43
============================================== ===========

The measured analog power is the locked transistor run's at tt, vdd and vdda summed (loop bench in CI on a fresh
clone of commit 5c9504f), and the logic's is the routed netlist's (flow bench).

============================================================================ =============
Jitter at the LO, 10 kHz to 100 MHz                                          ps rms
============================================================================ =============
oscillator with in-loop peaking (at or below -91 dBc/Hz at 1 MHz from 2 GHz)  1.8
ring feed, its source and its copy below the gate filter's corner            0.3 (2.1 at ff)
filter resistor                                                              0.6
charge pump and PFD                                                          0.3
dividers and driver                                                          0.3
total (root sum square), limit 5, reference taken as ideal and given apart   2.0
============================================================================ =============

==================================================================== ===========
Lock from reset                                                      us
==================================================================== ===========
preset hold and five band decisions                                  2.83
chosen band and its neighbour                                        2.11
loop settling (about 10 MHz, phase margin above 50 degrees)          1.0
lock detection, 8 windows of 32 cycles (overlaps the settling)       1.02
start-up trim, two passes of at most 32 codes (in parallel)          5.63
total with the longest trim, limit 15                                about 6.0
total with a second search pass (slow bands at ss)                   about 9.7
==================================================================== ===========

The lock time at each corner comes from the model bench, which steps the sampled loop with ``instra_ctrl`` from
reset.

Jitter estimate
---------------

The model bench estimates the LO's integrated jitter from 10 kHz to 100 MHz at each corner, with the reference taken
as ideal. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an
estimate from simulated sensitivities and device noise. Every source is carried to the LO as excess time, which the
divide-by-2 keeps, and is integrated as in "CMOS Low-jitter Clock Driver Design", section 2.2.

The ring's impulse sensitivity comes from one transient of the ring at the lock vctrl with its divider load, at 200
steps a cycle. The transient puts 30 charges of 3 fC into the inner node p2, 3 cycles apart and each 1/30 of a cycle
later in phase. One least-squares fit of every output crossing, with a common period and one step per kick, gives the
delay per charge at each phase. Crossings within 1.25 cycles after a kick are left out while the swing recovers, and
the ring must hold its period within 0.2 % over the cycles before the first kick. The devices on p2 are analysed by
.noise at 24 frozen points of the unkicked cycle, with their terminals held at the transient's voltages and the
pull-down stack's foot left free. Each of three groups (main pull-up, latch pull-up, pull-down stack) is fitted as
white plus 1/f noise at each point and taken as one source whose size follows the cycle. The white part drifts the
phase by the cycle's mean of sensitivity squared times density. The 1/f part drifts it by the square of the cycle's
mean of sensitivity times the root of its 1/f coefficient, which gives the 1/f3 region. All eight nodes are taken as
p2, which errs high for outp and outn because the divider loads them.

The pump's output noise comes from .noise at the lock vctrl with up and dn both on. In lock they are both on for the
PFD's reset pulse, and outside it the pump steers into vdum. The white part is weighted by the on-time share
t_reset/T_ref (1.0 to 1.8 %) and the 1/f part by its square. The noise is referred to the PFD input by T_ref/Icp, the
charge-pump referral of "Recent Advances in Low Jitter CMOS Clock Generation Stimulated by FoM Definitions". The
filter resistor's 4kTR enters the pump node as a current through C1 and is referred alike.

Each divider and driver stage's edge jitter is the root of 2kT/C over its slope ("CMOS Low-jitter Clock Driver
Design", section 3.2), read from a transient of the ring, chain and driver at the lock vctrl. A CML stage's C is its
tail over the differential slope, and a CMOS node is taken as 1 fF, so both err high. The LO's divider counts its
master latch alike, the driver its predriver, and the fb path carries the divider, three cml2cmos inverters, two TSPC
stages and the PFD's two flops.

The PFD samples once a reference period, so the open-loop gain L is the continuous gain G = Icp Kvco Z/(N s) summed
over its aliases at multiples of 250 MHz. The ring's noise reaches the LO through (1 + L - G)/(1 + L), a filter
current through G (1 + L - G)/(1 + L), and an fb edge through G/(1 + L). The divider's and the driver's own LO edges
reach it directly.

The feed's current noise comes from .noise of ``ring_feed`` into vring held at its settled value, with the copy,
the diode, vbn's diode and the gate filter in the deck. It moves vring through the ring's and the feed's conductance
and vring's 500 pF, and the ring by its gain on vring, so it enters as a frequency noise of the ring below vring's
pole and is carried to the LO as the ring's own noise is.

The figures below are from the model bench in CI on a fresh clone of commit 971d80a (schematic, estimate); the free
ring's line is from CI on commit 4bdad15. The budget was set for the ring on vdd, and the fed ring exceeds it: the
ring on about 0.43 V of vring swings less and is 4 to 7 dB noisier at 1 MHz, and below the gate filter's 0.8 MHz
corner the feed's copy, diode and vbn noise reaches the ring seven times over. Every corner stays inside the 5 ps
limit.

======================================== ====== ====== ====== ======
Integrated LO jitter, model estimate     Budget tt     ss     ff
======================================== ====== ====== ====== ======
ring with in-loop peaking, ps            1.8    1.047  1.063  0.840
ring feed, ps                            0.3    0.956  0.457  1.280
filter resistor, ps                      0.6    0.483  0.606  0.470
charge pump, ps                          0.3    0.205  0.274  0.183
dividers and driver, ps                  0.3    0.073  0.116  0.058
total, limit 5, ps                       2.0    1.513  1.340  1.613
free ring L(1 MHz) from 2 GHz, dBc/Hz    -91    -93.3  -92.1  -94.0
======================================== ====== ====== ====== ======

On the ring as it ran from vdd, CI on commit 1899fe6 gave totals of 0.754, 0.934 and 0.619 ps. A reference with
100 fs of white edge jitter would add 31 to 42 fs in root sum square. ``doc/plots/phase_noise_tt.png`` shows the
sources at tt with the supply spurs for 1 mV of ripple at 10 and 50 MHz at the lock point (model bench in CI on
commit 971d80a, estimate, ``scripts/plot_phase_noise.py``).

Settling rule
-------------

The loop bench reads its figures from a settled loop. The loop counts as settled once the means of fb - ref over two
successive 32-cycle windows agree within 1 ps with no slip, and go on agreeing so at each of the next 31 cycles. The
second condition keeps a ringing response out: at ss the fed ring's slow doublet tail and the first overshoot once
gave two windows equal means while fb - ref still crept by 3 ps every 8 cycles. The bench runs a corner to the cycle
at which the sampled model, with the parameters measured at that corner, meets the rule, plus 96 cycles of margin.
It then checks the rule on the simulated data and fails if the rule never held. Lock, the static phase error and the
reference spur are read over the 32 cycles from the first cycle of the rule's run.

The supply step follows the settling window. A quarter period after the window the bench steps vdd and vdda
together by 35 mV in 1 ns (down from 0.70 V and above, up below it), and the run goes on for 100 reference cycles.
The bench prints the peak of fb - ref from the window's mean, the time from which it stays within 5 ps of that mean,
the slips, the logic's lock output over the 100 cycles and the least margin of vctrl to the pump's window. In the
settling run the behavioural ring carries the supply through its vring state: the ring's fitted DC pushing, its
response at 10 and 50 MHz and vring's time constant, all measured at the corner with the reference current held.
CI runs the step at tt; ss and ff run it by hand with ``--supply-step``, which holds CI under its CPU budget. A
settling run without the step holds vdd and vdda, where those supply terms are zero, so the bench then measures
neither the ring's supply response nor its DC pushing.

The whole transistor loop needs 117 to 220 cycles to meet the rule, at a 5 ps step (3 ps at ff), and takes 44 to 56
CPU-minutes a corner (schematic, the loop bench's whole run in CI on commit e04b1d6 at tt and by hand at ss and ff),
over the 30 minutes that the specification allows a corner's run. The loop bench therefore runs two runs at every
corner, and each figure names its run:

* The settling run. The ring and the dividers are one behavioural block, ``ring_divided`` (in ``benches/behavioural``),
  which keeps the ring's phase in cycles and gives fb alone, so no 2 GHz waveform is drawn. Its frequency is a
  quadratic in vctrl through four ring runs of the bench's own at the corner (10 mV either side of the preset and of
  the predicted lock point), its load on vctrl is the ring's measured mean current and pin capacitance, and fb's edge
  is the one that the bench's divider-chain run measures (10 to 90 %). The phase detector, the pump with its
  amplifier, the filter, the preset and driver_bias's reference diode that gives vbn are transistors, taken line by
  line from ``instra_core`` and ``driver_bias``. The driver, the trim part of driver_bias and the dividers' tails
  hang on neither vctrl nor vbn's current in the resistive mode, and the settling run never leaves that mode.
  ``instra_ctrl`` runs in the deck through ngspice's d_cosim with Icarus (``benches/cosim.py``), with the band and
  the main trim code written by register (the deck's shell holds the replica string at the same code, and comp is
  tied low) and lock windows of 4 cycles, 8 in a row. vctrl and the filter start at the preset. The logic starts
  with the loop disabled, and after its register writes the shell enables it with resume, so ``instra_ctrl`` raises
  cp_en on the falling reference edge half a period before the first counted edge, at which fb is 300 ps late. hold
  never rises, which the bench checks. The phase detector is held in reset until cp_en rises, so the pump's first
  pulse is that step alone. The run goes on to the rule and gives ``locked`` (with the logic's lock output high over
  the window and the transistor runs), ``phase_error_ps`` and one of the two spurs.
* The transistor runs: the whole IP on transistors with ``instra_ctrl`` in Icarus, started in lock. The logic starts
  from reset, and its shell writes CONTROL first with the loop disabled, resume and both overrides set (0x2C), then
  the band, the main trim code and lock windows of 4 cycles, 2 in a row, on the third to seventh reference edges (up
  to 25 ns). With the loop disabled, hold and cp_en stay low, and the driver takes the resistive mode once the code is
  written. A start-up run with the logic kept disabled, vctrl and the filter starting at the settling run's mean vctrl
  and the tail gate's node (the main string's top) at its operating point, measures the ring's frequency and finds the first fb
  edge after 35.7 ns. Two runs then keep the start-up run's reference through the writes, so that the band and the
  driver move at the same times in all three runs, and from 27.5 ns take the reference placed so that fb starts 30 ps
  late in one and 30 ps early in the other, beyond the settled offset. Where the run's phase lies, the reference has
  one short cycle (2.5 to 6.5 ns) between the two phases, while the pump is off. The shell enables the loop (CONTROL
  0x2D) two edges before the first counted edge, so ``instra_ctrl`` raises cp_en at the falling edge half a period
  before it, and raises lock on the eighth counted edge. Each run holds 10 reference cycles in the resistive mode, and
  in the late one the shell then sets force mirror (0x2F), so the logic moves the driver to its mirror for 8 more.
  Half the difference of the two runs is the loop's response to a 30 ps step. The drift of a start that is not quite
  in equilibrium is common to both runs and cancels. In start-up runs by hand (schematic, tt), vctrl moved by up to 2
  mV in 32 ns with the pump off, and the ring's frequency with it. Both runs must show one fb edge for each reference
  edge, the response a correction of the right sign (vctrl moves the step's way over the first three cycles, and the
  response shrinks by the tenth), and the logic's lock output high from the eighth counted edge to the end. They give
  ``fallback_locked`` (every fb edge of the late run within 50 ps over the 8 mirror cycles), ``model_error_pct`` (the
  model from the same step, with the ring on frequency, against the response over the 10 resistive cycles, as a share
  of the step), and ``power_mw`` and the other spur from the late run, from its second counted reference edge to the
  mode switch. The tail gate's node starts at its operating point but sits at the reset code for the 15 to 19 ns
  before the code is written, so the bench prints how far it stands from that point over the power window.

``locked`` is 1 when the settling run is locked over its window with the logic's lock output high, and the
transistor runs show the count, the sign and the logic's lock output. ``spur_dbc`` is the worse of the settling run
and the late transistor run.

The whole run (``make loop-whole CORNER=...``) stays as a hand run. It releases the preset 1.5 ns before the first fb
edge of a start-up run that holds the preset, places the first reference edge 300 ps from it, compares the model over
the whole settling and judges the fallback over the 32 cycles after the mode switch.

The whole run starts vring at the lock point's settled value while the preset holds vctrl, so the ring is still moving
toward its settled frequency at the preset when the pump starts. At tt its start-up run read 1.9809 GHz against 1.9883
GHz settled (whole run by hand on commit 5c9504f, schematic). The model therefore starts the ring at the start-up run's
frequency with vring's pull at the difference, which decays with vring's time constant, and settles where the ring's
settled frequency at the preset asks. The run settles to its static phase offset and the model to 0, so the model takes
the step from the mean over the run's settled window and carries that offset in its errors. The model error is the
largest difference over the settling, as a share of that step. At ff the ring also speeds up by about 11 MHz as vbn
settles after its release at 25 ns, which neither the ring bench's settled point nor the model carries, so the whole
run at ff holds the preset for 580 ns and the model starts the ring settled there (INSTRA datasheet, Closed loop).

A run that ngspice stops with "Timestep too small" runs again at the next smaller maximum step of 5, 3 and 2 ps; the
kit's gate-tunnelling term in the phase detector's devices stops runs at random points at larger steps.
