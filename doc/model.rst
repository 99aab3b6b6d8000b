Channel model
=============

velsense_model is a Verilog-A model of the whole channel with the ports of the transistor top cell (VDD VSS INP INN VREF IBIAS EN OUT RUN), so a deck written for velsense runs the model when you swap the instance. It covers the closed-loop gain and offset, the loop bandwidth and its change with the output current, slew and the wake-up, all as continuous-time dynamics driven by the EN voltage. It uses ddt and smooth functions only, since OpenVAF compiles event functions (cross, timer, transition, idtmod, absdelay) without error but wrongly.

Using the model
---------------

``make model`` (part of ``make all``) compiles model/velsense_model.va with OpenVAF into build/model/velsense_model.osdi. signoff/velsense.toml loads it for every deck through ``[spice] osdi``. In a deck of your own, load it with ``pre_osdi`` in the control section and instantiate it with an N card::

    nmodel vdd 0 inp inn vref ibias en out run velsense_card
    .model velsense_card velsense_model gain=7.96457 offset=-6.58229e-05 ibias_v=0.646997
    + level_pos=0.477355 level_neg=-0.478393 crossover=2.44932e+06 crossover_pos=2.41137e+06
    + crossover_neg=2.39483e+06 phase_margin=73.3191 phase_margin_pos=73.0539 phase_margin_neg=73.946
    + load_probe=7.9944e-05 load_scale=0.503069 crossover_source=2.27966e+06 crossover_sink=2.51725e+06
    + phase_margin_source=65.8182 phase_margin_sink=76.9277
    + slew_rise=1.05544e+07 slew_fall=1.8423e+07 warmup=2.40218e-07
    + kick=0.0216262 kick_gain=0.156493 slow_kick=0.194627 slow_time=1.25594e-08
    + tail_kick=0.0316984 tail_time=5.39888e-08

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

The amplifier is closed around its own output. The loop's crossover f_c and phase margin PM are interpolated quadratically through their values at the three measured output levels (level_neg, 0 and level_pos), on OUT - VREF clamped to that span. They also move with the current i that OUT sources into its load, because M6 carries what M7 supplies less that current, and a smaller M6 current lowers the second stage's pole. The shift is interpolated quadratically through the values at zero input with OUT sourcing and sinking load_probe, on i clamped to that span, and added to the level's value after weighting i by load_scale. The dominant node x integrates the error and is held at VREF until RUN. The loop's non-dominant poles are lumped into a delay, a first-order all-pass from x to y whose phase at f_c is 90 degrees minus PM. The slew limit, which differs by direction, acts on that delay stage:

.. code-block:: text

    f_c      = f_c(V(OUT) - V(VREF)) + f_c,load(load_scale i) - crossover      (PM likewise)
    K        = 2 pi f_c,    a = tan((90 - PM) / 2) / K
    target   = V(VREF) + gain (V(INP) - V(INN) + offset)
    dx/dt    = r K (target + d - V(OUT)) + (1 - r) (V(VREF) - x) / hold_time
    rate     = slew_rise tanh((x - z) / (a slew_rise))  for x >= z,  slew_fall tanh((x - z) / (a slew_fall))  otherwise
    dz/dt    = rate,        y = 2 z - x

The loop gain is then K (1 - s a) / (s (1 + s a)), whose magnitude crosses unity at f_c with the given phase margin and whose phase falls like a delay of 2a. That is how the measured loop gain behaves: its magnitude times f/f_c stays within 1.4 % of 1 up to twice the crossover at tt, while its phase falls as a delay of 17 to 20 ns. A single lumped pole with the same margin would roll the magnitude off and give the closed loop a complex pair, which settles faster than the transistors.

With the limit on the delay stage, x keeps integrating while OUT is held back, so OUT makes up the lag once the limit lets go and the area of the error stays that of the linear loop. The transistors behave the same way. Their releases at +20 and -20 mV, set beside the zero-input release, leave a part that grows with the square of the step and has the same sign at both inputs. It holds OUT below the sum of the linear parts for the first 80 ns after RUN and above it afterwards, with almost no net area. A limit on x could only slow OUT down.

At the release, OUT is lifted by an amount that grows with the step, because O1 and MIR are held below their running levels during the warm-up and the pair already sees the input. The lift builds up over the loop's delay, and the loop then takes it back out through x. The release also has slower parts, which the model adds to the loop's input as an offset d. The offset is slow_kick at RUN. Its part tail_kick fades with tail_time and the rest with slow_time:

.. code-block:: text

    lift     = kick + kick_gain (target - V(VREF))
    dm/dt    = -r m / (2a) + (1 - r) (lift - m) / hold_time
    dk/dt    = r m / (2a) - (1 - r) k / hold_time
    du/dt    = -r u / tail_time + (1 - r) (tail_kick - u) / hold_time
    ds/dt    = -r s / slow_time + (1 - r) (slow_kick - u - s) / hold_time,      d = s + u
    I(OUT)   = (V(OUT) - y - k) / rout,      i = (y + k - V(OUT)) / rout

The offset comes with the stage-2 source's gate settling at the release. During the warm-up, RS holds PBS above PBIAS (19.7 mV at RUN in a zero-input wake at tt, plain ngspice on the corner's header and cells), so M7 supplies less than in run. SS shorts RS within about 5 ns of RUN, and the charge from M7's gate lifts PBIAS by 5.5 mV, which then settles back (10.2 mV above its final value 5 ns after RUN, 3.1 mV at 50 ns, 0.9 mV at 100 ns and 0.1 mV at 200 ns). M7's current and the first stage's tail rise with it while the loop follows with its own lag, and OUT rises by 51 mV about 55 ns after RUN at zero input. No run has held PBIAS fixed to show how much of the lift is due to it. The model does not simulate PBS, and the two fading offsets, taken from the zero-input release, stand for the whole slow part.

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
   * - load_probe
     - A
     - Load current at which the loop was also measured
     - Operating points of the loaded loop runs, the mean of the current sourced and sunk about the unloaded one
   * - crossover_source, crossover_sink, phase_margin_source, phase_margin_sink
     - Hz, deg
     - Loop crossover and phase margin at zero input with OUT sourcing and sinking load_probe
     - Loop gain at zero input with 80 uA drawn from OUT and fed into it (loop.tcl)
   * - load_scale
     - 1
     - Weight of the output current in the loop's shift
     - Least-squares fit of the model's even part to the transistors' at +20 and -20 mV (below)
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
     - Input offset at RUN in OUT's units, and the time constant of its part other than the tail
     - Fit to the zero-input release (below)
   * - tail_kick, tail_time
     - V, s
     - Part of that offset that fades later, and its time constant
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

No parameter value is taken from the wakes that the model is compared with. The changes of form made for the agreement timed from RUN (the slew limit moved to the delay stage, the slow part of the release, its tail and the loop's change with the load current) were chosen after looking at those wakes, and so were the weight of the release fit and the fit of load_scale to the even part.

The release fit works on the zero-input release sampled every 1 ns for 2 us after RUN. It runs the model's own linear equations in the script, with the loop at zero input, for a fast lift and for a fading offset at each of 61 time constants from 5 to 500 ns. The areas must add up to the measured area, so each pair of time constants at least a factor of two apart leaves two free amplitudes, found by weighted least squares, and the best pair is kept. Each residual is weighed by 1 / (|OUT - final| + 1 mV), so the tail near the settling band counts as much as the peak. An unweighted fit follows the 51 mV peak and leaves the tail almost free. With one fading offset, as the previous model had, the fit at tt returns 126.0 mV fading with 31.5 ns and a lift of 18.3 mV, and the model's zero-input release then falls to 1.53 mV 250 ns after RUN against 2.19 mV on the transistors. With two it returns 1.94 mV there.

The loop's change with the load current is measured at DC, but the model applies it to the all-pass, which overstates its effect on a step. With the whole measured shift (load_scale = 1), the part of the releases at +20 and -20 mV that has one sign at both inputs (their mean less the zero-input release) dips to -4.6 mV 40 ns after RUN at tt, against -2.2 mV on the transistors. Closed-loop steps from 0 to +60 and -60 mV with EN held high show the same ratio (-33.4 against -17.9 mV, plain ngspice on the corner's header and cells for both views). The bench therefore runs the model's own releases at 0, +20 and -20 mV twice, without the load dependence and with all of it, and takes load_scale as the least-squares weight that brings the model's even part closest to the transistors' over 2 us after RUN. The fit gives 0.503 at tt, 0.492 at ss_hot and 0.515 at ff_cold.

The model bench
---------------

The model bench (``signoff sim signoff/velsense.toml model --corner tt``) is a command bench, benches/model.tcl. At the corner it runs, it builds each deck from the corner's header and cells that signoff supplies, so the transistors are the extracted core with the schematic network, exactly as the other benches see them. It runs short decks on the transistors to take the parameters, none of them the wakes that it compares, and one deck of the model alone:

.. list-table::
   :header-rows: 1

   * - Deck
     - Takes
   * - benches/model_dc.sp
     - gain, offset and the IBIAS level from operating points at 0, +60 and -60 mV
   * - benches/model_loop.sp
     - crossover and phase margin by double injection at OUT, at 0, +60 and -60 mV, and at zero input with 80 uA drawn from OUT and fed into it, with the output current of each loaded operating point
   * - benches/model_slew.sp
     - slew of the core alone in open loop, the pair overdriven by 300 mV either way
   * - benches/model_warmup.sp
     - EN to RUN, with EN rising after 2 us off, and the release at OUT over the next 2.7 us (kick and the fading offsets); run again at +20 and -20 mV for kick_gain and the even part
   * - benches/model_release.sp
     - the model's own releases at 0, +20 and -20 mV without and with its load dependence, for load_scale (model only)

It then writes the model card and runs benches/model_wake.sp at +60 and -60 mV. That deck holds both views side by side, each with its own copy of the wake bench's sources, loads, IBIAS sink and EN buffer, and EN rises 20 us into the run. Its time step is held to 1 ns. With the 10 ns of the wake bench, OUT of the transistors 150 ns after RUN at +60 mV read 3.50 mV above its final value instead of 0.99 mV, settling from RUN read 276.8 ns instead of 270.1 ns, and the previous model's overshoot, which lies near the band's edge, gave 212.5 ns against 145.8 ns with a 1 ns step. Each view's settling is measured by benches/settle.tcl, the wake bench's own script, so the definition is the same: the last exit from the 1 mV band around the value 12 us after EN. The script prints these figures for each view and sign:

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

VIEW is transistors or model and SIGN is pos or neg. settle_error_pct and run_settle_error_pct are the larger magnitude of (model - transistors) / transistors over the two signs, and final_error_mv is the larger magnitude of model - transistors. Timed from EN, about 240 ns of each figure is the warm-up, which the model copies from a transistor run, so the rows that gate the model are timed from RUN. The script exits non-zero when a simulation fails. When a view does not end within 5 % of VREF + 8 vin, it prints the parameters and the final values but no settling figures, and the rows on those fail as unmeasured.

The final value is read as OUT - VREF, which is what the gain is defined on. Note that the model draws no current from VREF. In the bench the transistors pull VREF 0.93 mV (+60 mV) and 1.07 mV (-60 mV) below 0.9 V through the reference buffer's 100 Ohm, so OUT itself differs between the views by up to 1.1 mV at tt.

Results at tt
-------------

From ``signoff sim signoff/velsense.toml model --corner tt``, extracted core with the schematic network and RUN buffer, the core with RS and SS:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - gain
     - 7.9646
   * - offset_mv (offset_abs_mv)
     - -0.0658 mV (0.0658 mV)
   * - ibias_v
     - 0.6470 V
   * - level_pos_v, level_neg_v
     - 0.4774 V, -0.4784 V
   * - crossover_mhz, phase_margin_deg
     - 2.449 MHz, 73.32 deg
   * - crossover_pos_mhz, phase_margin_pos_deg
     - 2.411 MHz, 73.05 deg
   * - crossover_neg_mhz, phase_margin_neg_deg
     - 2.395 MHz, 73.95 deg
   * - load_probe_ua
     - 79.94 uA
   * - crossover_source_mhz, phase_margin_source_deg
     - 2.280 MHz, 65.82 deg
   * - crossover_sink_mhz, phase_margin_sink_deg
     - 2.517 MHz, 76.93 deg
   * - load_scale
     - 0.5031
   * - slew_rise_v_us, slew_fall_v_us
     - 10.55 V/us, 18.42 V/us
   * - warmup_ns
     - 240.2 ns
   * - kick_mv, kick_gain
     - 21.63 mV, 0.1565
   * - slow_kick_mv, slow_time_ns
     - 194.6 mV, 12.56 ns
   * - tail_kick_mv, tail_time_ns
     - 31.70 mV, 53.99 ns

.. list-table::
   :header-rows: 1

   * - Input
     - Figure
     - Transistors (extracted)
     - Model
     - Difference
   * - +60 mV
     - Settling from EN
     - 510.3 ns
     - 507.7 ns
     - -0.5 %
   * - +60 mV
     - Settling from RUN
     - 270.1 ns
     - 267.5 ns
     - -1.0 %
   * - +60 mV
     - Final OUT - VREF
     - 477.355 mV
     - 477.350 mV
     - -0.005 mV
   * - -60 mV
     - Settling from EN
     - 564.9 ns
     - 559.6 ns
     - -0.9 %
   * - -60 mV
     - Settling from RUN
     - 324.7 ns
     - 319.4 ns
     - -1.6 %
   * - -60 mV
     - Final OUT - VREF
     - -478.393 mV
     - -478.398 mV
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
     - 0.935 %
   * - model_run_settle
     - run_settle_error_pct
     - at most 15 %
     - 1.632 %
   * - model_final
     - final_error_mv
     - at most 1 mV
     - 0.005 mV
   * - model_offset
     - offset_abs_mv
     - at most 0.5 mV
     - 0.0658 mV

No row judges the model at the other corners. The same bench at ss_hot gives 14.4 % from RUN (319.3 and 440.5 ns against 279.0 and 446.2 ns) and 0.016 mV, and at ff_cold 6.5 % (185.8 and 180.5 ns against 180.5 and 193.0 ns) and 0.003 mV. At ss_hot the transistors' +60 mV wake stays between 1.3 and 1.5 mV above its final value from 200 to 250 ns after RUN, so a small error moves the last exit from the band a long way. There the model's linear loop takes the part of the releases that grows with the input out faster than the transistors do. Half the difference of the releases at +20 and -20 mV is -2.55 mV 250 ns after RUN in a model-only run of the ss_hot card, against -2.85 mV on the transistors. The previous model, on the core without RS, gave 3.36 % at ss_hot and 37.1 % at ff_cold.

The model_offset row holds offset_abs_mv at 0.5 mV at tt. The matched mirror and M6 keep the systematic offset near zero, so a larger value is a sizing slip. The planted mirror slip (tests/faults/mirror_slip.patch, M4 at four fingers for two) moved it from 0.0662 mV to 45.19 mV (model bench on a patched copy, extracted core at tt, the core before RS and SS, not run again since), and the fault entry mirror_slip_model expects that row to fail.

The planted gain slip (tests/faults/model_gain.patch) writes the model's target with a gain of 8.3 in place of the measured one. The patch applies to the model as it stands, and on a patched copy the model bench at tt gives final_error_mv = 20.153 mV, so model_final fails as the fault entry model_gain expects. The same copy still meets model_run_settle (1.60 %).

Agreement timed from RUN
------------------------

Each step below was run with the model bench at tt on the extracted core before RS and SS were added, with the wake deck's 10 ns step, the first four in scratch copies of the project. The first three used the bench as it was before the figures timed from RUN, and their figures were read from its wake files with benches/settle.tcl and the bench's final_level procedure.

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
   * - Both changes
     - 216.2 and 299.5 ns
     - 5.9 %
     - 0.006

The transistors took 206.8 and 318.2 ns in every run. Each of the two changes alone met the 15 % of model_run_settle by at most 2.3 points, so the model kept both.

Following the gate filter on M7
-------------------------------

RS and SS change the release. Each step below was run at tt on the extracted core with RS and SS. The rows marked bench are the model bench itself. The rows marked model-only ran the model alone in plain ngspice decks on the corner's header and cells, with the bench's sources and loads, against the transistor waveforms of a bench run with the same time step, and read settling the way benches/settle.tcl does.

.. list-table::
   :header-rows: 1

   * - Model and bench
     - Settling from RUN, +60 and -60 mV, model against transistors
     - Worse sign
   * - Previous model, bench with a 10 ns step
     - 212.5 and 297.6 ns against 276.8 and 321.3 ns
     - 23.2 %
   * - Previous model, model-only with a 0.5 ns step
     - 145.8 and 303.3 ns against 276.8 and 321.3 ns
     - 47.3 %
   * - Previous model, model-only with a 1 ns step, against a bench run with a 1 ns step
     - 145.8 and 303.3 ns against 270.1 and 324.7 ns
     - 46.0 %
   * - Loop shifted by the whole load dependence, bench with a 10 ns step
     - 271.2 and 305.4 ns against 277.1 and 321.3 ns
     - 5.0 %
   * - The same, bench with a 1 ns step
     - 270.4 and 310.4 ns against 270.1 and 324.7 ns
     - 4.4 %
   * - Load dependence at half weight, one fading offset, model-only
     - 246.2 and 307.3 ns against 270.1 and 324.7 ns
     - 8.8 %
   * - Whole load dependence, two fading offsets, model-only
     - 286.7 and 322.0 ns against 270.1 and 324.7 ns
     - 6.1 %
   * - Fitted load_scale and two fading offsets (this model), bench
     - 267.5 and 319.4 ns against 270.1 and 324.7 ns
     - 1.6 %

The previous model's +60 mV wake at tt peaks only 0.9 mV above its final value, while the transistors' peaks at 1.8 mV and stays above 1 mV until 270 ns after RUN. The wakes at +60 and -60 mV and the zero-input release split into a part that grows with the input (half the difference of the wakes) and a part with one sign at both inputs (their mean less the zero-input release). The previous model follows the first to within 0.7 mV from 150 ns after RUN on. The second dips to -19.7 mV 50 ns after RUN and rises to +6.1 mV 150 ns after it on the transistors, against -7.4 mV at 30 ns and +2.8 mV at 100 ns in the previous model (model-only). A loop run with a DC load at OUT shows where it comes from: sourcing 80 uA lowers the phase margin from 73.3 to 65.8 degrees, and the output current of a closed-loop step from 0 to +60 mV reaches 67.5 uA. Lowering slew_rise by hand to 6.5 V/us (model-only) also lifted the overshoot, but to 9.0 mV about 120 ns after RUN against the transistors' 1.8 mV near 200 ns, and the open-loop slew bench gives no reason for a lower rate, so the model keeps the measured slew.

At ss_hot the model with the whole load dependence and one fading offset gave 25.4 % from RUN (bench), and this model gives 14.4 %.

Model record
------------

``make record`` runs the model bench at tt for the parameters, then simulates the channel with the model in place of the transistors for 256 wakes, one every 4 us. Each wake comes from velsense_seq in d_cosim (benches/record_digital.inc), and the ADC samples on its bottom plate at the strobe, as in the channel bench. The input is a coherent sine of 55 mV at 7 cycles in 256 samples. benches/spectrum.tcl then judges each held sample against VREF + 8 vin at its strobe and finds the largest of the harmonics 2 to 9 of the held samples, folded into the first Nyquist zone. scripts/record.tcl writes the result with its provenance to doc/records/model_sine.txt and the samples beside it. You can pass other settings to the script through ``RECORD_OPTIONS`` (``--samples``, ``--cycles``, ``--period``, ``--amplitude``, ``--sequencer``).

The record's deck is written for the sequencer wrapper with one 12-bit input (clk, rst_n, wake, run, settle_cycles) and one 4-bit output (en, sample, ready, fault), and it stops if fault rises. The committed record ran with the project's own wrapper, build/seq/velsense_seq.vvp from ``make seq``, and the file names the sequencer and the commit that ran. It was made with the model as described on this page, with its parameters from the core with RS, SS and the common-gate reference switch.

.. list-table:: Model record at tt (doc/records/model_sine.txt, make record on commit 241f319)
   :header-rows: 1

   * - Figure
     - Value
   * - Sample rate, sine
     - 250 kHz, 6.836 kHz (7 cycles in 256 samples), 55 mV amplitude
   * - Worst sample error against VREF + 8 vin
     - 2.57 mV (sample 78)
   * - Held fundamental
     - 438.19 mV
   * - Largest harmonic
     - -72.1 dBc (second)
   * - ngspice time
     - 668 s

The sample error is mostly the model's gain of 7.9646 rather than 8 (1.95 mV at the peaks) and the lag of OUT behind the moving input at the strobe, which the closed loop's mean delay of 1/(2 pi crossover), 66 ns, puts near 1.3 mV at the zero crossings. The transistors share both.
