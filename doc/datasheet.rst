velsense datasheet
==================

velsense is a low-side current-sense amplifier with a fixed gain of 8, built on SKY130 1.8 V devices for a motor-control microcontroller. You wake it just before each ADC sample, and it settles to within 1 mV of its final output 2 us after enable while it drives the ADC's 10 pF sampling capacitor behind its 500 Ohm switch. Between samples it is powered down and draws well under a microampere.

The output is

    OUT = VREF + 8 (INP - INN)

where VREF is a 0.9 V mid-rail that you supply. An input of ±60 mV gives an output from 0.42 to 1.38 V.

Every figure in this datasheet comes from the schematic: xschem leaf cells under hand-written SPICE, with estimated wire loads and junction areas. The core is not drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not built yet. Unless a line says otherwise, figures come from ``signoff run signoff/velsense.toml`` on 2026-12-25.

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

Operation
---------

The amplifier is a two-stage Miller design. A PMOS pair (pfet_01v8) with an nfet_01v8_lvt mirror load keeps its inputs saturated near ground, and an nfet_01v8_lvt common source with a pfet_01v8 current source drives OUT. The Miller capacitor Cc (cap_mim_m3_1, 25 um x 25 um) runs from O1 to OUT in series with the nulling resistor Rz (res_high_po, about 13 kOhm). Rz moves the Miller zero into the left half-plane near the loaded second pole, and Cc is sized for a closed-loop pole Q near 0.65 in the gain-8 loop. The feedback network is built from 10 kOhm res_high_po unit resistors, one for R1 and eight for R2 in each leg.

Wake-up has two phases, timed by the bias block from the reference current.

.. list-table::
   :header-rows: 1

   * - Phase
     - EN
     - What happens
   * - Power-down
     - low
     - IBIAS is disconnected and PBIAS is pulled to VDD, so every current source is off. S1a and S1b isolate the inputs, S0 ties OUT to VREF, and O1 is linked to the mirror's diode node.
   * - Warm-up
     - high
     - The reference is connected and PBIAS settles. O1 stays linked to the mirror so that M6 carries the stage-2 current, and S0 still holds OUT at VREF. The inputs are connected.
   * - Run
     - high
     - RUNA rises when a capacitor charged by a quarter of the reference crosses an inverter's threshold. S0 and the O1 link open, and the loop settles.

Power-up order
--------------

Bring up VDD before VREF, or together with it. The PMOS half of S0 has its n-well on VDD and its source on VREF, so a VREF above VDD forward-biases that junction and feeds VDD from the reference buffer. The design review (case C11) saw 162 uA flow this way at VDD = 0.2 V with VREF present, at ff_hot on the schematic. VREF must not exceed VDD by more than a diode drop, and you should keep the difference under 0.3 V. Hold EN low until VDD is within its range.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Open-loop DC gain at 0.9 V (dB)
     - at least 66
     - 77.6
     - 80.3
     - 76.3
     - 78.8
     - 75.3
   * - Closed-loop gain error (%)
     - at most 1.2
     - 0.43
     - 0.37
     - 0.47
     - 0.40
     - 0.56
   * - Phase margin, gain-8 loop (deg)
     - at least 60
     - 70.2
     - 71.9
     - 73.3
     - 66.3
     - 67.9
   * - Loop crossover (MHz)
     -
     - 4.21
     - 4.61
     - 3.13
     - 5.92
     - 4.09
   * - Closed-loop peaking (dB)
     - at most 0.5
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Settling to 1 mV after EN, worst of ±60 mV (ns)
     - at most 2000
     - 318
     - 379
     - 409
     - 304
     - 289
   * - Warm-up, PBIAS within 10 mV (ns)
     -
     - 75
     - 110
     - 88
     - 65
     - 6
   * - Excursion beyond the span from VREF to final, worst sign (mV)
     -
     - 21
     - 37
     - 25
     - 52
     - 25
   * - Supply current on, +60 mV in (uA)
     - at most 300 at tt
     - 204
     - 195
     - 200
     - 205
     - 209
   * - Supply-pin current in power-down (nA)
     - at most 200 at ff_hot
     - 0.03
     - 0.02
     - 0.08
     - 0.03
     - 0.52
   * - Offset sigma, 40 mismatch samples (mV)
     - at most 1.5 at tt
     - 1.22
     - 1.21
     - 1.23
     - 1.20
     - 1.22
   * - Noise at 10 kHz, input-referred (nV/rtHz)
     - at most 30, stretch
     - 38.2
     - 33.0
     - 43.4
     - 31.4
     - 41.5

The supply, power-down and offset rows are judged by sign-off at the corner that the specification names. Their other corners come from ``make corners``, which runs the same benches with ``signoff sim`` at every corner. The noise figure is an estimate from ``.noise``. At ff_hot PBIAS falls from VDD to within 10 mV of its final value about 6 ns after EN rises, so the warm-up figure there is short.

Headroom at 0.9 V output, from the ol bench, as VSD minus VDsat:

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Input pair (V)
     - 0.50
     - 0.56
     - 0.38
     - 0.64
     - 0.46
   * - Tail (V)
     - 0.41
     - 0.18
     - 0.31
     - 0.50
     - 0.63
   * - Stage-2 source (V)
     - 0.76
     - 0.60
     - 0.57
     - 0.96
     - 0.93

.. figure:: img/wake.png

   Wake-up at tt for +60 and -60 mV (schematic, wake bench, drawn by ``make plots``).

.. figure:: img/wake_corners.png

   Wake-up at -60 mV at the five corners (schematic, wake bench, ``make plots``).

.. figure:: img/loop.png

   Loop gain at tt with zero input (schematic, loop bench, ``make plots``).

Whole channel with the sequencer
--------------------------------

The channel bench runs velsense with velsense_seq in ngspice's d_cosim at 50 MHz and settle_cycles = 100. Two wakes sample +60 and -60 mV, and the second wake has a 10 ns dropout of wake that the synchroniser misses. Both strobes come 2000 ns after en rises, at every corner. The gain taken from the two held samples is within 0.44 % of 8 at every corner. The bench's ADC switch, a transmission gate of lvt devices, measures at most 588 Ohm from 0.42 to 1.38 V, at ss_cold and 0.9 V.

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

Compensation
------------

.. figure:: img/schematic_velsense_stage2.png

   Stage 2 with M6, M7, Rz and Cc (xschem).


.. include:: polezero.rst

Open items
----------

The open list of the project is ``signoff/pending``. It holds the Verilog-A model and its agreement row, the sequencer's self-checking bench, reset test and flow, the drawn core with its configuration and the extracted re-runs, the planted faults still to come, the unmet noise stretch row and the wake excursion at ff_cold.
