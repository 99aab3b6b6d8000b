Pole-zero placement
===================

Stage 2 is compensated by Cc (cap_mim_m3_1, 25 um by 25 um, 1.265 pF) in series with Rz (res_high_po, 1 um by 40 um, 13.39 kOhm) from O1 to OUT. Rz moves the Miller zero 1/(Cc (1/gm6 - Rz)) from the right half-plane into the left, onto the second pole of the loaded amplifier. The load is the ADC input, 10 pF behind 500 Ohm, together with the feedback network. This page compares the hand values of the poles and zeros with a rational fit of the loaded open-loop AC response, with Rz in place and with Rz shorted.

Running the analysis
--------------------

The testbench benches/polezero.sp breaks the loop at OUT by double injection, as the loop bench does, and writes the loop gain T at zero input. A second copy of the amplifier is opened at VN for AC only (a 1e9 H inductor closes the loop at DC and a 1 F capacitor drives VN), which gives the amplifier's own gain A = -OUT/VN with its real load. Both responses run from 1 kHz to 1 GHz at 40 points a decade. The testbench also prints the small-signal values that the hand analysis needs and keeps them in polezero_op.txt.

To run both cases at typical and print the tables, use::

    python3 scripts/polezero.py --work build/polezero --corner tt

The script writes each run into its own folder under the work folder, with the kit library for the corner. For the case without Rz it copies build/xschem/velsense_stage2.spice, moves XRZ onto an unconnected node and adds a 0 V source between O1 and CZ. The copy is included ahead of spice/velsense.spice, so ngspice keeps it and ignores the later definition of velsense_stage2. The script fails if the ngspice log does not show that redefinition. The resistor stays in the copy so that every device name the testbench reads still exists. Once the testbench is in the signoff configuration, you can take the case with Rz from its run folder with ``--with-rz FOLDER``.

Each response is fitted by Sanathanan-Koerner iteration on the relative error. The script takes the lowest order whose largest error is under 1e-5 with every pole stable, and it lists the roots below 200 MHz. Use ``--fit-only FILE`` to fit a single wrdata table of frequency, real part and imaginary part.

Hand analysis
-------------

The hand values use the operating point at tt. C_O1 is the sum of M6's gate capacitance to source and bulk, the drains of M2, M4 and the O1-to-MIR link, the Rz end capacitance and the wiring estimates. M6's gate-drain capacitance (17 fF) is added to Cc in the pole expressions and left out of the zero. The second pole is p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)). C2 is the capacitance at OUT (0.19 pF) plus the capacitance that the ADC's series R and C present at p2, C_adc / (1 + (w R_adc C_adc)^2), solved by iteration. The ADC then counts as 9.05 pF of its 10 pF. The series resistance also gives the load zero 1/(R_adc C_adc) of A. The feedback pole uses R1 || R2 = 8/9 of one unit resistor (10.01 kOhm) with the input capacitance at VN. The PBIAS pole is gm of the bias diode over the PBIAS node capacitance, which includes the 1 pF IBIAS line behind the closed reference switch.

Results at tt
-------------

The figures below are schematic figures from the run made with ``python3 scripts/polezero.py --work /tmp/polezero/work --corner tt``. Roots are given as their s-plane position divided by 2 pi, in MHz, so a negative real part is in the left half-plane. The fits of A and T meet the 1e-5 error bound with 10 to 12 poles. A dash means that no fitted root lies within a factor of 2.

Operating point values used by the hand analysis:

.. list-table::
   :header-rows: 1

   * - Value
     - tt
   * - gm of M2, M4, M6
     - 330 uS, 155 uS, 1.208 mS
   * - cgg of M2, M4, M6 (intrinsic)
     - 0.576 pF, 0.131 pF, 1.047 pF
   * - C_O1, C_OUT without the ADC, C_MIR, C_VN
     - 1.142 pF, 0.193 pF, 0.336 pF, 0.648 pF
   * - Rz, Cc, R_adc, C_adc
     - 13.39 kOhm, 1.265 pF, 500.3 Ohm, 10.00 pF

With Rz (13.39 kOhm):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand (MHz)
     - Fit of A (MHz)
     - Fit of T (MHz)
   * - Dominant pole
     - -0.00567
     - -0.00535
     - -0.00535
   * - Second pole p2
     - -10.33
     - -13.06 +- j4.55
     - -12.93 +- j4.53
   * - Pole 1/(Rz C_O1)
     - -10.41
     - (same pair as p2)
     - (same pair as p2)
   * - Miller zero
     - -10.01
     - -9.90
     - -9.86
   * - Load zero 1/(R_adc C_adc)
     - -31.81
     - -33.05
     - -31.66
   * - Mirror pole gm4 / C_MIR
     - -73.5
     - -82.2 +- j29.4
     - -71.4
   * - Mirror zero 2 gm4 / C_MIR
     - -146.9
     - -86.5 +- j34.5
     - -106.8
   * - PBIAS pole
     - -7.25
     - -7.11
     - -7.20
   * - Feedback pole
     - -27.6
     - not in A
     - -25.7

Without Rz:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand (MHz)
     - Fit of A (MHz)
     - Fit of T (MHz)
   * - Dominant pole
     - -0.00567
     - -0.00535
     - -0.00535
   * - Second pole p2
     - -10.33
     - -8.52
     - -8.32
   * - Miller zero gm6 / Cc
     - +152.0
     - +120.9
     - +123.5
   * - Load zero 1/(R_adc C_adc)
     - -31.81
     - -31.74
     - -31.97
   * - Mirror pole gm4 / C_MIR
     - -73.5
     - -76.6
     - -72.0
   * - Mirror zero 2 gm4 / C_MIR
     - -146.9
     - -104.3 +- j25.7
     - -106.6
   * - PBIAS pole
     - -7.25
     - -6.49
     - -6.63
   * - Feedback pole
     - -27.6
     - not in A
     - -24.6

The fits also hold roots that have no hand counterpart. With Rz, A has a pole at -39.6 MHz (the second half of the split output pole) and zeros at -7.38 and -63.2 MHz. Without Rz, A has a pole at -35.0 MHz and zeros at -7.31 and -55.1 MHz. The zero near 7.3 MHz pairs with the PBIAS pole as a doublet. In one scratch run with 2 pF added on PBIAS, the doublet moved from 6.5 and 7.3 MHz to 4.1 and 4.2 MHz, and p2 without Rz moved to 7.8 MHz.

Closed loop at zero input:

.. list-table::
   :header-rows: 1

   * - Figure
     - With Rz
     - Without Rz
   * - Phase margin from the T data
     - 70.5 deg at 4.27 MHz
     - 53.2 deg at 3.80 MHz
   * - Two-pole Q from the phase margin
     - 0.61
     - 0.97
   * - Closed-loop pole pairs from the fitted T
     - 6.61 MHz (Q 0.50) and 10.95 MHz (Q 0.68)
     - 5.50 MHz (Q 0.95)
   * - Closed-loop pole Q reported
     - 0.68
     - 0.95

The reported Q is the highest among the closed-loop pairs that carry at least a tenth of the step response. With Rz, the two pairs near 6.6 and 11 MHz carry about the same share, because the PBIAS doublet and the Miller zero sit between them.

How near the cancellation is
----------------------------

With Rz, the Miller zero lands at -9.9 MHz, within 2 % of its hand value. It does not cancel p2 exactly, because p2 and 1/(Rz C_O1) lie within 1 % of each other by hand and merge into a complex pair at 13.8 MHz. The zero sits about 30 % below that pair. The ADC's series resistance splits the output pole (8.5 and 35 MHz without Rz) and adds its zero near 32 MHz, and the PBIAS doublet near 7 MHz adds phase as well, so only near cancellation is reached, as the design review (R5) predicts. Note that C_O1 from the operating point is 1.14 pF, below the 2 to 3 pF assumed in the architecture, which puts 1/(Rz C_O1) on top of p2.
