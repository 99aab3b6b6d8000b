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

RESULTS_TABLE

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
