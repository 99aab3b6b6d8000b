Crossings of the ranges
=======================

The specification's ranges allow corners that the five sign-off corners do not reach. ``make crossings`` runs the shortest bench of each block (ol, gain, loop, wake and channel) once at each of the corners below, outside CI, with ``signoff/crossings/velsense_crossings.toml``. That configuration takes every bench and row of ``signoff/velsense.toml`` and adds the corners, so the rows and limits are the same. The core is the extracted one, as in sign-off (each run folder's netlist is Magic's extraction). The passives follow the transistors except where the corner's name says otherwise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - Reference (uA)
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - 10
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
     - 10
   * - ss_passives_low
     - ss
     - 1.62
     - 85
     - low
     - 10
   * - ff_passives_high
     - ff
     - 1.98
     - -40
     - high
     - 10
   * - sf_cold, sf_hot
     - sf
     - 1.62
     - -40, 85
     - typical
     - 10
   * - fs_cold, fs_hot
     - fs
     - 1.62
     - -40, 85
     - typical
     - 10
   * - tt_iref_8u, tt_iref_12u
     - tt
     - 1.8
     - 27
     - typical
     - 8, 12

Results
-------

These figures come from one run of ``make crossings`` on 2026-12-25, at the commit that added this page, and were typed out by ``python3 scripts/results_table.py`` from the five ``build/signoff/velsense_crossings.sim.*/spec/values.csv`` files. Each cell is the worst value at that corner (both signs of the input, and the 40 mismatch samples of the gain bench). The wake bench ran with a 1 pF IBIAS line for settling and with a 5 pF line for the excursion.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - tt_iref_8u
     - tt_iref_12u
   * - Open-loop DC gain at 0.9 V (dB)
     - at least 66
     - 80.31
     - 73.8
     - 73.9
     - 80.07
     - 80.04
     - 75.12
     - 79.25
     - 73.86
     - 76.64
     - 77.37
   * - Open-loop DC gain at +60 mV (dB)
     - at least 66
     - 75.92
     - 67.88
     - 67.96
     - 79.52
     - 75.85
     - 68.68
     - 75.13
     - 67.59
     - 75.55
     - 75.96
   * - Open-loop DC gain at -60 mV (dB)
     - at least 66
     - 79.19
     - 69.64
     - 69.24
     - 78.7
     - 79.06
     - 70.88
     - 78.14
     - 68.24
     - 75.06
     - 73.69
   * - Closed-loop gain error (%)
     - at most 1.2
     - 0.3567
     - 0.6131
     - 0.6157
     - 0.3018
     - 0.3644
     - 0.5036
     - 0.3841
     - 0.5507
     - 0.435
     - 0.4275
   * - Gain error, worst of 40 mismatch samples (%)
     - at most 1.2
     - 0.5163
     - 0.7698
     - 0.7724
     - 0.4623
     - 0.525
     - 0.6592
     - 0.5445
     - 0.7061
     - 0.5939
     - 0.5861
   * - Phase margin (deg)
     - at least 60
     - 76.14
     - 71.53
     - 70.88
     - 76.25
     - 73.95
     - 73.87
     - 73.63
     - 73.66
     - 74.58
     - 72.63
   * - Closed-loop peaking (dB)
     - at most 0.5
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Settling to 1 mV after EN, ±60 mV (ns)
     - at most 2000
     - 634.4
     - 519.7
     - 544.8
     - 588.4
     - 559.4
     - 609.2
     - 538.2
     - 596.8
     - 663.7
     - 481.1
   * - Wake excursion, 5 pF IBIAS line (mV)
     - at most 50
     - 25.79
     - 24.4
     - 32.14
     - 17.44
     - 17.44
     - 25.55
     - 18.91
     - 27.67
     - 21.79
     - 22.09
   * - Sampled gain error, whole channel (%)
     - at most 1.2
     - 0.3778
     - 0.7507
     - 0.7424
     - 0.3196
     - 0.3909
     - 0.5965
     - 0.4159
     - 0.6782
     - 0.5107
     - 0.4613
   * - Held sample against OUT at the hold edge (mV)
     - at most 1
     - 0.248
     - 0.329
     - 0.351
     - 0.298
     - 0.27
     - 0.324
     - 0.289
     - 0.285
     - 0.341
     - 0.341

Every row was met at every crossing, so no case had to be mended or listed. The smallest margin is the open-loop gain at the ends of the output range on the fs corner at 85 C (67.6 dB at +60 mV against 66 dB), where the slow PMOS stage-2 source has the least headroom at OUT = 1.38 V. The longest settling is 664 ns with the reference at 8 uA, since the warm-up is timed by the reference, and the largest wake excursion is 32.1 mV with the passives low on the slow corner.
