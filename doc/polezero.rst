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

The hand values use the operating point of the schematic at tt, from benches/polezero_op.sp, in both views, because the extracted devices carry no names to probe. C_O1 is the sum of M6's gate capacitance to source and bulk, the drains of M2, M4 and the O1-to-MIR link and the Rz end capacitance, so it holds no wiring. M6's gate-drain capacitance (17 fF) is added to Cc in the pole expressions and left out of the zero. The second pole is p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)). C2 is the capacitance at OUT (0.16 pF) plus the capacitance that the ADC's series R and C present at p2, C_adc / (1 + (w R_adc C_adc)^2), solved by iteration. The ADC then counts as 9.47 pF of its 10 pF. The series resistance also gives the load zero 1/(R_adc C_adc) of A. The feedback pole uses R1 || R2 = 8/9 of one unit resistor (10.01 kOhm) with the input capacitance at VN. The PBIAS pole is gm of the bias diode over the PBIAS node capacitance (3.2 pF), which includes the 1 pF IBIAS line behind the closed reference switch and the gate of the line-charge diode DB.

.. list-table:: Operating point values used by the hand analysis (schematic, tt)
   :header-rows: 1

   * - Value
     - tt
   * - gm of M2, M4, M6
     - 340 uS, 119 uS, 924 uS
   * - cgg of M2, M4, M6 (intrinsic)
     - 0.789 pF, 0.223 pF, 1.778 pF
   * - C_O1, C_OUT without the ADC, C_MIR, C_VN
     - 1.861 pF, 0.164 pF, 0.518 pF, 0.861 pF
   * - Rz, Cc, R_adc, C_adc
     - 10.30 kOhm, 2.198 pF, 500.3 Ohm, 10.00 pF

Results at tt
-------------

The figures below come from one run of ``make polezero`` on 2026-12-25, with the extracted core and with the schematic core. Roots are given as their s-plane position divided by 2 pi, in MHz, so a negative real part is in the left half-plane. The fits meet the 1e-5 error bound with 10 to 13 poles. A dash means that no fitted root lies within a factor of 2 of the hand value.

.. list-table:: With Rz (10.30 kOhm), MHz
   :header-rows: 1

   * - Quantity
     - Hand
     - A, schematic
     - T, schematic
     - A, extracted
     - T, extracted
   * - Dominant pole
     - -0.00361
     - -0.00340
     - -0.00340
     - -0.00323
     - -0.00323
   * - Second pole p2 and 1/(Rz C_O1)
     - -7.51 and -8.30
     - -9.88 +- j4.55
     - -9.85 +- j4.44
     - -9.30 +- j4.55
     - -9.20 +- j4.58
   * - Miller zero
     - -7.85
     - -7.85
     - -7.46
     - -7.27
     - -7.72
   * - Load zero 1/(R_adc C_adc)
     - -31.8
     - -48.0
     - -27.5
     - -35.4 +- j19.5
     - -35.9 +- j16.7
   * - Mirror pole gm4 / C_MIR
     - -36.4
     - -36.5
     - -34.2
     - -35.9
     - -47.5 +- j24.3
   * - PBIAS pole
     - -5.98
     - -5.76
     - -6.19
     - -5.56
     - -5.24
   * - Feedback pole
     - -20.8
     - not in A
     - -18.8
     - not in A
     - -19.9

.. list-table:: Without Rz, MHz
   :header-rows: 1

   * - Quantity
     - Hand
     - A, schematic
     - T, schematic
     - A, extracted
     - T, extracted
   * - Dominant pole
     - -0.00361
     - -0.00340
     - -0.00340
     - -0.00323
     - -0.00323
   * - Second pole p2
     - -7.51
     - -6.96
     - -6.86
     - -7.06
     - -6.85
   * - Miller zero gm6 / Cc
     - +66.9
     - +53.0
     - +53.2
     - +53.2
     - +54.6
   * - Load zero 1/(R_adc C_adc)
     - -31.8
     - -34.5
     - -30.3
     - -35.0 +- j19.1
     - -32.5
   * - Mirror pole gm4 / C_MIR
     - -36.4
     - -29.5
     - -37.7
     - -31.6
     - -42.7
   * - PBIAS pole
     - -5.98
     - -5.32
     - -5.43
     - -4.85
     - -4.96
   * - Feedback pole
     - -20.8
     - not in A
     - -18.7
     - not in A
     - -17.6

Every fit also holds a zero between 5.4 and 6.6 MHz that has no hand counterpart. It pairs with the PBIAS pole as a doublet. The extraction adds wiring capacitance at the mirror and at OUT, so the load zero and the mirror pole move into complex pairs there, and the dominant pole falls by 5 %.

.. list-table:: Closed loop at zero input
   :header-rows: 1

   * - Figure
     - With Rz, schematic
     - With Rz, extracted
     - Without Rz, schematic
     - Without Rz, extracted
   * - Phase margin from the T data
     - 74.4 deg at 2.55 MHz
     - 73.9 deg at 2.42 MHz
     - 58.5 deg at 2.36 MHz
     - 58.3 deg at 2.24 MHz
   * - Closed-loop pole pair from the fitted T
     - 8.71 MHz, Q 0.654
     - 8.26 MHz, Q 0.658
     - 3.79 MHz, Q 0.821
     - 3.58 MHz, Q 0.824

The reported Q is the highest among the closed-loop pairs that carry at least a tenth of the step response. The row closed_loop_q holds it at 0.82 at most, the Q of a 60 degree phase margin, at tt. The loop bench gives 74.2 degrees at tt on the schematic and 73.6 degrees on the extracted core, against 74.4 and 73.9 degrees from this fit. Without Rz the loop would miss the phase margin row at tt.

How near the cancellation is
----------------------------

With Rz, the Miller zero lands at -7.85 MHz in the schematic fit of A, on its hand value, and at -7.27 MHz on the extracted core. It does not cancel p2 exactly, because p2 and 1/(Rz C_O1) lie within 10 % of each other by hand and merge into a complex pair near 10.5 MHz, and the zero sits 25 to 30 % below that pair. The ADC's series resistance splits the output pole and adds its zero between 27 and 48 MHz, and the PBIAS doublet near 6 MHz adds phase as well, so only near cancellation is reached, as the design review (R5) predicts. C_O1 from the operating point is 1.86 pF, a little below the 2 to 3 pF that the architecture assumed, before any wiring.
