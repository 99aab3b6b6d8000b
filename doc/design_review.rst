Design review
=============

The velsense plan was reviewed before any design work. Four reviewers who had no part in the plan read the requirements and the plan and worked concrete cases through them by hand, without simulation. Each hunted one kind of fault: ordinary operation, then limits, errors and mode changes, then the budgets, and the fourth had no set focus. Findings that more than one reviewer reported were merged, and the plan was fixed. A later reading of the fixed plan, also without simulation, found two more cases (S1 and S2). The last column names the bench or test that covers each case.

A case is rated high when a binding row could be missed, or a wrong sample stored, while the checks in place would pass.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - O1 had been pulled to VSS, so at each wake the stage-2 source turned on before M6, and the IBIAS line left at 0 V dragged PBIAS low by charge sharing. Stage 2 then ran at several times its current for tens of ns, and at -60 mV OUT went from 0.9 V to VDD and took about 2.2 us at ss_cold to come back 1.2 V.
     - high
     - Wake-up has a warm-up and a run phase. Until RUNA and RUNB rise, O1 is linked to MIR so that M6 carries I7 (8 x I5/2) while the bias settles, and S0 holds OUT at VREF. The bias block times RUNA and RUNB from the reference, 150 to 300 ns after EN, and S1 closes at EN (velsense architecture, Enable and power-down).
     - wake at +60 and -60 mV at every corner, printing the excursion beyond the span from VREF to the final value and the peak supply current, with the row wake_excursion (under 50 mV against the reference source, 1 and 5 pF IBIAS lines, since D1). model wakes the Verilog-A model and the extracted transistors side by side at both signs, with the rows model_agreement at 15 % (2.0 % at tt), model_run_settle and model_final.
   * - R2
     - en tracked the raw wake while the count tracked the synchronised copy. A 10 ns low pulse at count 90 switched the analog off and on again, and sample still fired 190 ns later on an output that had not settled.
     - high
     - en, ready, the count and the abort all follow the synchronised wake, and sample is issued only after an unbroken count. A low pulse shorter than two clocks may be missed, and en is then unchanged (velsense architecture, Sequencer).
     - seq (benches/seq_tb.sv in Icarus, row logic_bench) with low pulses of 5, 10 and 15 ns, one clock and two clocks, at counts 1, 90, 99 and 100 and at several phases against the clock edge, checking every clock against a reference model, that en moves only on clock edges and that every sample follows settle_cycles clocks of unbroken en. channel repeats one 10 ns dropout.
   * - R3
     - settle_cycles was held static only while wake was low, so it could change during the count. A change from 100 to 20 at count 60 made an equality compare wrap to 276 clocks (5.5 us), and a value caught half-changed could strobe at 0.72 us.
     - medium
     - settle_cycles is a register in the clk domain, held static from wake rising until ready or an abort and captured when the synchronised wake rises. A value of 0 strobes on the first clock (velsense architecture, Sequencer).
     - seq, which changes the value only while wake is low, checks each strobe against the captured value and covers 0 (no sample, fault) and 255.
   * - R4
     - The locked core row core_ol.dc_gain_db had no bench to produce it. The core's configuration would have failed at every corner with DRC and LVS clean.
     - medium
     - A core_ol bench runs the core alone into a 90 kOhm and ADC-model load, with OUT held at 0.9 V by a DC servo. It comes with the core's configuration of kind analog once the core is drawn (velsense architecture, Benches and what they print).
     - core_ol at all five corners in signoff/velsense_core.toml, on the extracted core.
   * - R5
     - The ADC's 500 Ohm switch in series with 10 pF splits the output pole (7.6 and 25.9 MHz in one hand model) and adds a load zero near 32 MHz. An Rz chosen from gm6/CL therefore cancels neither pole.
     - medium
     - The hand analysis carries the real load and C_O1, and Rz is placed against the second pole of a loaded open-loop AC fit taken with Rz = 0. Only near cancellation is claimed (velsense architecture, Signal path).
     - polezero, a command bench (benches/polezero.py) that runs a loaded open-loop AC at tt with the chosen Rz and with Rz shorted, on the netlist that the rows use, and fits it for poles and zeros, with the row closed_loop_q. ``make polezero`` runs it on the extracted core and on the schematic, and the datasheet compares both fits with the hand values.
   * - R6
     - PBIAS had to fall from its charge-shared level on the 10 uA reference alone. With the stage-2 source at L = 1 um (about 2 pF on PBIAS) this took about 180 ns at tt and 250 ns at ss_cold, against a budget of 100 and 200 ns.
     - medium
     - The warm-up phase absorbs it, budgeted at 150 ns typical and 300 ns worst. Current sources use L of 1.2 um or less, and the reference switch is NMOS because PBIAS sits near 0.3 V at ss_cold (velsense architecture, Budgets).
     - wake at tt and ss_cold, printing the time for PBIAS to come within 10 mV of its final value beside settle_ns.
   * - R7
     - IBIAS was missing from the model's ports. A deck written for the transistor top would stop ngspice when the model was swapped in, and model.settle_error_pct would have no value.
     - medium
     - The model has the top's eight ports and sinks 10 uA at IBIAS while EN is high (velsense architecture, Model).
     - model, running both views from one deck at tt: the Verilog-A model has the top's ports and the same deck instantiates either.
   * - R8
     - Headroom was judged at slow and cold only, although both thresholds fall as temperature rises. From -40 to 85 C the pair loses 0.12 to 0.16 V of VSD margin, and the saturation voltage of the stage-2 source grows from 0.17 to 0.22 V with 0.24 V available at OUT = 1.38 V and VDD = 1.62 V.
     - high
     - Headroom is budgeted at every corner, the pair and the stage-2 source at ss_hot and the tail at ss_cold with Vcm = 153 mV. The pair's n-well may be tied to VDD (velsense architecture, Budgets).
     - ol, printing the voltage across the pair, tail, stage-2 source and sink at 0.9 V and at both ends of the range at every corner, with DC gain rows at both ends; ``make margins`` prints VSD minus VDsat of each on the schematic. ol and gain must pass at ss_hot.
   * - R9
     - The noise stretch row is printed at every corner. At ss_hot R1 is about 11.7 kOhm at 358 K, so the network alone gives 22.8 nV/rtHz and the total comes to 30 to 33 nV/rtHz.
     - medium (stretch)
     - The amplifier is budgeted at 16 nV/rtHz at typical, and ss_hot is taken as the noise corner (velsense architecture, Budgets).
     - noise at ss_hot, an estimate from .noise.
   * - R10
     - A transmission gate of standard devices passing 0.9 V at ss_cold and 1.62 V has both halves below threshold (pfet_01v8 near 1 V, the NMOS raised by body effect). The ADC switch was then megohms, so the stability rows would have seen about 1 pF instead of 10 pF. S0 had the same fault.
     - medium
     - The continuous benches use a fixed 500 Ohm. The channel's sampling switch and S0 are built from lvt devices, at most 1 kOhm from 0.42 to 1.38 V at every corner (velsense architecture, Benches and what they print).
     - channel, printing the switch resistance at 0.42, 0.9 and 1.38 V at every corner, and loop at ss_cold.
   * - R11
     - A final value "at 12 us" could be read as t = 12 us, before EN rises at 20 us. The reference would then be the powered-down VREF, and settle_ns would pass for any design.
     - medium
     - The final value is taken 12 us after EN, and the deck fails unless it lies within 5 % of VREF + 8 vin (velsense architecture, Benches and what they print).
     - ``tests/test_settle.tcl`` with a synthetic waveform of known settling time, both signs of vin, and a final value taken before EN, which must fail. wake applies the check.
   * - R12
     - Three budget lines were wrong. The supply line counted the network's 15 uA twice, although it comes out of the stage-2 current. The offset line left out the noise gain of 9/8, and its resistor-ratio term of 0.25 mV holds only with units at least 2.3 um wide.
     - low
     - Supply is budgeted at 210 uA and offset at 1.05 mV, and unit resistors are at least 2.85 um wide (velsense architecture, Budgets).
     - supply and offset.
   * - S1
     - Only core_ol runs on the extracted core, and capacitance-only extraction cannot move a DC gain. A few hundred fF added at O1, MIR, VP and VN could take a 61 degree phase margin at the worst corner to 58 degrees while loop.pm_deg still reports the schematic's 61. Settling, peaking and the model's 15 % agreement are exposed in the same way.
     - high
     - Once the core is drawn, the gain, loop, wake, supply, powerdown and model benches are re-run with the extracted velsense_core in the channel, at each row's corners and against the same limits (velsense architecture, Layout).
     - Every bench of signoff/velsense.toml runs on the extracted velsense_core. The model bench takes the model's parameters from the extracted core and compares the two on the extracted core.
   * - S2
     - With settle_cycles = 100 and +60 mV in, OUT has settled at 1.38 V when the synchronised wake falls at edge 100. sample is still issued on that edge, but en drops with it and S0 starts pulling OUT to 0.9 V. If the ADC held on the falling edge of sample 20 ns later, a time constant of about 15 ns into the 10 pF would lose most of the 480 mV signal under a valid strobe.
     - high
     - The rising edge of sample is the ADC's hold edge. Once a strobe is issued, en stays high until one clock after sample falls, even if wake falls. This changes the abort rule of velsense architecture, Sequencer, and is built into velsense_seq.
     - seq with wake falling at each clock around the strobe.

No limit of the specification was eased by the review.

Review of the built channel
---------------------------

The channel as first built, every leaf at transistor level on the schematic, was reviewed by reading its netlists, benches and waveforms and by running modified copies of its benches. Each case below was shown by such a run. The fixes for C3 to C5 were then reviewed in the same way, which gave A1 to A4.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The function figure was the slope between the +60 and -60 mV samples, so an offset cancelled out of it. With M4 one digit narrower than M3, each held sample sat about 77 mV off at the output while the function row read 0.19 %.
     - high
     - The function figure is the worse of the two per-sample errors, held minus (VREF + 8 vin), over 8 vin. The offset bench's 40 samples also have the row offset_spread on three sigma about the mean, at most 4.5 mV.
     - channel at every corner (function, function_tt); offset with 40 samples (offset_spread); the planted fault tests/faults/mirror_slip.patch (M4 with four fingers for two), which the function row catches and which also moves the model's offset from 0.07 to 45 mV, caught by the row model_offset (fault entry mirror_slip_model).
   * - C2
     - The bench ADC's sampling switch injected charge that depends on the signal, so the held samples sat 5 to 8 mV outward of the settled output.
     - high
     - The bench ADC samples on its bottom plate. Its bottom-plate switch opens first, at the rising edge of sample.
     - channel prints OUT at the hold edge and the held value, with the row hold_step at 1 mV at every corner.
   * - C3
     - O1 and MIR floated in power-down, so after a wake M6 conducted from OUT through S0 into VREF (96 nA at ff_hot), while the powerdown bench started cold and read 0.52 nA.
     - high
     - PDM and PDO pull MIR and O1 to VSS while EN is low.
     - powerdown wakes the channel for 4 us, powers it down and averages the VDD pin (judged) and the VREF pin (printed) from 5 to 20 us after EN falls, with the row powerdown_wake checking that RUN rose during the wake.
   * - C4
     - With the reference absent the channel never ran, and the sequencer still strobed a zero reading with no flag.
     - medium
     - velsense brings out RUN, buffered, which rises when the warm-up has ended and stays low with no reference. The sequencer's half is A1.
     - run (see A2 to A4), and channel with the reference absent and at 2 uA at every corner, rows weak_reference_strobes (no strobe) and weak_reference_fault (fault raised).
   * - C5
     - A 5 pF IBIAS line pulled PBIAS far below its operating point at EN, the timer mirror of PBIAS then ran fast, and the warm-up ended before the bias had settled (276 mV of excursion at ff_cold).
     - medium
     - For a fixed window after EN a diode six times the size of DI charges the line in parallel with DI while the timer is held, so PBIAS settles from above. The reference switch is 1 um wide (design notes, Warm-up that ended before PBIAS settled).
     - wake at 1 and 5 pF, both signs, every corner, with the row wake_excursion (under 50 mV at 5 pF); run_time on EN to RUN.
   * - C6
     - ol printed headroom and open-loop gain at 0.9 V only, while at +60 mV and ss_hot the open-loop gain was 69.7 dB.
     - medium
     - ol prints headroom and gain at +60 and -60 mV under names of their own.
     - ol at every corner, with the rows dc_gain_pos and dc_gain_neg at 66 dB.
   * - C7
     - Offset sigma 1.22 mV against 1.5 mV, and noise 38 nV/rtHz at tt against the 30 nV/rtHz stretch row.
     - medium
     - The mirror went to L = 5 um and the pair to 200 um2 a device.
     - offset at every corner (``make corners``) and the stretch row offset_margin at 1.05 mV; noise at every corner. The noise stretch row stays unmet after its first attempt and is listed.
   * - C8
     - The on-current left out the VREF pin.
     - low
     - The supply figure counts the VDD and VREF pins.
     - supply prints both pins and their sum.
   * - C9
     - VREF was an ideal source in every bench.
     - low
     - bench_vref in benches/bench_parts.inc puts 100 Ohm of buffer output resistance and 20 pF of decoupling in front of VREF.
     - every bench.
   * - C10
     - Gain error was judged without resistor mismatch.
     - low
     - The gain bench also runs 40 mismatch samples at tt.
     - gain with 40 samples, row gain_error_samples (every sample within 1.2 %).
   * - C11
     - During a supply ramp with VREF present, VREF fed VDD through S0's PMOS well (162 uA at VDD = 0.2 V).
     - low
     - The datasheet states the power-up order and how far VREF may exceed VDD.
     - datasheet, Power-up order.
   * - C12
     - The channel's 10 ns wake dropout fell between clock edges and tested nothing.
     - low
     - The sequencer's own bench covers dropouts at each clock around the count's end and the strobe.
     - seq with a 10 ns dropout at each clock around the count's end and the strobe.
   * - A1
     - A weak reference still gave a wrong sample with fault low, because RUN rose before a long count ended.
     - high
     - The sequencer requires run to rise inside a window of clocks after en, set from the warm-up times at 8 and 12 uA, and to stay high until the strobe.
     - seq with run absent, early, late, falling during the count, and rising just inside and just outside each bound of the window (clocks 7 to 28 after en). channel with the reference at 2 uA, rows weak_reference_strobes and weak_reference_fault. run_time on EN to RUN at 8, 10 and 12 uA, which sets the window's bounds.
   * - A2
     - With the reference absent and a 5 pF line, RUN rose 27 ns after EN, because the diode recharging the line charged the timer.
     - high
     - The timer is held while the line is charged, and a leak keeps the timer capacitor low without a reference.
     - run with the reference absent at 1 and 5 pF, every corner, row run_absent (RUN at most 0.2 V).
   * - A3
     - RUN latched, so a reference lost during a run left RUN high.
     - medium
     - A 32 um long NMOS leak discharges the timer capacitor when the reference current stops, so RUN falls.
     - run with the reference cut 2 us after EN, row run_cut (RUN low within 2 us). seq with run falling during the count, and the planted fault tests/faults/seq_run_sync.patch (run synchroniser not cleared while en is low), which logic_bench catches.
   * - A4
     - The RUN buffer's PMOS, off in power-down, leaked 137 nA at ff_hot at L = 0.15 um.
     - medium
     - The RUN buffer (velsense_runbuf) has a 0.5 um PMOS, and every PMOS that is off in power-down has an L of 0.5 um or more.
     - powerdown after a wake at every corner, with the buffer in place.

Review of the signed-off channel
--------------------------------

The signed-off channel (the core drawn and extracted, the network and RUN buffer on the schematic, the model, the sequencer and its flow) was reviewed by reading its netlists, layout script, benches, tests and documents, by running modified copies of its benches on the extracted core, by stress cases that the benches did not contain, and by mutating the measurement scripts. Most cases concern the channel's contract with its neighbours.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Between EN and RUN the VREF pin returned a peak of 109 to 129 uA to the reference, because M7 turned on with PBIAS before M6 was fed through the mirror and S0 carried the difference. The excursion row was judged at 5 pF only and against the VREF pin, which that current moves.
     - high
     - M7's gate (PBS) follows PBIAS through RS (about 40 kOhm) during the warm-up, so M7 turns on at the pace of the mirror, and SS shorts RS once RUNA rises. The bench's reference buffer sinks at most 25 uA. The excursion is judged against the reference source's own level. The VREF pin now returns at most 38 uA and draws at most 64 uA between EN and RUN, and the excursion is at most 29.2 mV (extracted core, every corner).
     - wake at +60 and -60 mV, 1 and 5 pF lines, every corner, row wake_excursion, printing vref_in_peak_ua, vref_out_peak_ua and vref_mean_ua. The model bench's rows follow the new release.
   * - D2
     - The IBIAS pin sat at 0.37 V at ss_cold, where the bench's simple NMOS sink delivered 9.67 uA. No compliance was stated.
     - medium
     - The bench sink is a low-voltage cascode mirror of kit devices. The pin is not raised: PBIAS sits 0.40 V above VSS at ss_cold, and a higher pin needs a bias diode of another threshold flavour, which M5 and M7 would have to follow. With the common-gate reference switch of D5 the pin sits at 0.36 to 0.62 V at the five corners, where the sink delivers 10 uA within 0.53 %. The datasheet states the range and the compliance a sink needs.
     - run at every corner prints ibias_pin_v and sink_ua, with the row sink_current (10 uA within 1 %).
   * - D3
     - M3 and M4 were one two-finger unit each, side by side, so their centroids sat a unit pitch apart.
     - medium
     - M3 and M4 are drawn as two one-finger units each, A B B A, centred in the M6 row between dummies tied to MIR.
     - LVS in signoff/velsense_core.toml; offset with 40 samples at tt on the extracted core.
   * - D4
     - The O1 and OUT metal-3 columns ran side by side, adding 26.8 fF from O1 to OUT.
     - low
     - A VSS column shields O1 from OUT, the MIR track runs between the O1 and OUT tracks of the mirror row, and the bias block's O1 climbs beside Rz. The extraction gives 12.1 fF, of which about 8.9 fF is M6's own gates beside its drains.
     - extraction; loop at every corner.
   * - D5
     - A 50 mV, 1 MHz ripple on VDD left OUT 5.5 mV off at ss_hot, and nothing measured supply rejection.
     - medium
     - The IBIAS line's capacitance pulled PBIAS off VDD through the bias diode. The reference switch SW is now a common-gate device whose gate is set from VSS, so the line no longer follows VDD while the switch is saturated. The rejection at 1 MHz is 42.6 dB at ss_cold and 45.1 to 55.9 dB elsewhere (extracted). Four earlier attempts are in the design notes.
     - psrr at every corner, row psrr_1mhz (at least 40 dB at 1 MHz).
   * - D6
     - Settling timed from EN carried a warm-up copied from the transistors, and a model with a gain of 8.3 or swapped slew rates still passed.
     - high
     - The model bench also times settling from RUN and compares the final values. doc/model.rst says which block run gives each parameter.
     - model at tt, rows model_run_settle (15 %) and model_final (1 mV); the planted fault tests/faults/model_gain.patch (a gain of 8.3), which model_final catches.
   * - D7
     - The closed-loop Q, the loop script's worst over two crossings, and the settle script's final-value delay and run time had no known-answer test. Doubling Q, flipping the crossing comparison and halving the delay all passed make test.
     - medium
     - Known-answer tests read their inputs from tests/cases/, written by tests/cases/make_cases.py.
     - make test (tests/test_polezero.tcl, test_loop.tcl, test_settle.tcl). Each of the three mutations, applied by hand to a copy, failed make test.
   * - D8
     - The documents did not say that antenna rules were not run, that density rules run only on finished tiles, or that the core configuration simulates no mismatch.
     - low
     - The README and the datasheet state each skipped check.
     - README and datasheet.
   * - D9
     - At +10 mV the error against 8 vin was 1.26 % at ss_hot, from the systematic output offset, though the gain error was met.
     - low
     - The datasheet gives the total error at +10 and -10 mV. The calibration, later work, addresses it.
     - gain prints total_error_pos10_pct and total_error_neg10_pct at every corner.
   * - D10
     - The sequencer bench let RUN fall 2 ns after en, while the extracted core takes 4.8 to 9.9 ns, and the channel's dropout fell where the synchroniser missed it.
     - low
     - RUN falls 10 ns after en in the sequencer bench and the reset test. The channel's second wake has a 40 ns dropout across two clock edges, so en falls, RUN falls and rises again and the count restarts. The channel shows RUN falling 4.0 to 10.0 ns after en (10.0 ns at ss_cold), so the bench's 10 ns has no margin there. A scratch copy of the bench with RUN falling 19 ns after en passed every case, and one at 30 ns failed dropout cases because its model of RUN kept RUN high through the restart.
     - seq (row logic_bench); channel at every corner, row restart_strobe (the strobe at least 2000 ns after the second rise of wake).
   * - D11
     - Unlike the datasheet, a reference lost late in a wake is sampled with fault low, the IBIAS pin follows VDD, and 5 pF lines cut 1 MHz rejection below 40 dB.
     - high
     - Narrowed, both misses listed as open.
     - datasheet

Planted faults
--------------

Each planted fault is a patch that signoff applies to a copy of the project, which must then fail the check named.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/mirror_slip.patch
     - M4 drawn and netlisted with four fingers for two, so the mirror is unbalanced
     - function (channel) and model_offset (model bench), in velsense
   * - tests/faults/feedback_label.patch
     - the last unit of the feedback leg R2A labelled like its neighbour, so the leg holds seven units
     - gain_error (gain), in velsense
   * - tests/faults/seq_run_sync.patch
     - the run synchroniser of velsense_seq not cleared while en is low
     - logic_bench (seq), in velsense
   * - tests/faults/model_gain.patch
     - the model's closed-loop gain written as a fixed 8.3 in place of the gain measured on the transistors
     - model_final (model bench), in velsense
   * - tests/faults/rz_strap.patch
     - a metal-3 strap drawn across Rz
     - lvs, in velsense_core
