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
     - tests/test_benches.py: an offset of 12 mV added at the input moves duty_pct from
       49.5 to 50.6 % at 50 mVpp, tt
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
     - tests/test_benches.py: 10 mV at 5 mVpp and ss_hot settles with no errors; 60 mV at
       tt reads 63 errors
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
     - Every row holds at eight crossings with la_core extracted; the worst bandwidth there
       is 1071 MHz and the lowest gain 46.5 dB.
     - ``make corners`` (doc/corners.rst)
