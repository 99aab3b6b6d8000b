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
  IBIAS (10 uA sink) --> bias --> PBIAS;  EN --> bias --> ENA, ENB, RUNA, RUNB
  clk, rst_n, wake --> velsense_seq --> en (EN), sample (ADC strobe), ready
```

## Results

Every figure below comes from the schematic (xschem leaf cells under hand-written SPICE), simulated by `signoff run signoff/velsense.toml` on this commit; the core is not drawn yet, so no figure comes from an extracted layout. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with the passives at their matching corners.

The table below was typed out by `python3 scripts/results_table.py` from that run's `build/signoff/velsense/spec/values.csv` (run on 2026-12-25). Each cell is the worst value at that corner. Offset, supply current on and power-down current are judged at the one corner that the specification names; the second table gives them at every corner from `make corners` (also schematic, same day). Noise and the 1 us settling row are stretch rows, which gate nothing.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Open-loop DC gain at 0.9 V | at least 66 dB | 77.62 | 80.28 | 76.29 | 78.81 | 75.26 |
| Closed-loop gain error (%) | at most 1.2 | 0.4343 | 0.3688 | 0.4733 | 0.4021 | 0.5615 |
| Phase margin (deg) | at least 60 | 70.19 | 71.91 | 73.33 | 66.26 | 67.91 |
| Closed-loop peaking (dB) | at most 0.5 | 0 | 0 | 0 | 0 | 0 |
| Settling to 1 mV after EN, ±60 mV (ns) | at most 2000 | 317.6 | 379 | 409 | 304 | 289.4 |
| Settling, stretch (ns) | at most 1000 | 317.6 | 379 | 409 | 304 | 289.4 |
| Offset sigma, 40 mismatch samples (mV) | at most 1.5 | 1.215 |  |  |  |  |
| Supply current on (uA) | at most 300 | 203.7 |  |  |  |  |
| Supply-pin current in power-down (nA) | at most 200 |  |  |  |  | 0.5193 |
| Sampled gain error, whole channel (%) | at most 1.2 | 0.2993 | 0.1266 | 0.1992 | 0.3925 | 0.4376 |
| Input noise at 10 kHz, stretch (nV/rtHz) | at most 30 | 38.15 | 33.01 | 43.42 | 31.39 | 41.51 |

| Row (make corners) | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Offset sigma, 40 mismatch samples (mV) | at most 1.5 at tt | 1.22 | 1.21 | 1.23 | 1.20 | 1.22 |
| Supply current on (uA) | at most 300 at tt | 203.7 | 195.0 | 200.0 | 205.3 | 209.2 |
| Supply-pin current in power-down (nA) | at most 200 at ff_hot | 0.026 | 0.017 | 0.083 | 0.026 | 0.52 |

The verdict of that run is `SIGNOFF OPEN`: every binding row that has a bench is met on the schematic, and the rows and parts not built yet (the model, the sequencer's bench and flow, the drawn core) stand in `signoff/pending` with their reasons. The noise stretch row is missed (31 to 43 nV/rtHz against 30).

## Setting up and running

You need the machine's EDA tools (ngspice, xschem, Icarus Verilog, Tcl) and the sky130A kit under `PDK_ROOT`. You also need `signoff`, the project's sign-off tool, which judges every figure against the specification's limits. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

Build the netlists and the sequencer, then run the whole channel at typical:

    make all channel

Run the project's own tests (the measurement scripts and their known-answer cases):

    make test

CI runs `.ci/run`, which builds everything, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: velsense_bias, velsense_stage1, velsense_stage2, velsense_network |
| `spice/` | Hand-written levels above: velsense_core and velsense |
| `rtl/` | velsense_seq, the wake sequencer, and its wrapper for ngspice's d_cosim |
| `benches/` | ngspice benches and their measurement scripts |
| `signoff/` | Sign-off configuration, locked limits and the open list |
| `tests/` | Tests of the measurement scripts, and planted faults |
| `doc/` | Datasheet, design review and design notes |
