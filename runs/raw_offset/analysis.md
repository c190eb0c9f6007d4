# Raw input offset

The raw_offset row holds the input offset of the chain, with the offset loop open, to a
sigma of 2.5 mV or less over 12 fixed-seed mismatch samples at tt. The offset bench holds
gp and gn at the closed-loop common mode, sweeps the driver and reads the differential
voltage at the pins where the output crosses zero. The committed design gives 3.80 mV on
the extraction. Every figure below is from the offset bench at tt unless it says otherwise.

## Mismatch in the kit

The kit's mismatch libraries give each instance of sg13_lv_nmos four draws:

| Term | Sigma of one instance |
|---|---|
| Threshold voltage | 3.9 mV um / sqrt(W L) |
| Mobility | 0.5 % um / sqrt(W L) |
| Width | 4 nm |
| Length | 2 nm |

The width and length draws are not scaled by the device's size, and one draw serves every
finger of an instance. An rsil instance draws its sheet resistance (1.2 % um / sqrt(W L)) and
its width and length (0.01 um^1.5, each over the square root of the other dimension). Every
instance has a parameter mm_ok, 1 by default, and mm_ok = 0 takes its draws away. With
`--samples N`, signoff loads the kit's mismatch corners (mos_tt_mismatch, res_typ_mismatch
and so on) and runs sample k with `.option seed=k`, so samples 1 to 12 of a longer run are
exactly the row's 12.

## Schematic against extraction

| la_core netlist | 12 samples | 30 samples | 100 samples | 300 samples |
|---|---|---|---|---|
| schematic | 3.11 mV | 3.44 mV | 3.62 mV | 3.59 mV |
| extracted | 3.80 mV | 3.11 mV | 3.31 mV | |

The extraction lists the devices in another order and adds the layout's dummy devices (34
MOS instances against 25), so a seed lands on other devices in each netlist. Over 100
samples the two figures differ by about 9 %, close to the sampling uncertainty of either
(about 7 % at 100 samples, about 20 % at 12), and the schematic serves for the apportioning
below.

## Apportioning

Each group was simulated in a trial copy made by `groups.py`, in which every kit device of
the amplifier has mm_ok = 0 except those of the group. The estimate takes each device's
four terms at its operating point from the offset bench's .op, and refers a stage to the
input through S1's gain of 8.81 dB and 7.93 dB a stage after it (ac bench, schematic, tt,
100 MHz).

| Group | Devices | Estimate | Simulated, schematic | Samples | Share of variance |
|---|---|---|---|---|---|
| S1 pair | xs1.xm1, xm2 | 3.11 mV | 2.93 mV | 300 | 79 % |
| S1 loads | xs1.xrp, xrn | 0.20 mV | 0.23 mV | 100 | 0.5 % |
| S1 degeneration and tails | xs1.xrd, xcd, xtp, xtn | 0.08 mV | 0.10 mV | 100 | 0.1 % |
| S2 | xs2 | 1.39 mV | 1.36 mV | 300 | 17 % |
| S3 to S6 | xs3 to xs6 | 0.61 mV | 0.60 mV | 100 | 3.4 % |
| Transconductor preamp | xgm.xm1, xm2, xmt1, xrp, xrn | 0 | 0.000 mV | 100 | 0 |
| Transconductor output pair | xgm.xm3, xm4, xmt2 | 0 | 0.000 mV | 100 | 0 |
| Termination | xrtp, xrtn, xct | 0 | 0.000 mV | 100 | 0 |
| la_bias, la_lpf, la_buffer | all | | 0.018 mV | 100 | 0 |
| Every device | | 3.47 mV | 3.59 mV | 300 | |

With no device drawn (group none) every sample reads 0.000 mV. The groups' variances add up
to 3.30 mV, 8 % below the run with every device drawn. That gap is about 1.6 times its own
sampling uncertainty, and the groups cover every device of the amplifier. The shares are
taken over that sum.

### S1 pair

S1's pair carries four fifths of the variance because of the length term, which the budget
of 2.5 mV left out. At L = 0.13 um and S1's operating point, 2 nm of extra length raises the
drain current by 2.9 % (near the minimum length the model's current rises with length, the
reverse short-channel effect of the halo implant), and at a gm/Id of 15.2 /V that is 1.90 mV
a device. The threshold term from 3.9 mV um is 1.10 mV a device, and the pair's differential
sigma is 3.11 mV, of which the threshold alone would give 1.56 mV. S2 (32 um by 0.13 um) has
equal threshold and length terms, 1.91 and 1.90 mV a device.

Since one length draw serves a whole instance, a wider pair does nothing to the length term
in this model. A longer one reduces it quickly, and at S1's current the slope of current
against length crosses zero near 0.4 um. `length.py` gives these terms for the sizes tried:

| Stage | W x L (um) | dI/I for 2 nm of L | gm/Id (1/V) | V_T term | L term | Pair, differential |
|---|---|---|---|---|---|---|
| S1 | 96 x 0.13 | 2.88 % | 15.2 | 1.10 mV | 1.90 mV | 3.11 mV |
| S1 | 192 x 0.13 | 3.53 % | 18.6 | 0.78 mV | 1.90 mV | 2.90 mV |
| S1 | 96 x 0.26 | 0.64 % | 14.4 | 0.78 mV | 0.45 mV | 1.28 mV |
| S1 | 192 x 0.26 | 0.89 % | 17.9 | 0.55 mV | 0.50 mV | 1.05 mV |
| S1 | 96 x 0.39 | 0.07 % | 13.2 | 0.64 mV | 0.05 mV | 0.91 mV |
| S1 | 96 x 0.5 | -0.06 % | 12.4 | 0.56 mV | -0.05 mV | 0.80 mV |
| S2 | 32 x 0.13 | 2.05 % | 10.8 | 1.91 mV | 1.90 mV | 3.82 mV |
| S2 | 32 x 0.26 | 0.31 % | 9.9 | 1.35 mV | 0.32 mV | 1.98 mV |

The mobility term is below 0.1 mV in every case. Physically a length error from the edges of
the gate averages over its width, so the kit's model is likely pessimistic for wide devices,
but the row is judged with the kit's model. The extraction merges each device's fingers into
one instance, as in the schematic, so the same holds there.

### Loads, tails and the transconductor

The S1 loads refer to the input through I/G_m of the degenerated pair (80 mV), which gives
0.20 mV for 0.25 % of differential resistance mismatch. A difference between S1's split
tails flows partly through the 51 ohm degeneration resistor, and refers to the input as
that difference times half the resistor, 0.08 mV.

The transconductor's mismatch moves the pins but not the chain's zero crossing, and the
bench reads the pins at that crossing, so the preamp and the output pair give exactly nothing
to this row. Their offset appears in the closed loop instead (gm_offset_mv, a sigma of
0.63 mV at the transconductor's input over the 12 samples).

## Commands

The runs on the committed design, from the project's root:

```
signoff sim signoff/telmar_limit.toml offset --corner tt --samples 12 -j 3 --out build/off_ext12
signoff sim signoff/telmar_limit.toml offset --corner tt --samples 100 -j 3 --out build/off_ext100
signoff sim signoff/telmar_limit.toml offset --corner tt --schematic --samples 12 -j 3 --out build/off_sch12
python3 runs/raw_offset/length.py
```

Each group, and the committed design as a plain `git archive HEAD` copy in
/tmp/off_groups/base:

```
python3 runs/raw_offset/groups.py GROUP /tmp/off_groups/GROUP
cd /tmp/off_groups/GROUP
signoff sim signoff/telmar_limit.toml offset --corner tt --schematic --samples 100 -j 3 --out build/off100
python3 /work/wt-offset/runs/raw_offset/sigma.py build/off100
```

The groups are none, s1pair, s1load, s1tail, s2, s3to6, gmpre, gmout, term and rest. The
base, s1pair and s2 copies also ran `--samples 300 --out build/off300`.

## Attempts

Each attempt changes the schematic in a scratch copy of the project and is recorded in its
own file. The offset sigma is over the first 12, 30 and 100 fixed-seed samples of one run.
The gain and bandwidth are from the ac bench on the schematic at ss_hot, where the committed
schematic gives 48.94 dB and 1311 MHz and the extraction costs about 145 MHz.

| Attempt | Change | Group | Sigma, 12 / 30 / 100 | Gain, ss_hot | Bandwidth, ss_hot | Gain spread |
|---|---|---|---|---|---|---|
| committed | | | 3.11 / 3.44 / 3.62 mV | 48.94 dB | 1311 MHz | 3.98 dB |
| 1 | S1 pair 96 um by 0.26 um | S1 pair | 2.16 / 2.02 / 2.03 mV | 48.49 dB | 1297 MHz | 4.78 dB |
| 2 | S1 pair 192 um by 0.26 um | S1 pair, S2 and later through S1's gain | 1.82 / 1.73 / 1.75 mV | 49.50 dB | 1190 MHz | 4.91 dB |
| 3 | S1 pair 96 um by 0.26 um, S2 pair 32 um by 0.26 um | S1 pair and S2 | 1.52 / 1.64 / 1.66 mV | 47.70 dB | 1220 MHz | 5.34 dB |

All three meet 2.5 mV on the schematic, at 12 and at 100 samples, and keep the schematic's
bandwidth at ss_hot above 1100 MHz. Attempt 1 costs least, 14 MHz and 0.45 dB at ss_hot. With
its sigma of 2.03 mV over 100 samples, a 12-sample figure exceeds 2.5 mV with a probability
of about 12 % (chi-square with 11 degrees of freedom), and the extraction draws other values
than the schematic for the same seeds. Attempts 2 and 3 bring that probability to 2 % and 1 %
at a cost of 121 and 91 MHz.

After attempt 1, S1's pair and S2 carry about equal parts (1.25 and 1.29 mV over 100 samples
each, with S3 to S6 at 0.59 mV), so a further step has to treat S2 as well as S1.

None of the attempts was drawn or extracted, and the eye, onset, loop and bias benches were
not run on them. The layout would need S1's pair row redrawn at the new length, and attempt 3
a tile of its own for S2.
