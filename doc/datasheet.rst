telmar-limit datasheet
======================

telmar-limit is a limiting amplifier hard macro for 1.25 Gb/s NRZ data in the receive path of
an access-network optical transceiver, on IHP SG13G2 at 1.2 V. It takes 5 to 600 mVpp from a
transimpedance amplifier and drives a CML output of at least 400 mVppd into 100 ohm
differential. Six rsil-loaded NMOS pairs give about 50 dB of gain and 1.09 GHz or more of
bandwidth, an on-chip offset loop removes the input offset with no external capacitor, and a
constant-gm bias whose resistor is rsil like the loads, with a share of an rppd reference's
current against the pairs' loss of r_o when hot, holds the gain over process and
temperature. A loss-of-signal detector on the output raises los while the input is lost.

.. image:: la_core_layout.png
   :width: 600

The drawn core, la_core, holds the termination, the six stages and the loop's
transconductor in 281.0 by 141.5 um. The bias (la_bias), the loop filter (la_lpf), the
output buffer (la_buffer) and the loss-of-signal detector (la_los) are schematics.

Ports
-----

==========  =========  ===========================================================================
Port        Direction  Description
==========  =========  ===========================================================================
vdd         supply     1.08 to 1.32 V
vss         ground     substrate and return
inp, inn    input      DC-coupled data, 100 ohm differential termination on chip with a decoupled
                       centre tap; the loop's correction current is sunk from these pins
outp, outn  output     CML, rppd loads of 54 ohm to vdd, DC-coupled
los         output     CMOS, high while the input is lost; drives 50 fF
==========  =========  ===========================================================================

Operating conditions
--------------------

=====================================  =============================================================
Condition                              Range
=====================================  =============================================================
Supply                                 1.08 to 1.32 V
Temperature                            -20 to 85 C
Data                                   NRZ, 1.25 Gb/s (2.5 Gb/s at tt as a stretch figure)
Input amplitude at the pins            5 to 600 mVppd
Input common mode                      vdd - 0.20 V to vdd - 0.10 V, from a 50 ohm a side source
Output load                            100 ohm differential and 0.3 pF from each output to vss
Process                                the kit's tt, ss and ff MOS with typical, wcs and bcs passives
=====================================  =============================================================

The five corners at which every figure is held are tt (1.2 V, 27 C), ss_hot and ss_cold (ss MOS,
wcs passives, 1.08 V, 85 and -20 C), and ff_cold and ff_hot (ff MOS, bcs passives, 1.32 V, -20
and 85 C). Crossings beyond them are in ``doc/corners.rst``.

Results
-------

Every figure below comes from ``make signoff`` (``signoff run`` on signoff/la_core.toml and
signoff/telmar_limit.toml) at the commit named in the table, which ended in SIGNOFF PASS for
both. The pending list holds the detector's trip points under mismatch and the held bias of
its bench. "extracted core" means la_core from its extracted layout, with la_bias, la_lpf,
la_buffer and la_los as schematics and estimated wire loads between them. "model" means the
Verilog-A model with its parameters measured in the same run. The locked rows of the
specification come first and the project's own follow (bias_supply to los_current).
core_bandwidth, from la_core's own configuration, closes the table. ``make results``
rewrites it.

.. include:: results_table.rst

The limits not in the table are the specification's gain spread and the power row. The gain
spread, against 6 dB, is 1.24 dB over the five locked corners and 3.8 dB over them with the
eight crossings of ``doc/corners.rst`` (48.1 to 51.9 dB). The gain has been run at those
thirteen conditions only, each with the source 0.2 V below vdd. The power is 26.7 mW at tt,
which the table gives as its worst.

Gain and bandwidth
------------------

.. image:: gain.png
   :width: 500

The gain from the input pins to the output pins of the transistors, extracted core, at the
five corners (ac bench, from 10 MHz). The model's bandwidth comes from the model bench of the
same run, and the schematic column from ``signoff sim signoff/telmar_limit.toml ac
--schematic``, which simulates la_core's schematic with no wire loads of its own.

=======  ========  =================  ==================  ===============  ============
Corner   Gain      Bandwidth,         Bandwidth,          Bandwidth,       Model error
                   extracted core     la_core schematic   model
=======  ========  =================  ==================  ===============  ============
tt       50.14 dB  1246 MHz           1426 MHz            1229 MHz         1.6 %
ss_hot   49.99 dB  1088 MHz           1270 MHz            1005 MHz         7.8 %
ss_cold  49.36 dB  1285 MHz           1469 MHz            1273 MHz         1.1 %
ff_cold  50.60 dB  1404 MHz           1575 MHz            1482 MHz         5.4 %
ff_hot   49.86 dB  1192 MHz           1364 MHz            1184 MHz         0.9 %
=======  ========  =================  ==================  ===============  ============

The model's error is against the transistor bandwidth that the model bench measures on its
own finer sweep, which differs from the ac bench's by 2 MHz or less.

Data
----

.. image:: eyes.png
   :width: 700

PRBS7 eyes of the transistors at tt, extracted core, from the eye bench of the same run.
Each starts from the filter's limiting-mode equilibrium and shows the 127 bits after 64 bits
of settling. The duty cycle at 5, 50 and 600 mVpp lies between 49.46 and 49.92 % at every
corner, and between 49.56 and 50.37 % over the twelve mismatch samples at tt.
``doc/corners.rst`` gives it under mismatch at the slow corners.

.. image:: duty.png
   :width: 500

Duty cycle against input amplitude, from 2 to 1200 mVpp. The lines are the model at each
corner (``make model-records``), solid with no input offset and dashed with 11.4 mV, three
times the raw offset's sigma. The dots are the transistors' eyes at 5, 50 and 600 mVpp from
the sign-off run, which carry no offset. The transistors sit 0.1 to 0.5 % below 50 % with no
offset, an asymmetry that the model's symmetric tanh stages do not have.

After a loud input the loop holds almost none of its correction, because a limited output's
average barely moves with offset. A step from 600 to 5 mVpp with 11.4 mV of input offset
then leaves the output stuck until the filter has moved, 15.1 us at tt and 30.4 us at ss_cold
in the model (``doc/model_records.rst``). The receiver must allow for this after a loud burst.

Model
-----

``model/telmar_limit.va`` is the amplifier as six tanh stages with one pole each, the
buffer, the termination and the offset loop (the filter's R and C, and the transconductor's
gm and range). ``make model`` compiles it with OpenVAF for ngspice. The model bench measures
every parameter at each corner from the transistors in its own runs (the chain's ac and dc
responses in place, the transconductor with the pins held, the filter alone) and runs the
model beside them. Each stage's pole is the one-pole fit of its magnitude from 100 MHz to
the bit rate.

The model was checked against the transistors on more than the bandwidth at tt:

=====================  ===========  =====================  =============================
Figure at tt           Model        Transistors            Transistor bench
=====================  ===========  =====================  =============================
Gain                   50.12 dB     50.14 dB               model bench, ac in place
-3 dB bandwidth        1229 MHz     1248 MHz               model bench, ac in place
Limiting onset         3.00 mVpp    2.36 mVpp              onset
Lower cutoff           96.8 kHz     85.1 kHz               loop
=====================  ===========  =====================  =============================

The model's onset is 23 to 32 % high at every corner, because a tanh stage limits more
softly than a differential pair, which reaches its full swing at a finite input. Its lower
cutoff is 10 to 20 % high because its loop has one pole, so the edge falls at the loop's
crossover, where the transistors' second loop pole (phase margin 79 to 85 degrees) puts it
lower.

The model's DDJ at PRBS15 and 5 mVpp is 11.4 to 29.5 ps, ff_hot the worst, and 0.4 ps or
less at 600 mVpp. It comes mostly from the loop's high-pass edge, because a PRBS15 period
at 1.25 Gb/s carries energy down to 38 kHz. At 2.5 Gb/s, where the period is half as long,
the DDJ at 5 mVpp falls to 6.0 to 16.3 ps.

Noise
-----

The noise bench runs .noise on the whole amplifier, extracted core, from 1 kHz to 20 GHz,
with the driver's 50 ohm resistors silent and the on-chip termination noisy. The output noise
is referred to the pins by the gain at 100 MHz, so the amplifier's own response sets the band.
The amplitude for a bit error ratio of 1e-12 is 14.1 times the rms input noise. These are
estimates from .noise, because ngspice's devices make no noise in a transient.

=======  ==============  ===========================
Corner   Input noise     Amplitude for 1e-12
=======  ==============  ===========================
tt       110 uV rms      1.55 mVpp
ss_hot   123 uV rms      1.74 mVpp
ff_cold  99 uV rms       1.40 mVpp
=======  ==============  ===========================

The figure relies on the kit's resistors making noise. A test (tests/test_noise_models.py)
runs one rsil and one rhigh resistor of the design's sizes through .noise and finds 4kTR
within 10 %. The MOS devices give about two thirds of the noise at tt, S1's pair the largest
share, then the loop's preamp, S1's loads and S1's degeneration resistor (noise bench at
tt, contributions integrated device by device, on the design before S1's pair was lengthened).

Loss of signal
--------------

la_los watches outp and outn and holds los high while the input is lost. Two NMOS followers
share a source node that follows the higher of the two outputs, so that it reads the output's
amplitude whichever bit is sent, and 58 kohm of rhigh with 0.6 pF of cap_cmim average that node
with a time constant near 100 ns. A third follower takes one of two taps of a reference string.
Two fingers of the buffer's own tail, on nbuf, draw their current through rppd, the buffer's
load material, so the taps sit above the output common mode by a fixed fraction of the limited
swing over process and temperature. A PMOS-input comparator drives los through three inverters,
and los selects the upper tap while the signal is lost, which gives the hysteresis.

The output is never squelched from los. The detector reads the output, so a squelch driven by
los would hide the very signal that must clear it, and the two together would either oscillate
at a few megahertz or hold the output off. Squelch belongs downstream, in the clock and data
recovery.

.. image:: los.png
   :width: 500

los against the output amplitude at tt, from the los bench of the run named under Results.
That bench drives la_buffer from S6 itself, with the usual 100 ohm and 0.3 pF output load and
50 fF on los, and ramps the amplitude slowly up through the deassert level and down through the
assert level. la_bias sets nbias and nbuf in the bench's operating point, and the sweep then
holds them at those values with sources, which the specification does not allow between the
blocks. That hold stays on the pending list until la_bias runs live through the sweep. Each trip point is a fraction of the output amplitude at full drive
(the limited swing). The input-referred levels are the input amplitudes at which the onset
bench's swing reaches the same fractions of its swing at 600 mVpp.

.. include:: los_levels_table.rst

The assert level stays at 1.18 mVpp or more (ff_cold) and the deassert level at 2.15 mVpp or
less (ff_hot), near the amplifier's noise (1.40 to 1.74 mVpp for a bit error ratio of
1e-12) and well below the 5 mVpp from which data is specified. la_los draws 0.14 to 0.23 mA and loads each
output with 11 to 14 fF.

The whole amplifier runs the sequence that a receiver sees: no data with 11.4 mV of input
offset (three times the raw offset's sigma) and seeded noise sized from the noise bench, then
500 ns of 5 mVpp PRBS7, then no data again. The sequence starts from the closed-loop operating
point, where the loop has already removed the offset, so it checks the noise and the loop's
residual offset. At every corner los falls once while the data lasts and rises once after it,
with no other edge, and its levels lie within 0.001 % of the rails.

=======  ===========================  ===========================
Corner   Deassert after data starts   Assert after data ends
=======  ===========================  ===========================
tt       127 ns                       74 ns
ss_hot   144 ns                       94 ns
ss_cold  222 ns                       85 ns
ff_cold  102 ns                       58 ns
ff_hot   75 ns                        61 ns
=======  ===========================  ===========================

With -11.4 mV of offset at tt los falls after 129 ns and rises after 71 ns.

After a loud input the filter holds almost none of the correction, so when the input stops the
chain settles on the rail that its offset picks. The full-wave detector reads that rail as
signal, and los stays low until the loop has slewed the chain off it. With 11.4 mV of offset
the model's record of 600 mVpp followed by silence gives 6.0 us (ff_hot) to 22.0 us (ss_cold)
until the chain output leaves its rail (``doc/model_records.rst``). The detector then asserts
within the 58 to 94 ns above, so los rises within 23 us of the end of a loud burst at every
corner, against the 100 us that optical modules allow.

The trip points are not yet held under mismatch. Eight fixed-seed samples of the los bench at
tt, run with the former 162 kohm filter, moved them together by 4.5 % (deassert) and 6.7 %
(assert) one sigma, while the hysteresis stayed within 2.4 to 3.0 dB; two of the eight put the
assert below 0.55 of the limited swing. By the area scaling of threshold mismatch, most of the
spread comes from the followers, whose size the 15 fF load budget caps, and from the tail
copy. No row holds the detector under mismatch yet, and it stays on the pending list.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, and ``make signoff``
requires that it turns a passing item into a failing one. All four were caught in the run
named under Results.

The patches are in tests/faults/.

=====================  ==============================================  ==================================
Patch                  Slip                                            Caught by
=====================  ==============================================  ==================================
rs_in_rppd             la_bias's R_S drawn in rppd at the same 183     spec:gain, 45.22 dB at ff_cold
                       ohm at tt, so gm no longer tracks the rsil
                       loads
filter_cap_tenth       la_lpf's capacitor at a tenth of its area, so   spec:model_f_low, 560 to 1646 kHz
                       the model's lower cutoff rises tenfold          over the five corners
los_no_hysteresis      la_los's tap switches held, so the reference    spec:los_hysteresis, 0.15 to
                       stays on the deassert tap and both trip points  0.21 dB over the five corners
                       meet
crossed_drain_straps   S1's drain straps crossed in la_core's layout   lvs of la_core
=====================  ==============================================  ==================================

Changes from the published design
---------------------------------

The architecture is that of *A 155 Mbps 0.5 µm CMOS Limiting Amplifier* (Chinese Journal of
Semiconductors, vol. 28, no. 2, 2007): six cascaded resistor-loaded differential pairs, a CML
output buffer and a DC offset cancellation loop. Its abstract, section 3 and Table 1 give
the figures in the middle column.

============  ============================================  ====================================================
Item          Published design                              telmar-limit
============  ============================================  ====================================================
Process       0.5 um CMOS, 3.3 V                            SG13G2 sg13_lv devices, 1.08 to 1.32 V
Bit rate      155 Mb/s, 137 MHz bandwidth in simulation     1.25 Gb/s, 1088 MHz or more extracted
Gain          74 dB, down to 44 dB by an off-chip resistor  49.4 to 50.6 dB over the locked corners and 48.1 to 51.9 dB with the crossings, fixed
Bias          PTAT current, 10 dB of gain change over PVT   constant-gm beta multiplier with an rsil R_S and a share of an rppd reference, 1.2 dB of spread over the locked corners and 3.8 dB with the crossings
Offset loop   10 uF external capacitor, 3.68 kHz cutoff     6.85 Mohm and 20 pF on chip, 140 kHz or less
Input         no 50 ohm termination                         100 ohm differential on chip
Output        950 mVpp single-ended, AC-coupled 50 ohm      501 mVppd or more into 100 ohm and 0.3 pF a side
Power         198 mW                                        26.7 mW at tt
============  ============================================  ====================================================

**Supply and followers.** The published design already leaves out source followers between
stages, because their body effect costs too much headroom at 3.3 V. At 1.2 V there is less
still: a pair's V_GS, its tail and the stage's swing must fit in 1.08 V at the slow cold
corner. Each stage's limited output is therefore held to a differential peak of about 0.58 V,
and the loop has no followers either. The bandwidth that followers would have bought comes from MIM
neutralizing capacitors on S2 to S6 and a capacitive degeneration zero in S1.

**Loads and bias.** The published design compensates gm against temperature with a PTAT
current, and its gain still moves by 10 dB over PVT. Here the loads and the beta
multiplier's R_S are both rsil, and S2 to S6 run at the beta multiplier's current density
and length, so a stage's gm R_D is a ratio of two rsil resistors. A pair's r_o falls with
temperature, so the tail reference takes 18 of its 60 uA at tt from the buffer's rppd beta
multiplier, whose current rises with temperature where the rsil one falls, and gm R_D rises
when hot. S1's pair runs at twice the stages' length for offset.

**Offset loop.** A 10 uF capacitor has no on-chip equivalent. The filter is 6.85 Mohm of
rhigh in each leg, split into 24 pieces so that each leg puts only about 4 fF on the chain
output, and 20 pF of cap_cmim between gp and gn. A transconductor sinks the correction
current from the input termination, so the input needs no follower to set its operating
point. The lower cutoff rises from 3.68 kHz to at most 140 kHz, which costs DDJ at PRBS15
and a recovery time after loud bursts, both shown above.

**Buffer.** The output stays CML. The output pair that drives 100 ohm and 0.3 pF a side
would load S6 too heavily, so an RC-degenerated pre-driver stands between them. The rppd
loads get their own beta multiplier with an rppd R_S.

**Corners and mismatch.** The published figures are one packaged chip's, which its authors
place at a fast corner. telmar-limit is held at five corners with the extracted core, at
crossed corners beyond them, and over twelve fixed-seed mismatch samples of the duty cycle
and the raw offset. There is no trim.

Records
-------

================================  ==================================================================
Document                          Contents
================================  ==================================================================
``doc/model_records.rst``         the model's duty sweep, recovery step and PRBS15 eyes at 1.25 and
                                  2.5 Gb/s at every corner (``make model-records``)
``doc/corners.rst``               crossed corners and slow-corner mismatch (``make corners``,
                                  ``make mismatch``)
``doc/failures.rst``              design failures, each with its cause and fix
``doc/design_review.rst``         the plan's review
================================  ==================================================================

``doc/plots.py`` draws the plots on this page from the runs named above (``make plots``).
