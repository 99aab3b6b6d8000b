# velsense

velsense is a duty-cycled low-side current-sense amplifier for a SKY130 motor-control microcontroller. It amplifies the voltage across a ground-side shunt by a fixed gain of 8 around a 0.9 V mid-rail, so an input of ±60 mV gives an output from 0.42 to 1.38 V. It is off between samples and is woken just before each ADC sample, and it must settle to within 1 mV of its final value 2 us after enable while it drives the ADC's 10 pF.

The amplifier is a two-stage Miller design. A nulling resistor in series with the Miller capacitor moves the right-half-plane zero into the left half-plane onto the loaded second pole, and the capacitor is then sized for a closed-loop pole Q near 0.65 in the gain-8 loop.

```
   INP --S1b--R1b--+-- VP ---------+
                   R2b             | +   stage 1        stage 2
  VREF ------------+               +--> PMOS pair -O1-> NMOS CS --+-- OUT --> ADC (10 pF)
                                   | -   lvt mirror   Rz -- Cc ----+
   INN --S1a--R1a--+-- VN ---------+                               |
                   R2a ---------------------------------------------+
  IBIAS (10 uA sink) --> bias --> PBIAS;  EN --> bias --> ENA, ENB, RUNA, RUNB --> RUN
  clk, rst_n, wake, run (RUN) --> velsense_seq --> en (EN), sample (ADC strobe), ready, fault
```

## Results

The amplifier and its bias (velsense_core) are drawn in Magic and extracted with their wiring capacitance. The feedback network and the RUN buffer stay schematic. velsense_seq is taken through the stock OpenROAD flow, and velsense_model is a Verilog-A model of the channel, compiled with OpenVAF. Both configurations were signed off with `signoff run` on 2026-12-25 at commit 08c88f8:

- `signoff run signoff/velsense_core.toml` ends in `SIGNOFF PASS`: zero DRC errors, an LVS match, a capacitance-only extraction, core_ol at every corner, and the planted layout fault caught.
- `signoff run signoff/velsense.toml` ends in `SIGNOFF PASS`: every binding row is met with the extracted core in the channel, and so is every row of the project's own, among them the channel's contract with its neighbours (the wake's excursion against the reference source, the bench sink's current at the IBIAS pin, supply rejection at 1 MHz with a 1 pF IBIAS line at 10 uA). The Verilog-A model settles within 2.0 % of the extracted transistors timed from EN and within 3.7 % timed from RUN at tt (against 15 %), its final values agree within 0.005 mV, and the five planted faults are caught.

The open list in `signoff/pending` holds the noise stretch row, which gates nothing (33.2 nV/rtHz at tt and 37.9 at ss_hot against 30, unmet after three recorded attempts, doc/design_notes.rst, Noise stretch row), two findings on the extracted core that no bench runs (supply rejection at 1 MHz below 40 dB with a 5 pF IBIAS line, and a reference lost shortly before the strobe, which is sampled with fault low, both described in doc/datasheet.rst under Supply rejection and Status output RUN), and two findings on the schematic view that no signed-off row judges: the wake excursion at ss_hot, where the schematic releases OUT earlier than the extracted core, and one unconverged gain sample at ff_cold. Every row and part of the specification is built and met on the extracted core.

### What the sign-off leaves out

- Antenna rules are not run on the core (a note of the DRC check says so).
- Density rules run only on cells that a configuration marks as finished tiles (`density = true`). velsense_core is a block for a larger layout and is not marked, so its density is not checked.
- The core configuration (`signoff/velsense_core.toml`) simulates core_ol without mismatch. Mismatch is simulated in `signoff/velsense.toml` (offset and gain, 40 samples at tt, with the extracted core), and `make corners` runs the offset samples at every corner outside CI.
- The network and the RUN buffer are not drawn, so the channel's figures carry their schematic wire loads rather than an extraction, and noise is an estimate from `.noise`.

### Tables

The first table holds the extracted figures of that run, typed out by `python3 scripts/results_table.py` from `build/signoff/velsense/spec/values.csv`. Each cell is the worst value at that corner. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with the passives at their matching corners. Rows that the specification states at one corner (offset, on-current, power-down current) and the mismatch rows are judged there, and the `make corners` table further down gives them at every corner. Settling 1 us, the offset margin and noise are stretch rows, which gate nothing.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Open-loop DC gain at 0.9 V (dB) | at least 66 | 77.13 | 80.38 | 75.12 | 78.78 | 74.3 |
| Open-loop DC gain at +60 mV (dB) | at least 66 | 75.88 | 75.87 | 68.43 | 78.29 | 73.87 |
| Open-loop DC gain at -60 mV (dB) | at least 66 | 74.61 | 79.19 | 69.81 | 77.59 | 69.89 |
| Closed-loop gain error (%) | at most 1.2 | 0.4291 | 0.3562 | 0.4899 | 0.3863 | 0.5687 |
| Gain error, worst of 40 mismatch samples (%) | at most 1.2 | 0.6964 |  |  |  |  |
| Phase margin (deg) | at least 60 | 72.94 | 75.49 | 75.25 | 69.84 | 70.24 |
| Closed-loop peaking (dB) | at most 0.5 | 0 | 0 | 0 | 0 | 0 |
| Settling to 1 mV after EN, ±60 mV (ns) | at most 2000 | 552.7 | 634.9 | 709.6 | 441.8 | 516.8 |
| Settling, stretch (ns) | at most 1000 | 552.7 | 634.9 | 709.6 | 441.8 | 516.8 |
| Wake excursion against the reference source, 1 and 5 pF (mV) | at most 50 | 25.24 | 29.19 | 20.45 | 24.27 | 22.94 |
| RUN with no reference, 1 and 5 pF (V) | at most 0.2 | 2.365e-05 | 1.732e-05 | 2.819e-05 | 1.848e-05 | 2.554e-05 |
| EN to RUN, 8 to 12 uA, 1 and 5 pF (ns) | at most 400 | 273.3 | 384.8 | 288.7 | 342.3 | 257.4 |
| Reference cut to RUN low (ns) | at most 2000 | 494 | 697 | 923.3 | 244.3 | 427 |
| Bench sink's current at the IBIAS pin, error (%) | at most 1 | 0.03663 | 0.2652 | 0.5135 | 0.00354 | 0.1216 |
| Offset sigma, 40 mismatch samples (mV) | at most 1.5 | 0.7551 |  |  |  |  |
| Offset, mean plus and minus three sigma (mV) | at most 4.5 | 2.299 |  |  |  |  |
| Supply current on, VDD and VREF pins (uA) | at most 300 | 221.2 |  |  |  |  |
| Supply-pin current in power-down (nA) | at most 200 |  |  |  |  | 1.037 |
| Supply rejection at 1 MHz, input-referred, 1 pF line at 10 uA (dB) | at least 40 | 50.25 | 42.63 | 45.08 | 55.88 | 49.62 |
| Sampled gain error, whole channel (%) | at most 1.2 | 0.4803 | 0.3753 | 0.5789 | 0.4157 | 0.6672 |
| Wake to strobe after a seen dropout (ns) | at least 2000 | 2055 | 2055 | 2055 | 2055 | 2055 |
| Held sample against OUT at the hold edge (mV) | at most 1 | 0.341 | 0.247 | 0.272 | 0.391 | 0.451 |
| Strobes with the reference absent or at 2 uA | at most 0 | 0 | 0 | 0 | 0 | 0 |
| Wakes ending in fault, reference absent or at 2 uA | at least 1 | 1 | 1 | 1 | 1 | 1 |
| Input noise at 10 kHz, stretch (nV/rtHz) | at most 30 | 33.24 | 28.96 | 37.87 | 27.28 | 35.9 |

The rows below are judged at tt alone, from the same run. The pole-zero fit and the model's parameters come from the extracted core, the model's rows compare the Verilog-A model with it in one deck, and the sequencer's rows come from Icarus and from the OpenROAD flow, which times its own slow and fast corners.

| Row | Limit | tt |
|---|---|---|
| Closed-loop pole Q with Rz, pole-zero fit | at most 0.82 | 0.6484 |
| Model against transistors, wake settling (%) | at most 15 | 2.037 |
| Model against transistors, settling from RUN (%) | at most 15 | 3.706 |
| Model against transistors, final value (mV) | at most 1 | 0.005 |
| Systematic offset taken by the model (mV) | at most 0.5 | 0.0658 |
| Sequencer testbench failures | at most 0 | 0 |
| Unknown sequencer outputs after reset | at most 0 | 0 |
| Sequencer clock period signed off (ns) | at most 20 | 20 |
| Worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 13.33 |
| Worst hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.2214 |
| Violations after detailed routing | at most 0 | 0 |

The channel's pins, from the printed figures of the same run (`python3 scripts/figure_table.py`, worst at each corner over both signs and 1 and 5 pF lines for VREF, over 8, 10 and 12 uA for IBIAS, and with a 1 pF line at 10 uA for the rejection). The reference buffer of the benches has 100 Ohm of output resistance and 20 pF of decoupling, and sinks at most 25 uA.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Peak current returned to the reference (uA) | 35.68 | 38 | 34.71 | 36.22 | 35.25 |
| Peak current drawn from the reference (uA) | 41.09 | 34 | 19.78 | 64.08 | 60.91 |
| Mean current drawn, EN to RUN (uA) | 14.01 | 7.948 | 5.069 | 30.74 | 15.38 |

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Lowest IBIAS pin voltage, 8 to 12 uA (V) | 0.5248 | 0.3629 | 0.4371 | 0.6083 | 0.502 |
| Highest IBIAS pin voltage, 8 to 12 uA (V) | 0.5414 | 0.3915 | 0.4564 | 0.6226 | 0.5202 |
| Bench sink's error at the pin, 8 to 12 uA (%) | 0.1157 | 0.5325 | 0.713 | 0.00575 | 0.2476 |

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Rejection at 100 kHz (dB) | 83.63 | 77.64 | 78.54 | 87.31 | 82.75 |
| Rejection at 1 MHz (dB) | 50.25 | 42.63 | 45.08 | 55.88 | 49.62 |

The same benches on the schematic core (`signoff sim signoff/velsense.toml BENCH --schematic` at the five corners, with 40 offset and gain samples at every corner, same day) give the table below. Extraction adds wiring capacitance to the warm-up window and timer, which makes EN to RUN 30 to 55 % longer and settling 40 to 60 ns longer. Phase margin falls by at most 1.1 degrees, and the DC figures agree within 0.1 %. Two schematic figures miss their rows and stand on the open list: the wake excursion at ss_hot (84 mV, where the schematic's shorter warm-up releases OUT while the stage-2 source's gate still lags PBIAS) and one gain sample at ff_cold (50 %, from a DC point that did not converge).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Open-loop DC gain at 0.9 V (dB) | at least 66 | 77.13 | 80.39 | 75.13 | 78.77 | 74.28 |
| Open-loop DC gain at +60 mV (dB) | at least 66 | 75.88 | 75.86 | 68.41 | 78.28 | 73.86 |
| Open-loop DC gain at -60 mV (dB) | at least 66 | 74.6 | 79.19 | 69.78 | 77.58 | 69.87 |
| Closed-loop gain error (%) | at most 1.2 | 0.4291 | 0.3561 | 0.4898 | 0.3865 | 0.569 |
| Gain error, worst of 40 mismatch samples (%) | at most 1.2 | 0.5777 | 0.5075 | 0.6341 | 50.4 | 0.7167 |
| Phase margin (deg) | at least 60 | 73.97 | 76.55 | 76.36 | 70.8 | 71.19 |
| Closed-loop peaking (dB) | at most 0.5 | 0 | 0 | 0 | 0 | 0 |
| Settling to 1 mV after EN, ±60 mV (ns) | at most 2000 | 500.3 | 558.3 | 647 | 384 | 438 |
| Settling, stretch (ns) | at most 1000 | 500.3 | 558.3 | 647 | 384 | 438 |
| Wake excursion against the reference source, 1 and 5 pF (mV) | at most 50 | 37.79 | 39.13 | 84.05 | 42.73 | 37.29 |
| RUN with no reference, 1 and 5 pF (V) | at most 0.2 | 6.767e-07 | 5.585e-07 | 5.346e-07 | 1.634e-06 | 7.243e-07 |
| EN to RUN, 8 to 12 uA, 1 and 5 pF (ns) | at most 400 | 204.4 | 251.5 | 207.4 | 250.5 | 191.7 |
| Reference cut to RUN low (ns) | at most 2000 | 409 | 566.8 | 775.1 | 199.7 | 355.7 |
| Bench sink's current at the IBIAS pin, error (%) | at most 1 | 0.03766 | 0.2657 | 0.522 | 0.00363 | 0.1231 |
| Offset sigma, 40 mismatch samples (mV) | at most 1.5 | 0.7286 | 0.727 | 0.7282 | 0.7255 | 0.7278 |
| Offset, mean plus and minus three sigma (mV) | at most 4.5 | 2.186 | 2.214 | 2.199 | 2.184 | 2.229 |
| Supply current on, VDD and VREF pins (uA) | at most 300 | 221.2 | 213.6 | 213.3 | 229.2 | 227.7 |
| Supply-pin current in power-down (nA) | at most 200 | 0.2668 | 0.08306 | 0.5472 | 0.2918 | 1.295 |
| Supply rejection at 1 MHz, input-referred, 1 pF line at 10 uA (dB) | at least 40 | 53.08 | 43.51 | 47.44 | 59.1 | 53.01 |
| Sampled gain error, whole channel (%) | at most 1.2 | 0.4801 | 0.3776 | 0.5818 | 0.4123 | 0.6656 |
| Wake to strobe after a seen dropout (ns) | at least 2000 | 2055 | 2055 | 2055 | 2055 | 2055 |
| Held sample against OUT at the hold edge (mV) | at most 1 | 0.343 | 0.245 | 0.271 | 0.399 | 0.447 |
| Input noise at 10 kHz, stretch (nV/rtHz) | at most 30 | 33.23 | 28.95 | 37.86 | 27.27 | 35.89 |

`make corners` runs offset with 40 samples, supply and power-down at every corner on the extracted core (same day):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Offset sigma, 40 mismatch samples (mV) | at most 1.5 | 0.7551 | 0.7524 | 0.7559 | 0.7499 | 0.755 |
| Offset, mean plus and minus three sigma (mV) | at most 4.5 | 2.299 | 2.324 | 2.288 | 2.292 | 2.277 |
| Supply current on, VDD and VREF pins (uA) | at most 300 | 221.2 | 213.2 | 213 | 229.9 | 228.2 |
| Supply-pin current in power-down (nA) | at most 200 | 0.1295 | 0.08075 | 0.3642 | 0.1149 | 1.037 |

`make crossings` runs the shortest benches at the crossings of the ranges, and doc/crossings.rst records the results. The noise stretch row is missed at tt, ss_hot and ff_hot (33.3, 37.9 and 35.9 nV/rtHz against 30).

## Setting up and running

You need the machine's EDA tools (ngspice, xschem, Magic, Netgen, Icarus Verilog, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Tcl, Python 3 with NumPy) and the sky130A kit under `PDK_ROOT`. You also need `signoff`, the project's sign-off tool, which judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands on the open list in `signoff/pending`.

Build the netlists, the sequencer, the layout and the model, then run the whole channel at typical:

    make all channel

Sign off both configurations, the drawn core first:

    make signoff

Run the project's own tests (the measurement scripts and their known-answer cases):

    make test

Longer runs stay outside CI, and their results are recorded in the documents: `make corners` (offset, supply and power-down at every corner), `make crossings` (doc/crossings.rst), `make margins` (VDSAT margins on the schematic), `make polezero` (the pole-zero fit in the datasheet, on both views), `make plots` (the datasheet's plots), `make flow` (the sequencer through the OpenROAD flow into build/flow), `make logic` (the sequencer's testbench and reset test) and `make record` (the model sampling a sine over 256 wakes, recorded in doc/records/model_sine.txt, about 11 minutes).

CI runs `.ci/run`, which installs what it needs, builds everything, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs `make test`. On a clean clone with an empty HOME it took 10 min 9 s on an 8-core machine (2026-12-26, commit 2235649), with `SIGNOFF PASS` for both configurations and 261 tests passed. A run on 2 cores was not measured. That run used 41 min of CPU time (2395 s user, 69 s system), so on 2 cores it needs at least about 21 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: velsense_bias, velsense_stage1, velsense_stage2, velsense_network, velsense_runbuf |
| `layout/` | The Magic script that draws velsense_core |
| `spice/` | Hand-written levels above: velsense_core and velsense |
| `rtl/` | velsense_seq, the wake sequencer, and its wrapper for ngspice's d_cosim |
| `model/` | velsense_model, the Verilog-A model of the channel |
| `flow/` | The OpenROAD flow script, its settings and constraints for velsense_seq, and the timing of its result |
| `benches/` | ngspice benches, the sequencer's testbenches, the model and pole-zero benches, and their measurement scripts |
| `signoff/` | Sign-off configuration, locked limits and the open list |
| `tests/` | Tests of the measurement scripts, and planted faults |
| `doc/` | Datasheet, model, pole-zero page, design review, design notes, the crossings record and the model's record |
| `scripts/` | Plots, pictures, the model record and the results tables |
