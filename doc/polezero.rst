Pole-zero placement
===================

Stage 2 is compensated by Cc (cap_mim_m3_1, 33 um by 33 um, 2.198 pF) in series with Rz (res_high_po, 1 um by 30.5 um, 10.30 kOhm) from O1 to OUT. Rz moves the Miller zero 1/(Cc (1/gm6 - Rz)) from the right half-plane into the left, onto the second pole of the loaded amplifier. The load is the ADC input, 10 pF behind 500 Ohm, together with the feedback network. This page compares the hand values of the poles and zeros with a rational fit of the loaded open-loop AC response, with Rz in place and with Rz shorted.

Running the analysis
--------------------

The testbench benches/polezero.sp breaks the loop at OUT by double injection, as the loop bench does, and writes the loop gain T at zero input. A second copy of the amplifier is opened at VN for AC only (a 1e9 H inductor closes the loop at DC and a 1 F capacitor drives VN), which gives the amplifier's own gain A = -OUT/VN with its real load. Both responses run from 1 kHz to 1 GHz at 40 points a decade. The testbench also prints the small-signal values that the hand analysis needs and keeps them in polezero_op.txt.

To run both cases at typical and print the tables, use::

    python3 scripts/polezero.py --work build/polezero --corner tt

The script writes each run into its own folder under the work folder, with the kit library for the corner. For the case without Rz it copies build/xschem/velsense_stage2.spice, moves XRZ onto an unconnected node and adds a 0 V source between O1 and CZ. The copy is included ahead of spice/velsense.spice, so ngspice keeps it and ignores the later definition of velsense_stage2. The script fails if the ngspice log does not show that redefinition. The resistor stays in the copy so that every device name the testbench reads still exists. Once the testbench is in the signoff configuration, you can take the case with Rz from its run folder with ``--with-rz FOLDER``.

Each response is fitted by Sanathanan-Koerner iteration on the relative error. The script takes the lowest order whose largest error is under 1e-5 with every pole stable, and it lists the roots below 200 MHz. Use ``--fit-only FILE`` to fit a single wrdata table of frequency, real part and imaginary part.

Hand analysis
-------------

The hand values use the operating point at tt. C_O1 is the sum of M6's gate capacitance to source and bulk, the drains of M2, M4 and the O1-to-MIR link and the Rz end capacitance. The drawn leaves carry no wiring estimates, since the extraction supplies the wiring, so these figures are of the schematic alone. M6's gate-drain capacitance (17 fF) is added to Cc in the pole expressions and left out of the zero. The second pole is p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)). C2 is the capacitance at OUT (0.16 pF) plus the capacitance that the ADC's series R and C present at p2, C_adc / (1 + (w R_adc C_adc)^2), solved by iteration. The ADC then counts as 9.47 pF of its 10 pF. The series resistance also gives the load zero 1/(R_adc C_adc) of A. The feedback pole uses R1 || R2 = 8/9 of one unit resistor (10.01 kOhm) with the input capacitance at VN. The PBIAS pole is gm of the bias diode over the PBIAS node capacitance (3.2 pF), which includes the 1 pF IBIAS line behind the closed reference switch and the gate of the line-charge diode DB.

Results at tt
-------------

The figures below are schematic figures from one run of ``make polezero`` on 2026-12-25. Roots are given as their s-plane position divided by 2 pi, in MHz, so a negative real part is in the left half-plane. The fits of A and T meet the 1e-5 error bound with 10 to 13 poles. A dash means that no fitted root lies within a factor of 2.

Operating point values used by the hand analysis:

.. list-table::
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

With Rz (10.30 kOhm):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand (MHz)
     - Fit of A (MHz)
     - Fit of T (MHz)
   * - Dominant pole
     - -0.00361
     - -0.00340
     - -0.00340
   * - Second pole p2
     - -7.51
     - -9.88 +- j4.55
     - -9.85 +- j4.44
   * - Pole 1/(Rz C_O1)
     - -8.30
     - (same pair as p2)
     - (same pair as p2)
   * - Miller zero
     - -7.85
     - -7.85
     - -7.46
   * - Load zero 1/(R_adc C_adc)
     - -31.8
     - -48.0
     - -27.5
   * - Mirror pole gm4 / C_MIR
     - -36.4
     - -36.5
     - -34.2
   * - Mirror zero 2 gm4 / C_MIR
     - -72.9
     - -59.2 +- j12.2
     - -58.1
   * - PBIAS pole
     - -5.98
     - -5.76
     - -6.19
   * - Feedback pole
     - -20.8
     - not in A
     - -18.8

Without Rz:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand (MHz)
     - Fit of A (MHz)
     - Fit of T (MHz)
   * - Dominant pole
     - -0.00361
     - -0.00340
     - -0.00340
   * - Second pole p2
     - -7.51
     - -6.95
     - -6.86
   * - Miller zero gm6 / Cc
     - +66.9
     - +53.0
     - +53.2
   * - Load zero 1/(R_adc C_adc)
     - -31.8
     - -34.5
     - -30.3
   * - Mirror pole gm4 / C_MIR
     - -36.4
     - -29.5
     - -37.7
   * - Mirror zero 2 gm4 / C_MIR
     - -72.9
     - -55.9 +- j13.2
     - -59.6
   * - PBIAS pole
     - -5.98
     - -5.32
     - -5.43
   * - Feedback pole
     - -20.8
     - not in A
     - -18.7

The fits also hold roots that have no hand counterpart. With Rz, A has poles at -61.8 and -116.9 MHz and a zero at -5.94 MHz, and T has a zero at -6.59 MHz. Without Rz, A has poles at -47.7 and -117.2 MHz and a zero at -5.98 MHz. The zero near 6 MHz pairs with the PBIAS pole as a doublet.

Closed loop at zero input:

.. list-table::
   :header-rows: 1

   * - Figure
     - With Rz
     - Without Rz
   * - Phase margin from the T data
     - 74.4 deg at 2.55 MHz
     - 58.5 deg at 2.36 MHz
   * - Two-pole Q from the phase margin
     - 0.54
     - 0.85
   * - Closed-loop pole pairs from the fitted T
     - 8.71 MHz (Q 0.65) and 104 MHz (Q 0.52)
     - 3.78 MHz (Q 0.82) and 104 MHz (Q 0.52)
   * - Closed-loop pole Q reported
     - 0.65
     - 0.82

The reported Q is the highest among the closed-loop pairs that carry at least a tenth of the step response. The loop bench gives 74.2 degrees at tt on the schematic and 73.6 degrees on the extracted core, against 74.4 degrees from this fit.

How near the cancellation is
----------------------------

With Rz, the Miller zero lands at -7.85 MHz in the fit of A, on its hand value. It does not cancel p2 exactly, because p2 and 1/(Rz C_O1) lie within 10 % of each other by hand and merge into a complex pair at 10.9 MHz, and the zero sits about 28 % below that pair. The ADC's series resistance splits the output pole and adds its zero between 27 and 48 MHz, and the PBIAS doublet near 6 MHz adds phase as well, so only near cancellation is reached, as the design review (R5) predicts. C_O1 from the operating point is 1.86 pF, a little below the 2 to 3 pF that the architecture assumed, before any wiring.
