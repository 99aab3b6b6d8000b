velsense datasheet
==================

velsense is a low-side current-sense amplifier with a fixed gain of 8, built on SKY130 1.8 V devices for a motor-control microcontroller. You wake it just before each ADC sample, and it settles to within 1 mV of its final output 2 us after enable while it drives the ADC's 10 pF sampling capacitor behind its 500 Ohm switch. Between samples it is powered down and draws well under a microampere. velsense_seq, a small synchronous sequencer, wakes it, times the ADC's strobe and refuses a wake whose bias reference is missing or weak from its start.

The output is

    OUT = VREF + 8 (INP - INN)

where VREF is a 0.9 V mid-rail that you supply. An input of ±60 mV gives an output from 0.42 to 1.38 V.

The amplifier and its bias (velsense_core) are drawn in Magic. Every figure on this page says where it comes from: the extracted core (Magic's extraction with wiring capacitance, in the channel with the schematic feedback network and RUN buffer), the schematic, or the Verilog-A model. Unless a line says otherwise, a figure comes from the extracted core in ``signoff run signoff/velsense.toml`` on 2026-12-25.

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
     - 0.9 V mid-rail reference from a buffer; supplies the feedback network's 9.3 uA in run, and carries the warm-up currents given under VREF and IBIAS pins
   * - IBIAS
     - input
     - 10 uA reference sink from the chip's bias generator, on a line of 1 to 5 pF; the pin sits between 0.36 and 0.62 V in run
   * - EN
     - input
     - VDD-level enable from velsense_seq; high wakes the channel
   * - OUT
     - output
     - to the ADC input
   * - RUN
     - output
     - VDD-level status to velsense_seq, which rises when the warm-up has ended and falls within 0.93 us after the reference stops

Operation
---------

The amplifier is a two-stage Miller design. A PMOS pair (pfet_01v8) with an nfet_01v8_lvt mirror load keeps its inputs saturated near ground, and an nfet_01v8_lvt common source with a pfet_01v8 current source drives OUT. The Miller capacitor Cc (cap_mim_m3_1, 33 um x 33 um) runs from O1 to OUT in series with the nulling resistor Rz (res_high_po, about 10 kOhm). Rz moves the Miller zero into the left half-plane near the loaded second pole, and Cc is sized for a closed-loop pole Q near 0.65 in the gain-8 loop (see Compensation). The feedback network is built from 10 kOhm res_high_po unit resistors, one for R1 and eight for R2 in each leg.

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
     - The reference is connected through a common-gate switch whose gate is set from VSS, and PBIAS settles. For the first 65 ns or so (tt) a diode six times the size of the bias diode helps charge the IBIAS line, which was pulled to 0 V in power-down, and the timer is held. O1 is linked to the mirror so that M6 carries the stage-2 current, and S0 still holds OUT at VREF. The gate of the stage-2 source M7 (PBS) follows PBIAS through RS, about 40 kOhm, so M7 turns on no faster than the mirror can feed M6, and little current flows through S0. The inputs are connected.
   * - Run
     - high
     - RUNA rises when a capacitor charged by half the reference crosses an inverter's threshold. SS shorts RS, S0 and the O1 link open, the loop settles, and RUN rises.

Wake sequencing
---------------

velsense_seq runs on the microcontroller's 50 MHz clock and drives EN. Connect RUN to its run input and sample to the ADC's hold input.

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
   * - run
     - input
     - RUN from velsense, synchronised by two flip-flops that are cleared while en is low
   * - settle_cycles[7:0]
     - input
     - clocks from en to the strobe, captured when the synchronised wake rises; hold it static from wake rising until ready
   * - en
     - output
     - to EN
   * - sample
     - output
     - one-clock strobe; its rising edge is the ADC's hold edge
   * - ready
     - output
     - high from the end of the count until wake falls
   * - fault
     - output
     - high with ready when no sample was taken because run misbehaved, until the next wake

en rises on the third clock edge after wake rises, and the count of settle_cycles clocks starts. Every output follows the synchronised wake only, so en changes on clock edges alone, and a low pulse of wake shorter than two clocks may be missed. A fall of the synchronised wake during the count drops en and aborts the count without a sample. sample is issued settle_cycles clocks after en rises only if the synchronised run was first seen high inside the run window and stayed high until the count ended. Otherwise ready rises with fault and no sample is issued. Once a strobe has been issued, en stays high until one clock after sample falls, so the held sample is never disturbed by the power-down. At the default settle_cycles of 100 the strobe comes 2000 ns after en.

The run window counts the clock edge that raises en as clock 0. The synchronised run must first be high at clock 7 to 28 (parameters RUN_EARLIEST and RUN_LATEST of velsense_seq). With the two-flop synchroniser, a RUN that rises more than 80 ns and at most 500 ns after en is always accepted, and one that rises within 60 ns or more than 520 ns after en is always refused. Between those times the outcome depends on the clock phase.

.. list-table::
   :header-rows: 1

   * - Bound
     - Clock
     - Accepted
     - Refused
     - Nearest EN to RUN at 8 and 12 uA, every corner
     - Margin
   * - Lower
     - 7
     - after 80 ns
     - 60 ns and earlier
     - 168 ns (extracted, ff_hot, 12 uA, 5 pF), 104 ns (schematic, same case)
     - 88 ns extracted, 24 ns schematic
   * - Upper
     - 28
     - 500 ns and earlier
     - after 520 ns
     - 385 ns (extracted, ss_cold, 8 uA, 5 pF)
     - 115 ns

The lower bound refuses a RUN raised early by the charge of the IBIAS line (27 ns was seen in the design review, case A2), and the upper bound refuses a weak reference. settle_cycles below 7 always gives fault.

Status output RUN
-----------------

RUN rises when the warm-up has ended and falls within 0.93 us after the reference stops (run bench, reference cut 2 us after EN, every corner). A leak discharges the timer capacitor once the reference current stops, and with no reference at all RUN stays low. velsense_seq refuses a wake whose reference is missing or weak from its start, but a reference lost less than that time, plus the synchroniser's two clocks, before the strobe is sampled with fault low, and that sample is wrong. Because the warm-up is timed by the reference, the time from EN to RUN measures the reference's strength, and velsense_seq takes its run window from it. The run bench gives these times from EN to RUN in ns, with a 1 pF IBIAS line (extracted core, ``signoff sim signoff/velsense.toml run --at iref=2u,8u,10u,12u --at cline=1p`` on 2026-12-25). At 2 uA the timer current falls below the leak at four corners, and RUN does not rise. At ss_hot it rises after 1471 ns, outside the run window, so velsense_seq raises fault.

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
     - 1471
     - stays low
     - stays low
   * - 8 uA
     - 273
     - 346
     - 289
     - 342
     - 257
   * - 10 uA
     - 225
     - 293
     - 250
     - 246
     - 210
   * - 12 uA
     - 195
     - 263
     - 227
     - 198
     - 180

With a 5 pF line, EN to RUN is at most 385 ns (ss_cold, 8 uA). With no reference, RUN stays below 0.1 mV for lines of 1 and 5 pF at every corner.

IBIAS line
----------

The IBIAS line may hold 1 to 5 pF. It is pulled to 0 V by the outside sink while the channel is powered down, and the warm-up charges it before the timer starts. With lines of 1 and 5 pF the output moves at most 29.2 mV beyond the span from the reference source's level to its final value during the wake (row wake_excursion, ss_cold), and RUN stays low without a reference. A longer line has not been simulated.

VREF and IBIAS pins
-------------------

VREF comes from a buffer shared with the ADC. In run it supplies the feedback network's 9.3 uA. During the warm-up S0 holds OUT at VREF, and any difference between the stage-2 source and M6 flows through it. The gate of the stage-2 source follows PBIAS through RS until RUN, so the two stay close, and the table gives the VREF pin's current between EN and RUN (wake bench, +60 and -60 mV, 1 and 5 pF lines, extracted core, ``signoff run signoff/velsense.toml`` on 2026-12-25). The benches' reference buffer has 100 Ohm of output resistance and 20 pF of decoupling, and sinks at most 25 uA. A buffer that sinks less lets the pin rise while the channel returns current to it, and the excursion row judges OUT against the buffer's own level for that reason.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Peak current returned to the reference (uA)
     - 35.68
     - 38
     - 34.71
     - 36.22
     - 35.25
   * - Peak current drawn from the reference (uA)
     - 41.09
     - 34
     - 19.78
     - 64.08
     - 60.91
   * - Mean current drawn, EN to RUN (uA)
     - 14.01
     - 7.948
     - 5.069
     - 30.74
     - 15.38

IBIAS takes its current from the chip's bias generator. While the common-gate reference switch is saturated, it sets the pin's voltage from VSS. At low supply the switch runs in triode and the pin follows PBIAS, so it rises with VDD, most on slow transistors at -40 C. The table gives the pin's voltage in run and the error of the benches' sink, a low-voltage cascode mirror, at that voltage (run bench, same run). A sink that you connect must deliver its current within 1 % down to 0.36 V, the lowest pin voltage at 12 uA (ss_cold), and hold the line at 0 V or leave it to the channel while EN is low.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Lowest IBIAS pin voltage, 8 to 12 uA (V)
     - 0.5248
     - 0.3629
     - 0.4371
     - 0.6083
     - 0.502
   * - Highest IBIAS pin voltage, 8 to 12 uA (V)
     - 0.5414
     - 0.3915
     - 0.4564
     - 0.6226
     - 0.5202
   * - Bench sink's error at the pin, 8 to 12 uA (%)
     - 0.1157
     - 0.5325
     - 0.713
     - 0.00575
     - 0.2476

Supply rejection
----------------

The psrr bench drives VDD with a small signal in the closed loop at zero input and refers the output to the input by the signal gain at the same frequency (extracted core, same run). The bench runs a 1 pF IBIAS line at 10 uA. The row psrr_1mhz asks for at least 40 dB at 1 MHz at every corner with that line and reference, and the table below holds for them only. At low supply the common-gate switch runs in triode, so the line follows PBIAS and its capacitance loads the bias node against the supply, and the rejection is lowest at ss_cold. With a 5 pF line the rejection at 1 MHz falls below 40 dB at ss_cold and ss_hot, and with 8 uA at tt and ff_hot as well (modified copies of the psrr bench on the extracted core, design review case D11). This is on the open list.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Rejection at 100 kHz (dB)
     - 83.63
     - 77.64
     - 78.54
     - 87.31
     - 82.75
   * - Rejection at 1 MHz (dB)
     - 50.25
     - 42.63
     - 45.08
     - 55.88
     - 49.62

Total error at small inputs
---------------------------

The gain error row compares the slope between +60 and -60 mV with 8. At small inputs the systematic output offset adds to it, and the total error against 8 vin from VREF is larger. The gain bench prints it at +10 and -10 mV (extracted core, same run, no mismatch). With mismatch, the offset sigma of 0.76 mV at tt dominates any single part at these inputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Total error at +10 mV (%)
     - -1.093
     - -0.6823
     - -1.26
     - -0.9694
     - -1.687
   * - Total error at -10 mV (%)
     - 0.2199
     - -0.04229
     - 0.3053
     - 0.1684
     - 0.5384
   * - Gain error (%)
     - 0.4291
     - 0.3562
     - 0.4899
     - 0.3863
     - 0.5687

Power-up order
--------------

Bring up VDD before VREF, or together with it. The PMOS half of S0 has its n-well on VDD and its source on VREF, so a VREF above VDD forward-biases that junction and feeds VDD from the reference buffer. The design review (case C11) saw 162 uA flow this way at VDD = 0.2 V with VREF present, at ff_hot on the schematic. VREF must not exceed VDD by more than a diode drop, and you should keep the difference under 0.3 V. Keep EN low, with rst_n of velsense_seq asserted or wake low, until VDD is within its range.

Electrical characteristics
--------------------------

Each cell is the worst value at that corner, from the extracted core in ``signoff run signoff/velsense.toml`` (``make signoff``) on 2026-12-25, typed out by ``python3 scripts/results_table.py`` from the run's ``build/signoff/velsense/spec/values.csv``. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with the passives at their matching corners. The wake rows run at +60 and -60 mV, the run rows at 8, 10 and 12 uA with 1 and 5 pF lines. Rows that the specification states at one corner, and the mismatch rows, are judged there, and the corner table further down gives them everywhere. Settling 1 us, the offset margin and noise are stretch rows, which gate nothing, and the noise figure is an estimate from ``.noise``.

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
     - 77.13
     - 80.38
     - 75.12
     - 78.78
     - 74.3
   * - Open-loop DC gain at +60 mV (dB)
     - at least 66
     - 75.88
     - 75.87
     - 68.43
     - 78.29
     - 73.87
   * - Open-loop DC gain at -60 mV (dB)
     - at least 66
     - 74.61
     - 79.19
     - 69.81
     - 77.59
     - 69.89
   * - Closed-loop gain error (%)
     - at most 1.2
     - 0.4291
     - 0.3562
     - 0.4899
     - 0.3863
     - 0.5687
   * - Gain error, worst of 40 mismatch samples (%)
     - at most 1.2
     - 0.6964
     - 
     - 
     - 
     - 
   * - Phase margin (deg)
     - at least 60
     - 72.94
     - 75.49
     - 75.25
     - 69.84
     - 70.24
   * - Closed-loop peaking (dB)
     - at most 0.5
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Settling to 1 mV after EN, ±60 mV (ns)
     - at most 2000
     - 552.7
     - 634.9
     - 709.6
     - 441.8
     - 516.8
   * - Settling, stretch (ns)
     - at most 1000
     - 552.7
     - 634.9
     - 709.6
     - 441.8
     - 516.8
   * - Wake excursion against the reference source, 1 and 5 pF (mV)
     - at most 50
     - 25.24
     - 29.19
     - 20.45
     - 24.27
     - 22.94
   * - RUN with no reference, 1 and 5 pF (V)
     - at most 0.2
     - 2.365e-05
     - 1.732e-05
     - 2.819e-05
     - 1.848e-05
     - 2.554e-05
   * - EN to RUN, 8 to 12 uA, 1 and 5 pF (ns)
     - at most 400
     - 273.3
     - 384.8
     - 288.7
     - 342.3
     - 257.4
   * - Reference cut to RUN low (ns)
     - at most 2000
     - 494
     - 697
     - 923.3
     - 244.3
     - 427
   * - Bench sink's current at the IBIAS pin, error (%)
     - at most 1
     - 0.03663
     - 0.2652
     - 0.5135
     - 0.00354
     - 0.1216
   * - Offset sigma, 40 mismatch samples (mV)
     - at most 1.5
     - 0.7551
     - 
     - 
     - 
     - 
   * - Offset, mean plus and minus three sigma (mV)
     - at most 4.5
     - 2.299
     - 
     - 
     - 
     - 
   * - Supply current on, VDD and VREF pins (uA)
     - at most 300
     - 221.2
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
     - 1.037
   * - Supply rejection at 1 MHz, input-referred, 1 pF line at 10 uA (dB)
     - at least 40
     - 50.25
     - 42.63
     - 45.08
     - 55.88
     - 49.62
   * - Sampled gain error, whole channel (%)
     - at most 1.2
     - 0.4803
     - 0.3753
     - 0.5789
     - 0.4157
     - 0.6672
   * - Wake to strobe after a seen dropout (ns)
     - at least 2000
     - 2055
     - 2055
     - 2055
     - 2055
     - 2055
   * - Held sample against OUT at the hold edge (mV)
     - at most 1
     - 0.341
     - 0.247
     - 0.272
     - 0.391
     - 0.451
   * - Strobes with the reference absent or at 2 uA
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wakes ending in fault, reference absent or at 2 uA
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Input noise at 10 kHz, stretch (nV/rtHz)
     - at most 30
     - 33.24
     - 28.96
     - 37.87
     - 27.28
     - 35.9

The rows below are judged at tt alone. The pole-zero fit and the model's figures come from the extracted core, the model's agreement compares the Verilog-A model with it, and the sequencer's rows come from Icarus and from the OpenROAD flow, which times its own slow and fast corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
   * - Closed-loop pole Q with Rz, pole-zero fit
     - at most 0.82
     - 0.6484
   * - Model against transistors, wake settling (%)
     - at most 15
     - 2.037
   * - Model against transistors, settling from RUN (%)
     - at most 15
     - 3.706
   * - Model against transistors, final value (mV)
     - at most 1
     - 0.005
   * - Systematic offset taken by the model (mV)
     - at most 0.5
     - 0.0658
   * - Sequencer testbench failures
     - at most 0
     - 0
   * - Unknown sequencer outputs after reset
     - at most 0
     - 0
   * - Sequencer clock period signed off (ns)
     - at most 20
     - 20
   * - Worst setup slack, slow and fast, 5 % derate (ns)
     - at least 0
     - 13.33
   * - Worst hold slack, slow and fast, 5 % derate (ns)
     - at least 0
     - 0.2214
   * - Violations after detailed routing
     - at most 0
     - 0

The model's parameters and its agreement with the transistors are given under Channel model.

The same benches on the schematic core (``signoff sim signoff/velsense.toml BENCH --schematic`` at the five corners, with 40 offset and gain samples at every corner, on 2026-12-25) give these figures:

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
     - 77.13
     - 80.39
     - 75.13
     - 78.77
     - 74.28
   * - Open-loop DC gain at +60 mV (dB)
     - at least 66
     - 75.88
     - 75.86
     - 68.41
     - 78.28
     - 73.86
   * - Open-loop DC gain at -60 mV (dB)
     - at least 66
     - 74.6
     - 79.19
     - 69.78
     - 77.58
     - 69.87
   * - Closed-loop gain error (%)
     - at most 1.2
     - 0.4291
     - 0.3561
     - 0.4898
     - 0.3865
     - 0.569
   * - Gain error, worst of 40 mismatch samples (%)
     - at most 1.2
     - 0.5777
     - 0.5075
     - 0.6341
     - 50.4
     - 0.7167
   * - Phase margin (deg)
     - at least 60
     - 73.97
     - 76.55
     - 76.36
     - 70.8
     - 71.19
   * - Closed-loop peaking (dB)
     - at most 0.5
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Settling to 1 mV after EN, ±60 mV (ns)
     - at most 2000
     - 500.3
     - 558.3
     - 647
     - 384
     - 438
   * - Settling, stretch (ns)
     - at most 1000
     - 500.3
     - 558.3
     - 647
     - 384
     - 438
   * - Wake excursion against the reference source, 1 and 5 pF (mV)
     - at most 50
     - 37.79
     - 39.13
     - 84.05
     - 42.73
     - 37.29
   * - RUN with no reference, 1 and 5 pF (V)
     - at most 0.2
     - 6.767e-07
     - 5.585e-07
     - 5.346e-07
     - 1.634e-06
     - 7.243e-07
   * - EN to RUN, 8 to 12 uA, 1 and 5 pF (ns)
     - at most 400
     - 204.4
     - 251.5
     - 207.4
     - 250.5
     - 191.7
   * - Reference cut to RUN low (ns)
     - at most 2000
     - 409
     - 566.8
     - 775.1
     - 199.7
     - 355.7
   * - Bench sink's current at the IBIAS pin, error (%)
     - at most 1
     - 0.03766
     - 0.2657
     - 0.522
     - 0.00363
     - 0.1231
   * - Offset sigma, 40 mismatch samples (mV)
     - at most 1.5
     - 0.7286
     - 0.727
     - 0.7282
     - 0.7255
     - 0.7278
   * - Offset, mean plus and minus three sigma (mV)
     - at most 4.5
     - 2.186
     - 2.214
     - 2.199
     - 2.184
     - 2.229
   * - Supply current on, VDD and VREF pins (uA)
     - at most 300
     - 221.2
     - 213.6
     - 213.3
     - 229.2
     - 227.7
   * - Supply-pin current in power-down (nA)
     - at most 200
     - 0.2668
     - 0.08306
     - 0.5472
     - 0.2918
     - 1.295
   * - Supply rejection at 1 MHz, input-referred, 1 pF line at 10 uA (dB)
     - at least 40
     - 53.08
     - 43.51
     - 47.44
     - 59.1
     - 53.01
   * - Sampled gain error, whole channel (%)
     - at most 1.2
     - 0.4801
     - 0.3776
     - 0.5818
     - 0.4123
     - 0.6656
   * - Wake to strobe after a seen dropout (ns)
     - at least 2000
     - 2055
     - 2055
     - 2055
     - 2055
     - 2055
   * - Held sample against OUT at the hold edge (mV)
     - at most 1
     - 0.343
     - 0.245
     - 0.271
     - 0.399
     - 0.447
   * - Input noise at 10 kHz, stretch (nV/rtHz)
     - at most 30
     - 33.23
     - 28.95
     - 37.86
     - 27.27
     - 35.89

Extraction adds wiring capacitance to the warm-up window and the timer, so EN to RUN is 30 to 55 % longer on the extracted core and settling 40 to 60 ns longer. The DC figures agree within 0.1 %. Two schematic figures miss their rows, and both are on the open list. The schematic's shorter warm-up releases OUT while the stage-2 source's gate still lags PBIAS, and at ss_hot with a 1 pF line and -60 mV the excursion reaches 84 mV, against 20 mV on the extracted core. At ff_cold one of the 40 gain samples reads 50 %, because one point of its DC sweep did not converge and fell back to a transient operating point (the row judges its samples at tt, where all pass).

Offset, supply and power-down at every corner, from ``make corners`` on the extracted core (same day, same commit):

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
     - 0.7551
     - 0.7524
     - 0.7559
     - 0.7499
     - 0.755
   * - Offset, mean plus and minus three sigma (mV)
     - at most 4.5
     - 2.299
     - 2.324
     - 2.288
     - 2.292
     - 2.277
   * - Supply current on, VDD and VREF pins (uA)
     - at most 300
     - 221.2
     - 213.2
     - 213
     - 229.9
     - 228.2
   * - Supply-pin current in power-down (nA)
     - at most 200
     - 0.1295
     - 0.08075
     - 0.3642
     - 0.1149
     - 1.037

The offset figure of the corner table comes from its own run of 40 samples at each corner, so at tt it differs from the sign-off run only by the samples drawn.

Headroom is shown by the open-loop gain at both ends of the range above. ``make margins`` also prints each device's VSD or VDS minus its VDsat on the schematic (extracted devices have no names to probe), in volts. It was run again with RS, SS and the common-gate reference switch in place and gave the same values to two decimals:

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

Typical curves
--------------

.. figure:: img/wake.png

   Wake-up at tt for +60 and -60 mV (extracted core, wake bench, drawn by ``make plots`` on 2026-12-25).

.. figure:: img/wake_corners.png

   Wake-up at -60 mV at the five corners (extracted core, wake bench, ``make plots``).

.. figure:: img/loop.png

   Loop gain at tt with zero input (extracted core, loop bench, ``make plots``).

.. figure:: img/model_wake.png

   Wake-up at tt for +60 and -60 mV, the Verilog-A model against the extracted core in one deck (model bench, ``make plots``).

Whole channel with the sequencer
--------------------------------

The channel bench runs velsense with velsense_seq in ngspice's d_cosim at 50 MHz and settle_cycles = 100, with run and fault connected. Two wakes sample +60 and -60 mV. The second wake has a 10 ns dropout of wake that falls between clock edges, so the synchroniser misses it, and then, 500 ns into its count, a 40 ns dropout across two clock edges that the synchroniser sees. en falls for two clocks, RUN falls 4.0 to 10.0 ns after en and rises again 207 to 289 ns after en rises again, and the count restarts, so the strobe comes 2055 ns after the second rise of wake at every corner (row restart_strobe). The first strobe comes 2000 ns after en rises. The bench's ADC samples on the bottom plate of its capacitor. Each held sample is judged on its own, as held minus (VREF + 8 vin) over 8 vin, and the worse of the two is at most 0.67 % at every corner (ff_hot). The held value stays within 0.46 mV of OUT at the hold edge.

With the reference absent, or at 2 uA, one wake is run at every corner. No strobe is issued, and fault rises with ready 2000 ns after en (rows weak_reference_strobes and weak_reference_fault). OUT stays at VREF because RUN never rises, except at ss_hot with 2 uA, where RUN rises 1584 ns after en, outside the run window.

.. include:: model.rst

Sequencer implementation
------------------------

velsense_seq is synthesisable SystemVerilog (rtl/velsense_seq.sv). The seq bench runs its self-checking testbench in Icarus against a reference model of en, sample, ready and fault, with a behavioural RUN, through 133 cases: wake dropouts of 5 ns to two clocks at several counts and clock phases, settle_cycles of 0 and 255 and changes while wake is low, wake falling around the strobe, and run absent, early, late, falling during the count and at each bound of the window. It counted no failure in 20,142 checks. Its reset test found no unknown output at any clock edge after reset (889 checks).

``make flow`` (and the flow bench) takes it through the stock OpenROAD flow for sky130_fd_sc_hd with flow/run.tcl, at a 20 ns clock, and times the routed database at ss_100C_1v60 and ff_n40C_1v95, one corner at a time, with 5 % derates and the extracted parasitics. The flow run of the sign-off on 2026-12-25 gave 187 cells (1888 um2 of cell area) in a 90 um by 90 um die and no violation after detailed routing. Setup slack was 13.33 ns at the slow corner and 15.15 ns at the fast one, and hold slack 0.837 ns and 0.221 ns. The slow and cold corner (ss_n40C_1v60) is not timed.

Layout
------

``make layout`` draws velsense_core with ``layout/velsense_core.tcl`` in Magic, from the kit's own device generators: the input pair as a two-dimensional common centroid with dummies, the mirror as a common-centroid group in the M6 row, the bias diode, tail and stage-2 source in one row with dummies, Rz and Cc beside the amplifier, the bias block in two rows, and guard rings. Every port is labelled on metal in the top cell. The mirror M3 and M4 is drawn as two one-finger units each in the order A B B A, centred between the halves of M6 with dummies tied to MIR, and a VSS column shields the O1 column from the OUT column, which leaves 12.1 fF from O1 to OUT in the extraction. RS stands upright beside the timer capacitor. The core measures 176.0 um by 133.5 um (23,496 um2). It has no DRC error in the kit's KLayout deck or in Magic's full rules, matches its schematic in LVS, and is extracted with capacitance only (``signoff run signoff/velsense_core.toml``, 2026-12-25).

.. figure:: img/layout.png

   velsense_core as drawn (``scripts/layout_png.py`` with KLayout).

Compensation
------------

.. figure:: img/schematic_velsense_stage2.png

   Stage 2 with M6, M7, Rz and Cc (xschem).


.. include:: polezero.rst

Open items
----------

The open list of the project is ``signoff/pending``. It holds the noise stretch row, which gates nothing and stays unmet after three recorded attempts (33.2 nV/rtHz at tt and 37.9 at ss_hot against 30, an estimate from ``.noise``), two findings on the extracted core that no bench runs, and two findings on the schematic view, which no signed-off row judges. With a 5 pF IBIAS line the supply rejection at 1 MHz falls below the 40 dB of psrr_1mhz (see Supply rejection), and a reference lost less than 0.93 us and two clocks before the strobe is sampled with fault low (see Status output RUN). On the schematic the warm-up ends earlier and the wake excursion reaches 84 mV at ss_hot with a 1 pF line, against 20.5 mV on the extracted core, and one gain sample at ff_cold reads 50 % from a DC point that did not converge. With the extracted core the excursion stays at or below 45.0 mV with 12 uA and 33.1 mV with 8 uA (wake bench with ``--at iref=12u`` and ``--at iref=8u`` at the five corners), so the release timing has little margin at 12 uA.

Checks left out of the sign-off
-------------------------------

Antenna rules are not run on the core. Density rules run only on cells that a configuration marks as finished tiles, and velsense_core is a block for a larger layout, so its density is not checked. The core configuration simulates core_ol without mismatch, and mismatch is simulated in the channel's configuration (offset and gain, 40 samples at tt, extracted core) and at every corner by ``make corners``. The feedback network and the RUN buffer are not drawn, so their wiring is an estimate. Noise is an estimate from ``.noise``.
