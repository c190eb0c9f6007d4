Corners beyond the locked set
=============================

The locked corners pair slow MOS with high-resistance passives and fast MOS with
low-resistance ones, at the supply and temperature that make each worst for speed. The
specification's ranges allow other crossings too. Each block's shortest benches were run once
at eight of them, with la_core from its extraction as in every sign-off deck, and the tail
nodes of the chain and the buffer were read at every locked corner and crossing. The
limiting onset was run at all twenty crossings of the supply and temperature ends with tt,
ss and ff MOS and their passives, at both ends of the input common mode.

.. code-block:: none

   make corners      # crossings and onsets, about 47 minutes at JOBS=8
   make mismatch     # 48 fixed-seed samples of the 5 mVpp eye at ss_cold and twelve at ss_hot

Both targets rewrite ``doc/corners_table.rst`` with ``corners/table.py``. The crossings are the
corners of ``corners/crossed.toml``, which holds the specification's limits as rows of its own
(the tail margin is printed and judged by no limit). The benches are la_bias's bias and
startup, la_core with la_lpf's ac and loop, and the whole amplifier's eye at 5 and 600 mVpp,
which also covers la_buffer. The tails bench reads each tail node at the closed-loop
operating point, the least margin of a stage tail's drain-source voltage over its saturation
voltage, and a stage tail's current against sixteen reference fingers. It names schematic
devices, so it runs on the schematic; an operating point needs no parasitics. The onset
crossings are the corners of ``corners/onset.toml``. The tables below come from
``make corners`` and ``make mismatch`` on c73e4ee.

.. include:: corners_table.rst

Every row of the first table holds at each of its crossings, and the limiting onset holds at
all twenty crossings at both ends of the common mode, at 3.66 mVpp or less. The onset is
highest at 1.08 V and 85 C with low-resistance passives, where the limited swing is largest,
and the source 0.1 V below vdd adds up to 10 %. The slow-MOS crossings with low-resistance
passives are the hardest on headroom: the beta multiplier raises every tail there, the
stage common mode falls while V_GS rises, and at 1.08 V and 85 C S2's tail sits 22 mV inside
triode and the other stage tails within 6 mV of it. The stage current there is 8 % below the
reference, yet the gain is 48.5 dB and the chain passes data at 5 and 600 mVpp. The lowest
bandwidth of all is at a crossing, 1058 MHz with fast MOS and high-resistance passives at
1.08 V and 85 C, against 1088 MHz at ss_hot. Over the eight crossings of the first table and
the locked corners the gain runs from 48.1 dB (slow MOS, low-resistance passives, 1.08 V,
-20 C) to 51.9 dB (fast MOS, high-resistance passives, 1.32 V, -20 C), a spread of 3.8 dB.
The gain has not been run at the other crossings of the onset table, nor with the source
0.1 V below vdd.

The mismatch samples move every tail together, because the bias references are shared. The
swing's lowest sample and its mean less three sigma are both compared with the 400 mVppd
limit at ss_cold, the corner with the smallest nominal swing, where 48 samples are run. All
48 give a lowest swing of 446 mVppd (sample 30), a mean of 491 mVppd, a sigma of 18.1 mVppd
and a mean less three sigma of 437 mVppd. At ss_hot the twelve samples give a lowest swing of
539 mVppd and a mean less three sigma of 520 mVppd. The duty cycle lies between 49.04 and
50.49 % at ss_cold and between 49.41 and 50.60 % at ss_hot, and the duty rows hold over the
twelve samples at tt. Where a draw's operating point needs it, the eye bench starts from node
sets, as the failure notes say.
