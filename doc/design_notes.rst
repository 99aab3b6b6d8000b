Design notes
============

Each note records a failure met while the channel was designed, with its cause and the fix. The first drafts of the four xschem schematics were typed out by a one-off script from reference SPICE netlists of the leaf cells, and compared device by device with them; that script is not kept, and the schematics have been edited as schematics since. Figures are from the schematic and name the run that showed them. Runs named ``signoff sim`` used ``signoff/velsense.toml``.

Second pole too low with a long mirror
--------------------------------------

With the mirror at W = 12 um and L = 3 um, M6 (8 x W at the same L) put about 2.5 pF on O1. The second pole then sat near 8 MHz, and the gain-8 loop lost phase margin quickly as Cc was reduced (34 degrees at a 5 MHz crossover, plain ngspice at tt during sizing). The mirror was first shortened to L = 2 um, which roughly halved the O1 capacitance and gave 65 to 73 degrees with Rz in place.

Offset sigma over the limit
---------------------------

The first sizing (pair W = 50 um, L = 2 um, mirror W = 10 um, L = 2 um) gave an offset sigma of 2.08 mV over 40 mismatch samples (``signoff sim ... offset --corner tt --samples 40``). The pair sat at a gm/ID of only 12 and the mirror at 11, so the mirror's mismatch reached the input almost one to one. The pair was widened to W = 140 um at L = 1 um (gm/ID near 17) and the mirror was made longer and narrower (W = 8 um, L = 3 um, gm/ID near 8). The same run then gave 1.15 mV. M6 follows the mirror's L, so it became W = 64 um, L = 3 um.

Power-down current at ff_hot
----------------------------

The first power-down run gave 242 nA at ff_hot (``signoff sim ... powerdown --corner ff_hot``). An operating point of the powered-down block showed 147 nA in XIA2 and 95 nA in XD2P. Both are short pfet_01v8 pull-ups (L = 0.15 um) that are off in power-down, and a short channel leaks far more than a long one at 85 C. Both now have L = 0.5 um, and the run gives 0.52 nA.

Warm-up bump at OUT
-------------------

With S0 at W = 2 um (NMOS) and 4 um (PMOS), OUT rose 46 mV above VREF during the warm-up at tt (wake bench). M7 turns on with PBIAS before M6 is fed through the mirror, and the difference flows through S0. S0 was widened in two steps to 30 um and 60 um (lvt). With the later fixes in place the wake bench at tt gives an excursion of 21 mV at +60 mV and 9 mV at -60 mV.

Weak O1-to-MIR link at ss_cold
------------------------------

At ss_cold with -60 mV in, the wake bench showed an excursion of 165 mV, with OUT first pulled down to 0.75 V during the warm-up and then undershooting to 0.27 V at the release (``signoff sim ... wake --corner ss_cold``). The link between O1 and MIR was an nfet_01v8 of W = 1 um. With both nodes near 0.7 V at 1.62 V and -40 C it was too weak to carry the pair's imbalance, since VN sits 53 mV above VP while OUT is held at VREF. O1 rose 0.26 V above MIR and M6 pulled OUT against S0. The link is now an nfet_01v8_lvt of W = 5 um, and the excursion at ss_cold is 37 mV.

Trapezoidal ringing in the wake bench
-------------------------------------

At ss_cold the wake waveform showed OUT and the supply current alternating between two values on every time step, long after settling. This was point-to-point ringing of the trapezoidal integrator at the 10 ns step limit, not a circuit oscillation. The transient benches now use ``.option method=gear``, and the ringing is gone.

Large nulling resistor and slew overshoot
-----------------------------------------

Rz of about 20 kOhm (L = 60 um) gave the best small-signal phase margin for its Cc, but the tail current through Rz moves O1 by I5 Rz during slewing, about 0.8 V, and the large-signal overshoot at the release grew. Rz was reduced to about 13 kOhm (L = 40 um) with Cc at 25 um x 25 um. The worst remaining overshoot is 51.6 mV at ff_cold with +60 mV in (``signoff run``), which is listed as open.

Noise analysis and measure
--------------------------

ngspice's ``meas`` does not work on a noise analysis. The noise bench runs a single frequency point at 10 kHz and prints ``inoise_spectrum`` directly.
