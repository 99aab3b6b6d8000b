Pole-zero placement
===================

Stage 2 is compensated by Cc (cap_mim_m3_1, 33 um by 33 um, 2.198 pF) in series with Rz (res_high_po, 1 um by 30.5 um, 10.30 kOhm) from O1 to OUT. Rz moves the Miller zero 1/(Cc (1/gm6 - Rz)) from the right half-plane into the left, onto the second pole of the loaded amplifier. The load is the ADC input, 10 pF behind 500 Ohm, together with the feedback network. This page compares the hand values of the poles and zeros with a rational fit of the loaded open-loop AC response, with Rz in place and with Rz shorted, on the schematic and on the extracted core.

Running the analysis
--------------------

The polezero bench of ``signoff/velsense.toml`` runs ``benches/polezero.py`` as a command bench. It simulates through the corner header and the netlist that signoff gives it, so its fitted roots come from the same netlist as the rows: the extracted core by default, and the schematic under ``--schematic``. To run both views at tt and keep both logs in ``build/polezero``, use::

    make polezero

The testbench benches/polezero.sp breaks the loop at OUT by double injection, as the loop bench does, and writes the loop gain T at zero input. A second copy of the amplifier is opened at VN for AC only (a 1e9 H inductor closes the loop at DC and a 1 F capacitor drives VN), which gives the amplifier's own gain A = -OUT/VN with its real load. Both responses run from 1 kHz to 1 GHz at 40 points a decade. For the case without Rz the script copies the netlist and puts a 0 V source in place of its one plain res_high_po instance, which is Rz in both views, and it fails unless it finds exactly one.

Each response is fitted by Sanathanan-Koerner iteration on the relative error. The script takes the lowest order whose largest error is under 1e-5 with every pole stable, and it lists the roots below 200 MHz. Use ``python3 benches/polezero.py --fit-only FILE`` to fit a single wrdata table of frequency, real part and imaginary part.

Hand analysis
-------------

The hand values use the operating point of the schematic at tt, from benches/polezero_op.sp, in both views, because the extracted devices carry no names to probe. C_O1 is the sum of M6's gate capacitance to source and bulk, the drains of M2, M4 and the O1-to-MIR link and the Rz end capacitance, so it holds no wiring. M6's gate-drain capacitance (17 fF) is added to Cc in the pole expressions and left out of the zero. The second pole is p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)). C2 is the capacitance at OUT (0.16 pF) plus the capacitance that the ADC's series R and C present at p2, C_adc / (1 + (w R_adc C_adc)^2), solved by iteration. The ADC then counts as 9.47 pF of its 10 pF. The series resistance also gives the load zero 1/(R_adc C_adc) of A. The feedback pole uses R1 || R2 = 8/9 of one unit resistor (10.01 kOhm) with the input capacitance at VN. The PBIAS pole is gm of the bias diode over the PBIAS node capacitance (2.22 pF), which includes the gate of the line-charge diode DB and M7's gate behind SS. The common-gate reference switch holds the IBIAS line off PBIAS, so the line's 1 pF does not count there.

.. list-table:: Operating point values used by the hand analysis (schematic, tt)
   :header-rows: 1

   * - Value
     - tt
   * - gm of M2, M4, M6
     - 342 uS, 119 uS, 927 uS
   * - cgg of M2, M4, M6 (intrinsic)
     - 0.790 pF, 0.223 pF, 1.779 pF
   * - C_O1, C_OUT without the ADC, C_MIR, C_VN
     - 1.861 pF, 0.164 pF, 0.518 pF, 0.861 pF
   * - Rz, Cc, R_adc, C_adc
     - 10.30 kOhm, 2.198 pF, 500.3 Ohm, 10.00 pF

Results at tt
-------------

The figures below come from one run of ``make polezero`` on 2026-12-25, with the extracted core and with the schematic core, after the common-gate reference switch went in. Roots are given as their s-plane position divided by 2 pi, in MHz, so a negative real part is in the left half-plane. The fits meet the 1e-5 error bound with 9 to 12 poles.

.. list-table:: With Rz (10.30 kOhm), MHz
   :header-rows: 1

   * - Quantity
     - Hand
     - A, schematic
     - T, schematic
     - A, extracted
     - T, extracted
   * - Dominant pole
     - -0.00363
     - -0.00341
     - -0.00342
     - -0.00327
     - -0.00327
   * - Second pole p2, 1/(Rz C_O1) and the PBIAS pole
     - -7.54, -8.30 and -8.69
     - -7.11 and -10.0 +- j4.52
     - -9.95 +- j4.60
     - -7.53 and -9.44 +- j4.48
     - -6.06 and -9.37 +- j4.58
   * - Miller zero
     - -7.85
     - -8.14
     - -8.43
     - -7.70 +- j1.02
     - -8.16
   * - Load zero 1/(R_adc C_adc)
     - -31.8
     - -49.9
     - -35.0
     - -34.8 +- j18.8
     - -34.2 +- j17.5
   * - Mirror pole gm4 / C_MIR
     - -36.5
     - -36.5
     - -46.0
     - -31.3
     - -47.1 +- j22.5
   * - Feedback pole
     - -20.8
     - not in A
     - -20.6
     - not in A
     - -19.7

.. list-table:: Without Rz, MHz
   :header-rows: 1

   * - Quantity
     - Hand
     - A, schematic
     - T, schematic
     - A, extracted
     - T, extracted
   * - Dominant pole
     - -0.00363
     - -0.00342
     - -0.00342
     - -0.00327
     - -0.00327
   * - Second pole p2 and the PBIAS pole
     - -7.54 and -8.69
     - -5.74 and -8.45
     - -5.81 and -8.41
     - -5.19 and -8.35
     - -5.29 and -7.86
   * - Miller zero gm6 / Cc
     - +67.2
     - +53.0
     - +53.4
     - +53.7
     - +55.4
   * - Load zero 1/(R_adc C_adc)
     - -31.8
     - -35.6
     - -30.3
     - -34.4 +- j18.9
     - -34.7 +- j17.4
   * - Mirror pole gm4 / C_MIR
     - -36.5
     - -29.9
     - -37.9
     - -28.8
     - -47.6 +- j23.6
   * - Feedback pole
     - -20.8
     - not in A
     - -18.7
     - not in A
     - -17.9

Every fit also holds a zero between 6.2 and 7.9 MHz that has no hand counterpart. It pairs with the PBIAS pole as a doublet, and with Rz the two merge with 1/(Rz C_O1) into one complex pair. The extraction adds wiring capacitance at the mirror and at OUT, so the load zero and the mirror pole move into complex pairs there, and the dominant pole falls by 4 %.

.. list-table:: Closed loop at zero input
   :header-rows: 1

   * - Figure
     - With Rz, schematic
     - With Rz, extracted
     - Without Rz, schematic
     - Without Rz, extracted
   * - Phase margin from the T data
     - 74.3 deg at 2.57 MHz
     - 73.2 deg at 2.45 MHz
     - 58.4 deg at 2.37 MHz
     - 57.5 deg at 2.26 MHz
   * - Closed-loop pole pair from the fitted T
     - 8.72 MHz, Q 0.647
     - 8.12 MHz, Q 0.648
     - 3.79 MHz, Q 0.827
     - 3.57 MHz, Q 0.846

The reported Q is the highest among the closed-loop pairs that carry at least a tenth of the step response. The row closed_loop_q holds it at 0.82 at most, the Q of a 60 degree phase margin, at tt. The loop bench gives 74.0 degrees at tt on the schematic and 72.9 degrees on the extracted core, against 74.3 and 73.2 degrees from this fit. Without Rz the loop would miss the phase margin row at tt.

How near the cancellation is
----------------------------

With Rz, the Miller zero lands at -8.14 MHz in the schematic fit of A, within 4 % of its hand value, and at -7.70 +- j1.02 MHz on the extracted core. It does not cancel p2 exactly, because p2, 1/(Rz C_O1) and the PBIAS pole lie within 15 % of each other by hand and merge into a complex pair near 10.5 MHz, and the zero sits 20 to 25 % below that pair. The ADC's series resistance splits the output pole and adds its zero between 30 and 50 MHz, and the PBIAS doublet near 7 to 8 MHz adds phase as well, so only near cancellation is reached, as the design review (R5) predicts. C_O1 from the operating point is 1.86 pF, a little below the 2 to 3 pF that the architecture assumed, before any wiring.
