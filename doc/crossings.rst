Crossings
=========

The five corners of signoff/pa.toml move process, passives, supply and temperature together.
Before the corners count as closed we also run the short benches where the specification's
ranges pull apart: fast and hot at low supply, slow and cold at high supply, and the passives
against the transistors at both ends. slow_cold is already a corner of pa.toml.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - HBT
     - rppd and cmim
     - supply
     - temperature
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 3.0 V
     - 105 C
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - 3.6 V
     - -40 C
   * - passives_slow
     - ff
     - bcs
     - wcs
     - 3.6 V
     - -40 C
   * - passives_fast
     - ss
     - wcs
     - bcs
     - 3.0 V
     - 105 C

signoff/crossings.toml holds these corners with sp_high, sp_low, loop, wake_high, wake_low,
off, quiet_high and quiet_low, and rows at the specification's limits, so CI runs them on
every landing. Power-down current is held at the two 105 C crossings, where the specification
sets it. The large-signal sweep takes 10 to 12 CPU minutes a corner, so it runs once outside
CI (`make crossings-large`, runs/crossings_large.toml) at fast_hot_low and both passives
crossings, where P1dB, PAE and the peak Vce pull apart.

Short benches
-------------

The figures are from `signoff run signoff/crossings.toml` in the clean-clone `.ci/run` of commit
30ab6b7, with the extracted pa_stack and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_low
     - slow_cold_high
     - passives_slow
     - passives_fast
   * - gain, high mode (dB)
     - 31.38
     - 28.66
     - 37.07
     - 23.19
   * - gain, low mode (dB)
     - 21.04
     - 22.77
     - 30.19
     - 14.67
   * - least K, high mode
     - 41.1
     - 62.3
     - 26.1
     - 103.8
   * - least K, low mode
     - 103.9
     - 125.9
     - 54.8
     - 236.2
   * - largest abs(delta), high mode
     - 0.905
     - 0.886
     - 0.885
     - 0.897
   * - largest abs(delta), low mode
     - 0.907
     - 0.891
     - 0.895
     - 0.897
   * - loop phase margin, high mode (deg)
     - 119.4
     - 114.3
     - 68.8
     - 106.8
   * - loop phase margin, low mode (deg)
     - 108.9
     - 77.7
     - 59.0
     - 107.6
   * - loop unity-gain frequency, high mode (MHz)
     - 65
     - 158
     - 387
     - 18
   * - loop unity-gain frequency, low mode (MHz)
     - 68
     - 222
     - 298
     - 33
   * - wake, high mode (ns)
     - 28.8
     - 32.1
     - 32.3
     - 51.7
   * - wake, low mode (ns)
     - 33.9
     - 44.4
     - 43.2
     - 44.5
   * - supply current, high mode (mA)
     - 33.45
     - 33.59
     - 34.20
     - 32.57
   * - supply current, low mode (mA)
     - 10.41
     - 10.36
     - 10.75
     - 9.94
   * - power-down current (uA)
     - 0.0236
     - not run
     - not run
     - 0.0033
   * - envelope growth after kicks, high mode
     - 2.1e-05
     - 2.3e-04
     - 1.1e-07
     - 6.1e-08
   * - envelope growth after kicks, low mode
     - 2.8e-07
     - 4.2e-06
     - 5.1e-07
     - 4.1e-05

Every row holds at every crossing. The loop's least phase margin is at passives_slow, where
bcs HBTs at -40 C give the highest beta and the unity-gain frequency climbs to about 390 MHz.
Its low-mode margin there is the least of any corner or crossing run, 14 degrees above the
row. The longest wake is at passives_fast, and the lowest gain in both modes. With the Q3 tap
at 0.67 the envelope growth after the kicks in high mode rose to 2.1e-5 at fast_hot_low and
2.3e-4 at slow_cold_high (5.2e-8 and 6.4e-8 on commit 27c1422), still under a thousandth of the
row. We have not looked further.

Large signal
------------

`make crossings-large` on commit df3b0de (`signoff sim runs/crossings_large.toml`, extracted
pa_stack, other blocks schematic) gave these figures, with the Q3 tap at 0.67 of the ladder
span. The first run, on commit 27c1422 with the tap at 0.59, put Q3 at 1.640 V at passives_slow
(doc/failures.rst, Q3 tap for the passives_slow crossing).

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_low
     - passives_slow
     - passives_fast
   * - small-signal gain (dB)
     - 31.13
     - 36.64
     - 22.85
   * - P1dB (dBm)
     - 10.70
     - 12.43
     - 9.61
   * - PAE at P1dB (%)
     - 11.67
     - 14.15
     - 9.26
   * - peak Vce of Q1, Q2, Q3 at P1dB (V)
     - 1.375, 1.257, 1.200
     - 1.458, 1.592, 1.587
     - 1.412, 1.188, 1.120
   * - Vce fundamental deviation of Q1, Q2, Q3 (%)
     - +2.9, -0.9, -2.0
     - -23.5, -0.4, +23.9
     - +31.0, -5.2, -25.9
   * - spread (%)
     - 7.65
     - 5.65
     - 13.88
   * - AM-PM at P1dB (deg)
     - 3.10
     - 5.68
     - 1.02
   * - settling (%)
     - 0.20
     - 0.17
     - 0.44

Every binding row holds at the three crossings, passives_slow by 8 mV on Q2. The wcs cmim raises
C2 and C3 while the bcs HBTs at -40 C have the shortest tf, and both move the swing up the stack,
so Q3 takes 24 % more than the mean there. The tap at 0.67 moves DC from Q3 to Q2, so Q2 and Q3
now peak together. At passives_fast the same two spreads move the swing down to Q1, and the
spread of 13.9 % is the nearest to its 15 % row. The division follows the ratio of the cmim to
the HBT's own capacitance, which the five corners hold together, so a wider margin needs base
networks that track the HBT, for example with part of each base capacitor made of an HBT's own
junction. AM-PM at passives_slow is 5.68 degrees against the 5 degree stretch row, which gates
nothing.
