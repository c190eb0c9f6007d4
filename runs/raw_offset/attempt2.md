# Attempt 2: S1 pair at 192 um by 0.26 um

This attempt lengthens S1's pair as in attempt 1 and also doubles its width. The wider pair
has a smaller threshold term (0.55 mV a device) and a higher gm/Id (17.9 against 14.4 /V),
and the extra gain of S1 divides the share of S2 and the later stages. It targets S1's pair
first and S2 through S1's gain.

## Change

```diff
--- circuits/la_input_stage.spice
+++ circuits/la_input_stage.spice
-xm1 outn inp sourcep vss sg13_lv_nmos w=96u l=0.13u ng=16
-xm2 outp inn sourcen vss sg13_lv_nmos w=96u l=0.13u ng=16
+xm1 outn inp sourcep vss sg13_lv_nmos w=192u l=0.26u ng=32
+xm2 outp inn sourcen vss sg13_lv_nmos w=192u l=0.26u ng=32
```

## Commands

The copy is `git archive HEAD` of branch offset, unpacked into /tmp/off_attempt2 and edited
as above.

```
cd /tmp/off_attempt2
signoff sim signoff/telmar_limit.toml ac --corner ss_hot --schematic -j 3 --out build/ac_ss_hot
signoff sim signoff/telmar_limit.toml offset --corner tt --schematic --samples 12 -j 3 --out build/offset12
signoff sim signoff/telmar_limit.toml offset --corner tt --schematic --samples 100 -j 3 --out build/offset100
python3 /work/wt-offset/runs/raw_offset/sigma.py build/offset100
signoff sim signoff/telmar_limit.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic -j 3 --out build/ac_all
signoff sim corners/crossed.toml tails --corner ss_bcs_cold,ss_bcs_hot --schematic -j 2 --out build/tails
```

## Figures

Schematic of la_core throughout.

| Figure | Committed | Attempt 2 |
|---|---|---|
| Raw offset sigma, 12 samples | 3.11 mV | 1.82 mV |
| Raw offset sigma, 30 samples | 3.44 mV | 1.73 mV |
| Raw offset sigma, 100 samples | 3.62 mV | 1.75 mV |
| Gain at ss_hot | 48.94 dB | 49.50 dB |
| Bandwidth at ss_hot | 1311 MHz | 1190 MHz |
| S1 gain and pole at ss_hot | 8.72 dB, 3.58 GHz | 9.30 dB, 2.45 GHz |
| Gain and bandwidth at tt | 50.80 dB, 1483 MHz | 52.00 dB, 1362 MHz |
| Gain at ff_cold | 52.91 dB | 54.40 dB |
| Gain spread over the corners | 3.98 dB | 4.91 dB |
| Least tail margin, ss_bcs_cold | -24.1 mV (S2) | -34.9 mV (S2) |
| Least tail margin, ss_bcs_hot | -14.6 mV (S2) | -24.3 mV (S2) |
| Pair gate area, both devices | 25.0 um2 | 99.8 um2 |

The correction row stays at 25.3 mV and the gate offset within 0.026 mV of zero over the 12
samples. With the pair's gate overlap and drain junction doubled on a1p and a1n, S1's pole
falls from 3.58 to 2.45 GHz at ss_hot and the amplifier loses 121 MHz. With the usual
145 MHz for the extraction that leaves about 1045 MHz, an estimate, since a wider pair also
brings more wiring on S1's outputs.

The pair needs 32 two-finger units a device at the present 6 um fingers, a row of 52.1 um
against 22.4 um (at most 4100 um2 more, 11 % of la_core), or 12 um fingers in a row of
26.9 um. The tallest finger of the layout frame would then grow from 8 to 12 um and la_core
by about 4 um in height (about 1060 um2, 2.9 %).
