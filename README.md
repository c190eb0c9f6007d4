# telmar-limit

telmar-limit is a 1.25 Gb/s limiting amplifier hard macro for the receive path of an
access-network optical transceiver on IHP SG13G2 at 1.2 V. Six rsil-loaded NMOS
differential pairs, biased by a constant-gm beta multiplier whose resistor is rsil like
the loads, amplify the input to a limited swing. An on-chip offset loop senses the chain
output through an rhigh and cap_cmim low-pass filter and corrects the input through a
transconductor that sinks current from the input termination. A CML buffer drives
100 ohm differential, and a loss-of-signal detector on the buffer's outputs raises los while
the input is lost. The design adapts the architecture of *A 155 Mbps 0.5 um CMOS
Limiting Amplifier* (Chinese Journal of Semiconductors, vol. 28, no. 2, 2007).

```
              la_core
             +-----------------------------------------------------------+
 inp o---+---+-> S1 -> S2 -> S3 -> S4 -> S5 -> S6 --+-- sp, sn ----------+--> la_buffer --> outp, outn
        50   |                                      |                    |                  |
        +ct  |   ^ correction current               v                    |                  |
        50   |   |                               la_lpf (rhigh, cmim)    |                  |
 inn o---+---+-- la_loop_gm <------ gp, gn <--------+                    |                  |
             +-----------------------------------------------------------+                  |
 la_bias (beta multiplier, start-up) --> nbias, nbuf --> every tail                       la_los --> los
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its limit, worst
figure, corner and source, the model against the transistors, the noise estimate, the
loss-of-signal levels, the plots and what changed from the published design. The figures below
come from the same `make signoff` run, in which la_core is simulated from its extracted layout
and la_bias, la_lpf, la_buffer and la_los are schematics; the worst is over the five corners of
the locked limits.

| Figure | Limit | tt | Worst, where |
|---|---|---|---|
| Gain, pins to pins at 100 MHz | 46 to 52 dB | 50.14 dB | 49.36 dB ss_cold, 50.60 dB ff_cold |
| -3 dB bandwidth | 900 MHz or more | 1246 MHz | 1088 MHz, ss_hot |
| Limiting onset | 4 mVpp or less | 2.36 mVpp | 2.84 mVpp, ff_hot |
| Limiting onset at 1.08 V and 85 C, source 0.1 or 0.2 V below vdd | 4 mVpp or less | 2.99 mVpp | 3.66 mVpp, ff_hot at 0.1 V |
| Limiting onset with the source 0.1 V below vdd | 4 mVpp or less | 2.39 mVpp | 3.09 mVpp, ff_hot |
| Bit errors, PRBS7 at 1.25 Gb/s, 5 and 600 mVpp | none | 0 | 0 |
| Duty cycle, 5 to 600 mVpp and under mismatch | 45 to 55 % | 49.47 to 50.37 % | 49.46 %, ff_cold at 50 mVpp |
| Output swing into 100 ohm and 0.3 pF a side | 400 mVppd or more | 586 mVppd | 501 mVppd, ss_cold |
| Power | 32 mW or less | 26.7 mW | |
| Offset-loop lower cutoff and phase margin | 300 kHz, 60 deg | 85.1 kHz, 82.3 deg | 140 kHz and 78.8 deg, ff_cold |
| Model against transistors, -3 dB bandwidth | 15 % or less | 1.6 % | 7.8 %, ss_hot |
| Amplitude for a bit error ratio of 1e-12, .noise estimate | 5 mVpp or less | 1.55 mVpp | 1.74 mVpp, ss_hot |
| los assert, fraction of the limited swing | 0.55 or more | 0.617 | 0.579, ff_hot |
| los deassert, fraction of the limited swing | 0.9 or less | 0.822 | 0.857, ss_hot |
| los hysteresis | 2 to 6 dB | 2.49 dB | 2.29 dB, ff_cold |
| los edges in the no data, 5 mVpp, no data sequence | one fall and one rise | 0 other | 0 other |
| la_los supply current | 0.4 mA or less | 0.18 mA | 0.23 mA, ff_hot |

Outside CI, `make mismatch` runs the 5 mVpp eye under mismatch at both slow corners;
[doc/corners.rst](doc/corners.rst) gives its figures.

## Loss-of-signal detector

la_los (`circuits/la_los.spice`) watches the buffer outputs and holds los high while the signal
is lost. Two NMOS followers on outp and outn share a source node that follows the higher output,
and 58 kohm of rhigh with 0.6 pF of cap_cmim and the comparator's gate average it with a time
constant near 100 ns at ss_cold. A third follower takes one of two taps of a reference string:
two fingers of the buffer's tail on nbuf, with their drain held near the tail's, draw their
current through rppd from vdd. The taps therefore sit above the output common mode by the buffer's load drop less
a copy of it, a fixed fraction of the limited swing over process and temperature. A two-stage
PMOS-input comparator sets los through three inverters, and los selects the tap, so the trip
level is higher while the signal is lost. los never squelches the output, since the detector
reads the output.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | as the macro's |
| outp, outn | input | the buffer outputs, 11 to 14 fF of load each |
| nbuf | input | la_bias's buffer tail bias |
| los | output | CMOS, high while the signal is lost |

The `los` bench drives la_buffer from S6 itself (la_stage with four units,
fed PRBS7 at 1.25 Gb/s at S5's output common mode), so the buffer sees S6's edges and limited
swing at each corner. The buffer drives the usual 100 ohm and 0.3 pF a side, with la_los on the
outputs and 50 fF on los. After 0.4 us with no data, 44 mV of static offset and 32 mV rms of
noise at the output at tt, injected as current into S6's loads, the amplitude rises slowly
through the deassert level to full drive and falls slowly through the assert level. A DC sweep
of the same circuit places the slow parts, and the post script measures the output's
peak-to-peak over 127-bit windows and the amplitude at each los edge. The limited swing is the
amplitude at full drive. A run takes about 85 s of CPU. la_bias sets nbias and nbuf only in the
operating point, and sources hold them at those values through the sweep, which saves about two
thirds of the run. The specification allows no ideal source between the blocks, so
`signoff/pending` lists the hold until la_bias runs live through the sweep.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Assert, fraction of the limited swing | 0.55 or more | 0.617 | 0.627 | 0.650 | 0.603 | 0.579 |
| Deassert, fraction of the limited swing | 0.9 or less | 0.822 | 0.857 | 0.856 | 0.785 | 0.788 |
| Hysteresis | 2 to 6 dB | 2.49 | 2.71 | 2.39 | 2.29 | 2.67 |
| Assert, referred to the input (mVpp) | | 1.25 | 1.25 | 1.22 | 1.18 | 1.38 |
| Deassert, referred to the input (mVpp) | | 1.94 | 2.05 | 1.92 | 1.75 | 2.15 |
| Supply current (mA) | 0.4 or less | 0.181 | 0.172 | 0.142 | 0.192 | 0.229 |
| Load on outp and outn (fF) | 15 or less | 12.5 | 12.1 | 11.0 | 13.4 | 14.1 |
| los falls after 5 mVpp starts (ns) | | 127 | 144 | 222 | 102 | 75 |
| los rises after it ends (ns) | | 74 | 94 | 85 | 58 | 61 |

The figures come from the `make signoff` run that the datasheet names. The input-referred
levels are the inputs at which the onset bench's swing reaches each fraction of its swing at
600 mVpp. The last two rows come from the whole amplifier's sequence (`los_sequence`): no data
with 11.4 mV of input offset and seeded noise, 500 ns of 5 mVpp PRBS7, then no data, in which
los falls once and rises once at every corner, and with -11.4 mV at tt.

The ramps move the output by about 0.5 dB/us. With the taps held by the planted fault
`tests/faults/los_no_hysteresis.patch`, the hysteresis reads 0.15 to 0.22 dB over the corners,
so each trip point lags its ramp by about 0.1 dB and the hysteresis above reads high by as much
as twice that.

No row holds the detector under mismatch yet; the datasheet gives what eight samples showed,
and `signoff/pending` lists it.

## Layout

la_core (the termination, S1 to S6 and the loop transconductor) is drawn by
`layout/la_core.py`, a klayout.db script that places the kit's PCells. It measures 281.0
by 141.5 um. Every pair is common-centroid, built from two-finger units with shared drains in an
ABBA row with dummy fingers at the ends, inside its own ptap ring with its tail beside it.
A ptap bar between the two tail rows keeps every part of the 20 um tail fingers within 20 um
of a tie (rule LU.b), which `make ties` checks.
Each stage's loads lie between dummy resistors, and the neutralizing MIM plates sit beside
the pairs. `signoff run signoff/la_core.toml` checks it with zero DRC errors in the kit's
KLayout deck and an LVS match, and holds the core's own bandwidth, from the pins to sp and
sn with the buffer as its load, to 900 MHz or more (1019 MHz at ss_hot).
A planted fault, `tests/faults/crossed_drain_straps.patch`, crosses S1's outputs and must
fail LVS.

![la_core](doc/la_core_layout.png)

The sign-off extracts capacitance only, so the wiring is drawn to add negligible resistance.
Every rsil head widens into a pad of via arrays, and every source, drain and tail path has
the cuts and width that its branch current at ff_cold needs under the kit's lifetime rule
(SG13G2 Process Specification, section 2.15, 11 years at 105 C). The script takes these
currents, from `layout/currents.toml`, rounded up. The vdd rail over the loads and the two vss
rails through the tail rows run the length of the cell and are wide enough for half of the
whole supply current. Each vss rail is 5.4 um tall, so that every tail source strip meets it
through a column of 13 Via1 cuts. vss enters at both ends on Metal5, which covers the tail rows
together with Metal4 and meets the rails through via stacks every 5 um. TopMetal1 lies over
the two Metal5 bands, joined to them by TopVia1 arrays three cuts wide every 5 um, and passes
over the centre tap capacitor to reach the left end. The ptap rings join
vss at one point only, so that no tail current flows in their metal1. nbias runs on Metal4
between the tail rows. vdd enters at both ends on TopMetal1, a 20 um band over the vdd rail,
which is doubled on Metal3 to Metal5 with cuts along its whole length. Inner
nets carry text labels with the names that the extraction gives them (xs2_tail, a2p,
xgm_otail and so on).

| Resistor | Body | Vias in series at each end | Wiring, both ends |
|---|---|---|---|
| Termination legs | 48.1 ohm | 117 Via1 and 117 Via2 at the foot, the heads joined by a metal1 and metal2 plate | 0.25 and 0.17 ohm |
| S1 degeneration | 42 ohm | 98 Via1 | 0.35 ohm |
| S1 to S6 loads | 542 ohm | 16 Via1 at the head; 16 each of Via1 to Via3 and 12 Via3 at the foot | 3.4 to 4.2 ohm |
| Preamp load pieces, four a load | 1032 ohm | 8 a level | 1.7 to 8.2 ohm |

The figures are those of the wiring check, which takes the body at 7 ohm a square and counts
each array at 9 ohm a cut and the metal between them, from the head up to the first metal that
branches.

A resistance extraction of the drawing (Magic's per-finger netlist with `parasitics = "rc"`)
is run through the ac bench against the same netlist without resistance. Magic's netlist
takes each supply at one pin, so the pins are also joined to the network at the right end of
the cell. The first drawing had 2.55 um vss rails, Metal5 alone over the tail rows and vdd on
its Metal2 rail, and one of its runs joins every vss node, to separate the supply from the
rest. The tail-source rise is that of the highest tail source at ff_cold. These runs were made
before the tail reference took a share of the rppd reference's current, and were not repeated.

| la_core netlist | Gain, bandwidth at ss_hot | Gain, bandwidth at ff_cold | Stages at ff_cold | Tail-source rise |
|---|---|---|---|---|
| capacitance only | 46.81 dB, 962 MHz | 51.70 dB, 1333 MHz | 7.82 to 7.84 dB | |
| first drawing, fed at the left pins | 45.61 dB, 946 MHz | 49.44 dB, 1319 MHz | 7.39 to 7.49 dB | |
| first drawing, fed at both ends | 46.36 dB, 952 MHz | 50.96 dB, 1330 MHz | 7.64 to 7.74 dB | 2.31 mV |
| first drawing, vss nodes joined | 46.71 dB, 955 MHz | 51.74 dB, 1333 MHz | 7.79 to 7.87 dB | |
| Metal4 and Metal5 over the tail rows, fed at both ends | 46.55 dB, 954 MHz | 51.36 dB, 1332 MHz | 7.72 to 7.80 dB | 1.27 mV |
| present drawing, TopMetal1 added, fed at both ends | 46.58 dB, 953 MHz | 51.42 dB, 1331 MHz | 7.73 to 7.81 dB | 1.07 mV |

The wiring inside the stages moves the gain by 0.1 dB or less. What remains is the rise of
vss at the tails' sources, which takes current off every tail because the tails take nbias
from la_bias. About 0.3 mV of the rise lies between a source and its rail, in the Via1
column and the source strip. The TopMetal1 bands lowered the highest rise from 1.27 to
1.07 mV, and the gain now falls by 0.24 dB at ss_hot and 0.28 dB at ff_cold. Magic's
network joins neighbouring via stacks, 5 um apart under the bands, through about 0.2 ohm,
far more than the sheets between them, so the extraction may overstate what remains. vdd sags by up to 9.3 mV at ff_cold, against 15.7 mV on the first drawing.

Summing every extracted wiring capacitor on a net, each stage output carries 21.3 to 21.6 fF
(30.5 to 30.8 fF on S1's outputs, 14.0 fF on sp and sn), 6 fF more than with single vias,
mostly in the drain stubs and lines that the current rule widens. The two nodes of each stage
output differ by 0.3 fF. The inputs differ by 4.2 fF (32.7 fF on inp, 37.0 fF on inn),
because inn's termination reaches its line below the row on wide metal2 and metal4 and a
metal3 plate.

### Extraction

Every deck simulates `build/extracted/la_core_merged.spice`, which `make extract` writes
from signoff's Magic extraction with `layout/merge_fingers.py`. Magic writes each finger as a
device of its own; the script merges the fingers of each device into one instance with the
summed width, the finger count and each net's summed junction, and keeps every wiring
capacitor. It also sets pre_layout = 1 on every device, so that each device carries the same
gate terms as in the schematic. Both choices change the bandwidth, as the whole amplifier's
ac bench at ss_hot showed on the drawing before S1's pair was lengthened and R_S with it (see
the failure notes):

| la_core netlist | Bandwidth at ss_hot | Stage pole, S3 | One eye at tt |
|---|---|---|---|
| schematic, no wire loads | 1311 MHz | 3.11 GHz | 74 s |
| Magic's, a device for each finger, pre_layout = 0 | 1055 MHz | 2.49 GHz | 457 s |
| merged, pre_layout = 0 | 1548 MHz | 3.45 GHz | |
| merged, pre_layout = 1 (signed off) | 1166 MHz | 2.68 GHz | 100 s |

With pre_layout = 0 the extraction is lighter than the schematic, because the model drops
more gate overlap than Magic's wiring puts back, so pre_layout stays 1. Magic's own netlist
is heavier still, because the kit's lv model divides its outer gate fringe by the finger
count: a device written finger by finger carries that fringe once per finger, where the
schematic's device carries it once. That netlist also meets the bandwidth row, at 1055 MHz.
The eye times are from the first drawing.

## Use

The project needs ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages in `requirements.txt`, and `signoff`, the
project's sign-off tool. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; a last line of
`SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

Run the whole amplifier's PRBS7 eye at the typical corner and 5 mVpp; its figures go to
`build/eye/figures.txt` and a picture of each eye to `build/eye/`:

```
make eye
```

Run the tests and the sign-off, as CI does:

```
make test
```

`make eye CORNER=ss_hot VIN=600` picks another corner and amplitude. Other targets:

| Target | Does |
|---|---|
| `make layout` | draws la_core into `build/layout/la_core.gds` |
| `make extract` | extracts it and merges each device's fingers |
| `make picture` | redraws `doc/la_core_layout.png` from the GDS |
| `make corners` | runs the crossed corners and the onset at every crossing of supply and temperature, and rewrites `doc/corners_table.rst` |
| `make wiring` | checks la_core's cuts and straps against the kit's current-density rule and its resistors (part of `make test`) |
| `make ties` | checks that every part of la_core's N+ active lies within 20 um of a substrate tie (part of `make test`) |
| `make bench-tests` | runs the eye bench's own tests, four whole-amplifier eyes that repeat what the sign-off runs, outside CI |
| `make mismatch` | runs 48 mismatch samples of the 5 mVpp eye at ss_cold and twelve at ss_hot |
| `make model` | compiles the Verilog-A model into `build/model/telmar_limit.osdi` |
| `make model-records` | runs the model's duty sweep, recovery step and PRBS15 eyes at every corner and rewrites `doc/model_records.rst` |
| `make results` | rewrites the datasheet's results table and loss-of-signal levels from the last `make signoff` |
| `make plots` | redraws the datasheet's plots from the last `make signoff` and `make model-records` |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and return |
| inp, inn | input | DC-coupled data, 5 to 600 mVppd at the pins, common mode vdd - 0.20 V to vdd - 0.10 V, 100 ohm differential termination with a decoupled centre tap |
| outp, outn | output | CML with rppd loads to vdd, 400 mVppd or more into 100 ohm differential and 0.3 pF a side |
| los | output | CMOS, high while the input is lost, into 50 fF |

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks, and the eye, onset, loss-of-signal and model scripts |
| `measure/` | raw-file reader and the eye, onset, loop, response and loss-of-signal measurements |
| `model/` | the Verilog-A model, the configuration of its records and the generator of their table |
| `tests/` | tests of the measurements on known waveforms, and of the benches |
| `layout/` | la_core's layout script, the finger merge of its extraction, the wiring and tie checks and the configuration of its currents bench |
| `corners/` | configurations of the crossed corners and the generator of their table |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `runs/` | recorded attempts at the gain_highest and raw_offset rows |
| `doc/` | datasheet, design review, design failure notes, corners, model records and their generators |
