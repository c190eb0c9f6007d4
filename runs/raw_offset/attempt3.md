# Attempt 3: S1 and S2 pairs at 0.26 um

With S1's pair at 0.26 um (attempt 1), S2 carries as much of the offset as S1's pair. This
attempt also lengthens S2's pair to 0.26 um at its width of 32 um, which takes S2's pair from
3.82 to 1.98 mV at its own input. S3 to S6 keep 0.13 um, so la_stage takes the pair length as
a parameter. It targets S1's pair and S2.

## Change

```diff
--- circuits/la_input_stage.spice
+++ circuits/la_input_stage.spice
-xm1 outn inp sourcep vss sg13_lv_nmos w=96u l=0.13u ng=16
-xm2 outp inn sourcen vss sg13_lv_nmos w=96u l=0.13u ng=16
+xm1 outn inp sourcep vss sg13_lv_nmos w=96u l=0.26u ng=16
+xm2 outp inn sourcen vss sg13_lv_nmos w=96u l=0.26u ng=16
--- circuits/la_stage.spice
+++ circuits/la_stage.spice
-.subckt la_stage vdd vss inp inn outp outn nbias units=1
+.subckt la_stage vdd vss inp inn outp outn nbias units=1 pair_length=0.13u
-xm1 outn inp tail vss sg13_lv_nmos w={8u*units} l=0.13u ng={4*units}
-xm2 outp inn tail vss sg13_lv_nmos w={8u*units} l=0.13u ng={4*units}
+xm1 outn inp tail vss sg13_lv_nmos w={8u*units} l={pair_length} ng={4*units}
+xm2 outp inn tail vss sg13_lv_nmos w={8u*units} l={pair_length} ng={4*units}
--- circuits/la_core.spice
+++ circuits/la_core.spice
-xs2 vdd vss a1p a1n a2p a2n nbias la_stage units=4
+xs2 vdd vss a1p a1n a2p a2n nbias la_stage units=4 pair_length=0.26u
```

## Commands

The copy is `git archive HEAD` of branch offset, unpacked into /tmp/off_attempt3 and edited
as above.

```
cd /tmp/off_attempt3
signoff sim signoff/telmar_limit.toml ac --corner ss_hot --schematic -j 3 --out build/ac_ss_hot
signoff sim signoff/telmar_limit.toml offset --corner tt --schematic --samples 12 -j 3 --out build/offset12
signoff sim signoff/telmar_limit.toml offset --corner tt --schematic --samples 100 -j 3 --out build/offset100
python3 /work/wt-offset/runs/raw_offset/sigma.py build/offset100
signoff sim signoff/telmar_limit.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic -j 3 --out build/ac_all
signoff sim corners/crossed.toml tails --corner ss_bcs_cold,ss_bcs_hot --schematic -j 2 --out build/tails
```

## Figures

Schematic of la_core throughout.

| Figure | Committed | Attempt 3 |
|---|---|---|
| Raw offset sigma, 12 samples | 3.11 mV | 1.52 mV |
| Raw offset sigma, 30 samples | 3.44 mV | 1.64 mV |
| Raw offset sigma, 100 samples | 3.62 mV | 1.66 mV |
| Gain at ss_hot | 48.94 dB | 47.70 dB |
| Bandwidth at ss_hot | 1311 MHz | 1220 MHz |
| S1 gain and pole at ss_hot | 8.72 dB, 3.58 GHz | 8.28 dB, 2.67 GHz |
| S2 gain and pole at ss_hot | 7.64 dB, 3.11 GHz | 6.86 dB, 3.00 GHz |
| Gain and bandwidth at tt | 50.80 dB, 1483 MHz | 50.62 dB, 1393 MHz |
| Gain at ff_cold | 52.91 dB | 53.04 dB |
| Gain spread over the corners | 3.98 dB | 5.34 dB |
| Least tail margin, ss_bcs_cold | -24.1 mV (S2) | -15.7 mV (S3) |
| Least tail margin, ss_bcs_hot | -14.6 mV (S2) | -3.4 mV (S3) |
| Pair gate area, S1 and S2 | 33.3 um2 | 66.6 um2 |

The correction row stays at 25.3 mV and the gate offset within 0.020 mV of zero over the 12
samples. S2's longer gate loads a1p and a1n and takes S1's pole from 3.58 to 2.67 GHz at
ss_hot, and S2's gain falls by 0.78 dB with its gm/Id. At 0.26 um S2 needs less V_GS than at
0.13 um, so its tail gains about 50 mV of margin at both bcs crossings and S3's tail becomes
the least.

S1's pair row grows from 22.4 to 26.9 um as in attempt 1, and S2's from 17.6 to 22.1 um. S2
then needs a tile of its own, since the layout places one la_stage tile five times. If the
rows set the tiles' widths, la_core grows by at most 1220 um2, 3.3 %.
