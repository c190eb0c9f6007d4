# Attempt 1: S1 pair at 0.26 um

S1's pair carries 79 % of the raw offset's variance, most of it from the kit's 2 nm length
draw. This attempt doubles the pair's length at the same width and current, which takes the
length term of a device from 1.90 to 0.45 mV and the threshold term from 1.10 to 0.78 mV.

## Change

```diff
--- circuits/la_input_stage.spice
+++ circuits/la_input_stage.spice
-xm1 outn inp sourcep vss sg13_lv_nmos w=96u l=0.13u ng=16
-xm2 outp inn sourcen vss sg13_lv_nmos w=96u l=0.13u ng=16
+xm1 outn inp sourcep vss sg13_lv_nmos w=96u l=0.26u ng=16
+xm2 outp inn sourcen vss sg13_lv_nmos w=96u l=0.26u ng=16
```

## Commands

The copy is `git archive HEAD` of branch offset, unpacked into /tmp/off_attempt1 and edited
as above.

```
cd /tmp/off_attempt1
signoff sim signoff/telmar_limit.toml ac --corner ss_hot --schematic -j 3 --out build/ac_ss_hot
signoff sim signoff/telmar_limit.toml offset --corner tt --schematic --samples 12 -j 3 --out build/offset12
signoff sim signoff/telmar_limit.toml offset --corner tt --schematic --samples 100 -j 3 --out build/offset100
python3 /work/wt-offset/runs/raw_offset/sigma.py build/offset100
signoff sim signoff/telmar_limit.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic -j 3 --out build/ac_all
signoff sim corners/crossed.toml tails --corner ss_bcs_cold,ss_bcs_hot --schematic -j 2 --out build/tails

cd /work/wt-offset
python3 runs/raw_offset/groups.py s1pair /tmp/off_groups/a1_s1pair /tmp/off_attempt1
python3 runs/raw_offset/groups.py s2 /tmp/off_groups/a1_s2 /tmp/off_attempt1
python3 runs/raw_offset/groups.py s3to6 /tmp/off_groups/a1_s3to6 /tmp/off_attempt1
```

Each group copy then ran the offset bench with `--samples 100` as above.

## Figures

Schematic of la_core throughout.

| Figure | Committed | Attempt 1 |
|---|---|---|
| Raw offset sigma, 12 samples | 3.11 mV | 2.16 mV |
| Raw offset sigma, 30 samples | 3.44 mV | 2.02 mV |
| Raw offset sigma, 100 samples | 3.62 mV | 2.03 mV |
| Gain at ss_hot | 48.94 dB | 48.49 dB |
| Bandwidth at ss_hot | 1311 MHz | 1297 MHz |
| S1 gain and pole at ss_hot | 8.72 dB, 3.58 GHz | 8.28 dB, 3.47 GHz |
| Gain and bandwidth at tt | 50.80 dB, 1483 MHz | 50.96 dB, 1472 MHz |
| Gain at ff_cold | 52.91 dB | 53.27 dB |
| Gain spread over the corners | 3.98 dB | 4.78 dB |
| Least tail margin, ss_bcs_cold | -24.1 mV (S2) | -31.4 mV (S2) |
| Least tail margin, ss_bcs_hot | -14.6 mV (S2) | -20.7 mV (S2) |
| Pair gate area, both devices | 25.0 um2 | 49.9 um2 |

The correction row stays at 25.3 mV and the gate offset within 0.031 mV of zero over the 12
samples. S1's gain rises by 0.17 dB at tt and falls by 0.44 dB at ss_hot. At ss_bcs_cold
S1's source nodes sit 69 mV higher than before and S2's tail node 7 mV lower.

By the layout script's pitch (0.38 um plus the length a finger) S1's pair row grows from 22.4
to 26.9 um. If that row sets the width of S1's tile, la_core grows by at most 610 um2, 1.7 %
of its 265 by 138 um.

With S1's pair at 0.26 um, S1's pair and S2 give 1.25 and 1.29 mV over 100 samples each, and
S3 to S6 give 0.59 mV.
