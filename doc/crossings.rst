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
27c1422, with the extracted pa_stack and the other blocks from their schematics.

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
     - 37.08
     - 23.18
   * - gain, low mode (dB)
     - 21.04
     - 22.76
     - 30.18
     - 14.67
   * - least K, high mode
     - 41.1
     - 62.3
     - 26.1
     - 103.7
   * - least K, low mode
     - 103.9
     - 125.9
     - 54.8
     - 235.7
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
     - 119.3
     - 114.3
     - 69.0
     - 106.7
   * - loop phase margin, low mode (deg)
     - 108.8
     - 77.6
     - 59.0
     - 107.6
   * - loop unity-gain frequency, high mode (MHz)
     - 65
     - 157
     - 386
     - 18
   * - loop unity-gain frequency, low mode (MHz)
     - 68
     - 222
     - 297
     - 33
   * - wake, high mode (ns)
     - 28.8
     - 32.1
     - 32.3
     - 51.7
   * - wake, low mode (ns)
     - 33.8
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
     - 5.2e-08
     - 6.4e-08
     - 1.0e-07
     - 6.2e-08
   * - envelope growth after kicks, low mode
     - 3.1e-07
     - 4.9e-06
     - 4.0e-07
     - 4.1e-05

Every row holds at every crossing. The loop's least phase margin is at passives_slow, where
bcs HBTs at -40 C give the highest beta and the unity-gain frequency climbs to about 390 MHz.
Its low-mode margin there is the least of any corner or crossing run, 14 degrees above the
row. The longest wake is at passives_fast, and the lowest gain in both modes.

Large signal
------------

`make crossings-large` on commit 27c1422 (`signoff sim runs/crossings_large.toml`, extracted
pa_stack, other blocks schematic) gave these figures. A first try ran at the lowest priority
beside a CI run and stopped at signoff's 30-minute limit for one run, with no figure.

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_low
     - passives_slow
     - passives_fast
   * - small-signal gain (dB)
     - 31.13
     - 36.64
     - 22.84
   * - P1dB (dBm)
     - 10.70
     - 12.43
     - 9.56
   * - PAE at P1dB (%)
     - 11.66
     - 14.16
     - 9.16
   * - peak Vce of Q1, Q2, Q3 at P1dB (V)
     - 1.372, 1.226, 1.233
     - 1.457, 1.540, 1.640
     - 1.401, 1.171, 1.142
   * - Vce fundamental deviation of Q1, Q2, Q3 (%)
     - +2.9, -1.6, -1.3
     - -23.5, -0.9, +24.4
     - +31.0, -5.7, -25.3
   * - spread (%)
     - 7.44
     - 6.08
     - 13.15
   * - settling (%)
     - 0.39
     - 0.34
     - 0.40

passives_slow misses the specification's 1.6 V for every HBT: Q3 peaks at 1.640 V. The wcs
cmim raises C2 and C3 while the bcs HBTs at -40 C have the shortest tf, and both move the swing
up the stack, so Q3 takes 24 % more than the mean. At passives_fast the same two spreads move
it down, to Q1, and the spread of 13.1 % is the nearest to its 15 % row. The division therefore
follows the ratio of the cmim to the HBT's own capacitance, which the five corners hold
together. This crossing stands in `signoff/pending` with its figure until the base networks
track the HBT, for example with part of each base capacitor made of an HBT's own junction.
