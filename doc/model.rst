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
    + slew_rise=1.05719e+07 slew_fall=1.80189e+07 warmup=2.32734e-07 kick=0.0793672 kick_gain=0.195324

The model bench writes that card for the corner it runs as velsense_model.inc in its run folder, and ``make record`` includes it from there.

Equations
---------

EN is turned into a smooth enable e between 0 and 1 around VDD/2. The enable state b follows it as a first-order lag, and RUN rises once b passes run_level with the reference present:

.. code-block:: text

    e        = (1 + tanh((V(EN) - V(VDD)/2) / en_width)) / 2
    db/dt    = (e - b) / tau_b,        tau_b = warmup / ln(1 / (1 - run_level))
    i_ibias  = e (ibias_v + iref ibias_r - V(IBIAS)) / ibias_r      (out of IBIAS, from VDD)
    present  = (1 + tanh((i_ibias - iref/2) / (0.1 iref))) / 2
    r        = present (1 + tanh((b - run_level) / run_width)) / 2
    V(RUN)   = r V(VDD)                                              (behind run_r)

The amplifier is closed around its own output. The loop's crossover f_c and phase margin PM are interpolated quadratically through their values at the three measured output levels (level_neg, 0 and level_pos), on OUT - VREF clamped to that span. The dominant node x integrates the error with a slew limit that differs by direction, and is held at VREF until RUN. The loop's non-dominant poles are lumped into a delay, a first-order all-pass from x to y whose phase at f_c is 90 degrees minus PM:

.. code-block:: text

    K        = 2 pi f_c(V(OUT) - V(VREF)),    a = tan((90 - PM) / 2) / K
    target   = V(VREF) + gain (V(INP) - V(INN) + offset)
    u        = K (target - V(OUT))
    rate     = slew_rise tanh(u / slew_rise)  for u >= 0,  slew_fall tanh(u / slew_fall)  otherwise
    dx/dt    = r rate + (1 - r) (V(VREF) - x) / hold_time
    dz/dt    = (x - z) / a,        y = 2 z - x

The loop gain is then K (1 - s a) / (s (1 + s a)), whose magnitude crosses unity at f_c with the given phase margin and whose phase falls like a delay of 2a. That is how the measured loop gain behaves: its magnitude times f/f_c stays within 1.4 % of 1 up to twice the crossover at tt, while its phase falls as a delay of 17 to 20 ns. A single lumped pole with the same margin would roll the magnitude off and give the closed loop a complex pair, which settles faster than the transistors.

At the release, OUT is lifted by an amount that grows with the step, because O1 and MIR are held below their running levels during the warm-up and the pair already sees the input. The lift builds up over the loop's delay, and the loop then takes it back out through x:

.. code-block:: text

    lift     = kick + kick_gain (target - V(VREF))
    dm/dt    = -r m / (2a) + (1 - r) (lift - m) / hold_time
    dk/dt    = r m / (2a) - (1 - r) k / hold_time
    I(OUT)   = (V(OUT) - y - k) / rout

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
     - Slew limits of the dominant node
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
     - Lift of OUT at the release at zero input
     - Area of OUT about its final value after RUN, zero-input wake, times 2 pi crossover
   * - kick_gain
     - V/V
     - Growth of the lift with the output step
     - The same area at +20 and -20 mV, with the step over the loop gain added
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

It then writes the model card and runs benches/model_wake.sp at +60 and -60 mV. That deck holds both views side by side, each with its own copy of the wake bench's sources, loads, IBIAS sink and EN buffer, and EN rises 20 us into the run. Each view's settling is measured by benches/settle.tcl, the wake bench's own script, so the definition is the same: the last exit from the 1 mV band around the value 12 us after EN. settle_error_pct is the larger magnitude of (model - transistors) / transistors over the two signs. The script exits non-zero when a simulation fails. When a view does not end within 5 % of VREF + 8 vin, it prints the parameters but no settling figures, and the rows on them fail as unmeasured.

Results at tt
-------------

From ``signoff sim signoff/velsense.toml model --corner tt`` on 2026-12-25, extracted core:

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
     - 79.37 mV, 0.1953

.. list-table::
   :header-rows: 1

   * - Settling to 1 mV
     - Transistors (extracted)
     - Model
     - Difference
   * - +60 mV
     - 438.6 ns
     - 480.7 ns
     - +9.6 %
   * - -60 mV
     - 549.5 ns
     - 523.8 ns
     - -4.7 %

The model_agreement row (15 % at tt) is met with settle_error_pct = 9.6 %. The same bench, run once at ss_hot and at ff_cold where no row judges it, gives 7.9 % and 7.2 %. The design notes (Model agreement at -60 mV) give the three attempts that led to these equations.

The model_offset row holds offset_abs_mv at 0.5 mV at tt. The matched mirror and M6 keep the systematic offset near zero, so a larger value is a sizing slip. The planted mirror slip (tests/faults/mirror_slip.patch, M4 at four fingers for two) moves it from 0.0662 mV to 45.19 mV (model bench on a patched copy, extracted core at tt), and the fault entry mirror_slip_model expects that row to fail.

Model record
------------

``make record`` runs the model bench at tt for the parameters, then simulates the channel with the model in place of the transistors for 256 wakes, one every 4 us. Each wake comes from velsense_seq in d_cosim (benches/record_digital.inc), and the ADC samples on its bottom plate at the strobe, as in the channel bench. The input is a coherent sine of 55 mV at 7 cycles in 256 samples. benches/spectrum.tcl then judges each held sample against VREF + 8 vin at its strobe and finds the largest of the harmonics 2 to 9 of the held samples, folded into the first Nyquist zone. scripts/record.tcl writes the result with its provenance to doc/records/model_sine.txt and the samples beside it. You can pass other settings to the script through ``RECORD_OPTIONS`` (``--samples``, ``--cycles``, ``--period``, ``--amplitude``, ``--sequencer``).

The record's deck is written for the sequencer wrapper with one 12-bit input (clk, rst_n, wake, run, settle_cycles) and one 4-bit output (en, sample, ready, fault), and it stops if fault rises. The committed record ran with the project's own wrapper, build/seq/velsense_seq.vvp from ``make seq``, and the file names the sequencer and the commit that ran.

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
