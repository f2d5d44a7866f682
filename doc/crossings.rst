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

The figures are from `signoff run signoff/crossings.toml` on commit 56f45b3, with the extracted
pa_stack and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_low
     - slow_cold_high
     - passives_slow
     - passives_fast
   * - gain, high mode (dB)
     - 28.13
     - 25.64
     - 33.91
     - 20.14
   * - gain, low mode (dB)
     - 18.41
     - 19.02
     - 26.48
     - 11.49
   * - least K, high mode
     - 54.7
     - 76.4
     - 34.7
     - 125.5
   * - least K, low mode
     - 118.7
     - 155.8
     - 80.7
     - 229.6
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
     - 119.1
     - 115.1
     - 69.6
     - 106.7
   * - loop phase margin, low mode (deg)
     - 108.9
     - 78.3
     - 59.5
     - 107.5
   * - loop unity-gain frequency, high mode (MHz)
     - 64
     - 153
     - 388
     - 18
   * - loop unity-gain frequency, low mode (MHz)
     - 68
     - 221
     - 297
     - 33
   * - wake, high mode (ns)
     - 28.8
     - 32.1
     - 32.3
     - 51.7
   * - wake, low mode (ns)
     - 33.9
     - 44.5
     - 43.2
     - 44.4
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
     - 4.7e-04
     - 6.6e-04
     - 1.0e-07
     - 5.3e-08
   * - envelope growth after kicks, low mode
     - 2.5e-06
     - 1.3e-04
     - 4.4e-06
     - 9.2e-05

Every row holds at every crossing. The loop's least phase margin is at passives_slow, where
bcs HBTs at -40 C give the highest beta and the unity-gain frequency climbs to about 390 MHz.
Its low-mode margin there is the least of any corner or crossing run, 14 degrees above the
row. The longest wake is at passives_fast, and the lowest gain in both modes.

Large signal
------------

large_high at fast_hot_low, run by `signoff sim` on the schematic of commit 0cc29bf (before the
core was drawn), gave P1dB 10.30 dBm, PAE 10.59 %, a spread of 0.15 % and a highest peak of
1.281 V, with the stack current settled to 0.40 %. The passives crossings have not been run
with the large sweep yet.
