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
43a4322, with the extracted pa_stack and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_low
     - slow_cold_high
     - passives_slow
     - passives_fast
   * - gain, high mode (dB)
     - 30.58
     - 27.67
     - 36.08
     - 22.29
   * - gain, low mode (dB)
     - 20.68
     - 21.97
     - 29.60
     - 14.12
   * - least K, high mode
     - 50.3
     - 74.3
     - 31.8
     - 123.7
   * - least K, low mode
     - 129.8
     - 152.4
     - 67.7
     - 292.1
   * - largest abs(delta), high mode
     - 0.875
     - 0.859
     - 0.856
     - 0.869
   * - largest abs(delta), low mode
     - 0.877
     - 0.864
     - 0.867
     - 0.870
   * - loop phase margin, high mode (deg)
     - 119.5
     - 114.5
     - 68.9
     - 106.8
   * - loop phase margin, low mode (deg)
     - 109.0
     - 77.8
     - 59.2
     - 107.6
   * - loop unity-gain frequency, high mode (MHz)
     - 64
     - 158
     - 390
     - 18
   * - loop unity-gain frequency, low mode (MHz)
     - 68
     - 223
     - 299
     - 33
   * - wake, high mode (ns)
     - 36.7
     - 42.7
     - 42.8
     - 56.7
   * - wake, low mode (ns)
     - 40.3
     - 49.9
     - 50.2
     - 40.5
   * - supply current, high mode (mA)
     - 33.82
     - 33.96
     - 34.57
     - 32.93
   * - supply current, low mode (mA)
     - 10.78
     - 10.73
     - 11.13
     - 10.30
   * - power-down current (uA)
     - 0.0289
     - not run
     - not run
     - 0.0040
   * - envelope growth after kicks, high mode
     - 9.2e-05
     - 2.5e-04
     - 1.9e-07
     - 9.8e-08
   * - envelope growth after kicks, low mode
     - 3.0e-07
     - 4.9e-06
     - 6.1e-07
     - 4.1e-05

Every row holds at every crossing. The loop's least phase margin is at passives_slow, where
bcs HBTs at -40 C give the highest beta and the unity-gain frequency climbs to about 390 MHz.
Its low-mode margin there is the least of any corner or crossing run, 14 degrees above the
row. The longest wake, in high mode, is at passives_fast, where the stack's collector current
settles last, and so is the lowest gain in both modes. The envelope growth after the
kicks is highest in high mode at slow_cold_high, under a thousandth of the row. We have not
looked further.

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
