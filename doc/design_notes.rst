Design notes
============

Each note records a failure met while the channel was designed, with its cause and the fix. Notes after the section on the drawn core come from the extracted core unless they say schematic. The first drafts of the four xschem schematics were typed out by a one-off script from reference SPICE netlists of the leaf cells, and compared device by device with them; that script is not kept, and the schematics have been edited as schematics since. Figures are from the schematic and name the run that showed them. Runs named ``signoff sim`` used ``signoff/velsense.toml``.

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

Offset and noise margin (first noise attempt)
---------------------------------------------

The review of the built channel asked for an offset sigma of 1.05 mV at tt, against 1.22 mV then (mirror 0.92, pair 0.73, resistors 0.21 mV). The mirror was lengthened from L = 3 um to L = 5 um at W = 8 um (40 um2 a device), and the pair was widened from 140 to 200 um2 a device at L = 1 um. M6 follows the mirror's L, and Rz was shortened from L = 40 um to 30.5 um and Cc grown to 33 um x 33 um to hold the pole Q. The offset bench then gave 0.863 mV at tt over 40 samples on the extracted core (``signoff sim signoff/velsense.toml ... --corner tt``, the run of this section). The same change was the first of the three recorded attempts on the noise stretch row. It moved the input noise at 10 kHz and tt from 38.1 nV/rtHz (schematic, before the change) to 33.3 nV/rtHz (extracted core, after it), against 30. The row stays unmet and printed, and two attempts remain (see the open list).

The kit's nfet_01v8 at L = 20 um gave a negative output conductance at ss (the BSIM model's pclm goes negative there), and at L = 40 um the kit has no bin at all. Mirror lengths were therefore kept at 8 um or less.

Hold step of the bench ADC
--------------------------

Once the bench ADC sampled on its bottom plate, the held value moved from OUT at the hold edge by the charge of the bottom-plate switch. With that switch at W = 20 um the step was 1.03 mV at tt, over the 1 mV bar of the hold_step row, and at W = 10 um it was 0.675 mV. At W = 4 um it is 0.343 mV (channel bench at tt, schematic), and the on-resistance still leaves the sample settled.

Warm-up that ended before PBIAS settled
---------------------------------------

With a 5 pF IBIAS line, RUN rose 13 to 81 ns after EN at the five corners, while PBIAS was still 16 to 339 mV below its final value, and OUT left the span from VREF to its final value by up to 537 mV (wake bench at cline = 5p, schematic). The timer capacitor was charged by a plain mirror of PBIAS, and the line left at 0 V in power-down pulls PBIAS down through the reference switch, so the mirror ran many times faster than its final rate just when the bias was furthest from settled. The same mirror charged the timer with the reference absent, because the diode recharging the line looks like a reference to it. With the leak below already added, RUN still rose 19 to 44 ns after EN with no reference and a 5 pF line (tt and ff_cold).

Three detectors were tried on the schematic before the fix:

* A comparator of two PMOS devices, one with its gate at IBIAS and one at PBIAS, holding the timer while the drop across the reference switch showed the line charging, with a wide diode switched in parallel to speed the charge. It met the excursion bar at every corner, but the boost made it a latch whose release sat on a knife edge of the switch drop. Five of ten mismatch samples at ss_hot and at ff_hot (12 uA, 5 pF) never released, so RUN never rose.
* A capacitor from IBIAS into an NMOS mirror that subtracted the line's charging current from the timer current. The mirror's input node starts at 0 V in power-down, so it followed the line up by a threshold before it could sink anything, and the first 0.5 V of the line's rise still ran the timer. RUN rose 11 to 35 ns after EN at 5 pF.
* A fixed current against a PMOS with its gate at IBIAS. The threshold spreads by 3.4 times over the corners, so no size both released at the final current and held during the charge. RUN rose 25 ns after EN at tt and 5 pF.

The fix gives the line its charge before the timer starts. For a fixed window after EN (a weak PMOS ramping a 22 um2 MOS capacitor, 65 ns at tt on the extracted core and 36 ns on the schematic), a diode six times the size of DI is switched in parallel with DI and the timer capacitor is held at 0 V. The line therefore ends the window above its final level, PBIAS approaches from above, and while it does the timer runs slower than its final rate rather than faster. The reference switch was narrowed from W = 4 um to 1 um so that the charge sharing at EN no longer drags PBIAS down to about 0.5 V, which had pushed 47 mV through S0 at tt within 4 ns. A 32 um long NMOS leak on the timer capacitor makes RUN fall when the reference is lost, and keeps it low with the reference absent. The sizes that were drawn, and the figures they give, are in the next note.

Warm-up window longer on the extracted core
-------------------------------------------

On the extracted core the line-charge window ran about 1.7 times longer than on the schematic, and EN to RUN reached 470 ns at ss_cold with 8 uA and 5 pF, over the 400 ns run_time row. The window's capacitor node carries 57 fF of wiring (16 fF of it to W1, which swings the other way) beside about 90 fF of gate. Shortening the window by a stronger PMOS alone then made it too short on the schematic, where with no reference and a 5 pF line RUN rose at ff_hot, so the window must not rest on the wiring. A smaller timer capacitor alone was tried too: at 12.5 um x 12.5 um the excursion with a 1 pF line reached 60.5 mV at ss_hot with -60 mV (extracted core), because OUT was released while the warm-up bump through S0 had not died away. The window's capacitor was grown to 22 um2 and its PMOS to W = 1 um, the boost diode reduced from eight to six times DI (W = 90 um), which shortens the approach from above at 5 pF, and the timer capacitor reduced from 18 um x 18 um to 14 um x 14 um. On the extracted core this gives at most 394 ns from EN to RUN (ss_cold, 8 uA, 5 pF), 231 ns at tt with 10 uA and 1 pF, at most 31.6 mV of excursion at 5 pF, RUN below 0.04 mV with no reference at 1 and 5 pF, and RUN low within 1.2 us of a cut (``signoff sim signoff/velsense.toml run wake`` at the five corners). On the schematic the same sizes keep RUN low with no reference at 5 pF at every corner, and the window can be made 1.6 times shorter before that fails at ff_hot. The plan's 150 ns typical and 300 ns worst are not met, and the sequencer's run window takes its bounds from the run bench.

Drawing limits that shaped the core
-----------------------------------

The kit's MIM generator stops at 30 um a side unless told otherwise, so Cc at 33 um x 33 um first came out as a 30 um plate and LVS failed on its area. The script now lifts the generator's limit for Cc. The shorter Rz could no longer clear Cc with its O1 end, so the script raises Rz until it does. The layout script refuses a mirror row of unequal finger widths or an odd finger count, so the planted mirror slip is a finger-count slip (four fingers for two) rather than W = 7 um.

Device probes on the extracted core
-----------------------------------

ol printed the margin of each amplifier device over its VDSAT through device probes, which the extraction renumbers, so on the extracted core ol stopped with an error and its gain rows had no value. ol now prints the voltage across each device by node, and TAIL is brought up to the core's level so that it has the same name in both views. The VDSAT margins moved to ``make margins``, which runs on the schematic.

Noise stretch row, second and third attempts
--------------------------------------------

After the first attempt (see Offset and noise margin) the input noise at 10 kHz was 33.3 nV/rtHz at tt against the 30 nV/rtHz stretch row. A per-device .noise breakdown at tt on the schematic gave the mirror M3 and M4 37 % of the output noise power (30 % of it flicker noise), the pair 29 % (21 % flicker), the two R1 units 30 % and the R2 strings 4 %. Two more attempts were run on a copy of the schematic, with ``signoff sim ... --schematic``:

* Second attempt: the pair doubled to W = 400 um at L = 1 um (16 fingers). Noise at tt fell to 31.2 nV/rtHz and the offset sigma to 0.78 mV, but the phase margin at tt fell from 73.6 to 67.3 degrees and the pair's area doubled. The row stays unmet, so this was not adopted.
* Third attempt: the second plus the network's unit resistors halved in length (L = 43.25 um), which halves R1. Noise was 28.1 nV/rtHz at tt, 24.2 at ss_cold and 23.0 at ff_cold, but 31.7 at ss_hot and 30.4 at ff_hot. The gain error rose to 1.04 % at ff_hot, and one of 40 mismatch samples at ff_hot reached 1.34 %, over the 1.2 % of gain_error_samples. Trading a binding row's margin for a stretch row was not accepted, so this was not adopted either.

The drawn design is that of the first attempt. The stretch row stays printed as unmet; its best figure over all corners in the three attempts is 31.7 nV/rtHz (third attempt, ss_hot), and the drawn design gives 33.3 nV/rtHz at tt on the extracted core. Meeting 30 nV/rtHz at ss_hot would need both more gate area in the mirror, which M6 shares the length of, and a lower R1, which costs gain accuracy.

Run window of the sequencer
---------------------------

velsense_seq takes a sample only if the synchronised run is first high at clock 7 to 28 after en rises, counting the edge that raises en as clock 0 (parameters RUN_EARLIEST and RUN_LATEST). The run synchroniser has two flip-flops, so a RUN that rises a time d after en is first seen at clock ceil(d / 20 ns) + 2, or one clock later when the first flip-flop resolves late. The window in time therefore has a band of one clock at each end in which the outcome depends on where the clock edge falls.

.. list-table::
   :header-rows: 1

   * - Bound
     - Clock
     - Always accepted
     - Always refused
     - Nearest run bench time (extracted core)
     - Margin
   * - Lower
     - 7
     - above 80 ns
     - 60 ns or less
     - 174 ns (ff_hot, 12 uA, 5 pF)
     - 94 ns
   * - Upper
     - 28
     - up to 500 ns
     - above 520 ns
     - 394 ns (ss_cold, 8 uA, 5 pF)
     - 106 ns

The run bench times cover the five corners with the reference at 8 and 12 uA and IBIAS lines of 1 and 5 pF. The slowest of them already has the reference 20 % low, and the upper bound leaves 27 % above it. That bound is what refuses a weak reference. At 2 uA and ss_hot RUN still rises, 1584 ns after EN, and 1950 ns after EN OUT is still 235 mV below the value that it reaches later in the wake (channel bench, ``signoff sim signoff/velsense.toml channel --corner ss_hot --at iref=2u --at wakes=1``, extracted core). The sequencer raises fault there and issues no strobe.

The lower bound was first placed at clock 8 (always accepted above 100 ns). The schematic core has no wiring capacitance on its warm-up timer and gives 85 ns at ff_hot with 12 uA and a 5 pF line (``signoff sim signoff/velsense.toml run --corner ff_hot --at iref=12u --at cline=5p --schematic``), so a channel run on the schematic would have faulted there. The bound was moved to clock 7, which accepts both views of the core and still refuses a RUN within 60 ns of en, such as the one raised by the charge of the IBIAS line in case A2 of the design review (27 ns).

A count that ends before the synchronised run is first seen gives fault and no sample, so settle_cycles below 7 always faults. At the default of 100 clocks the strobe comes 2000 ns after en, at least 1480 ns after the latest RUN that is accepted. Note that a dip of run that the synchroniser first samples in the last two clocks before the strobe reaches the count only after the strobe, so that sample is still issued.

Model agreement at -60 mV
-------------------------

The first model bench run at tt gave settle_error_pct = 19.8 % against the 15 % of model_agreement (``signoff sim signoff/velsense.toml model --corner tt``, extracted core). The model settles in 450.5 ns at +60 mV and 440.7 ns at -60 mV, the transistors in 438.4 and 549.5 ns. The model's lumped second pole sits where the measured crossover and phase margin put it (2.42 MHz, 73.9 degrees), which gives the closed loop a pair of poles decaying with 38 ns and a slight overshoot. A 5 mV input step with EN held high, run in plain ngspice on the corner's header and cells at 0, +60 and -60 mV, decays on the transistors with about 47 ns from 80 ns after the step on, and an inverse transform of the measured loop gain shows the same tail. So does the -60 mV wake, which takes 313 ns after RUN against 308 ns for a closed-loop step from 0 to -60 mV. The +60 mV wake is faster than the transistors' own closed-loop step (206 ns after RUN against 275 ns). O1 is held at the mirror's level during the warm-up, 25 mV below where it sits at OUT = VREF, so at the release M6 sinks less than the stage-2 source supplies and OUT starts upward. At zero input the same release lifts OUT by 51 mV for about 100 ns.

Three other parameter sets were run on copies of the model bench's wake deck at tt:

* The second pole fitted to the transistors' small step (crossover 2.3 MHz, phase margin 79.9 degrees): 576 ns at +60 mV and 572 ns at -60 mV (+31 % and +4 %).
* The dominant node held above VREF during the warm-up by the amount that reproduces the 51 mV release bump: 437 and 449 ns with the measured loop (-18 %), 565 and 581 ns with the fitted one (+29 %).
* The measured loop with the slew limits taken from the steepest slopes of the transistors' wake itself (14.5 V/us rising, 6.05 V/us falling): 444 and 473 ns (-13.7 %). This meets the row, but its parameters come from the very waveform that the row compares, and it passes only while the model's overshoot stays inside the band. At a phase margin of 72 degrees it settles in 531 and 546 ns (+21 %).

The model keeps the measured crossover and phase margin, which are the figures that the loop bench judges, and the open-loop slew of the core, so that no parameter is taken from the comparison. model_agreement stays open. Note that the model is optimistic at -60 mV, the worse sign of the wake bench. Meeting the row needs either a model of the release (O1 held low, M6 cut off while OUT rises) or a loop model with more than one non-dominant pole, each with a block simulation to set it.

The model's equations were then changed in up to three attempts, each with its new parameters taken by the model bench from block simulations at the same corner and none from the two wakes that the row compares. Each attempt was judged by ``signoff sim signoff/velsense.toml model --corner tt`` on the extracted core.

First attempt, loop as an integrator with a delay. The loop bench's data at zero input show that the loop gain above its dominant pole is an integrator followed by a delay. The magnitude times f/fc stays within 1.4 % of 1 up to twice the crossover, while the phase falls as a delay of 17 to 20 ns from a quarter of the crossover to five times it. A single lumped pole with the same phase margin rolls the magnitude off and leaves the closed loop a complex pair decaying with 38 ns, whereas a delay gives a real closed-loop pole of about 43 ns, close to the transistors' 44 ns tail. The lumped pole was replaced by a first-order all-pass whose phase at the crossover is 90 degrees minus the phase margin, and the model bench now measures the loop at 0, +60 and -60 mV (2.420, 2.383 and 2.367 MHz, 73.9, 73.6 and 74.5 degrees). The model interpolates crossover and phase margin quadratically on OUT - VREF. Closed-loop steps with EN held high, run in plain ngspice on the corner's header and cells for both views, show the change. A 5 mV step of the model now decays like the transistors' (1.56 % of the step left 200 ns after it, against 1.58 %), and steps from 0 to +60 and -60 mV settle in 292 and 296 ns, against 274 and 308 ns on the transistors. The wakes settle in 523.3 ns at +60 mV and 525.9 ns at -60 mV, against 438.4 and 549.5 ns, which gives settle_error_pct = 19.4 %. The -60 mV wake is now within 4.3 %, but the +60 mV wake of the transistors is 68 ns faster than their own closed-loop step of the same size, which the model cannot follow without the release.

Second attempt, release kick at zero input. A zero-input wake of the transistors, which the row does not compare, lifts OUT by up to 62 mV after RUN, because O1 and MIR are held below their running levels during the warm-up. The model now has a kick state that lifts OUT by a size kick over about kick_time after RUN, and the loop takes the lift back out through the dominant pole. The model bench extends its warm-up deck to 2.8 us after RUN and takes the area and centroid of OUT about its final value from RUN on. Because the loop is an integrator with a delay, the area times the loop gain is the kick's size, and the centroid less the loop's mean delay is its time (79.4 mV and 21.4 ns at tt). The model's own zero-input wake then peaks at 57 mV, 40 ns after RUN, against 62 mV on the transistors. The wakes settle in 506.1 ns at +60 mV and 538.2 ns at -60 mV, against 438.4 and 549.5 ns, which gives settle_error_pct = 15.5 %. Wakes of the transistors at +20, +40, -20 and -40 mV, set beside closed-loop steps of the same size with EN held high (plain ngspice, outside the bench), show why. The area of the kick grows almost linearly with the input, from 0.75 nV s at -60 mV through 5.6 nV s at zero to 10.7 nV s at +60 mV, because the pair already sees the input during the warm-up and O1 and MIR are left apart by its imbalance (O1 40 mV below MIR at +60 mV and 25 mV above it at -60 mV at the release). A kick of one size is too small at +60 mV and too large at -60 mV.

Third attempt, a kick that grows with the step. The lift at the release is now kick + kick_gain (target - VREF). The model bench runs its warm-up deck twice more, at +20 and -20 mV, which the row does not compare. From each release it takes the area of OUT about its final value, adds the step over the loop gain (the area that the model's own loop leaves for a step), and the difference between the two gives kick_gain (0.195 at tt). As first written, the kick also kept a time of its own, taken from the centroid of the zero-input release less the loop's mean delay. That version gave 472.7 and 523.5 ns at tt (7.8 %) and 597.8 and 689.4 ns at ss_hot against 561.2 and 708.7 ns (6.5 %). At ff_cold, though, the zero-input release has almost no kick (OUT dips by 7.5 mV and then rises by 1.6 mV), its centroid gave a kick time of 320 ns, and the model woke in 1169 and 1165 ns against 411 and 431 ns (184 %). The measured times at tt and ss_hot (21.4 and 23.2 ns) lie close to the loop's delay there (18.6 and 21.1 ns), so the lift now builds up over the loop's delay and the kick has no time of its own. The model bench then gives these results on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, +60 and -60 mV
     - Model, +60 and -60 mV
     - settle_error_pct
   * - tt
     - 438.6 and 549.5 ns
     - 480.7 and 523.8 ns
     - 9.6 %
   * - ss_hot
     - 561.2 and 708.7 ns
     - 605.6 and 688.9 ns
     - 7.9 %
   * - ff_cold
     - 410.2 and 430.7 ns
     - 397.6 and 399.6 ns
     - 7.2 %

Only tt is judged. The agreement does not hang on a narrow window. Model-only wakes at tt with the card edited (plain ngspice) move by at most 9 ns when kick or kick_gain changes by 20 %, and by at most 16 ns when every crossover changes by 5 %, which leaves settle_error_pct at or below 12.3 %. The model approaches its final value without overshoot at both signs, and the transistors overshoot by only 0.2 mV at +60 mV, so no crossing of the band's edge decides the figure. model_agreement is met, and its pending row is removed. The planted mirror slip, applied to a scratch copy and built with ``make netlists layout model``, still moves offset_abs_mv from 0.0662 mV to 45.19 mV, and the model bench exits normally with no settling figures, because neither view then ends within 5 % of VREF + 8 vin.

Strobe count of the channel bench
---------------------------------

The first whole sign-off run after the channel bench learned to count strobes gave no sampled gain error at ss_cold, although that run printed two strobes and no fault (``signoff run signoff/velsense.toml`` on 2026-12-25, extracted core). The count was formed as the length of the vector of rising edges times its mean, which need not come out as a whole number, and the test for exactly two strobes then failed, so the deck skipped its sample figures. The count is now rounded to the nearest whole number before it is printed and compared, and the channel at ss_cold gives 0.378 % again.

Charge into VREF during the warm-up
-----------------------------------

With the bench's reference buffer given a sink limit of 25 uA, the wake bench on the schematic gave excursions of 175 to 282 mV against the reference source's level at -60 mV (tt, ss_cold and ff_hot, 1 and 5 pF lines), and the VREF pin returned up to 436 uA to the buffer (ff_hot, 5 pF). M7 turns on as soon as PBIAS falls, while M6 waits for the pair's current of about 40 uA to charge MIR and O1, about 3.4 pF of gate, so S0 carried four times the mirror's charge into VREF, near 10 pC a wake. Four changes were tried on the schematic (``signoff sim signoff/velsense.toml wake --schematic`` at the five corners, 1 and 5 pF):

* A PMOS of 30 or 90 um fed from PBIAS into MIR during the line-charge window. The window is too short for PBIAS to turn it on, and the peak fell by at most 10 %.
* M7's gate behind a fixed resistor of 30 to 70 kOhm, left in place in run. M7 then lagged PBIAS at the release, excursions reached 41 to 82 mV, and EN to RUN grew because M7's gate charge reached PBIAS late.
* M7's gate behind a long NMOS in triode as the resistor, so that the delay would follow the process. Its resistance rises with temperature, which is the wrong way, and the excursion at ff_hot with a 5 pF line reached 99 mV.
* M7's gate behind RS (res_high_po, 0.35 um by 40 um, about 40 kOhm) through the warm-up, with SS shorting RS once RUNA rises. This is kept.

With RS and SS in place, and the reference switch still a plain switch, the VREF pin on the extracted core returned at most 41.8 uA to the buffer and drew at most 63.3 uA from it between EN and RUN, and the excursion was at most 31.9 mV (wake at the five corners, 1 and 5 pF lines). RS delays the charge that M7's gate draws from PBIAS, so EN to RUN at ss_cold with 8 uA and a 5 pF line rose from 393.9 to 403.4 ns, over the 400 ns of run_time. The timer capacitor CD was reduced from 14 um to 13.5 um a side, and the run bench gave 392.4 ns there (extracted). CD was reduced again later for the common-gate reference switch (see Supply rejection at 1 MHz).

Sink compliance at ss_cold
--------------------------

The IBIAS pin sits at 0.36 V at ss_cold with 10 uA, and the bench's simple NMOS mirror (W = 4 um, L = 2 um) then delivered 9.67 uA. Longer and wider mirrors of nfet_01v8 and nfet_01v8_lvt (W/L from 20/10 to 80/8) still lost 1.4 to 1.9 % there, since the output's drain sits far below the diode's. The pin cannot be raised without a PMOS diode of another threshold, which would have to be matched by M5 and M7. The bench sink is now a low-voltage cascode mirror that holds both mirror drains at one voltage, and it delivers 10 uA within 0.52 % at every corner (run bench, extracted core).

Supply rejection at 1 MHz
-------------------------

The psrr bench first gave 40.8 dB at tt, 37.7 dB at ss_hot and 39.3 dB at ff_hot at 1 MHz on the extracted core, against the psrr_1mhz row's 40 dB. An AC run with the IBIAS line at 1 fF instead of 1 pF improved the output ripple by 11 dB at ss_hot, and holding PBIAS to VDD with an ideal 1 F improved it by 11.5 dB. The line's capacitance to VSS pulls PBIAS off VDD through the bias diode's 1/gm, about 4 kOhm at 10 uA, and the tail and M7 both follow. Holding either gate alone to VDD gained at most 1.4 dB. These changes were tried, each on the schematic at ss_hot, where the baseline was 38.5 dB (``signoff sim signoff/velsense.toml psrr --schematic``). The first four were rejected:

* M7's gate behind RS (40 kOhm) with no bypass in run: 38.3 dB. The corner of RS with M7's gate lies near 2 MHz, too high to help at 1 MHz.
* Cc reduced from 33 um to 30 um a side, for more loop gain at 1 MHz: 39.5 dB, with the phase margin at ff_cold down from 71 to 62.9 degrees.
* The gates of M5 and M7 on a node filtered from PBIAS by 150 kOhm, shorted through the warm-up: 40.3 dB, but settling grew by 150 to 250 ns from the slow tail of the filter, and the warm-up charge into VREF was not reduced.
* M7's gate filtered by 50 kOhm and 2 pF to VDD, shorted through the warm-up: 41.4 dB, but the 2 pF on PBIAS in the warm-up took EN to RUN to 405 to 480 ns, over the 400 ns of run_time.

The fifth attempt is kept. The reference switch SW is now a common-gate nfet_01v8_lvt (W = 20 um, L = 0.5 um) whose gate CG comes from two diodes in weak inversion fed by a long PMOS from VDD, so while the switch is saturated the line sits at a level set from VSS and no longer follows VDD. CG carries about a fifth of the VDD ripple. At ss_cold PBIAS sits only 0.40 V above VSS and the switch runs in triode there, which is where the rejection is lowest. On the extracted core the psrr bench gives 42.6 dB at ss_cold and 45.1 to 55.9 dB at the other corners at 1 MHz (``signoff sim signoff/velsense.toml psrr`` at the five corners). Two other ways of driving CG failed in scratch decks of the schematic. A mirror of PBIAS made PBIAS, CG and SW oscillate in transient, and pulling CG to VDD during the line-charge window left PBIAS floating when the window closed, which delayed RUN by up to 332 ns at tt with 8 uA and a 5 pF line.

CG takes about 30 ns to rise after EN, so the line charges later in the warm-up, and EN to RUN at ss_cold with 8 uA and a 5 pF line rose to 409.9 ns on the extracted core. With the timer capacitor CD at 12.8 um a side it was 399.1 ns, and at 12 um it is 384.8 ns (run bench at the five corners). The shortest EN to RUN is then 168 ns (ff_hot, 12 uA), well inside the sequencer's window, and the wake bench still shows the bias settled before the release (excursion at most 29.1 mV, VREF pin at most 37.9 uA returned).

Time step of the wake benches
-----------------------------

The model bench's wake deck and the wake bench both ran with a 10 ns step limit. At that step the transistors' settling from RUN at +60 mV read 276.8 ns against 270.1 ns at 1 ns, and the old model's overshoot of about 0.9 mV, right at the edge of the 1 mV band, decided whether its settling read 212.5 or 145.8 ns (model bench at tt, extracted core). The wake bench at tt moved by up to 5 ns in settling and 3.4 mV in excursion between the two steps. Both decks now hold the step to 1 ns, which makes the wake bench about five times slower.

Model after the stage-2 source's gate filter
--------------------------------------------

With RS and SS in the core, the model bench at tt gave 24.9 % on model_agreement and 47.0 % on model_run_settle (model 144.6 ns against 272.9 ns from RUN at +60 mV). Part of the wake has the same sign at +60 and -60 mV, and on the transistors it grew once the release kick was gone (a dip to -19.7 mV, then +6.1 mV), while the model gave -7.4 and +2.8 mV. A loop run with 80 uA drawn from OUT showed the cause: the phase margin falls from 73.3 to 65.8 degrees when the output sources current, and the output current reaches 67.5 uA during a step. The release fit had also split the zero-input release into a slow part of 126 mV fading over 31.5 ns, which is not its shape. The model now shifts its loop with the output current, from loop runs with 80 uA drawn from and fed into OUT, scaled to the even part of the +20 and -20 mV releases (a scale of 0.50 at tt, which is not yet explained), and fits the zero-input release with two fading offsets. The model bench gives 2.0 % on model_agreement, 3.7 % on model_run_settle and 0.005 mV on model_final at tt on the final core (``signoff sim signoff/velsense.toml model --corner tt``). doc/model.rst lists the attempts.

Release margin of the gate filter
---------------------------------

The schematic run of every bench after the common-gate reference switch went in (``signoff sim signoff/velsense.toml wake --schematic`` at the five corners) gave an excursion of 84.1 mV at ss_hot with a 1 pF line and -60 mV, against 20.5 mV on the extracted core. The schematic's warm-up is shorter, 176 ns from EN to RUN there against 250 ns extracted, and PBS still lags PBIAS when SS closes, so M7's current steps at the release. On the extracted core the wake bench with 12 uA gives 45.0 mV at ss_hot (+60 mV) and with 8 uA 33.1 mV, both within the 50 mV of wake_excursion, which is judged at 10 uA. A shorter RS (L = 30 um) let more current into VREF during the warm-up and gave 65.2 mV at ss_hot with 12 uA, so RS stays at 40 um. A longer timer would give PBS time to settle but costs run_time at ss_cold, where 384.8 ns stands against 400. Closing SS earlier than RUNA, from a second tap of the timer, is the change to try next. The case is on the open list.

Pole-zero fit and the mirror-slip fault after the gate filter
-------------------------------------------------------------

With RS and SS in the core, the polezero bench stopped at tt: the loop without Rz found no fit within 1e-5 up to order 14 (best 1.11e-5), because PBS adds a node to the loop. The fit may now go to order 16, and it meets the bound with 9 to 12 poles. The same run showed the planted mirror slip no longer failing model_offset. Under the slip, the model bench's new load-scale fit came out negative and the bench exited with an error, which voided its offset figure as well. The bench now keeps its DC figures and leaves out the model's wakes when the scale cannot be fitted, so the settling rows have no value and model_offset fails as it should (``signoff run signoff/velsense.toml``, faults check, 5 of 5 caught).
