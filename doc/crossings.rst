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

These figures come from one run of ``make crossings`` on 2026-12-25 at commit c7bd400, with RS, SS and the common-gate reference switch in the core, and were typed out by ``python3 scripts/results_table.py`` from the five ``build/signoff/velsense_crossings.sim.*/spec/values.csv`` files. Each cell is the worst value at that corner (both signs of the input, and the 40 mismatch samples of the gain bench). The wake bench ran with a 1 pF IBIAS line for settling, and with 1 and 5 pF lines for the excursion, which is judged against the reference source's own level.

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
     - 80.38
     - 73.8
     - 73.9
     - 80.07
     - 80.12
     - 75.12
     - 79.31
     - 73.86
     - 76.65
     - 77.37
   * - Open-loop DC gain at +60 mV (dB)
     - at least 66
     - 75.87
     - 67.85
     - 67.91
     - 79.52
     - 75.82
     - 68.64
     - 75.08
     - 67.53
     - 75.56
     - 75.96
   * - Open-loop DC gain at -60 mV (dB)
     - at least 66
     - 79.19
     - 69.58
     - 69.14
     - 78.7
     - 79.08
     - 70.82
     - 78.13
     - 68.12
     - 75.06
     - 73.64
   * - Closed-loop gain error (%)
     - at most 1.2
     - 0.3562
     - 0.6132
     - 0.6161
     - 0.3018
     - 0.3637
     - 0.5037
     - 0.3836
     - 0.5513
     - 0.4348
     - 0.4276
   * - Gain error, worst of 40 mismatch samples (%)
     - at most 1.2
     - 0.6263
     - 0.8782
     - 0.8812
     - 0.5722
     - 0.6357
     - 0.7654
     - 0.6553
     - 0.8138
     - 0.7023
     - 0.6949
   * - Phase margin (deg)
     - at least 60
     - 75.49
     - 70.78
     - 70.05
     - 75.73
     - 73.32
     - 73.25
     - 72.88
     - 72.85
     - 73.98
     - 71.89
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
     - 634.9
     - 523.4
     - 544.1
     - 590.1
     - 563.4
     - 611.2
     - 541.3
     - 596.7
     - 662.2
     - 488.6
   * - Wake excursion against the reference source, 1 and 5 pF (mV)
     - at most 50
     - 29.19
     - 23.31
     - 47.58
     - 31.09
     - 23.89
     - 27.37
     - 26.9
     - 23.48
     - 21.54
     - 37.38
   * - Sampled gain error, whole channel (%)
     - at most 1.2
     - 0.3753
     - 0.7501
     - 0.7416
     - 0.3196
     - 0.3878
     - 0.5961
     - 0.4132
     - 0.6775
     - 0.5101
     - 0.4605
   * - Wake to strobe after a seen dropout (ns)
     - at least 2000
     - 2055
     - 2055
     - 2055
     - 2055
     - 2055
     - 2055
     - 2055
     - 2055
     - 2055
     - 2055
   * - Held sample against OUT at the hold edge (mV)
     - at most 1
     - 0.247
     - 0.329
     - 0.352
     - 0.298
     - 0.27
     - 0.324
     - 0.289
     - 0.286
     - 0.341
     - 0.341

Every row was met at every crossing, so no case had to be mended or listed. The smallest margins are the open-loop gain at the ends of the output range on the fs corner at 85 C (67.5 dB at +60 mV against 66 dB), where the slow PMOS stage-2 source has the least headroom at OUT = 1.38 V, and the wake excursion with the passives low on the slow corner (47.6 mV against 50 mV, 1 pF line, -60 mV), where the warm-up ends while the stage-2 source's gate still lags PBIAS (see the open list). The longest settling is 662 ns with the reference at 8 uA, since the warm-up is timed by the reference.
