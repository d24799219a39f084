Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the
plan followed. Each finding below was worked through as a concrete case. The
table gives the failing case, its severity, the fix (or the reason for none)
and the test or run that covers it. Figures quoted are from the schematic at tt
unless a corner is named, each from the command given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - ff_hot, 1.98 V, retention at 1 uA. X cannot rise above the pair's
       common source, so the gate tops out below what the pass device needs
       and the pass device leaks into the light load.
     - high
     - Pair n-well on VIN and a longer pass device were not enough with this
       PDK (VOUT reached 1.90 V). Closed by the split of finding 14: retention
       has its own long follower and pass device, and the worst retention
       error at ff_hot and 1.98 V is 2.48 %.
     - regulation bench at every corner and at 1.62 V and 1.98 V, printing
       VOUT, X, the common source and both gates at both load ends of each mode
       (rows output_fast, output_retention)
   * - 2
     - EN low. The pulled-up X feeds the pair backwards and the load diode
       draws about 0.1 mA.
     - high
     - The NMOS load's sources open from VSS while EN is low, and both
       followers' drains open too, because the short fingers leaked 17 uA at
       ff_hot with the gate at VIN. With VOUT held at 0 V and at 1.2 V
       power-down draws at most 0.39 uA at ff_hot.
     - quiescent bench, figures powerdown_vout_zero_ua,
       powerdown_vout_high_ua and powerdown_ua, at every corner, held to
       1 uA by the project row powerdown
   * - 3
     - Fast mode at 0.1 mA, retention at 1 uA. The pass gate is several pF,
       so a weak follower puts p3 near p2.
     - high
     - Follower source of 84 uA in fast mode and 2.5 uA in retention. The gate
       capacitance and p3 are printed for every case (21 pF, with the 1 pF
       gate Miller capacitor multiplied by the pass stage's gain, and 10.6 MHz
       at 0.1 mA).
     - stability bench, figures cgate_*_pf and p3_*_mhz, at every corner
   * - 4
     - Fast mode at 5 mA, ss_cold. A Miller zero below the crossover keeps the
       loop gain near 1 up to p2 and a second crossing has little margin.
     - high
     - Rz is 873 Ohm, so beta gm1 Rz stays far below 0.5. Every crossing and
       the gain margin are printed. Twice Rz gives 39.8 degrees at 5 mA at
       ss_cold and 45.0 at tt, kept as listed cases.
     - stability bench with the listed cases fast_100ua_rz2_listed and
       fast_5ma_rz2_listed; load_step bench listed case 4.5 mA to 5 mA with a
       10 ns edge
   * - 5
     - psrr_100k. An uncapped tangent lets the search raise Cc until the
       crossover falls below what 26 dB needs.
     - high
     - Zero fitness where the outer-loop crossover at 5 mA is below 2.3 MHz,
       and margins above 70 degrees count as 70 degrees.
     - ``tests/test_fitness.py`` (a 2 pF design ranks above a 4 pF one); psrr
       bench at every corner (24 dB at tt, still on the pending list)
   * - 6
     - ff_hot, 1.98 V, fast at 0.1 mA and ss_cold, 5 mA. The error from line
       and load is delta_x / (beta A1) with the first-stage gain alone.
     - high
     - Pair at l = 0.5 um. A1 is 37 dB to 38 dB at tt, short of the 40 dB
       target, and the worst static error at tt is 1.6 %.
     - core block testbench (gain_fast_1khz_db at every corner, by
       ``python3 benches/blocks/run_block.py core``); regulation bench with the
       30-sample mismatch rows; stability bench prints a1_*_db for every case
   * - 7
     - Fast mode at 0.1 mA, ff_hot. The 150 kOhm at FB and its capacitance
       make a pole near 5 MHz.
     - high
     - A 0.25 pF MIM across the upper string. FB stays within 5 degrees of
       VOUT up to 5 MHz at every corner.
     - ``benches/blocks/divider_tb.sp`` by
       ``python3 benches/blocks/run_block.py divider``; stability bench at
       fast 0.1 mA at every corner
   * - 8
     - Retention at 1 uA. One switch with fixed multiples cannot give the
       tabulated currents.
     - medium
     - PBIAS has one ratio for its diode and the tail (10 uA and 0.15 uA);
       PFOL has its own segments and the follower keeps one finger of 40.
     - core block testbench prints the tail and follower currents in both
       modes; stability bench in retention at 1 uA at every corner
   * - 9
     - Fast mode at 1 uA to 50 uA has too little margin.
     - medium
     - First closed with interface rules (MODE high only with at least
       0.1 mA, a fast start only with the RX load), which left 2.8, 12.3 and
       31.8 degrees at 1 uA, 10 uA and 50 uA at tt. Now closed in the
       circuit by the keeper of row 28, and both rules are dropped. The rule
       that MODE changes only between 0.1 mA and 0.2 mA stays.
     - stability bench, row phase_margin_fast_light (no load, 10 uA and
       50 uA at every corner)
   * - 10
     - MODE falling at 0.1 mA to 0.2 mA. A drop in follower V_SG lifts VOUT.
     - medium
     - One current density in the follower in both modes. The peak is 1.231 V
       after MODE falls at 0.1 mA and 1.233 V at 0.2 mA, at tt.
     - wake bench, figures mode_fall_100ua_peak_v, mode_fall_200ua_peak_v
       and their recovery times, at every corner
   * - 11
     - EN rising at ff_hot. VOUT steps before the ramp takes over.
     - medium
     - No change. The step is monotonic and printed.
     - startup bench, figure vout_100ns_v, and the listed fast start at
       0.1 mA (listed_100ua_*), at every corner
   * - 12
     - Retention, ff_hot, a 200 uA to 1 uA release with a 1 us edge.
     - medium
     - Follower retention current set from the gate capacitance. Not enough
       on its own; the output clamp of case B below holds the peak to 1.31 V
       at ff_hot.
     - wake bench, figures release_peak_v and release_recovery_us, every
       corner
   * - 13
     - CI time if the sizing search runs there.
     - medium
     - The search is ``make size`` with a fixed seed and a recorded run. CI
       runs the known-answer tests and a two-generation smoke run.
     - ``runs/sizing/README.md`` records the time of one evaluation and of the
       run; ``make size-smoke`` in CI
   * - 14
     - ss_cold, 1.62 V, fast mode at 5 mA, and ff_hot, 1.98 V, retention at
       1 uA. One follower and one pass device cannot cover both ends of the
       gate range: the regulator dropped out above about 200 uA at ss_cold and
       leaked into the light load at ff_hot.
     - high
     - Gate range split. Retention has its own long follower (20 fingers of
       w = 16 um, l = 0.25 um) onto its own pass device (5 mm at
       l = 0.25 um), and a class-AB pull-down (``gate_floor``) takes the fast
       gate below the follower's reach. The worst settled errors over line and
       load are 0.88 % in fast mode at ss_cold and 2.48 % in retention at
       ff_hot, and 1.52 % and 3.32 % at three sigma of 30 samples.
     - regulation bench at every corner and both line ends, printing x, the
       common source and both gates at both load ends; rows output_fast,
       output_retention and their mismatch rows
   * - 15
     - EN rising at ff_hot, fast mode at 5 mA. The mirror load's switch
       dragged x and the common source down in 10 ns and the follower pulled
       the gate down before its bias existed: VOUT reached 1.86 V.
     - high
     - An enable ramp charged by one tail unit once PBIAS exists asserts READY,
       which releases the pull-ups, the path enables and the soft-start; the
       ramp closes the load's source switch over about a microsecond. Peak
       1.21 V at ff_hot; a listed case with IBIAS 2 us after EN keeps the
       order (``doc/failures/enable-order.md``).
     - startup bench at every corner (startup_peak, startup_time,
       vout_100ns_v, listed_late_bias_*); quiescent bench, project row
       powerdown
   * - 16
     - ss_cold, fast mode from 0.3 mA to 5 mA with the pull-down acting. The
       gate becomes a high-impedance gain stage inside the Cc loop.
     - high
     - The pull-down compares x with a level near 0.12 V in its own pair, sinks
       through a mirror limited to about 185 uA, and a 1 pF capacitor from the
       gate to its level node makes its output a low-impedance node once the
       follower lets go. A MIM from VOUT to the fast gate (``XCM``, 1.2 pF
       since the core was drawn) adds margin at 5 mA. Margins at ss_cold are 46.8, 63.6, 70.4, 64.5, 55.5 and 47.9 degrees at
       0.1, 0.2, 0.5, 1, 2 and 5 mA.
       Start-up at 5 mA at ss_cold takes 2.82 us, and the load step undershoots
       by 60 mV.
     - stability bench at every corner with fast points at 0.2, 0.5, 1 and
       2 mA; startup and load_step at ss_cold
   * - 17
     - MODE falling at 150 uA at ff_hot: the retention path lands 0.2 V off
       the fast path's gate level and VOUT dips for microseconds.
     - high
     - The handover is made under fast bias in both directions: MODE falling
       swaps the paths at once and drops the bias 1.2 us to 2.0 us later,
       MODE rising raises the bias first. In that hold after MODE falls the
       retention follower runs at about 2.7 times its current, and the path
       enables close the incoming follower's drain before opening the
       outgoing one. The level mismatch
       itself remains with the short fast follower, which supply rejection
       needs (``doc/failures/mode-handover.md``). The worst dip is 0.77 V
       (ss_cold, MODE falling at 0.2 mA) and the worst peak 1.51 V (ff_hot,
       MODE rising at 0.2 mA); at tt they are 1.06 V and 1.35 V.
     - wake bench, dip and peak after each MODE edge at 0.1 mA and 0.2 mA, at
       every corner (printed, no row)
   * - 18
     - ss_cold, fast mode at 0.1 mA, with a MODE switch in series with a pass
       gate: a pole near 3 MHz on the fast gate.
     - medium
     - No switch in series with a gate. Each pass device has its own follower,
       MODE switches the followers' drains and bias, and the unused gate is
       parked at VIN by a PMOS pull-up.
     - stability bench at every corner, broken at the active gate of each
       mode
   * - 19
     - psrr_100k at every corner. 1 + f_u / f read 4 dB high, and a MIM from
       VIN to x costs margin.
     - high
     - No MIM. A 1:400 sense device beside the fast pass device feeds its
       drain current into the pair's common source, so the tail grows with the
       load. The soft-start now has half the resistance behind twice the
       capacitance, which stiffens VREF_SS at mid frequencies. 31.2 dB, 31.3 dB and
       27.3 dB at tt, ss_cold and ff_hot, with 114.6 uA in fast mode at tt and
       47.9 degrees or more at 5 mA.
     - psrr bench at every corner; quiescent bench at 5 mA; stability bench
       at 5 mA
   * - 20
     - ff_hot, retention at 1 uA, with mismatch: the regulation point sat
       within one sigma of the output clamp's trip.
     - medium
     - The clamp pair is 5:3 (trip at n V_T ln 5/3, about 40 mV on VOUT at
       85 C) on a 3 uA tail. 2:1 took the release peak at ss_cold to 1.34 V.
       Over 30 samples at ff_hot and 1.98 V the largest clamp current in
       regulation is 0.16 uA with the core extracted, so the one-sigma margin
       of the plan is not met (``signoff/pending`` item clamp_margin,
       ``doc/failures/retention-range.md``). A 10 uA retention step rang by
       at most 11.7 % in any sample at any corner with the core extracted on
       the third release. The step now runs once per corner in the load_step
       bench, and the clamp's own loop is broken at OVR (row 33).
     - regulation bench, clamp current in every mismatch sample; load_step
       bench, step ringing at every corner; wake bench release_peak at every
       corner
   * - A
     - Retention at 200 uA (and fast mode at 5 mA). A margin taken at FB hides
       a ringing inner loop through Cc, the follower and the pass device.
     - high
     - The stability bench breaks the loop at the active pass gate, which both
       loops cross, and at FB, where only the outer loop is open, each with a
       two-run probe (``pandrop/loop.py``), and each case counts the worse of
       the two. The top level has each gate net, FB and OVR in two pieces
       (``pandrop_loop``) so that the bench sees the product netlist. The FB
       break at 0.1 mA, the thinnest point of the third release, is row 27.
     - stability bench, rows phase_margin_fast and phase_margin_retention
   * - B
     - Retention load release from 200 uA to 1 uA in 1 us lifts VOUT to about
       1.45 V.
     - high
     - Shown: 1.42 V at tt before the fix. Fixed with an output clamp: a
       comparator of FB against the reference (3 uA, retention only, pair
       5:3, see row 20) drives a 200-finger NMOS sink on VOUT once FB is
       about 17 mV high at tt. Peaks 1.30 V, 1.31 V and 1.29 V at tt, ss_cold
       and ff_hot. Gate pull-ups that were tried first fought the loop; see
       ``doc/failures/retention-release.md``.
     - wake bench figure release_peak_v at every corner, held to 1.32 V by the
       project row release_peak in ``signoff/pandrop.toml``
   * - C
     - The phase-margin rows could pass on the schematic although the
       specification binds them to the extracted core.
     - high
     - ``signoff/core.toml`` (kind analog) holds the locked row
       phase_margin_extracted on the stability bench's pm_deg, the worst
       margin over both modes within their load ranges, and judges it on the
       extracted core. ``signoff/pandrop.toml`` simulates the extracted core
       in every bench as well.
     - ``signoff run signoff/core.toml`` and ``signoff run
       signoff/pandrop.toml``
   * - 21
     - The drawn core at ss_cold, fast mode at 5 mA. The gate floor's mirror
       node DA had 34 fF of wiring, because its devices were spread over four
       rows, and its pole sits next to the inner loop's crossing.
     - high
     - Found on the first extraction (31.2 degrees against 47.9 on the
       schematic). Every device on DA sits at the left end of two adjacent
       rows over the floor's capacitor and resistor, and the sinks' row is
       1 um tall, which left 8.7 fF on DA and 45.3 degrees. The gate Miller
       capacitor went from 1 pF to 1.2 pF for the rest. With the core
       extracted the margin at ss_cold is 48.2 degrees at 5 mA, and the
       worst fast margin is 46.3 degrees at 0.1 mA
       (``doc/failures/extracted-floor-margin.md``).
     - ``signoff run signoff/core.toml`` (phase_margin_extracted) and the
       stability bench on the extracted core at every corner
   * - 22
     - The floor's feedback capacitor had its bottom plate on LEVEL, the
       resistor's high-impedance node, which took 24 fF to the substrate.
     - low
     - The bottom plate is on the fast gate, which the follower drives, and
       the schematic shows the same orientation.
     - stability bench on the extracted core; the wiring on LEVEL was worth
       1.3 degrees at ss_cold and 5 mA before the change
   * - 23
     - A planted circuit fault or an in-core probe written against the
       schematic does nothing, or fails, once the benches simulate the
       extracted core.
     - medium
     - The top-level benches observe the core at its pins only; its branch
       currents and gain come from the core's block testbench on the
       schematic. The circuit fault patches the layout script as well as the
       schematic, and its fault entry rebuilds the GDS.
     - ``signoff run signoff/pandrop.toml``, faults check; pytest
       ``tests/test_posts.py``
   * - 24
     - LVS compares a resistor's length. A 700 um level resistor drawn as 24
       straight segments has 23 more pairs of contact heads, 3.6 % more
       resistance at the same total length.
     - low
     - The schematic holds the 24 segments as drawn, each 28.115 um, which
       matches one 700 um strip within 0.1 % from 0 C to 85 C at tt.
     - lvs in ``signoff run signoff/core.toml``
   * - 25
     - The drawn core at ss_cold, a fast start at 5 mA. Wiring on the ramp,
       FB, VREF_SS, the fast gate and the tail node delays READY and slows
       the loop's tracking, and the first overshoot leaves the 1 % band.
     - high
     - Found on the first full extracted run (3.05 us against 3 us). The ramp
       capacitor is 15 um a side so that the drawn ramp node keeps its
       timed capacitance, and the soft-start capacitor is 4.8 pF, whose
       slower ramp leaves less overshoot. 2.88 us at ss_cold
       (``doc/failures/extracted-startup.md``).
     - startup bench at every corner on the extracted core
   * - 26
     - The sizing search and the schematic treat the input pair as one
       235 um device, while the drawn pair is 40 fingers of 5.87 um a side,
       which the kit's model treats as narrow devices.
     - low
     - Kept, because 40 separate schematic instances would be needed to keep
       their mismatch draws apart. The static error at ff_hot and 1.98 V rises
       from 2.48 % to 2.79 % in retention. A copy of that regulation run with
       the pair written as the fingers (m = 40) gives 2.79 % as well, so the
       difference is the finger width and not the wiring.
     - regulation bench, schematic and extracted columns of the README
   * - 27
     - Fast mode at 0.1 mA, every corner, core extracted. The loop broken at
       FB (outer loop open, inner loop through Cc closed) gave 42.7, 42.9 and
       44.6 degrees at tt, ss_cold and ff_hot, and a 5 % load step rang with
       a damping ratio of 0.40. The stability bench broke only at the gate,
       which read 47.5, 46.3 and 49.6 degrees.
     - high
     - The stability bench breaks at FB as well as at the active gate at
       every case, and every margin figure takes the worse of the two. The
       fixed tail is 3 uA instead of 10 uA and the load sense is 1:256
       instead of 1:400, so the tail at 5 mA stays at 22.5 uA and the
       light-load crossover falls from about 1.3 MHz to 0.56 MHz at tt (FB
       break). At 0.1 mA the worse break now gives 63.1, 64.9 and 53.6
       degrees at tt, ss_cold and ff_hot, and the damping ratio of the 5 %
       step is 0.70, 0.69 and 0.54. The worst fast margin is at 5 mA and
       ss_cold, 47.9 degrees at the gate, as before. The smaller tail slowed
       the start, the ramp and the release after a load drop, which the slew
       assist, six tail units on a 0.5 uA diode and the tail boost near X's
       ceiling repair (``doc/failures/light-load-tail.md``).
     - stability bench at every corner, both breaks at every case and the
       closed-loop steps (rows phase_margin_fast and phase_margin_retention);
       startup, load_step and psrr at every corner
   * - 28
     - Fast mode at no load and 10 uA at ss_cold. At 0.1 mA the margin was at
       its limit and falls about 28 degrees per neper of pass current. A plain
       keeper mirror holds half its reference, its threshold sat at the
       quiescent row's 0.1 mA point, it could not share the tail's sense
       device, and it reads zero while the retention path carries the load.
     - high
     - A keeper with its own sense finger in the pass stage (1:490), a
       0.24 uA reference from IBIAS, a gain of about 15 into the clamp's sink
       through OVR and 5 pF on its diode node. With no load it sinks 80, 63
       and 120 uA at tt, ss_cold and ff_hot, lets go near 95 uA of pass
       current at tt (about 0.2 uA left at the quiescent row's 0.1 mA in a
       scratch schematic run), and runs only while FAST_ON is high and RET_ON
       low. The hold is higher than the plan's 50 uA because at 50 uA, with a
       5 uA tail, ss_cold had 42 degrees and ff_hot at 1.98 V was 5.6 % high
       on the schematic (``doc/failures/light-load-keeper.md``). At tt,
       ss_cold and ff_hot the light-load margin, the worse break at no load,
       10 uA and 50 uA, is 55.3, 48.2 and 51.8 degrees, the keeper's loop at
       OVR has 94 to 96 degrees, and the output error from no load to 0.1 mA
       is 0.51, 0.76 and 2.31 %. Open: the keeper takes several microseconds
       to take over, so a release from 2 mA to no load peaks at 1.43 V at tt
       and 1.61 V at ff_hot (``signoff/pending`` item fast_release_no_load).
     - stability bench (phase_margin_fast_light, the keeper's OVR break and
       steps at no load, 10 uA and 50 uA) and regulation bench
       (output_fast_light) at every corner and both supply ends; quiescent
       bench at 0.1 mA; load_step bench, listed release to no load
   * - 33
     - Retention at 1 uA with the clamp conducting, and fast mode at ss_cold
       and 5 mA with the gate floor holding the gate. Neither the output
       clamp's loop (comparator, OVR, sink) nor the gate floor's own loop
       (pair, LEVEL, 1 pF from the gate) was shown.
     - medium
     - Both are shown. The stability bench breaks OVR in retention with 6 uA
       forced into VOUT at 1 uA of load, so the clamp regulates: 18.9, 21.4 and
       17.4 degrees of phase margin and 15.4, 17.8 and 12.9 dB of gain margin
       at tt, ss_cold and ff_hot. The loop
       is stable but poorly damped, which stands in ``signoff/pending`` with
       the clamp's trip margin (item clamp_margin). The gate floor has two
       gate ports joined in the error amplifier, and the core's block
       testbench breaks the floor's loop between its sinks and its
       capacitor at the ss_cold 5 mA operating point: 134, 138 and 129
       degrees at tt, ss_cold and ff_hot with 44 dB and 47 dB of gain margin
       at ss_cold and tt. At ff_hot the phase turns back short of -180
       degrees, and 51 dB where it comes closest is a lower bound
       (``python3 benches/blocks/run_block.py core``, schematic).
     - stability bench (pm_clamp_deg, gm_clamp_db) at every corner; core
       block testbench (pm_floor_deg, at least 45 degrees at ss_cold)
   * - 34
     - A fast start at ss, 1.98 V and 85 C took 3.35 us, and no bench ran
       that crossing.
     - high
     - 70 kOhm soft-start and a clamp on the gate floor's level, 2.79 us at
       worst.
     - startup bench, rows startup_time_range and startup_peak_range

The pfet_01v8 threshold flag raised in the first review was checked first in
the gm/ID tables. It holds, and more strongly than feared (0.86 V at l = 0.15 um
and 1.04 V at l = 0.5 um at ss and 0 C); ``doc/sizing.md`` has the table.
