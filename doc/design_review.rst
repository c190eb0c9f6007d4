Design review
=============

The architecture was reviewed twice, once before design and once during the first cut. Each finding below gives its
failing case, its severity, what was done about it and the test or run that covers it.
Unless stated, figures are schematic and come from ``signoff sim`` of the named bench.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Every pole scales as 1/(R_D C) and rsil is 1.35 times its typical value at ss_hot,
       so a chain that just meets 900 MHz at tt misses it there.
     - serious
     - The budgeted 4.2 GHz stage pole is out of reach in this kit (see the failure notes).
       Stage poles are 3.0 GHz at tt and 2.4 GHz at ss_hot, giving 947 and 781 MHz.
       The bandwidth row stays open.
     - bandwidth row at every corner; ac bench prints every stage's pole
   * - R2
     - Stages that drive twice their size, and a buffer pair at the stages' density, pull
       single poles far below the rest.
     - serious
     - Six equal stages of 1 mA with a fan-out of one. The buffer starts with a pre-driver
       of 48 um a side, so that S6 keeps a 2.6 GHz pole, and the pre-driver's RC
       degeneration puts a zero near 0.8 GHz. The buffer's gain is counted in the total.
     - ac bench: stage1 to stage6 and buffer gain and pole at every corner
   * - R3
     - One unsplit rhigh leg puts over 100 fF on the chain output.
     - serious
     - Each leg is 24 pieces; the tap is 4.2 fF a side at tt.
     - filter bench and the filter_tap row (8 fF or less); ac bench's S6 pole with the
       filter in place
   * - R4
     - The gain budget left out r_o and the buffer.
     - serious
     - Stage gains are taken from simulation with the real loads, and the buffer's gain is
       part of the total. Gain is 51.3 dB at tt and 49.3 dB at ss_hot, a spread of
       4.15 dB.
     - gain row and gain_spread_db goal; ac bench prints every stage's gain
   * - R5
     - PRBS7's 64 ones against 63 zeros and a small beta gave a settled duty error of
       5.8 %.
     - serious
     - The chain's limited swing is 0.52 V rather than 0.36 V, and beta is 0.69 at tt and
       0.46 at ss_hot. Over 12 mismatch samples at tt the duty stays within 49.2 to 50.5 %
       at 5 and 600 mVpp.
     - duty_mismatch row (12 samples at 5 and 600 mVpp); offset bench
   * - R6
     - An eye started from the linear closed-loop operating point cannot show the settled
       duty, because the filter barely moves in the run.
     - serious
     - The eye bench searches for the filter's limiting-mode equilibrium (a bracketed secant
       on gp and gn set by .ic, one PRBS period a trial) and measures the run that settles.
     - ``make bench-tests`` (outside CI): an offset of 12 mV added at the input moves
       duty_pct from 49.5 to 50.6 % at 50 mVpp, tt
   * - R7
     - At the low end of the input common mode S1's tail leaves saturation, and no bench
       drove that level.
     - serious
     - Every bench drives vdd - 0.20 V through 50 ohm a side.
     - tests/test_benches.py checks each driver; input_common_mode row on every eye; every
       eye and ac run at ss_cold
   * - R8
     - An open-loop .op clips once the offset exceeds about 1 mV, so it reads a small sigma.
     - moderate
     - The offset bench sweeps the input over +/-20 mV in 0.1 mV steps with the loop open
       and reads the output's zero crossing.
     - offset bench; raw_offset row (12 samples)
   * - R9
     - After a long loud input the filter holds almost no correction, and a step to 5 mVpp
       leaves the output stuck for about 10 us.
     - moderate
     - The model's recovery run starts with the filter empty. The output stays stuck for
       16.3 us at tt and 41.5 us at ss_hot, and the datasheet states it.
     - model_recovery of ``make model-records``; doc/model_records.rst
   * - R10
     - The filter-capacitor fault named a row that did not exist.
     - moderate
     - model_f_low is a row of the project's own on the model bench, and the fault moves it
       to 371 to 1952 kHz over the corners.
     - the filter_cap_tenth fault of signoff/telmar_limit.toml
   * - R11
     - Small S1 and S2 devices put the raw offset over 3 mV.
     - moderate
     - S1 is 128 x 0.26 um a side, because the kit's length draw made 0.13 um devices
       offset-limited at any width, and S2 is 32 x 0.13 um. The sigma is 2.30 mV over 12
       samples with la_core extracted.
     - raw_offset row (stretch); offset bench
   * - R12
     - Mismatch eyes at every corner would take 120 runs.
     - partly rejected
     - signoff runs a row with samples at tt only.
     - CI wall time in each closing note

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - M2's drain follows the supply, so DIBL moves the bias current and every stage's gm
       with vdd. In the plain multiplier gm R_D moved 13.1 % from 1.08 to 1.32 V at tt.
     - serious
     - An amplifier holds M2's drain at M1's. gm R_D now moves 0.16 % at tt and 0.31 % at
       worst.
     - bias bench; bias_supply and bias_phase_margin rows at every corner; startup row
   * - 2
     - The filter search ignored the gate currents' drop in the 10 Mohm legs.
     - moderate
     - The search subtracts each leg's DC drop at the closed-loop operating point. Gate
       currents are 39 pA a side at tt (161 pA at ff_hot), and their differential drop
       has a sigma of 0.02 mV.
     - eye bench; gate_offset row (12 samples); offset bench prints the gate current
   * - 3
     - Gain, spread, bandwidth and the 2.5 Gb/s eye could pass on schematic figures.
     - serious
     - la_core is drawn, and its layout key makes every deck of signoff/telmar_limit.toml
       simulate its extraction. signoff/la_core.toml adds DRC, LVS and the core's own
       bandwidth row.
     - every row of signoff/telmar_limit.toml; signoff/la_core.toml
   * - 4
     - An EMF of twice vin_mvpp is right only for a 50 ohm termination, and rsil moves it.
     - moderate
     - The eye and onset benches scale the EMF at each corner from an .ac of the pins'
       share, and the eye prints the amplitude it measures at the pins.
     - pin_amplitude row (within 3 %) at 5, 50 and 600 mVpp
   * - 5
     - The buffer's gm follows rsil but half of its load is a fixed 50 ohm, so its gain
       moved 3.3 dB over the corners (ac bench).
     - serious
     - The buffer's loads are rppd, and its tails come from a second beta multiplier whose
       resistor is the same rppd, with a replica loop that holds a tail finger at the
       tails' own drain voltage. Its gain now spans 2.11 to 2.87 dB (0.76 dB).
     - ac bench's buffer gain at every corner

Review of the first cut
-----------------------

The built circuits, benches and failure notes of the first cut were reviewed again before
the layout. Figures below are from the runs named in each row; "extracted" means the whole
amplifier with la_core from its layout (the project's extraction, see the README).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Slow MOS with low-resistance rsil raises every tail 1.76 times, and the stage tails
       fall towards triode at 1.08 V.
     - moderate
     - Confirmed at the crossings: the stage tails sat 35 to 57 mV inside triode. A replica
       bias that held the tail current latched the chain there, so the tail fingers were
       widened to 20 um. The least margin is now 39 mV at ss_cold and -24 mV at ss with bcs
       passives and -20 C, where every row still holds.
     - ``make corners`` (doc/corners.rst); failure notes
   * - S2
     - Each stage node carries about 94 fF at ss_hot, and the usual bandwidth levers are
       small at a stage gain of 2.4.
     - serious
     - Node budget in the failure notes (113 fF by the .op count). Narrower loads, MIM
       neutralization of 19 fF a side and capacitive degeneration of S1 give
       1240 MHz at ss_hot on the schematic with estimated wire loads and 1166 MHz extracted,
       with 0.23 dB of peaking at most. At ss_hot the DDJ at 1.25 Gb/s is 10.1 ps at 5 mVpp and 2.7 ps at
       600 mVpp (11.1 and 2.5 ps in the first cut); at 2.5 Gb/s it is 21.7 and 10.0 ps
       (21.8 and 5.0 ps), so only the loud 2.5 Gb/s eye paid for the neutralization.
     - bandwidth row at every corner, extracted; ac bench at the crossings
   * - S3
     - signoff's extraction sets pre_layout = 0, which drops the gate fringe that the
       schematic model carries, so an extracted bandwidth could pass while silicon would not.
     - serious
     - Confirmed: with pre_layout = 0 the stage poles at ss_hot rose from 3.1 GHz on the
       schematic to 3.4 GHz extracted, so the extraction was lighter than the schematic. The
       project's extraction keeps pre_layout = 1, and its stage poles are 2.68 GHz.
     - ac bench at ss_hot on the schematic and on both extractions
   * - S4
     - Magic writes a device for every finger, which multiplies the cost of each transient.
     - serious
     - Confirmed: one eye took 74 s on the schematic and 457 s with Magic's 488 fingers.
       ``layout/merge_fingers.py`` merges each device's fingers (100 s). It also keeps the
       kit's gate fringe term, which the model divides by the finger count, at its schematic
       value.
     - ``make extract``; tests/test_merge_fingers.py; CI time in the closing note
   * - S5
     - The loop bench instantiated la_loop_gm, which is not defined once la_core comes from
       its layout.
     - moderate
     - The macro's wiring is one subcircuit, telmar_limit_blocks, with the filter outputs
       and the transconductor inputs as separate ports. The macro, the loop bench and the
       offset bench all use it.
     - loop and offset benches with the extracted core at every corner
   * - S6
     - S1 is not the repeated tile, and LVS compares sizes within 1 %.
     - moderate
     - S1 is drawn by the same code with its own parameters.
     - lvs of la_core
   * - S7
     - A 10 mV input offset at 5 mVpp and ss_hot stopped the eye bench's filter search.
     - moderate
     - The operating point now carries the input's offset, each fixed-point step is bounded
       by half the chain's limited output and the search never leaves that range. An offset
       beyond the correction range reads as bit errors.
     - ``make bench-tests`` (outside CI): 10 mV at 5 mVpp and ss_hot settles with no
       errors; 60 mV at tt reads 63 errors
   * - S8
     - Shared bias references move every tail together under mismatch, and the swing at
       ss_cold could fall under 400 mVppd.
     - serious
     - Confirmed: at ss_cold the mean less three sigma was 341 mVppd over twelve samples.
       Both beta multipliers are now eight reference currents wide and the buffer's replica
       four fingers wide. The swing at ss_cold now spans 453 to 542 mVppd, with a mean less
       three sigma of 410 mVppd, and the duty stays within 49.15 to 50.33 % at both slow
       corners.
     - ``make mismatch`` (doc/corners.rst)
   * - C1
     - Crossings of process, supply, temperature and passives beyond the locked corners.
     - moderate
     - Every row of the crossings table holds at its eight crossings with la_core extracted,
       with 1058 MHz and 48.1 dB at worst, and the onset at all twenty of supply and
       temperature.
     - ``make corners`` (doc/corners.rst)

Review of the drawn core
------------------------

The drawn core, the model and the datasheet were reviewed after they landed. The review read
the layout script, the extraction and the benches, and its figures were checked against the
kit's parasitic tables and one resistance extraction of the drawing made outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Every connection of the drawing went through a single via, 9 ohm a cut, and the
       sign-off extracts capacitance only. A resistance extraction moved the gain at ss_hot
       from 46.81 to 46.21 dB and at ff_cold from 51.71 to 50.31 dB, spread the stage gains
       from 6.8 to 8.7 dB at ff_cold and raised the termination by a fifth.
     - serious
     - Cut arrays at every resistor terminal and on every source, drain and tail path. The
       wiring adds 0.17 to 0.25 ohm to the 48 ohm termination legs, 0.35 ohm to S1's 42 ohm
       degeneration and 3.4 to 4.2 ohm to the 542 ohm loads, each under 1 %. The check of
       ``layout/wiring.py`` reads the GDS and fails any terminal or strap below its rule; it
       found 397 faults in the single-via drawing and none in the present one. A resistance
       extraction of the present drawing with both ends fed gives 46.58 dB at ss_hot and
       51.42 dB at ff_cold against 46.81 and 51.70 dB without resistance, with S2 to S6 at
       7.73 to 7.81 dB at ff_cold. The remaining 0.24 and 0.28 dB come from vss rising by up
       to 1.07 mV at the tail sources, which the tails' shared nbias turns into current; see
       the failure notes.
     - ``make wiring`` in CI (tests/test_wiring.py holds the check to a single-cut terminal,
       a narrow strap and a missing or garbled GDS); resistance extraction in the README
   * - T2
     - Each stage's whole tail current, up to 1.40 mA at ff_cold, ran through one Via2, one
       Via3 and 0.2 um of metal4, against 0.4 mA a cut and 0.6 mA a narrow line for the
       kit's lifetime rule, and the vdd rail fed 9.5 mA through 1.6 um of metal2.
     - serious
     - Every cluster of cuts on a current path holds its net's branch current from the
       currents bench at ff_cold, and every strap its width. The vdd and vss rails run the
       length of the cell, are fed from both ends and carry half of the whole current in
       every cross-section (4.36 and 5.01 mA).
     - ``make wiring`` in CI, with the currents of ``benches/currents.sp`` at ff_cold
   * - T3
     - Twelve mismatch samples at ss_cold gave a mean swing of 492 mVppd and a sigma of
       27.3, so the mean less three sigma of 410 mVppd was known only roughly.
     - serious
     - The buffer reference's M2 is sixteen times its M1, which puts 131 mV across its R_S at
       ss_cold against 79 mV, and its tail amplifier's mirror is 16 by 4 um. Over 48 samples
       of the bias bench at ss_cold the buffer's tail current then has a sigma of 3.3 %
       against 5.4 % before. The 48 eyes at ss_cold give a lowest swing of 446 mVppd, a mean
       of 491, a sigma of 18.1 and a mean less three sigma of 437 mVppd (doc/corners.rst).
     - ``make mismatch`` (48 samples at ss_cold), doc/corners.rst

Review of the loss-of-signal plan
---------------------------------

The detector and the plan's later steps were reviewed before they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - A squelch driven by los would hide the signal that must clear it: the output either
       oscillates near 4 MHz or stays off.
     - serious
     - There is no squelch. The datasheet says that squelch belongs downstream.
     - los_sequence row: exactly one fall and one rise, at every corner and with either
       sign of offset at tt
   * - L2
     - A stepped whole-amplifier run at three corners, with the no-data and timing runs,
       would take CI to about 184 CPU minutes.
     - serious
     - The trip points come from la_los alone, on a slow sweep through the real buffer;
       the whole amplifier runs one 1.1 us sequence a corner. The eye bench's own tests
       moved to ``make bench-tests``.
     - CPU time of each bench in the closing note of each landing
   * - L3
     - Six amplitude steps cannot resolve a hysteresis of 2 to 6 dB, so a detector with
       none would pass.
     - serious
     - The hysteresis row sits on la_los's own sweep, and the planted fault that holds the
       reference on one tap reads 0.15 to 0.22 dB at the five corners.
     - los_hysteresis row at every corner; the los_no_hysteresis fault
   * - L4
     - Half the limited swing is reached under 1 mVpp at ff_cold.
     - moderate
     - Trip points at 0.58 to 0.65 (assert) and 0.78 to 0.86 (deassert) of the limited
       swing over the corners. Referred to the input they lie at 1.03 to 1.79 mVpp
       (assert, ff_cold lowest) and 1.52 to 2.98 mVpp (deassert), tabled in the datasheet.
     - ``doc/los_levels_table.rst`` from ``make results``
   * - L5
     - Per-finger netlists of every leaf would slow every transient three to five times.
     - serious
     - This applies to drawing the other leaves, which is not yet done; each leaf is to be
       simulated from a merged-finger extraction as la_core is.
     - not yet run; one eye at tt is to be timed before and after the leaves are drawn

Later findings
--------------

Found after the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - Onset 4.34 to 4.57 mVpp at 1.08 V and 85 C with tt or ff MOS.
     - serious
     - The tail reference takes 30 % rppd current, which lifts the gain when hot.
     - onset_low_supply and onset_high_common_mode rows; ``make corners``
   * - B1
     - The eye bench took ngspice's pseudo-transient operating point; one ss_cold mismatch
       sample read 55.82 % duty.
     - moderate
     - The runner refuses it, and such draws start from node sets. 48 samples: 49.04 to
       50.49 %.
     - runner test; ``make mismatch``
