velsense datasheet
==================

velsense is a low-side current-sense amplifier with a fixed gain of 8, built on SKY130 1.8 V devices for a motor-control microcontroller. You wake it just before each ADC sample, and it settles to within 1 mV of its final output 2 us after enable while it drives the ADC's 10 pF sampling capacitor behind its 500 Ohm switch. Between samples it is powered down and draws well under a microampere.

The output is

    OUT = VREF + 8 (INP - INN)

where VREF is a 0.9 V mid-rail that you supply. An input of ±60 mV gives an output from 0.42 to 1.38 V.

The amplifier and its bias (velsense_core) are drawn in Magic, and unless a line says otherwise every figure here comes from the extracted core: Magic's extraction with wiring capacitance, in the channel with the schematic feedback network and RUN buffer. These figures come from ``signoff run signoff/velsense.toml`` (``make signoff``) on 2026-12-25. Where the schematic core gives other figures, they stand in a table of their own beside, from ``signoff sim signoff/velsense.toml ... --schematic`` on the same day. The Verilog-A model is not built yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - Kelvin sense lines from the shunt, within ±60 mV of VSS
   * - VREF
     - input
     - 0.9 V mid-rail reference, sinks or sources the feedback network's current
   * - IBIAS
     - input
     - 10 uA reference sink from the chip's bias generator
   * - EN
     - input
     - VDD-level enable from velsense_seq; high wakes the channel
   * - OUT
     - output
     - to the ADC input
   * - RUN
     - output
     - VDD-level status to velsense_seq, high while the warm-up has ended and the reference is present

Operation
---------

The amplifier is a two-stage Miller design. A PMOS pair (pfet_01v8) with an nfet_01v8_lvt mirror load keeps its inputs saturated near ground, and an nfet_01v8_lvt common source with a pfet_01v8 current source drives OUT. The Miller capacitor Cc (cap_mim_m3_1, 33 um x 33 um) runs from O1 to OUT in series with the nulling resistor Rz (res_high_po, about 10 kOhm). Rz moves the Miller zero into the left half-plane near the loaded second pole, and Cc is sized for a closed-loop pole Q near 0.65 in the gain-8 loop. The feedback network is built from 10 kOhm res_high_po unit resistors, one for R1 and eight for R2 in each leg.

Wake-up has two phases. The bias block times the warm-up from the reference current, after a fixed window in which it charges the IBIAS line.

.. list-table::
   :header-rows: 1

   * - Phase
     - EN
     - What happens
   * - Power-down
     - low
     - IBIAS is disconnected and PBIAS is pulled to VDD, so every current source is off. S1a and S1b isolate the inputs, S0 ties OUT to VREF, and O1 and MIR are held at VSS. RUN is low.
   * - Warm-up
     - high
     - The reference is connected and PBIAS settles. For the first 65 ns or so (tt) a diode six times the size of the bias diode helps charge the IBIAS line, which was pulled to 0 V in power-down, and the timer is held. O1 is linked to the mirror so that M6 carries the stage-2 current, and S0 still holds OUT at VREF. The inputs are connected.
   * - Run
     - high
     - RUNA rises when a capacitor charged by half the reference crosses an inverter's threshold. S0 and the O1 link open, the loop settles, and RUN rises.

Status output RUN
-----------------

RUN is high while the warm-up has ended and the reference is present. A leak on the timer capacitor watches the reference all the time, so RUN falls when the reference current stops during a run, and it stays low with no reference at all. Because the warm-up is timed by the reference, the time from EN to RUN measures the reference's strength, and velsense_seq takes its run window from it. The run bench gives these times from EN to RUN in ns, with a 1 pF IBIAS line (extracted core, ``signoff sim signoff/velsense.toml run --at iref=2u,8u,10u,12u --at cline=1p`` on 2026-12-25). At 2 uA the timer current falls below the leak at four corners, and RUN does not rise.

.. list-table::
   :header-rows: 1

   * - Reference
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 2 uA
     - stays low
     - stays low
     - 1583
     - stays low
     - stays low
   * - 8 uA
     - 280
     - 356
     - 302
     - 339
     - 253
   * - 10 uA
     - 231
     - 299
     - 263
     - 243
     - 207
   * - 12 uA
     - 202
     - 267
     - 238
     - 197
     - 180

With a 5 pF line, EN to RUN is at most 394 ns (ss_cold, 8 uA). With no reference, RUN stays below 0.1 mV for lines of 1 and 5 pF at every corner. When the reference is cut 2 us after EN, RUN falls within 1.2 us at every corner. The IBIAS line may be 1 to 5 pF.

Power-up order
--------------

Bring up VDD before VREF, or together with it. The PMOS half of S0 has its n-well on VDD and its source on VREF, so a VREF above VDD forward-biases that junction and feeds VDD from the reference buffer. The design review (case C11) saw 162 uA flow this way at VDD = 0.2 V with VREF present, at ff_hot on the schematic. VREF must not exceed VDD by more than a diode drop, and you should keep the difference under 0.3 V. Hold EN low until VDD is within its range.

Electrical characteristics
--------------------------

Each cell is the worst value at that corner, typed out by ``python3 scripts/results_table.py`` from the run's ``build/signoff/velsense/spec/values.csv``. The wake rows run at +60 and -60 mV, the run rows at 8, 10 and 12 uA with 1 and 5 pF lines. Rows that the specification states at one corner, and the mismatch rows, are judged there; the corner table below gives them everywhere. Settling 1 us, the offset margin and noise are stretch rows, which gate nothing, and the noise figure is an estimate from ``.noise``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Open-loop DC gain at 0.9 V (dB)
     - at least 66
     - 77.12
     - 80.31
     - 75.12
     - 78.78
     - 74.31
   * - Open-loop DC gain at +60 mV (dB)
     - at least 66
     - 75.88
     - 75.92
     - 68.49
     - 78.29
     - 73.89
   * - Open-loop DC gain at -60 mV (dB)
     - at least 66
     - 74.64
     - 79.19
     - 69.92
     - 77.59
     - 69.78
   * - Closed-loop gain error (%)
     - at most 1.2
     - 0.429
     - 0.3567
     - 0.4894
     - 0.3863
     - 0.5686
   * - Gain error, worst of 40 mismatch samples (%)
     - at most 1.2
     - 0.5877
     - 
     - 
     - 
     - 
   * - Phase margin (deg)
     - at least 60
     - 73.61
     - 76.14
     - 75.88
     - 70.54
     - 70.92
   * - Closed-loop peaking (dB)
     - at most 0.5
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Settling to 1 mV after EN, ±60 mV (ns)
     - at most 2000
     - 548.5
     - 634.4
     - 708.8
     - 430.4
     - 506.9
   * - Settling, stretch (ns)
     - at most 1000
     - 548.5
     - 634.4
     - 708.8
     - 430.4
     - 506.9
   * - Wake excursion, 5 pF IBIAS line (mV)
     - at most 50
     - 21.94
     - 25.79
     - 31.59
     - 16.73
     - 22.63
   * - RUN with no reference, 1 and 5 pF (V)
     - at most 0.2
     - 3.18e-05
     - 2.324e-05
     - 3.169e-05
     - 3.59e-05
     - 3.732e-05
   * - EN to RUN, 8 to 12 uA, 1 and 5 pF (ns)
     - at most 400
     - 290.6
     - 393.9
     - 320.4
     - 339.4
     - 252.6
   * - Reference cut to RUN low (ns)
     - at most 2000
     - 625
     - 782.2
     - 1180
     - 295.2
     - 540.4
   * - Offset sigma, 40 mismatch samples (mV)
     - at most 1.5
     - 0.9197
     - 
     - 
     - 
     - 
   * - Offset, mean plus and minus three sigma (mV)
     - at most 4.5
     - 3.014
     - 
     - 
     - 
     - 
   * - Supply current on, VDD and VREF pins (uA)
     - at most 300
     - 214.6
     - 
     - 
     - 
     - 
   * - Supply-pin current in power-down (nA)
     - at most 200
     - 
     - 
     - 
     - 
     - 0.3235
   * - Sampled gain error, whole channel (%)
     - at most 1.2
     - 0.4809
     - 0.3778
     - 0.5793
     - 0.4157
     - 0.6653
   * - Held sample against OUT at the hold edge (mV)
     - at most 1
     - 0.341
     - 0.248
     - 0.272
     - 0.392
     - 0.451
   * - Input noise at 10 kHz, stretch (nV/rtHz)
     - at most 30
     - 33.26
     - 29.02
     - 37.9
     - 27.28
     - 35.86

The same benches on the schematic core, where they differ:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Open-loop DC gain at +60 mV (dB)
     - at least 66
     - 75.87
     - 75.92
     - 68.47
     - 78.28
     - 73.88
   * - Open-loop DC gain at -60 mV (dB)
     - at least 66
     - 74.62
     - 79.19
     - 69.9
     - 77.58
     - 69.76
   * - Phase margin (deg)
     - at least 60
     - 74.16
     - 76.82
     - 76.54
     - 70.94
     - 71.3
   * - Settling to 1 mV after EN, ±60 mV (ns)
     - at most 2000
     - 489.9
     - 562.1
     - 638
     - 374.7
     - 415
   * - Wake excursion, 5 pF IBIAS line (mV)
     - at most 50
     - 22.78
     - 31.09
     - 33.34
     - 21.57
     - 23.06
   * - EN to RUN, 8 to 12 uA, 1 and 5 pF (ns)
     - at most 400
     - 214.1
     - 280.4
     - 221.5
     - 259.7
     - 190
   * - Reference cut to RUN low (ns)
     - at most 2000
     - 549.9
     - 661.2
     - 1047
     - 256
     - 476.2
   * - Offset sigma, 40 mismatch samples (mV)
     - at most 1.5
     - 0.9548
     - 
     - 
     - 
     - 
   * - Supply-pin current in power-down (nA)
     - at most 200
     - 0.2235
     - 0.07699
     - 0.3287
     - 0.263
     - 0.5883
   * - Sampled gain error, whole channel (%)
     - at most 1.2
     - 0.4807
     - 0.3801
     - 0.5822
     - 0.4123
     - 0.6637
   * - Input noise at 10 kHz, stretch (nV/rtHz)
     - at most 30
     - 33.25
     - 29.01
     - 37.88
     - 27.28
     - 35.86

Extraction adds wiring capacitance to the warm-up window and the timer, so EN to RUN is 30 to 45 % longer on the extracted core and settling 55 to 90 ns longer. The DC figures agree within 0.1 %.

Offset, supply and power-down at every corner, from ``make corners`` on the extracted core (same day):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Offset sigma, 40 mismatch samples (mV)
     - at most 1.5
     - 0.9197
     - 0.92
     - 0.9207
     - 0.9115
     - 0.9161
   * - Offset, mean plus and minus three sigma (mV)
     - at most 4.5
     - 3.014
     - 2.983
     - 3.03
     - 2.978
     - 3.047
   * - Supply current on, VDD and VREF pins (uA)
     - at most 300
     - 214.6
     - 204.3
     - 208.2
     - 220.4
     - 222
   * - Supply-pin current in power-down (nA)
     - at most 200
     - 0.08659
     - 0.06976
     - 0.1344
     - 0.1007
     - 0.3235

The offset figure of the corner table comes from its own run of 40 samples at each corner, so at tt it differs from the sign-off run only by the samples drawn.

Headroom is shown by the open-loop gain at both ends of the range above. ``make margins`` also prints each device's VSD or VDS minus its VDsat on the schematic (extracted devices have no names to probe), in volts:

.. list-table::
   :header-rows: 1

   * - Device and output
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Input pair, OUT at 0.9 V
     - 0.43
     - 0.50
     - 0.29
     - 0.58
     - 0.37
   * - Input pair, OUT at 0.42 V
     - 0.37
     - 0.44
     - 0.23
     - 0.52
     - 0.32
   * - Tail, OUT at 0.9 V
     - 0.42
     - 0.19
     - 0.33
     - 0.51
     - 0.65
   * - Tail, OUT at 1.38 V
     - 0.38
     - 0.15
     - 0.29
     - 0.46
     - 0.60
   * - Stage-2 source, OUT at 1.38 V
     - 0.29
     - 0.13
     - 0.09
     - 0.49
     - 0.45
   * - Stage-2 sink, OUT at 0.42 V
     - 0.15
     - 0.21
     - 0.10
     - 0.21
     - 0.10

.. figure:: img/wake.png

   Wake-up at tt for +60 and -60 mV (extracted core, wake bench, drawn by ``make plots`` on 2026-12-25).

.. figure:: img/wake_corners.png

   Wake-up at -60 mV at the five corners (extracted core, wake bench, ``make plots``).

.. figure:: img/loop.png

   Loop gain at tt with zero input (extracted core, loop bench, ``make plots``).

Whole channel with the sequencer
--------------------------------

The channel bench runs velsense with velsense_seq in ngspice's d_cosim at 50 MHz and settle_cycles = 100. Two wakes sample +60 and -60 mV, and the second wake has a 10 ns dropout of wake that the synchroniser misses. Both strobes come 2000 ns after en rises, at every corner. The bench's ADC samples on the bottom plate of its capacitor. Each held sample is judged on its own, as held minus (VREF + 8 vin) over 8 vin, and the worse of the two is at most 0.67 % at every corner (ff_hot). The held value stays within 0.46 mV of OUT at the hold edge. The sequencer does not read RUN yet.

velsense_seq
------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - sequencer clock, signed off at 20 ns
   * - rst_n
     - input
     - asynchronous assert, synchronous release
   * - wake
     - input
     - asynchronous request, synchronised by two flip-flops
   * - settle_cycles[7:0]
     - input
     - clocks from en to the strobe, captured when the synchronised wake rises
   * - en
     - output
     - to EN
   * - sample
     - output
     - one-clock strobe; its rising edge is the ADC's hold edge
   * - ready
     - output
     - high from the strobe until wake falls

en rises on the third clock edge after wake rises, and sample comes exactly settle_cycles clocks later. A fall of the synchronised wake aborts the count and drops en. Once a strobe has been issued, en stays high until one clock after sample falls, so the held sample is never disturbed by the power-down.

Layout
------

``make layout`` draws velsense_core with ``layout/velsense_core.tcl`` in Magic, from the kit's own device generators: the input pair as a two-dimensional common centroid with dummies, the mirror and M6 interdigitated in one row at one length with dummies, the bias diode, tail and stage-2 source in one row with dummies, Rz and Cc beside the amplifier, the bias block in two rows, and guard rings. Every port is labelled on metal in the top cell. The core measures 151.7 um by 128.1 um (19,432 um2). It has no DRC error in the kit's KLayout deck or in Magic's full rules, matches its schematic in LVS, and is extracted with capacitance only (``signoff run signoff/velsense_core.toml``, 2026-12-25).

.. figure:: img/layout.png

   velsense_core as drawn (``scripts/layout_png.py`` with KLayout).

Compensation
------------

.. figure:: img/schematic_velsense_stage2.png

   Stage 2 with M6, M7, Rz and Cc (xschem).


.. include:: polezero.rst

Open items
----------

The open list of the project is ``signoff/pending``. It holds the Verilog-A model and its agreement row, the sequencer's self-checking bench, reset test and flow, the planted faults that come with the model and the sequencer, the sequencer's half of two review cases (its run window, and the channel with no reference), and the noise stretch row, which stays unmet after three recorded attempts (33.3 nV/rtHz at tt and 37.9 at ss_hot against 30).
