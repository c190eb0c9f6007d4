# telmar-limit

telmar-limit is a 1.25 Gb/s limiting amplifier hard macro for the receive path of an
access-network optical transceiver on IHP SG13G2 at 1.2 V. Six rsil-loaded NMOS
differential pairs, biased by a constant-gm beta multiplier whose resistor is rsil like
the loads, amplify the input to a limited swing. An on-chip offset loop senses the chain
output through an rhigh and cap_cmim low-pass filter and corrects the input through a
transconductor that sinks current from the input termination. A CML buffer drives
100 ohm differential. The design adapts the architecture of *A 155 Mbps 0.5 um CMOS
Limiting Amplifier* (Chinese Journal of Semiconductors, vol. 28, no. 2, 2007).

```
              la_core
             +-----------------------------------------------------------+
 inp o---+---+-> S1 -> S2 -> S3 -> S4 -> S5 -> S6 --+-- sp, sn ----------+--> la_buffer --> outp, outn
        50   |                                      |                    |
        +ct  |   ^ correction current               v                    |
        50   |   |                               la_lpf (rhigh, cmim)    |
 inn o---+---+-- la_loop_gm <------ gp, gn <--------+                    |
             +-----------------------------------------------------------+
 la_bias (beta multiplier, start-up) --> nbias, nbuf --> every tail
```

## Results

The figures come from the spec check of `signoff run signoff/telmar_limit.toml` (the second
half of `make test`) on the design as committed, as the fault check (`--only faults`) ran it
on the design without the fault, except where a row names another run. In every deck of
that configuration la_core is simulated from its layout, through the project's extraction
described below. la_bias, la_lpf and la_buffer are schematics, with estimated wire loads
between the blocks; signoff labels the figures "schematic" for that reason. The worst
figure is over the five corners of the locked limits (tt; ss and ff at 1.08 and 1.32 V, -20
and 85 C).

| Figure | Limit | tt | Worst, where | Bench |
|---|---|---|---|---|
| Gain, pins to pins at 100 MHz | 46 dB or more | 49.61 dB | 47.78 dB, ss_hot | ac |
| Gain spread over the corners | 6 dB or less | | 3.97 dB | ac |
| -3 dB bandwidth | 900 MHz or more | 1334 MHz | 1155 MHz, ss_hot | ac |
| Stage gain and pole, S1 | | 8.66 dB, 3.77 GHz | | ac |
| Stage gain and pole, S2 to S6 | | 7.71 to 7.72 dB, 2.36 to 3.40 GHz | | ac |
| Buffer gain and pole | | 2.37 dB, 3.11 GHz | | ac |
| Limiting onset | 4 mVpp or less | 2.48 mVpp | 3.45 mVpp, ff_hot | onset |
| Bit errors, PRBS7 at 1.25 Gb/s, 5 and 600 mVpp | none | 0 | 0 | eye |
| Duty cycle at 5, 50 and 600 mVpp | 45 to 55 % | 49.8, 49.5, 49.9 % | 49.4 %, ff_cold at 50 mVpp | eye |
| Duty cycle, 12 mismatch samples at 5 and 600 mVpp | 45 to 55 % | 49.2 to 50.6 % | | eye |
| Output swing into 100 ohm and 0.3 pF a side | 400 mVppd or more | 585 mVppd | 510 mVppd, ss_cold at 50 mVpp | eye |
| Power while passing data | 32 mW or less | 26.5 mW | | eye |
| Offset-loop lower cutoff | 300 kHz or less | 81.2 kHz | 167 kHz, ff_cold | loop |
| Offset-loop phase margin | 60 degrees or more | 82.7 deg | 76.0 deg, ff_cold | loop |
| Bias start-up | 10 us or less | 2.61 us | 4.61 us, ss_cold | startup |
| Raw input offset, sigma of 12 samples | 2.5 mV (the project's own stretch row) | 3.80 mV (missed) | | offset |
| Open eye at 2.5 Gb/s, 5 and 600 mVpp | no bit errors (stretch) | 0 | | eye |
| Highest gain over the corners | 52 dB or less (stretch) | | 51.74 dB, ff_cold | ac |

The gain and bandwidth at each corner, from the same run with the extracted core and from
`signoff sim signoff/telmar_limit.toml ac --schematic` with la_core's schematic (which
carries no wire loads of its own since the layout replaced them):

| Corner | Gain, extracted | Bandwidth, extracted | Gain, schematic | Bandwidth, schematic |
|---|---|---|---|---|
| tt | 49.61 dB | 1334 MHz | 49.62 dB | 1474 MHz |
| ss_hot | 47.78 dB | 1155 MHz | 47.78 dB | 1300 MHz |
| ss_cold | 50.35 dB | 1380 MHz | 50.35 dB | 1525 MHz |
| ff_cold | 51.74 dB | 1496 MHz | 51.75 dB | 1627 MHz |
| ff_hot | 48.10 dB | 1276 MHz | 48.11 dB | 1413 MHz |

Crossings of process, supply, temperature and passives beyond the locked corners, and
mismatch samples at the slow corners, are recorded in `doc/corners.rst`.

A planted fault, `tests/faults/rs_in_rppd.patch`, draws the core beta multiplier's R_S in
rppd of the same resistance at tt. The gain row must fail, and it does at the cold corners
(44.4 dB at ff_cold, 45.8 dB at ss_cold).

The Verilog-A model and its rows, the planted fault in the filter capacitor, the
loss-of-signal detector and the datasheet are not built yet; `signoff/pending` lists them.

## Layout

la_core (the termination, S1 to S6 and the loop transconductor) is drawn by
`layout/la_core.py`, a klayout.db script that places the kit's PCells. It measures 265 by
138 um. Every pair is common-centroid, built from two-finger units with shared drains in an
ABBA row with dummy fingers at the ends, inside its own ptap ring with its tail beside it.
Each stage's loads lie between dummy resistors, and the neutralizing MIM plates sit beside
the pairs. `signoff run signoff/la_core.toml` checks it with zero DRC errors in the kit's
KLayout deck and an LVS match, and holds the core's own bandwidth, from the pins to sp and
sn with the buffer as its load, to 900 MHz or more (1102 MHz at ss_hot, 1338 MHz at tt).
A planted fault, `tests/faults/crossed_drain_straps.patch`, crosses S1's outputs and must
fail LVS.

![la_core](doc/la_core_layout.png)

Each stage output carries 15.5 fF of extracted wiring (22.6 fF on S1's outputs, 9.5 fF on
sp and sn), and the worst capacitance imbalance between the two nodes of a differential pair
is 0.41 fF, on inp and inn.

### Extraction

Every deck simulates `build/extracted/la_core_merged.spice`, which `make extract` writes
from signoff's Magic extraction with `layout/merge_fingers.py`. Magic writes each finger as a
device of its own; the script merges the fingers of each device into one instance with the
summed width, the finger count and each net's summed junction, and keeps every wiring
capacitor. It also sets pre_layout = 1 on every device, so that each device carries the same
gate terms as in the schematic. Both choices change the bandwidth, as the whole amplifier's
ac bench at ss_hot showed with the bias before R_S was lengthened (see the failure notes):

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

The project needs ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit under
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
| `make corners` | runs the crossed corners and rewrites `doc/corners_table.rst` |
| `make mismatch` | runs twelve mismatch samples of the 5 mVpp eye at ss_hot and ss_cold |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and return |
| inp, inn | input | DC-coupled data, 5 to 600 mVppd at the pins, common mode vdd - 0.20 V to vdd - 0.10 V, 100 ohm differential termination with a decoupled centre tap |
| outp, outn | output | CML with rppd loads to vdd, 400 mVppd or more into 100 ohm differential and 0.3 pF a side |

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks and the eye and onset scripts |
| `measure/` | raw-file reader and the eye, onset and loop measurements |
| `tests/` | tests of the measurements on known waveforms, and of the benches |
| `layout/` | la_core's layout script, its picture and the finger merge of its extraction |
| `corners/` | configurations of the crossed corners and the generator of their table |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, design failure notes, corners and the layout picture |
