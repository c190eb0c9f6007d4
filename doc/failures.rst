Design failures
===============

Each entry gives the symptom, its cause and the fix. Figures are schematic, from the
simulations named in each entry.

Stage gain and pole budget
--------------------------

Symptom
   A unit stage at the budgeted 0.36 V swing (1.44 kohm at 250 uA) reached a gain of only
   1.9 with a 3.4 GHz pole into an equal stage, and 2.6 was out of reach at any width
   (scratch .ac of four equal stages at tt, widths of 2 to 20 um).

Cause
   A gain of 2.6 at 0.36 V needs gm/I_D of 14.4, which at L = 0.13 um means about 6 uA/um
   and a 20 um device. Gate overlap capacitance (0.45 fF/um on each side) and the Miller
   term then dominate, and r_o of about 13 kohm takes another 10 % of the gain. The gain
   bandwidth of one stage stays near 6 to 9 GHz whatever the width.

Fix
   The limited swing was raised to 0.52 V (2.1 kohm at 250 uA), which still leaves the next
   tail in saturation at 1.08 V, and the pairs run at 15.6 uA/um. S2 to S6 now give
   7.75 dB and 3.0 GHz each at tt. With the buffer's gain the total is 51.3 dB at tt and
   49.3 dB at ss_hot, but the bandwidth is 947 MHz at tt and 781 MHz at ss_hot, so the
   bandwidth row stays open.

Tapered chain
-------------

Symptom
   The budgeted taper of 4, 2, 1, 1, 2 and 4 units gave 770 MHz at tt, with S4 and S5 at
   1.7 GHz.

Cause
   A stage that drives twice its own size sees twice the gate load, and the taper puts two
   such steps in the chain.

Fix
   Six stages of 4 units each (1 mA). Every fan-out is one and S6 alone drives the buffer.
   Into the same stand-in buffer load the chain gave 960 MHz.

Beta multiplier follows the supply
----------------------------------

Symptom
   In the plain beta multiplier the unit tail moved from 220 to 267 uA and gm R_D of a
   pair-density replica by 13.1 % from 1.08 to 1.32 V (bias bench, tt).

Cause
   M2's drain sits at vdd - V_SG and follows the supply, and DIBL at L = 0.13 um turns that
   into current. A longer PMOS did not help (12.3 %).

Fix
   An amplifier holds M2's drain at M1's and drives the PMOS gates. The same sweep now moves
   gm R_D by 0.16 % at tt and 0.31 % at worst (ss_cold), with 67 to 88 degrees of margin in
   the bias loops over the corners.

Slow start-up with the bias amplifier
-------------------------------------

Symptom
   The first amplifier version started 1.49 us after a 1 us supply ramp at tt.

Cause
   Its 3.8 pF compensation capacitor, returned to vdd, drags the mirror gate up with the
   ramp, and the start-up device had its source on M1's gate, so it sank only a few uA.

Fix
   The start-up device's source moved to vss. Start-up now takes 0.27 to 0.86 us at every
   corner.

Closed-loop operating point cancels the first bit
-------------------------------------------------

Symptom
   The onset run showed an output offset of about 70 mV at 1.5 mVpp, and the eye at 2 mVpp
   had no eye centre.

Cause
   The pattern started at the level of its first bit, so the operating point treated that
   level as a DC input and the offset loop, closed in the operating point, cancelled it.
   The filter then held that correction through the whole run.

Fix
   The pattern starts at zero and ramps to its first bit. Onset at tt became 3.6 mVpp.

Filter search overshoot at small inputs
---------------------------------------

Symptom
   At 5 mVpp the first search step put the filter at 12.9 mV and the chain output stuck
   at one level (an error of -453 mV).

Cause
   At a small input the chain's output average is a steep function of the filter voltage,
   so a fixed-point step from the average overshoots by far.

Fix
   The search keeps the last trials on each side of the answer and takes a secant step
   inside that bracket, or bisects. It settled in three to six trials in every eye run
   so far.

Buffer tail in triode
---------------------

Symptom
   The single-pair buffer gave 398 mVppd at ss_hot (eye, 600 mVpp), its tail carried
   5.6 mA instead of 10 mA, and its gain moved 3.3 dB over the corners (ac bench).

Cause
   S6's output common mode is 0.85 V at ss, -20 C and 1.08 V, and a pair big enough for
   10 mA at a density S6 can drive needs a V_GS near 0.8 V, which leaves the tail about
   0.09 V. Its gm followed rsil while half of its load is the fixed 100 ohm at the pins.

Fix
   A pre-driver at the bias density drives a larger output pair, both with rppd loads.
   Their tails come from a second beta multiplier with an rppd resistor, and a replica
   loop holds one tail finger at the tails' own drain voltage. Swing is 519 mVppd or more
   and the buffer's gain spans 0.76 dB over the corners.

Replica loop latch
------------------

Symptom
   The first replica loop of the buffer bias could settle with nbuf at the supply.

Cause
   The sink that sets the replica pair's gate hung on nbuf, so a rising nbuf pulled that
   gate down and the loop turned positive.

Fix
   The sink mirrors the buffer reference's M1 instead.

Filter line phase
-----------------

Symptom
   The offset loop's phase margin was 81 degrees at tt and 73.5 at ff_cold with rhigh
   legs, against 90 with ideal resistors (loop bench).

Cause
   The rhigh legs' own capacitance, about 0.2 pF a side, makes each leg a distributed RC
   line whose delay adds phase near the loop's crossover.

Fix
   Legs of 6.85 Mohm with 20 pF rather than 10 Mohm with 10 pF, so that the line's
   capacitance stays near a hundredth of the filter capacitor.

Transconductor offset
---------------------

Symptom
   The loop transconductor's own input offset had a sigma of 1.76 mV (offset bench,
   12 samples at tt).

Cause
   Length mismatch of the L = 0.13 um output pair, about 1.5 % of current a device.

Fix
   The output pair is 0.26 um long and the preamp devices 192 um2 each. The sigma is now
   0.61 mV.

Lower cutoff taken at the pins
------------------------------

Symptom
   The closed-loop response taken from the pins to the output showed no lower -3 dB edge.

Cause
   The loop's correction moves the pins themselves, so the ratio of output to pins stays
   flat.

Fix
   The loop bench takes the response from the driver's EMF to the output.

Bandwidth at ss_hot
-------------------

Symptom
   The -3 dB bandwidth was 781 MHz at ss_hot and 947 MHz at tt against 900 MHz, with stage
   poles of 1.9 to 2.5 GHz at ss_hot (ac bench).

Cause
   Every pole follows the rsil loads, which are 1.35 times their typical value at ss_hot,
   and the constant-gm bias holds the gain, not the bandwidth. The node between S3 and S4
   carried about 113 fF at ss_hot in the first cut. The terms below come from an .op at
   ss_hot, with the Miller terms taken at the stage gain of 2.37.

   ==========================================================  ==========
   Term                                                        fF
   ==========================================================  ==========
   S4 gate: intrinsic C_gs, C_gb and the source-side overlap   22.9
   S4 C_gd (12.8 fF) times 1 + A                               43.1
   S3 C_gd times 1 + 1/A                                       18.2
   S3 drain junction                                           6.1
   rsil load of 2 um by 155 um, its output end                 17.8
   wire, estimated                                             5.0
   total                                                       113
   ==========================================================  ==========

   The load is 608 ohm (728 ohm of rsil in parallel with r_o), so the measured stage pole of
   2.38 GHz corresponds to 110 fF. Overlap capacitance at both edges of the gate carries more
   than half of the total, so a stage gain of 2.4 leaves little to gain from the usual levers.

Fix
   Three changes, each taken on the ac bench at ss_hot and recorded here.

   ============================================================  =========  ==========  ============
   Change                                                        ss_hot     tt          Gain, ss_hot
   ============================================================  =========  ==========  ============
   first cut                                                     781 MHz    947 MHz     49.3 dB
   1. rsil loads 1 um by 77.5 um, same resistance                860 MHz    1030 MHz    49.3 dB
   2. and a neutralizing device of 0.75 times the pair's width   1028 MHz   1259 MHz    49.3 dB
   3. and capacitive degeneration of S1 (rsil 1 um by 6 um,      1108 MHz   1344 MHz    48.0 dB
      cap_cmim 40 um square)
   ============================================================  =========  ==========  ============

   The narrower load takes 12.4 fF off each node. It still has three contacts across its
   head, 0.9 mA against 0.5 mA a side, at 0.3 mA a contact (SG13G2 Process Specification,
   sections 2.7 and 2.15). The neutralizing device is an NMOS of the pair's length from each
   input to the output of the same sign, held at zero V_GS, so its overlap tracks the pair's
   C_gd over process. Devices of 0.25, 0.5 and 1.0 times the pair's width gave 899, 958 and
   1110 MHz at ss_hot. The widest one steepens the roll-off above 3 GHz and was set aside, since
   the review of the first cut saw over-neutralization raise the DDJ of the eyes. The degeneration
   costs S1 1.3 dB and puts a zero near 1.3 GHz at tt, with 0.07 dB of peaking at 0.34 GHz.
   With all three the S3 to S4 node carries about 97 fF by the same count, and the eyes at
   ss_hot kept their DDJ: 11.1 and 9.9 ps at 5 mVpp and 1.25 Gb/s before and after, 2.5 and
   2.8 ps at 600 mVpp, 21.8 and 20.6 ps at 5 mVpp and 2.5 Gb/s, 5.0 and 6.9 ps at 600 mVpp
   and 2.5 Gb/s. The neutralizers later became MIM plates of 19 fF, and the tail fingers and
   bias references were widened (see below). The schematic with estimated wire loads then
   gave 1240 MHz at ss_hot; with la_core extracted the amplifier gives 1166 MHz and 48.9 dB
   there, and the DDJ at 2.5 Gb/s and 600 mVpp rose from 5.0 to 10.0 ps.

Stage tails at slow MOS with low-resistance rsil
------------------------------------------------

Symptom
   At ss with bcs passives and 1.08 V the stage tails sat at 0.13 to 0.16 V, 35 to 57 mV
   below their saturation voltage, and the tail current was 14 % below its reference
   (tails bench at the crossings). Even at ss_cold the margin was only 18 mV.

Cause
   The beta multiplier's current goes as 1/(mu R_S^2). Slow MOS with low-resistance rsil
   raises every tail and its I R_D drop, so the stage common mode falls while V_GS rises.
   The reference finger sits at its own gate voltage, near 0.45 V, so the mirror loses
   current as the tails' drains fall.

Fix
   A replica of a half stage that set nbias at the tails' own drain voltage was tried first.
   It held the current exactly at the locked corners, but at ss with bcs passives and -20 C
   the reference current needs a tail node of 0.08 V, and the chain latched with every
   second tail near 0.04 V. The mirror's loss of current had been holding that corner
   together, so the replica was dropped. The tail fingers are now 20 um wide at L = 1 um
   instead of 10 um, which adds 26 to 40 mV of margin at every corner: 39 mV at ss_cold, and
   -24 and -15 mV at the two bcs crossings, where every row is still met.

First drawing of la_core
------------------------

Symptom
   The first layout cost a third of the core's bandwidth: 747 MHz at ss_hot on Magic's
   extraction against 1102 MHz on the schematic without wire loads (core bench).

Cause
   Three terms, in order of size. Magic writes each finger as its own device, and the kit's
   lv model divides its outer gate fringe by the finger count, so every finger carried the
   fringe that the schematic's device carries once. The MOS neutralizers put a large merged
   diffusion on each stage output, 20 square um and 185 um of perimeter against the
   schematic's 6 and 38. The wiring was 19 fF on each of a2 to a5 and 25 fF on a1, where the
   schematic had assumed 5 fF.

Fix
   MIM neutralizers, two-finger pair units with shared drains and Metal3 lines at minimum
   width. The stage outputs now carry the schematic's junction and 15.5 fF of wiring, of
   which about 7.5 fF lies inside the kit's transistor and MIM cells. The project's
   extraction merges each device's fingers and keeps pre_layout = 1 (see the design
   review, S3 and S4).

Single-cut wiring of la_core
----------------------------

Symptom
   A resistance extraction of the first drawing, on Magic's per-finger netlist against the
   same netlist without resistance, moved the gain from 51.71 to 50.31 dB at ff_cold and
   from 46.81 to 46.21 dB at ss_hot, the bandwidth at ss_hot from 999 to 950 MHz, and the
   stages unevenly (S4 6.8 dB against S5 8.7 dB at ff_cold). The loop's beta rose by a
   fifth.

Cause
   Every connection went through a single cut, 9 ohm for Via1 to Via4 in the kit's tables.
   A Via1 to Via3 stack and another Via3 at each end of a 50 ohm termination leg added half
   its value, and the same stacks sat in series with every load and with S1's degeneration.
   Each tail current, up to 1.40 mA at ff_cold, also ran through single cuts and 0.2 um
   metal, where the kit's lifetime rule allows 0.4 mA a cut and 0.6 mA a line. The sign-off
   extracts capacitance only, so no simulation saw any of it.

Fix
   The wiring was redrawn to the branch currents at ff_cold and the kit's lifetime rule.
   Every rsil head widens into a pad of via arrays, so that the wiring adds under 1 % to each
   resistor's body, and every source, drain and tail path carries enough cuts and width for
   its current. The vdd and vss rails run the length of the cell at the width of half the
   whole current, and vss also covers the tail rows on Metal5. The wider metal adds 6 fF to
   each stage output, and the bandwidth at ss_hot went from 1103 to 1061 MHz. With every vss
   node joined, a resistance extraction of the new drawing moves the gain by 0.1 dB or less
   and the stages stay within 0.08 dB of each other at ff_cold. With vss fed at both ends
   through the drawn metal the gain falls by 0.45 dB at ss_hot and 0.75 dB at ff_cold,
   because the tails' sources rise by up to 2.3 mV above the pins and the tails take nbias
   from la_bias. The metal2 rails alone, before the Metal5 was added, let them rise by up to
   9.6 mV. The vss rails of the tail rows were then made 5.4 um tall, with 13 Via1 cuts on
   every source strip, Metal4 was laid under the Metal5 over the tail rows, and the vdd rail
   was doubled on Metal3 to Metal5 under a TopMetal1 band. The sources now rise by up to
   1.27 mV and the gain falls by 0.26 dB at ss_hot and 0.35 dB at ff_cold. Once the wiring
   check grouped each cut layer at its own spacing, TopMetal1 bands were laid over the
   Metal5 with TopVia1 arrays every 5 um. The sources now rise by up to 1.07 mV and the gain
   falls by 0.24 dB at ss_hot and 0.28 dB at ff_cold, which is not yet negligible.

Swing under mismatch at ss_cold
-------------------------------

Symptom
   Over twelve fixed-seed samples of the 5 mVpp eye at ss_cold the swing ranged from 423 to
   591 mVppd with a sigma of 54 mVppd, so its mean less three sigma was 341 mVppd against
   the 400 mVppd limit (``make mismatch``).

Cause
   The buffer's tails all follow one reference, and that reference's current moves by twice
   the offset between the beta multiplier's M1 and M2 over the 90 mV across R_S.
   With M1 at 4 um by 0.13 um that offset has a sigma near 6 mV. Over 48 samples of the
   bias bench at ss_cold the buffer's tail current had a sigma of 10.4 %.

Fix
   Both beta multipliers are eight reference currents wide (M1 32 um, M2 128 um, R_S an
   eighth, the PMOS mirrors eight times), and the buffer's replica is four tail fingers
   wide. The bias draws 2.3 mA more. Over the same 48 samples the sigma fell to 5.3 %; an
   eightfold core alone gave 6.0 %, so the rest comes from elsewhere in the loop.

Highest gain at ff_cold
-----------------------

Symptom
   The gain was 52.91 dB at ff_cold against the 52 dB of the gain_highest stretch row, and
   48.93 dB at ss_hot, a spread of 3.98 dB (ac bench).

Cause
   ff_cold is the cold corner at the high supply, and process adds little. The ac bench's
   deck was run at tt with one condition moved at a time, on the design as fixed below.

   ==========================  =========  =========
   Condition moved from tt     Low end    High end
   ==========================  =========  =========
   temperature, -20 and 85 C   +1.28 dB   -2.00 dB
   supply, 1.08 and 1.32 V     -0.84 dB   +0.68 dB
   MOS, ss and ff              +0.69 dB   +0.26 dB
   passives, wcs and bcs       +0.02 dB   -0.09 dB
   ==========================  =========  =========

   Over temperature a pair's gm R_D moves by less than 2 %, but its Early voltage falls
   from 1.69 to 1.23 V between -20 and 85 C, and r_o from 6.5 to 4.5 times R_D. Over the
   supply the stage tails' drains move from 0.24 to 0.43 V while the reference finger sits
   at its own gate voltage, and the tails carry 0.97 to 1.06 times M1's current. The beta
   multiplier sees neither effect. An R_S with a lower temperature coefficient than the
   loads would lose the rsil tracking over process, and holding the reference at the tails'
   drain voltage needs the replica that latched the chain (see Stage tails at slow MOS with
   low-resistance rsil). A tail reference mirror 5 % smaller moved every corner alike and
   left the spread at 3.98 dB.

Fix
   R_S is 1 um by 24.6 um instead of 23.8 um (178 ohm rather than 172 ohm at tt), which
   takes 4.4 % off every tail. A first try at 24.2 um, sized from gm alone, gave 52.32 dB,
   because the pairs' r_o rises as their current falls. The gain is now 49.61 dB at tt,
   51.74 dB at ff_cold and 47.78 dB at ss_hot, and the bandwidth 1155 MHz at ss_hot. The
   onset at ff_hot rose from 3.00 to 3.45 mVpp. The stage tails gained 14 to 16 mV of
   margin at the two crossings of slow MOS with low-resistance passives.

Raw offset of S1
----------------

Symptom
   The raw input offset had a sigma of 3.80 mV over the offset bench's 12 samples at tt
   (3.62 mV over 100 samples on the schematic), against the 2.5 mV of the project's own
   stretch row. The budget had expected 1.56 mV from S1's pair.

Cause
   The kit draws a 2 nm length error once for each device, whatever its width. At 0.13 um
   it moves S1's current by 2.9 %, 1.90 mV of input offset a device, against 1.10 mV from
   the 3.9 mV um threshold term on which the budget rested. S1's pair gave 79 % of the
   variance and S2 17 %, from runs with mismatch on one group of devices at a time
   (runs/raw_offset/analysis.md). A wider pair at 0.13 um barely helps: 192 um gave 2.90 mV.

Fix
   S1's pair is 128 um by 0.26 um (96 um by 0.13 um before). The raw offset is 2.28 mV over
   the 12 samples with la_core extracted. S1's pair no longer runs at the beta multiplier's
   length, so its gain follows the bias less well: the gain rose to 52.68 dB at ff_cold and
   the spread to 4.87 dB, and R_S went from 24.6 to 25.3 um to bring ff_cold back to
   51.71 dB. The bandwidth at ss_hot fell from 1155 to 1103 MHz.

One-pole fit of the model's stages
----------------------------------

Symptom
   With each stage's pole fitted to its magnitude from 100 MHz to 2 GHz, the model's
   bandwidth was 15.3 % below the transistors' at ss_hot and 21.0 % above at ff_cold.

Cause
   The stages are not one-pole. S1's degeneration zero flattens it, the buffer peaks by up to
   0.8 dB, and the neutralized stages roll off faster than one pole above about 2 GHz. At
   ff_cold the chain's ac solution also jumped by 20 dB at 1 GHz, because the filter legs'
   inner nodes lost their pivot, and the fit of S6 followed the jump.

Fix
   The fit runs from 100 MHz to the bit rate, the band that carries the data, and the
   model's chain deck and the ac bench set pivrel = 0.1. The error was then 9.4 % at
   ff_cold and 6.2 % at ss_hot before the change of S1.

PRBS15 run time of the model
----------------------------

Symptom
   One PRBS15 eye of the model took 90 to 100 s, most of the model bench's time.

Cause
   ngspice searches a PWL source's breakpoints from the first at every time step, and the
   source had 33,000 of them.

Fix
   The drive is read by an XSPICE filesource, and the run uses the trapezoidal method with a
   step of a tenth of the unit interval. It takes about 30 s, and its DDJ agrees with a run
   at a twentieth of the unit interval with gear within 0.1 ps.

Recovery run of the model
-------------------------

Symptom
   With 11.4 mV of input offset, a step from 600 to 5 mVpp after 16 us of loud input gave no
   bit errors, although the output should stick until the filter has moved.

Cause
   The run started from the operating point, where the loop has cancelled the offset in full.
   In loud operation the output's average barely moves, so the filter decays only with its own
   274 us time constant and still held the correction at the step.

Fix
   The recovery run starts every node of the model at zero (uic), so the filter holds no
   correction, the worst case after a long loud input.

Filter search at the slow corners under mismatch
------------------------------------------------

Symptom
   After S1's pair was lengthened, two of the 24 mismatch eyes of `make mismatch` (ss_cold
   sample 9, ss_hot sample 12, both at 5 mVpp) stopped with "the filter search did not settle
   in 8 trials", and the crossed corner at ss MOS, wcs, 1.32 V and -20 C failed its eye's
   operating point with "timestep too small".

Cause
   In both samples the filter's equilibrium lies where the chain output only just toggles, and
   the search's secant kept one end of its bracket fixed while the other crept towards the
   root, 0.02 to 0.05 mV a trial. The crossed corner's operating point under the filter's .ic
   lost its pivot in the filter legs, as the ac bench's did at ff_cold.

Fix
   The search halves the error at the fixed end whenever the same end moves twice running
   (the Illinois rule), and the eye's decks set pivrel = 0.1. The eye at tt gives the same
   figures as before, and the crossed corner passes data.

Reference copy of nbuf
----------------------

Symptom
   A 10 um copy of the buffer's tail on nbuf carried 26 uA, 0.77 of half a 20 um tail finger,
   and a 5 um copy 0.58 of a quarter (op at tt, drains at the tail's 0.39 V).

Cause
   nbuf sits near 0.32 V, close to threshold, where the narrow-width effect of the lv NMOS
   moves the current of a narrower finger well away from its share.

Fix
   la_los's reference current runs in fingers of the tail's own width and length, whose
   drain output-pair fingers hold near the tail's. A single such finger carried 0.993 to 1.000
   of a tail finger's current at the five corners.

Loss-of-signal bench run time
-----------------------------

Symptom
   The first sweep deck took 172 s of CPU for 5.9 us, and a 2 us trial 230 s.

Cause
   la_bias's 35 devices took about 70 % of each time step, against 30 % for la_buffer and
   la_los together. The no-data noise came from a trrandom source, whose value changes put a
   breakpoint every 0.4 ns for the whole run and held the step near 30 points a nanosecond.

Fix
   The deck finds nbuf from la_bias in an operating point and swaps la_bias for a source at
   that value (.if on a parameter, alterparam and reset) before the transient. The noise is a
   PWL over the no-data stretch only. The run fell to about 12 points a nanosecond and the
   transient to a third of its cost per step.

Trip points lagging the sweep
-----------------------------

Symptom
   At tt, a sweep whose slow ramps took 1.2 us read 0.816 for the deassert fraction and one
   with 3.6 us ramps 0.790, 0.29 dB apart, where the filter's 140 ns time constant predicted
   about 0.1 dB between them.

Cause
   Each slow ramp began straight after a fast step of about 20 dB/us, whose lag of more than
   2 dB in the filter had not died away when the trip came.

Fix
   Every slow ramp starts after a 0.6 us hold and covers 0.6 dB of output at about
   0.55 dB/us. Its ends are the inputs at which a DC sweep of the same circuit reaches the
   static trip's output times a ratio for the detector's reading of data, so the buffer's
   compression at each corner is read from the sweep. The post script fails a run whose edge
   falls outside its slow ramp.

Stalled hysteresis loop at ss_cold
----------------------------------

Symptom
   At ss_cold the deassert first fell after the slow ramp had ended, and with the ramp moved
   it read 0.93 of the limited swing against about 0.8 at tt. For about 1 us before the edge
   the comparator's second-stage output sat at 0.3 to 0.44 V and the reference follower's gate
   wandered by 9 mV, while los stayed high.

Cause
   The upper tap's switch took its gate from the second stage, which at ss_cold has too little
   gain to leave mid-rail. The switch then half opened, its gate charge kicked the reference
   up as the comparison tipped, and the loop never regenerated.

Fix
   The switches take rail-to-rail drive from two inverters after the second stage, and the
   first stage's NMOS devices are 2 um long. With the chatter below fixed, the deassert
   fraction at ss_cold fell to 0.84.

Chatter at the deassert
-----------------------

Symptom
   With buffered switch drive, los fell, rose and fell again within 6 ns at the deassert at
   ss_cold, and the sweep measurement failed on three edges.

Cause
   The reference follower's gate carried only its own and the switches' capacitance, about
   10 fF, so the charge of the switch that opens first lifted it by tens of millivolts before
   the other switch closed, enough to undo the comparison.

Fix
   A 0.3 pF cap_cmim holds the gate. The kick is now under 1 mV and los switches once.

Load sense of the loss-of-signal bench
--------------------------------------

Symptom
   With zero-volt sources between the buffer outputs and la_los, to read its load, the
   transient stopped at 4.8 ns with "timestep too small" on one of them.

Cause
   Not found. The same deck ran with the sources replaced by resistors.

Fix
   The load is read across 1 ohm resistors, which add nothing the detector can see.

Trip points under mismatch
--------------------------

Symptom
   In four mismatch samples at tt the deassert fraction reached 0.89, and in one the deassert
   fell after its slow ramp had ended. With larger followers and a second tail finger, two of
   eight samples put the assert at 0.52 and 0.53 of the limited swing.

Cause
   The trip points rest on about 100 mV between the followers' sources, so a few millivolts of
   threshold mismatch between xm1, xm2 and xm3, or a percent or two in the tail copy's
   current, moves them by several percent. The static trip points that place the ramps saw
   only one follower for each sign, while data uses both.

Fix
   The followers grew to 3 by 0.75 um, as large as the 15 fF load budget allows, and the tail
   copy to two fingers. The comparator's pair grew to 36 um2 and its NMOS loads to 1 by 4 um;
   that moved the spread little and made each trip lag its ramp by about 0.06 dB more. The
   bench averages the static trips over both signs and widens each slow ramp to 0.9 dB of
   output, and all eight samples then gave a measurement. The spread itself, about 6 % one
   sigma, stays open.

Larger detector sinks
---------------------

Symptom
   Sinks of two 4 um fingers at 1 um, drawn against their own mismatch, raised the load on
   each output to 15.5 fF at ff_cold and ff_hot and put the assert at 0.542 of the limited
   swing at ff_hot.

Cause
   The longer fingers carried 14 uA against 8 uA, so the followers ran at a higher density,
   and both their gate capacitance and the detector's reading moved with it.

Fix
   The sinks went back to one 4 um finger at 0.5 um.

Late deassert of the whole amplifier at the slow corners
---------------------------------------------------------

Symptom
   In the whole-amplifier sequence at ss_cold, los stayed high for all 500 ns of 5 mVpp
   PRBS7, and at ss_hot it fell 384 ns after the data began (262 ns at tt, 177 to 219 ns at
   the fast corners). The output carried 522 mVppd at a common mode of 0.808 V at ss_cold,
   where la_los's own bench put the deassert at 0.86 of a 546 mVppd limited swing.

Cause
   The sequence's outputs at ss_cold, replayed into la_los alone, settle about 10 mV above the
   deassert reference at the followers' sources, close to the 12 mV that the bench's full
   drive gives, so the detector reads the chain's data much as the bench's. The filter was
   the cause. Its 162 kohm of rhigh made a time constant of about 220 ns at ss_cold, so the
   detector needed two time constants to cover the last 10 mV of a 56 mV step, and the
   comparator about 50 ns more at that small overdrive. The bench's slow ramps show the time
   constant only as lag, about 0.1 dB on each trip point.

   S6 itself in place of the bench's stand-in (a PWL behind S6's rsil loads) moved every trip
   point by 1 % or less, at every corner.

Fix
   rhigh of 58 kohm. Before the choice, the replayed outputs gave these falls at ss_cold with
   the taps unchanged.

   ==========================================  ================================
   Filter and comparator                       Fall after the data starts
   ==========================================  ================================
   162 kohm, 12 uA comparator tail             none within 500 ns
   81 kohm, 12 uA                              302 ns
   81 kohm, 24 uA                              264 ns
   55 kohm, 12 uA                              233 ns
   ==========================================  ================================

   With 55 kohm (17 um) the sequence's transient operating point at ss_cold failed ("timestep
   too small" after gmin and source stepping), and with 16 um as well. 18 um and 20 um
   converged at every corner with either sign of offset, so the resistor is 18 um long.

   With less lag the hysteresis at ff_cold shrank to 2.25 dB and the assert at ff_hot read
   0.578, so both taps were raised by about 1 mV and moved 1 mV further apart (upper rppd
   21.2 um, lower 2.3 um). The sequence then passes at every corner.

   =======  ===========  ================================  ===============================
   Corner   Edge errors  Fall after the data starts (ns)   Rise after the data ends (ns)
   =======  ===========  ================================  ===============================
   tt       0            130                               73
   ss_hot   0            165                               89
   ss_cold  0            219                               85
   ff_cold  0            100                               59
   ff_hot   0            85                                59
   =======  ===========  ================================  ===============================

   With -11.4 mV of input offset at tt it falls after 131 ns and rises after 71 ns.

   The bench now drives la_buffer from S6 itself (la_stage with four units), with the no-data
   offset and noise injected as current into S6's loads. Its holds are shorter, so a run costs
   no more CPU than before (86 s against 89 s a corner in a five-corner run).

   The trip fractions still spread by about 0.07 over the corners, since the buffer steers
   between 0.48 and 0.53 of its tail at full drive, and half the mean magnitude of the
   differential output ranges from 0.42 to 0.47 of the common-mode drop across the loads.
   The rppd reference does not follow that. An assert of 0.58 or more, a deassert of 0.86 or
   less and 2.3 dB of hysteresis together leave about 0.1 dB at the extreme corners, and the
   bench gives 2.29 dB at ff_cold.

Operating point of a dc sweep with la_los
-----------------------------------------

Symptom
   Once la_los was part of telmar_limit, the model bench's dc sweep of the chain at ss_cold
   stopped at its first point (0.4 V at the input) with "Transient op failed, timestep too
   small", and the offset bench's operating point at tt converged only through ngspice's
   transient fallback (``make signoff``). Without la_los the same decks converged.

Cause
   The sweep's first point puts a limited output on la_los, whose comparator and the
   hysteresis loop through its tap switches hold a high loop gain. Gmin and source stepping
   both walk through the window where the loop could hold either state, and neither finds
   a way through it.

Fix
   Every deck sets rshunt = 1e12 (``[spice]`` of benches/benches.toml), 1 Tohm from each node
   to ground, which is far below any conductance of the design and carries 1 pA at 1 V. The
   model bench at ss_cold then converges, with a bandwidth error of 0.91 % (0.73 % before
   la_los was added).

The no-hysteresis fault read as an error
----------------------------------------

Symptom
   With the planted fault that leaves the hysteresis out, the loss-of-signal bench at
   ff_cold found three los edges on the falling ramp and stopped with an error, so the
   hysteresis row gave no value there and the fault counted as not caught (``make signoff``).

Cause
   A comparator without hysteresis chatters as the detector's ripple crosses its trip point.
   The measurement required exactly one edge on each ramp and failed on any more, which
   turned a wrong detector into a missing figure.

Fix
   The measurement now takes the last fall on the way up as the deassert and the last rise on
   the way down as the assert, where los settles, and counts every earlier edge. A row of its
   own, los_chatter, holds that count to none at every corner. With the fault the hysteresis
   reads near 0 dB at every corner, and the nominal detector has no extra edge.

Swing spread at ss_cold with eightfold references
-------------------------------------------------

Symptom
   Twelve fixed-seed samples of the 5 mVpp eye at ss_cold gave a mean swing of 492 mVppd and
   a sigma of 27.3 mVppd, a mean less three sigma of 410 mVppd, and twelve samples bound the
   sigma only to about 1.7 times itself (``make mismatch``).

Cause
   The buffer's tail current still follows its reference beta multiplier, whose current moves
   by twice the offset between M1 and M2 over the voltage across R_S, 79 mV at ss_cold with
   M2 four times M1. The replica loop's amplifier adds the offset of its 4 by 1 um NMOS
   mirror.

Fix
   M2 is sixteen times M1, with R_S of 268 ohm, which puts 131 mV across R_S at ss_cold, and
   the amplifier's mirror is 16 by 4 um. Over 48 samples of the bias bench at ss_cold the
   buffer's tail current has a sigma of 3.3 % against 5.4 % before. The eye search needed up to
   twelve trials for the nominal eye at ss_cold, so it may take twelve.

   Of 48 samples of the eye at ss_cold, 46 give a lowest swing of 447 mVppd, a mean of 492, a
   sigma of 18.4 and a mean less three sigma of 437 mVppd. In samples 34 and 43 the filter
   search did not settle in twelve trials. In sample 34 two trials from the same filter voltage
   (9.83 mV) read errors of +243 and -461 mV, so the bench meets a second state of the circuit
   there. The likely cause is a trial's operating point that fell back on a transient (see
   "Duty under mismatch at ss_cold" below); that circuit's samples were not run again.

Operating point of a crossed corner's eye with la_los
-----------------------------------------------------

Symptom
   With la_los on the outputs, the eye at ss MOS, wcs passives, 1.32 V, -20 C and 600 mVpp
   stopped in its first trial with "Transient op failed, timestep too small" after gmin and
   source stepping (``make corners``). The same crossing at 5 mVpp and every locked corner
   passed.

Cause
   The transient operating point under the filter's .ic lost its pivot in the filter legs
   again, as it had at 5 mVpp before the eye decks set pivrel = 0.1. The trial's operating
   point alone, with the same deck, converged with pivrel at 0.01 or 0.3 and failed at 0.1,
   with more gmin or source steps, and with more iterations.

Fix
   With pivrel = 0.3 in every eye deck the crossing passed data at 5 and 600 mVpp, and the
   nominal eyes at tt and ss_cold gave the same duty, swing, height, DDJ and filter voltage to
   five digits as with 0.1. The crossing at ff MOS, wcs passives, 1.32 V and -20 C then failed
   its fifth trial at 5 mVpp in the same way, where 0.1 had passed. A trial whose operating
   point fails therefore runs once more at the other threshold (0.1 first, then 0.3), and the
   bench prints that it did. Every crossing then passes.

Onset at the hot, low-supply crossings
--------------------------------------

Symptom
   The onset bench gave 4.34 mVpp at ff MOS, bcs passives, 1.08 V and 85 C, and 4.005 mVpp at
   tt, 1.08 V and 85 C, against the 4 mVpp row. With the source 0.1 V below vdd they read 4.57
   and 4.12 mVpp. The locked corners, none of which pairs 1.08 V with tt or ff MOS, read
   3.69 mVpp or less, and data still passed at 5 mVpp.

Cause
   The onset follows the limited swing over the gain, at about 1.4 times their ratio in an
   open-loop dc sweep of the whole amplifier (a scratch deck, not kept). These crossings had
   the lowest gain of the ranges, 46.1 dB, and the largest swing, 669 mVppd. The gain fell by
   about 3.5 dB from -20 to 85 C. A pair's gm R_D moves by about 7 %, but its gm r_o falls from
   about 20 to 12 (xs3 at the crossings' operating points), and the rsil reference current
   falls by 27 % over that range. The buffer's rppd reference current rises by 17 %, so its
   swing rises with temperature.

   Three other repairs were tried with the same dc sweep, all on the schematic:

   * An output pair twice as wide, with 1.5 times the pre-driver's degeneration to hold the
     gain: the pair switched more fully, the swing rose by 5 % and the onset stayed at
     4.67 mVpp.
   * A buffer tail 20 % smaller at the crossing, as a reference that held the swing would
     set it: the swing fell by 17 % but the gain by 1.1 dB, to 45.0 dB, and the onset by only
     7.5 %.
   * A replica that held a reference finger at the stage tails' drain voltage, with an
     amplifier as for the buffer's tails: the tails' rise of about 9 % from 1.08 to 1.32 V
     went, but the gain then spanned 42.1 to 52.0 dB over the crossings. The tails' drain
     voltage had been making up part of the gain lost at 85 C.

Fix
   The tail reference takes 42 of its 60 uA at tt from M5 and 18 uA from a PMOS on the buffer
   reference's mirror gate, so it carries a share of the rppd current, which rises with
   temperature. Over the twenty crossings of supply, temperature and MOS with both ends of the
   input common mode the dc sweep's slope at zero gives 48.0 to 51.9 dB, against 46.1 to 52.2 dB
   before. The onset bench gives 3.66 mVpp at ff, bcs, 1.08 V, 85 C with the source at vdd - 0.1 V, and
   2.99 mVpp at tt there. ``make corners`` now runs the onset at every crossing.

Duty under mismatch at ss_cold
------------------------------

Symptom
   In ``make mismatch`` on the circuits of 583edcd, sample 40 of the 48 eyes at ss_cold
   gave a duty cycle of 55.82 % at 5 mVpp, against the 45 to 55 % limit, and sample 23
   54.54 %. In samples 1, 12, 13, 28 and 45 the filter search did not settle in twelve
   trials. A tail current 4.5 % larger moved sample 40 to 50.28 %.

Cause
   The eye bench, not the circuit. Where newton, gmin and source stepping all fail, ngspice
   takes the end of a short transient as its operating point and runs on, and the bench's
   runner voided a run only on an error line. In samples 23, 24 and 40 the quiet operating
   point fell back so: that point stops long before the offset filter settles, so sample 40's
   filter legs seemed to drop 99 and 37 mV against 0.44 mV, and the search sought the wrong
   root. A power-up of the whole amplifier from 0 V in 1 us, run for 1.5 ms, settles samples
   23, 24 and 40 at the filter voltage of the point converged from node sets, to seven
   digits, so power-up reaches the point that the bench now starts from. Once the runner
   voided such runs, a trial's operating point, with the filter held off its root and the
   chain limited, was seen to fall back too, in samples 1, 12, 13, 28, 40 and 45.

Fix
   The runner (``benches/batch.py``) voids a run whose log holds "Transient op started", with
   a test on a deck that forces the fallback. Where the quiet operating point falls back, the
   eye bench takes node sets from the same corner with no mismatch and converges the draw's
   own point from them; a trial whose operating point falls back runs again from that point's
   node sets. On the draws of 583edcd every sample then gives a figure, in three to five
   trials: 49.10 to 50.34 % at ss_cold and 49.26 to 50.07 % at ss_hot, with samples 40 and
   23 at 50.34 and 50.09 %. On the present drawing the seeds land on other devices: the
   quiet points of ss_cold samples 17, 27, 30, 35 and 36 and trials of samples 28 and 39 run
   from node sets, every sample gives a figure (doc/corners.rst), and no run of
   ``make corners`` needs them.

Substrate ties of the tail rows
-------------------------------

Symptom
   Three parts of la_core's tail rows lay more than 20 um from a substrate tie, against
   the kit's latch-up rule LU.b: the top 0.9 um of the lower row at (130.73, 21.05) and the
   foot 0.4 um of the upper row at (35.81, 23.2) and (130.73, 23.2). The sign-off's DRC
   passed them, since the kit's deck flags an N+ shape only where no part of it is within
   reach.

Cause
   The tail fingers are 20 um long and the two rows had ties only at the ring below the
   lower row and at the bar above the upper one. Where a tile's side bars were also far, the
   top of the lower row lay 20.9 um from a tie and the foot of the upper row 20.4 um.

Fix
   A ptap bar 0.6 um tall between the tail rows, joined to the ring's side bars, with the
   upper row 0.5 um higher so that its metal1 stands 0.195 um from the gate contacts. The
   cell is 141.5 um tall. ``make ties`` measures each part of the N+ active and finds none
   out of reach; with the bar left out it finds three parts at the tail rows. The signal nets'
   wiring capacitance is unchanged, nbias gains 12 fF to vss, and the core's bandwidth at
   ss_hot stays at 1019 MHz (``signoff run signoff/la_core.toml``). Magic now lists the
   devices in another order, so each mismatch seed lands on other devices: over the same 12
   seeds the raw offset's sigma reads 2.16 mV, against 1.20 mV on the drawing before.
