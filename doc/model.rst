Channel model
=============

velsense_model is a Verilog-A model of the whole channel with the ports of the transistor top cell (VDD VSS INP INN VREF IBIAS EN OUT RUN), so a deck written for velsense runs the model when you swap the instance. It covers the closed-loop gain and offset, the loop bandwidth, slew and the wake-up, all as continuous-time dynamics driven by the EN voltage. It uses ddt and smooth functions only, since OpenVAF compiles event functions (cross, timer, transition, idtmod, absdelay) without error but wrongly.

Using the model
---------------

``make model`` (part of ``make all``) compiles model/velsense_model.va with OpenVAF into build/model/velsense_model.osdi. signoff/velsense.toml loads it for every deck through ``[spice] osdi``. In a deck of your own, load it with ``pre_osdi`` in the control section and instantiate it with an N card::

    nmodel vdd 0 inp inn vref ibias en out run velsense_card
    .model velsense_card velsense_model gain=7.96457 offset=-6.61948e-05 ibias_v=0.647636
    + level_pos=0.477352 level_neg=-0.478396 crossover=2.4199e+06 crossover_pos=2.3831e+06
    + crossover_neg=2.36696e+06 phase_margin=73.8664 phase_margin_pos=73.6116 phase_margin_neg=74.474
    + slew_rise=1.05719e+07 slew_fall=1.80189e+07 warmup=2.32734e-07 kick=0.0757571 kick_gain=0.195324
    + slow_kick=0.00237997 slow_time=9.97631e-08

The model bench writes that card for the corner it runs as velsense_model.inc in its run folder, and ``make record`` includes it from there.

Equations
---------

EN is turned into a smooth enable e between 0 and 1 around VDD/2. The enable state b follows it as a first-order lag, and RUN rises once b passes run_level with the reference present:

.. code-block:: text

    e        = (1 + tanh((V(EN) - V(VDD)/2) / en_width)) / 2
    db/dt    = (e - b) / tau_b,        tau_b = warmup / ln(1 / (1 - run_level))
    i_ibias  = e (ibias_v + iref ibias_r - V(IBIAS)) / ibias_r      (out of IBIAS, from VDD)
    present  = (1 + tanh((i_ibias - iref/2) / (0.02 iref))) / 2
    r        = present (1 + tanh((b - run_level) / run_width)) / 2
    V(RUN)   = r V(VDD)                                              (behind run_r)

present is kept sharp because RUN scales the loop's integrator. With a width of 0.1 iref, r settled 4.5e-5 short of 1, the hold term then leaked the dominant node toward VREF, and the model's final value fell 0.2 to 0.3 mV short of its own target at +60 and -60 mV.

The amplifier is closed around its own output. The loop's crossover f_c and phase margin PM are interpolated quadratically through their values at the three measured output levels (level_neg, 0 and level_pos), on OUT - VREF clamped to that span. The dominant node x integrates the error and is held at VREF until RUN. The loop's non-dominant poles are lumped into a delay, a first-order all-pass from x to y whose phase at f_c is 90 degrees minus PM. The slew limit, which differs by direction, acts on that delay stage:

.. code-block:: text

    K        = 2 pi f_c(V(OUT) - V(VREF)),    a = tan((90 - PM) / 2) / K
    target   = V(VREF) + gain (V(INP) - V(INN) + offset)
    dx/dt    = r K (target + d - V(OUT)) + (1 - r) (V(VREF) - x) / hold_time
    rate     = slew_rise tanh((x - z) / (a slew_rise))  for x >= z,  slew_fall tanh((x - z) / (a slew_fall))  otherwise
    dz/dt    = rate,        y = 2 z - x

The loop gain is then K (1 - s a) / (s (1 + s a)), whose magnitude crosses unity at f_c with the given phase margin and whose phase falls like a delay of 2a. That is how the measured loop gain behaves: its magnitude times f/f_c stays within 1.4 % of 1 up to twice the crossover at tt, while its phase falls as a delay of 17 to 20 ns. A single lumped pole with the same margin would roll the magnitude off and give the closed loop a complex pair, which settles faster than the transistors.

With the limit on the delay stage, x keeps integrating while OUT is held back, so OUT makes up the lag once the limit lets go and the area of the error stays that of the linear loop. The transistors behave the same way. Their releases at +20 and -20 mV, set beside the zero-input release, leave a part that grows with the square of the step and has the same sign at both inputs. It holds OUT below the sum of the linear parts for the first 80 ns after RUN and above it afterwards, with almost no net area. A limit on x could only slow OUT down.

At the release, OUT is lifted by an amount that grows with the step, because O1 and MIR are held below their running levels during the warm-up and the pair already sees the input. The lift builds up over the loop's delay, and the loop then takes it back out through x. The release also has a slower part, which the model adds to the loop's input as an offset d that fades with slow_time after RUN:

.. code-block:: text

    lift     = kick + kick_gain (target - V(VREF))
    dm/dt    = -r m / (2a) + (1 - r) (lift - m) / hold_time
    dk/dt    = r m / (2a) - (1 - r) k / hold_time
    dd/dt    = -r d / slow_time + (1 - r) (slow_kick - d) / hold_time
    I(OUT)   = (V(OUT) - y - k) / rout

The source of the slow part was not isolated. In the wake at +60 mV, PBIAS is still 1.9 mV from its final value at RUN and settles over the next 200 ns, which fits its time scale.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Set by the model bench from
   * - gain
     - V/V
     - Closed-loop gain from INP - INN to OUT - VREF
     - DC slope between +60 and -60 mV
   * - offset
     - V
     - Input-referred offset
     - OUT - VREF at zero input, over gain
   * - level_pos, level_neg
     - V
     - OUT - VREF at which the loop was also measured
     - DC at +60 and -60 mV
   * - crossover, crossover_pos, crossover_neg
     - Hz
     - Loop crossover frequency at zero, level_pos and level_neg
     - Loop gain at 0, +60 and -60 mV (loop.tcl)
   * - phase_margin, phase_margin_pos, phase_margin_neg
     - deg
     - Phase margin at each crossover
     - Loop gain at 0, +60 and -60 mV (loop.tcl)
   * - slew_rise, slew_fall
     - V/s
     - Slew limits of the delay stage, which OUT follows
     - Open-loop core step, OUT from 0.6 to 1.2 V and back
   * - warmup
     - s
     - EN to RUN
     - Wake of the channel at zero input
   * - ibias_v
     - V
     - IBIAS pin level with the reference present
     - DC at zero input
   * - kick
     - V
     - Fast lift of OUT at the release at zero input
     - Zero-input release, its area less the slow part's, times 2 pi crossover
   * - kick_gain
     - V/V
     - Growth of the lift with the output step
     - The same area at +20 and -20 mV, with the step over the loop gain added
   * - slow_kick, slow_time
     - V, s
     - Slow part of the release, as an offset at the loop's input in OUT's units, and its time constant
     - Fit to the zero-input release (below)
   * - iref, ibias_r
     - A, Ohm
     - Reference current and pin resistance (10 uA, 5 kOhm)
     - Defaults
   * - rout, run_r
     - Ohm
     - Output and RUN resistance (1 Ohm, 1 kOhm)
     - Defaults
   * - run_level, run_width, en_width, hold_time
     - 1, 1, V, s
     - Shape of the enable (0.9, 0.005, 50 mV, 5 ns)
     - Defaults

rout is kept small because the measured loop gain already holds the ADC load, and a larger rout would count that load twice.

No parameter value is taken from the wakes that the model is compared with. The two changes of form made for the agreement timed from RUN (the slew limit moved to the delay stage and the slow part of the release) were chosen after looking at those wakes, and so was the weight of the release fit.

The release fit works on the zero-input release sampled every 1 ns for 2 us after RUN. It runs the model's own linear equations in the script, with the loop at zero input, for a fast lift and for a slow offset on a grid of 61 values of slow_time from 5 to 500 ns. The two areas must add up to the measured area, so the fit has one free amplitude at each slow_time, found by weighted least squares, and the best slow_time is kept. Each residual is weighed by 1 / (|OUT - final| + 1 mV), so the tail near the settling band counts as much as the peak. An unweighted fit follows the 57 mV peak and leaves the tail almost free. Floors from 0.05 to 1 mV were tried outside the bench, in model-only decks set against the bench's transistor waveforms at tt, and they moved settling from RUN by less than 3 points (4.5 to 7.1 % at +60 mV, 4.5 to 5.0 % at -60 mV).

The model bench
---------------

The model bench (``signoff sim signoff/velsense.toml model --corner tt``) is a command bench, benches/model.tcl. At the corner it runs, it builds each deck from the corner's header and cells that signoff supplies, so the transistors are the extracted core with the schematic network, exactly as the other benches see them. It runs short decks on the transistors to take the parameters, none of them the wakes that it compares:

.. list-table::
   :header-rows: 1

   * - Deck
     - Takes
   * - benches/model_dc.sp
     - gain, offset and the IBIAS level from operating points at 0, +60 and -60 mV
   * - benches/model_loop.sp
     - crossover and phase margin by double injection at OUT, at 0, +60 and -60 mV
   * - benches/model_slew.sp
     - slew of the core alone in open loop, the pair overdriven by 300 mV either way
   * - benches/model_warmup.sp
     - EN to RUN, with EN rising after 2 us off, and the area that the release leaves at OUT over the next 2.7 us (kick); run again at +20 and -20 mV for kick_gain

It then writes the model card and runs benches/model_wake.sp at +60 and -60 mV. That deck holds both views side by side, each with its own copy of the wake bench's sources, loads, IBIAS sink and EN buffer, and EN rises 20 us into the run. Each view's settling is measured by benches/settle.tcl, the wake bench's own script, so the definition is the same: the last exit from the 1 mV band around the value 12 us after EN. The script prints these figures for each view and sign:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - settle_VIEW_SIGN_ns
     - EN's rise to the last exit from the 1 mV band
   * - run_settle_VIEW_SIGN_ns
     - RUN's rise to the same exit (settle.tcl's settle_ns less its run_ns)
   * - final_VIEW_SIGN_mv
     - OUT - VREF 12 us after EN's rise

VIEW is transistors or model and SIGN is pos or neg. settle_error_pct and run_settle_error_pct are the larger magnitude of (model - transistors) / transistors over the two signs, and final_error_mv is the larger magnitude of model - transistors. Timed from EN, about 232 ns of each figure is the warm-up, which the model copies from a transistor run, so the rows that gate the model are timed from RUN. The script exits non-zero when a simulation fails. When a view does not end within 5 % of VREF + 8 vin, it prints the parameters and the final values but no settling figures, and the rows on those fail as unmeasured.

The final value is read as OUT - VREF, which is what the gain is defined on. Note that the model draws no current from VREF. In the bench the transistors pull VREF 0.93 mV (+60 mV) and 1.07 mV (-60 mV) below 0.9 V through the reference buffer's 100 Ohm, so OUT itself differs between the views by up to 1.4 mV at tt.

Results at tt
-------------

From ``signoff sim signoff/velsense.toml model --corner tt``, extracted core with the schematic network and RUN buffer:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - gain
     - 7.9646
   * - offset_mv (offset_abs_mv)
     - -0.0662 mV (0.0662 mV)
   * - ibias_v
     - 0.6476 V
   * - level_pos_v, level_neg_v
     - 0.4774 V, -0.4784 V
   * - crossover_mhz, phase_margin_deg
     - 2.420 MHz, 73.87 deg
   * - crossover_pos_mhz, phase_margin_pos_deg
     - 2.383 MHz, 73.61 deg
   * - crossover_neg_mhz, phase_margin_neg_deg
     - 2.367 MHz, 74.47 deg
   * - slew_rise_v_us, slew_fall_v_us
     - 10.57 V/us, 18.02 V/us
   * - warmup_ns
     - 232.7 ns
   * - kick_mv, kick_gain
     - 75.76 mV, 0.1953
   * - slow_kick_mv, slow_time_ns
     - 2.380 mV, 99.76 ns

.. list-table::
   :header-rows: 1

   * - Input
     - Figure
     - Transistors (extracted)
     - Model
     - Difference
   * - +60 mV
     - Settling from EN
     - 438.6 ns
     - 448.4 ns
     - +2.2 %
   * - +60 mV
     - Settling from RUN
     - 206.8 ns
     - 216.2 ns
     - +4.6 %
   * - +60 mV
     - Final OUT - VREF
     - 477.351 mV
     - 477.347 mV
     - -0.004 mV
   * - -60 mV
     - Settling from EN
     - 549.5 ns
     - 531.6 ns
     - -3.2 %
   * - -60 mV
     - Settling from RUN
     - 318.2 ns
     - 299.5 ns
     - -5.9 %
   * - -60 mV
     - Final OUT - VREF
     - -478.396 mV
     - -478.401 mV
     - -0.005 mV

The rows on the model at tt:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - model_agreement
     - settle_error_pct
     - at most 15 %
     - 3.247 %
   * - model_run_settle
     - run_settle_error_pct
     - at most 15 %
     - 5.894 %
   * - model_final
     - final_error_mv
     - at most 1 mV
     - 0.006 mV
   * - model_offset
     - offset_abs_mv
     - at most 0.5 mV
     - 0.0662 mV

The same bench at ss_hot gives 3.36 % from RUN and 0.017 mV. At ff_cold it gives 37.1 % from RUN (104.9 and 148.7 ns against 166.8 and 187.4 ns) and 0.003 mV, where no row judges it. There the zero-input release is small (OUT dips by 7.5 mV and rises by 1.6 mV), and the transistors' wakes are ruled by the part that grows with the square of the step, which makes OUT overshoot by 6 mV at +60 mV. The model's slew limit reproduces only a small part of it. The previous model was off by 33.1 % from RUN at ff_cold (its wake files read with benches/settle.tcl).

The model_offset row holds offset_abs_mv at 0.5 mV at tt. The matched mirror and M6 keep the systematic offset near zero, so a larger value is a sizing slip. The planted mirror slip (tests/faults/mirror_slip.patch, M4 at four fingers for two) moves it from 0.0662 mV to 45.19 mV (model bench on a patched copy, extracted core at tt), and the fault entry mirror_slip_model expects that row to fail.

The planted gain slip (tests/faults/model_gain.patch) writes the model's target with a gain of 8.3 in place of the measured one. On a patched copy the model bench at tt gives final values of 497.451 and -498.549 mV, final_error_mv = 20.154 mV, and the fault entry model_gain expects model_final to fail. The same copy still meets model_run_settle (5.98 %).

Agreement timed from RUN
------------------------

Each step below was run with the model bench at tt on the extracted core, the first four in scratch copies of the project. The first three used the bench as it was before the figures timed from RUN, and their figures were read from its wake files with benches/settle.tcl and the bench's final_level procedure.

.. list-table::
   :header-rows: 1

   * - Model
     - Settling from RUN, +60 and -60 mV
     - Worse sign
     - final_error_mv
   * - Previous model
     - 248.5 and 291.6 ns
     - 20.2 %
     - 0.317
   * - Sharp reference detector
     - 248.7 and 291.8 ns
     - 20.3 %
     - 0.006
   * - And the slew limit on the delay stage
     - 233.0 and 286.7 ns
     - 12.7 %
     - 0.006
   * - Sharp detector and slow release part, slew limit on x
     - 234.0 and 303.7 ns
     - 13.2 %
     - 0.006
   * - Both changes (this model)
     - 216.2 and 299.5 ns
     - 5.9 %
     - 0.006

The transistors took 206.8 and 318.2 ns in every run. Each of the two changes alone meets the 15 % of model_run_settle by at most 2.3 points, so the model keeps both.

Model record
------------

``make record`` runs the model bench at tt for the parameters, then simulates the channel with the model in place of the transistors for 256 wakes, one every 4 us. Each wake comes from velsense_seq in d_cosim (benches/record_digital.inc), and the ADC samples on its bottom plate at the strobe, as in the channel bench. The input is a coherent sine of 55 mV at 7 cycles in 256 samples. benches/spectrum.tcl then judges each held sample against VREF + 8 vin at its strobe and finds the largest of the harmonics 2 to 9 of the held samples, folded into the first Nyquist zone. scripts/record.tcl writes the result with its provenance to doc/records/model_sine.txt and the samples beside it. You can pass other settings to the script through ``RECORD_OPTIONS`` (``--samples``, ``--cycles``, ``--period``, ``--amplitude``, ``--sequencer``).

The record's deck is written for the sequencer wrapper with one 12-bit input (clk, rst_n, wake, run, settle_cycles) and one 4-bit output (en, sample, ready, fault), and it stops if fault rises. The committed record ran with the project's own wrapper, build/seq/velsense_seq.vvp from ``make seq``, and the file names the sequencer and the commit that ran. It was made with the model before the slow release part and the move of the slew limit, and has not been run again since.

.. list-table:: Model record at tt (doc/records/model_sine.txt, make record on commit b4c42fc)
   :header-rows: 1

   * - Figure
     - Value
   * - Sample rate, sine
     - 250 kHz, 6.836 kHz (7 cycles in 256 samples), 55 mV amplitude
   * - Worst sample error against VREF + 8 vin
     - 2.72 mV (sample 5)
   * - Held fundamental
     - 437.95 mV
   * - Largest harmonic
     - -72.1 dBc (second)
   * - ngspice time
     - 577 s

The sample error is mostly the model's gain of 7.9646 rather than 8 (1.95 mV at the peaks) and the lag of OUT behind the moving input at the strobe, which the closed loop's mean delay of 1/(2 pi crossover), 66 ns, puts near 1.3 mV at the zero crossings. The transistors share both.
