Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the
plan in hand. They worked concrete cases through it and reported faults that they could show.
Findings 1 to 9 came from the first review, 10 to 12 from a second reading, 13 and 14 from
simulating the first landed stack, 15 to 19 from the netlists and waveforms of the whole first-cut
amplifier, 20 to 22 from a review of the revised plan, 23 to 26 from a review of the built amplifier, 27 to 31 from a review of the plan for the output detector and a second drawn block, 32 from a review of the built detector, and 33 from a reading of the documents against the benches. Each finding is fixed in the plan, and the table names the
row, run or test that covers it. A covering row that is not met yet stands in
``signoff/pending`` with its last figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 0.5 to 1 kohm Q1 base ballast is only 0.4 of r_pi at fast_cold (beta near 2,300). The
       DC current climbs 24 to 78 % before the gain falls 1 dB, so the stack compresses on
       voltage and devices peak at 1.7 to 2.2 V.
     - row cannot be met
     - A stack current loop senses the drop on an rppd in the output feed against iref through
       a scaled rppd and drives the Q1 ballast through an sg13_hv follower, with a wake one-shot.
     - vce_high, p1db_high and their mismatch rows, loop_high and loop_low at every corner,
       stack_rise_pct of large_high
   * - 2
     - A fixed rppd ladder tracks neither supply nor Vbe: Q1 sits at 1.51 V DC at fast_hot and
       saturates at slow_cold.
     - row cannot be met
     - Three diode-connected npn13G2 at the ladder foot put the taps at vs/3 + 2Vbe and
       2vs/3 + Vbe.
     - balance_high, vce_high, vce_low at slow_cold and fast_hot; each device's DC Vce printed
       by the large benches (vce_q1_dc_v and its twins)
   * - 3
     - At 3.6 V each device sits near 1.18 V DC, so a device 5 % above the mean peak exceeds
       1.6 V, and Q3 takes 0.55 V of swing at fast_cold.
     - row cannot be met as planned
     - About 50 ohm at the top collector, Q3's DC 0.1 V below the others at 3.6 V, a 0.19 V
       drop on the sense rppd, and a budget written for the highest device.
     - vce_high at fast_cold and fast_hot, pae_high at every corner
   * - 4
     - Only Q1's current changes with the mode, so low mode loses 8 to 10 dB and damping set on
       high mode leaves it at 0 to 2 dB.
     - row at risk
     - Damping stops at 16 dB of high-mode gain at slow_hot, with sp_low run at every corner
       while it is set.
     - gain_low, k_low at every corner
   * - 5
     - Q3's base current peaks at slow_hot (about 90 uA), and a 4.5 kohm feed leaves its base
       0.18 V low.
     - row at risk
     - Q3's feed is at most 2 kohm and a one-unit base-current replica lifts its tap by the
       same drop.
     - balance_high at slow_hot, and the crossing runs before the corners close
   * - 6
     - The cascode base vbd2 hung from vdd through a resistor and was pulled to gnd in
       power-down, 140 uA against 2 uA.
     - row fails as written
     - vbd2 is a tap of the ladder header, which opens in power-down.
     - ipd at fast_hot
   * - 7
     - The power-down bench fixed only en. With mode held high a mode pull-down draws 20 uA
       that a vdd-only reading misses.
     - vacuous pass
     - mode has no static pull-down and is gated by en. ipd sums the currents into vdd, en and
       mode with mode high and iref present.
     - ipd, and ipd_mode_open (the off bench's second macro with mode open)
   * - 8
     - vce_max_v counted only levels below P1dB, so the last level could sit 1 dB of output
       below P1dB.
     - measurement gap
     - Each device's peak is interpolated at the P1dB input level, and the sweep steps 0.5 dB
       near P1dB.
     - ``test_vce_max_takes_the_interpolated_level``, ``test_vce_max_ignores_levels_past_p1db``
   * - 9
     - The CPU count missed the model's sweeps and the planted faults (about 6 hours of CPU).
     - margin
     - Short levels, 6 mismatch seeds, circuit faults aimed at short benches. The model's
       block fits take six to eight levels each, and the model fault reruns a model row held
       at tt alone, in signoff/model_fault.toml beside signoff/pa.toml.
     - CI time printed by ``.ci/run`` and recorded in the README
   * - 10
     - The ladder diodes and the Q3 replica stay at high-mode density in low mode. At slow_hot
       and 3.0 V the replica lifts the Q3 tap by 0.18 V against a 0.04 V drop, and Q3 peaks over
       20 % below the mean, with no row to show it.
     - row missed with no row
     - The foot current comes from pa_bias and follows the mode (0.9 mA high, 0.15 mA low), so
       the replica and the foot junctions stay at the stack's density. balance_low was added.
     - balance_low and vce_low at every corner
   * - 11
     - A 10 ns level ends before the loop settles, and up to 4 % excess current reads P1dB
       about 0.35 dB high.
     - vacuous pass near the limit
     - Each level runs until the average stack current moves less than 0.5 % over its last
       5 ns (8 to 48 ns, the loop amplifier starting at the level below's value), and the
       post script names any level that has not.
     - settle_high and settle_low rows; ``test_large_names_an_unsettled_level``
   * - 12
     - Nothing tied the extracted-transistor rows to the drawn core, so the schematic could
       pass balance while the drawn core misses it.
     - rows judged on the wrong netlist
     - Once drawn, pa_stack gets its layout key, so every bench simulates the extracted core,
       and a missing layout fails.
     - every bench of signoff/pa.toml, signoff/crossings.toml and signoff/model_fault.toml,
       the model bench included, which simulate the extracted pa_stack, and
       signoff/pa_stack.toml (DRC, LVS and the stack bench's stack_balance row)
   * - 13
     - At 21 mA the fundamental at 1 dB compression is 0.90 of the average current and the
       landed match gave 38 + j20 ohm, so P1dB was 7.0 dBm at tt.
     - row missed at tt
     - The stack runs 27 mA and the output match presents a real 45 to 50 ohm.
     - p1db_high, pae_high, vce_high at fast_hot and fast_cold
   * - 14
     - Open loop, the landed stack's current climbs from 22 to 29 mA by 13.7 dBm and Q1 peaks
       at 1.77 V.
     - confirms 1
     - The loop holds the current.
     - stack_rise_pct of large_high, loop_high
   * - 15
     - The stack divides its swing unequally and out of phase. At tt and P1dB the Vce
       fundamentals of Q1, Q2 and Q3 are 0.357, 0.408 and 0.481 V, and Q2 and Q3 lag Q1 by 47
       and 48 degrees. The peak row passes only because Q3 sits 0.09 V lower in DC.
     - margin of p1db_high, pae_high, vce_high
     - The upper-base dampers went from 40 to 5 ohm, since the capacitive base current through
       40 ohm set most of the lag, and C2 and C3 were reset to 120 and 50 fF. The ladder taps
       sit at 0.27 and 0.67 of the span, which moves DC from Q1 to Q2 and Q3 at 3.6 V. The
       swings then come within 10 degrees at every corner; their amplitudes still differ by up
       to 16 %, since each device's share moves with tf across the corners.
     - each device's Vce fundamental, its deviation from the mean and its phase against Q1,
       printed by large_high and large_low at every corner (``vce_q2_fund_dev_pct``,
       ``vce_q2_phase_deg`` and their twins), then p1db_high, pae_high and vce_high on the
       extracted core
   * - 16
     - PAE at P1dB is 7.20 % at slow_hot and the highest peak 1.591 V at fast_cold on the
       schematic, and the sense rppd trades one against the other. Wiring capacitance of the
       drawn core moves the division and the output match.
     - rows at risk on the extracted core
     - The margins were widened on the schematic first (rows 15 and 19), and C2 and C3 were
       set again with the core extracted. doc/failures.rst records each attempt.
     - pae_high, vce_high and p1db_high at every corner with pa_stack extracted
   * - 17
     - No bench shows that the amplifier is quiet with no input. K and delta assume a two-port
       that is stable in itself, and the Q1 bases show -2.4 to -4.2 ohm near the carrier, an
       internal loop that the two-port cannot see.
     - possible oscillation passing every small-signal row
     - A 15 ns ring-down from the enabled operating point, with 20 ps current kicks at the Q1
       bases and at the output, trapezoidal integration and 0.5 ps steps. The post prints the
       growth of the rfout envelope above 2 GHz from 2.5 to 4.5 ns to 13 to 15 ns.
     - quiet_high and quiet_low at every corner and at the crossings, ``tests/test_ringdown.py``
   * - 18
     - The loop bench carries a hand copy of pa_top with the loop broken at vb1, tied to the
       macro only by the vb1 operating point, so a change to pa_top that leaves that point alone
       would not reach the copy.
     - stale fixture
     - A test compares the copy with circuits/pa_top.sp but for the break, and the loop post
       fails when the two vb1 values differ by more than 1 mV.
     - ``test_loop_copy_equals_pa_top_but_for_the_break``, vb1_gap_mv of the loop bench
   * - 19
     - At slow_hot the stack compresses early (1 dB at 0.67 of its average current, 0.85 at tt),
       and P1dB is 8.56 dBm against 10.75 at tt. Probes pointed at headroom at 3.0 V and the
       impedance that drives the Q1 bases, not at the driver.
     - margin of p1db_high and pae_high at the worst corner
     - The series damper at b1 went from 20 to 5 ohm once the upper-base dampers were gone
       (the Q1 bases then show positive resistance at the carrier), and the Q2 and Q3 feeds
       from 300 to 100 ohm. P1dB at slow_hot rose from 8.56 to 9.62 dBm and PAE from 7.20 to
       9.31 % on the schematic.
     - each device's DC and least Vce at P1dB printed by the large benches
       (``vce_q1_dc_p1db_v``, ``vce_q1_min_p1db_v`` and their twins) at slow_hot and slow_cold,
       p1db_high and pae_high at every corner
   * - 20
     - The wake benches step at 50 ps with gear integration, which damps any mode near the
       carrier, so an RF-off check on them would pass whether the amplifier oscillates or not.
     - vacuous pass of finding 17
     - Oscillation is judged in its own transient with trapezoidal integration and at most
       0.5 ps steps.
     - quiet_high and quiet_low
   * - 21
     - P1dB is read against the first level's gain, and in low mode at fast_cold the gain
       already fell 0.36 dB between -36 and -34 dBm, so low mode's figures were read at about
       1.6 dB of compression.
     - rows read at the wrong level
     - High mode starts at -38 dBm (the stack bench at -39 dBm) and low mode at -50 dBm, and the
       post fails a sweep whose first two levels differ in gain by more than 0.05 dB.
     - large_high and large_low at every corner, ``test_large_starting_in_compression_fails``
   * - 22
     - The planned stack bench, model bench and model fault would take CI to about 65 minutes,
       and the slowest model run would near the 30 minutes given to one run.
     - CI budget
     - The stack bench brackets P1dB with a coarse pre-scan and a few fine levels and stops one
       level past it. The model bench's block fits take a coarse pre-scan into compression,
       and its whole-amplifier check runs only at a small-signal level and around the
       predicted P1dB. The large sweeps take 4 dB steps where the gain is flat and one 8 dB
       step past P1dB, and start each level at the length and the loop amplifier value that
       the level below reached. The configurations run side by side.
     - CI time printed by ``.ci/run`` and recorded in the README
   * - 23
     - Overdrive. The gain spans 21.7 dB (slow_hot) to 37.8 dB (fast_cold), so a drive that
       reaches P1dB at slow_hot overdrives fast_cold by 14 dB. At fast_cold and -10 dBm Qd2
       peaks at 1.916 V and Q1 at 1.860 V, and the last sweep level puts Q1 at 1.85 V at
       fast_hot.
     - beyond the specification's range, a hazard in use
     - A limit ahead of Qd1 (README, Limit). The first cut (two input shunts and a reference
       pull) held the peaks but cost PAE at fast_hot and the settle rows, and was not kept
       (doc/failures.rst, Overdrive and 2:1 loads beyond P1dB). The limit in the macro
       rectifies out and col against a matched diode and drives lv nmos shunts at b and rfin
       through a 4 to 1 mirror. At its knee at slow_cold it and the stack current loop swing
       with a 36 ns period (model_p1db and model_settle pending there); a pull on the loop
       reference settled that but let Q1 past 1.6 V at 0 dBm, and is not in the macro. The model bench's driver sweep now ends once the cascade covers
       its P1dB, since the limit holds the Q1 bases (doc/failures.rst, Model bench with the
       limit in).
     - vce_sweep_high and vce_sweep_low (every level of the sweeps), vce_limit_held (0 dBm into
       50 ohm, every corner), model_p1db and model_settle, and the planted fault
       tests/faults/limit_out_cap_on_col.patch against vce_limit_held
   * - 24
     - Load mismatch. At fast_cold and its P1dB drive into 2:1, five of eight phases pass 1.6 V,
       and the device that peaks moves with the phase, so one threshold on the output
       amplitude cannot protect every phase.
     - hazard in use
     - Detectors on the swings that set the peaks, out and the driver collector. With design u
       every settled peak at 0 dBm stayed at or under 1.580 V at fast_cold and fast_hot into
       50 ohm and the five phases of 2:1 (signoff sim of both rugged decks, commit 5d4330a);
       the README's Rugged bench gives the limit in the macro.
     - rugged_vce_matched and rugged_vce_reactive (runs/rugged.toml, fast_cold and
       fast_hot, by ``make rugged`` outside CI); on signoff/pending under ``rugged`` with
       their figures
   * - 25
     - The passives_slow crossing put Q3 at 1.640 V in the large sweep. It was mended (1.592 V)
       but ran only outside CI.
     - mended case not kept
     - large_high runs at passives_slow in signoff/crossings.toml with the specification's
       1.6 V peak.
     - vce_high_passives_slow
   * - 26
     - On a fresh clone `make` stopped at once (no drawn core), after `make layout` the post
       failed for want of scipy, and with $PYTHON_EXE unset `.ci/run` stopped at make layout.
     - the README's commands fail on a fresh machine
     - Every target builds the pinned .venv (klayout 0.30.12 included) and the drawn core it
       needs, and `.ci/run` calls `make test`.
     - `make pytest build/gds/pa_stack.gds` and `.ci/run` on a fresh clone with an empty HOME
       and $PYTHON_EXE unset
   * - 27
     - The wake broke the 1.6 V rule. The wake benches saved only currents. A schematic probe
       found the Q2 follower at 2.5 to 3.1 V and Qd2 at 2.5 to 2.8 V while conducting at every
       corner, and Q3 at 2.8 to 2.9 V in low mode at the fast corners.
     - rule unmeasured over the wake
     - The wake pulse ramps the ladder from a small header, precharges the cascode base and
       bleeds the driver feed with the stack held off. ready releases the stack and the preset
       pulse sets the follower gate. The highest conducting Vce was 1.446 V before the limit, and
       the wake takes up to 72.0 ns (slow_hot). The limit starts engaged and releases: its
       preset holds the gates from the edge and decays over about 100 ns, so it does not latch
       on the wake, though a -20 dBm burst 100 ns after the edge still reads about 1 dB under
       the gain with the gates at rest (README, Limit).
     - vce_wake_high and vce_wake_low at every corner and crossing, wake_high and wake_low,
       burst_high
   * - 28
     - A limit through the driver's bias raises Qd2's DC Vce by 0.275 V a mA.
     - planned limit cannot meet its row
     - The driver's bias stays fixed. The limit acts through shunts at the input alone.
     - drive_wake_high, drive_wake_low and the rugged rows
   * - 29
     - A full-drive burst that starts after the wake runs its first cycles at full bias.
     - planned row cannot be met as written
     - The full-drive wake covers the whole record. Design u engaged about 4 ns into a 0 dBm
       level and 25 ns after the enable edge at fast_cold, so a full-drive burst at the edge
       still passed 1.6 V (2.157 V). A preset holds the gates from the edge and releases them
       slowly (README, Wake-up); high mode then holds 1.6 V at every corner, low mode misses at
       slow_cold in the handover (1.751 V, pending after three attempts). A burst that starts
       while the macro is on still meets the detector's own attack (pending as
       limit_burst_start).
     - vce_drive_wake_high at every corner, vce_drive_wake_low at fast_cold and slow_cold, and
       limit_engage_ns printed by both
   * - 30
     - A drawn pa_driver would fail LVS on its wire estimates, and a capacitance-only
       extraction leaves its emitters returned through nothing.
     - LVS fails, stability rows vacuous for a drawn driver
     - Not built yet: pa_driver is still a schematic, so neither case arises today.
     - none yet
   * - 31
     - The planned rugged bench would add about 60 CPU minutes against a CI run already near
       30 minutes.
     - CI aim missed
     - The rugged bench runs 50 ohm and five phases of 2:1 at fast_cold and fast_hot, each load
       started from the load before's loop value, in two decks of three loads that run side by
       side. The first six-load run took 67 CPU minutes at fast_cold and 40 at fast_hot, and
       the full-drive wake 22 to 24 CPU minutes a corner, so CI is over its 30 minutes.
       Levels that double now go on in one transient instead of running again, the
       full-drive wake records 130 ns from a 4 ns edge (about 20 CPU minutes at fast_cold), and
       the rugged configuration (25 CPU minutes for one deck at fast_cold even so) runs
       outside CI by ``make rugged``.
     - CI time printed by ``.ci/run`` and recorded in the README; the rugged rows stay on
       signoff/pending under ``rugged``, and the matched load runs in CI as vce_limit_held
   * - 32
     - The limit rectifiers held 1.7 to 2.7 V of Vce, unrecorded by the sweeps.
     - row missed unseen
     - Sweeps record every npn13G2; an hv nmos cascode holds the rectifiers near a Vbe.
     - vce_high and vce_low at every corner, tests/test_device_columns.py
   * - 33
     - Wake and full-drive 1.6 V claims held only with a 0.2 pF iref pin and at the five corners;
       no burst edge given.
     - claims wider than runs
     - Documents narrowed; rfin needs a 0.4 ns envelope rise.
     - README Ports and Wake-up, datasheet note (a), burst probe at fast_hot
   * - 34
     - Wake time read from the sense and feed drops, which settle apart from the collector
       currents.
     - figure of another quantity
     - t_wake_ns from the two feed coils' currents; the drops printed only.
     - wake_high and wake_low, tests/test_post.py
