# gain_highest, attempt 3: R_S of 1 by 24.6 um (adopted)

R_S (xrs in la_bias_core) was lengthened from rsil 1 um by 23.8 um to 1 um by 24.6 um, from
172.3 to 177.8 ohm at tt. M1 then carries 0.481 mA at tt instead of 0.503 mA, and the
pairs keep M1's density. The length was interpolated between two scratch runs of the ac
bench's deck at 24.5 um (51.89 dB at ff_cold) and 24.8 um (51.46 dB).

```
signoff sim signoff/telmar_limit.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out build/gain_attempt3
```

| Corner | Gain | Bandwidth | Gain before | Bandwidth before |
|---|---|---|---|---|
| tt | 49.61 dB | 1334 MHz | 50.80 dB | 1342 MHz |
| ss_hot | 47.78 dB | 1155 MHz | 48.93 dB | 1166 MHz |
| ss_cold | 50.35 dB | 1380 MHz | 51.57 dB | 1391 MHz |
| ff_cold | 51.74 dB | 1496 MHz | 52.91 dB | 1502 MHz |
| ff_hot | 48.10 dB | 1276 MHz | 49.23 dB | 1283 MHz |

The row is met with 0.26 dB in hand, and the spread is 3.97 dB.

## Binding rows

Each figure below is from `signoff sim` of the adopted la_bias, with la_core extracted and
the other blocks as schematics. The onset, swing and eye runs were given only the corners
and amplitudes named. The offset run used `--samples 0`, so the rows under mismatch were
not run.

```
signoff sim signoff/telmar_limit.toml onset --corner ff_hot,tt -j 2 --out build/gain_a3_onset
signoff sim signoff/telmar_limit.toml eye --corner ss_cold --at vin_mvpp=5 --samples 0 -j 1 --out build/gain_a3_eye_ss_cold
signoff sim signoff/telmar_limit.toml eye --corner tt --at rate_gbps=1.25 --at vin_mvpp=5,600 --samples 0 -j 1 --out build/gain_a3_eye_tt
signoff sim signoff/telmar_limit.toml bias --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1 --out build/gain_a3_bias
signoff sim signoff/telmar_limit.toml startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1 --out build/gain_a3_startup
signoff sim signoff/telmar_limit.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out build/gain_a3_loop
signoff sim signoff/telmar_limit.toml offset --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2 --out build/gain_a3_offset
```

| Row | Limit | Figure, where | Before |
|---|---|---|---|
| onset | 4 mVpp or less | 3.45 mVpp, ff_hot; 2.48 mVpp, tt | 3.00 and 2.17 mVpp |
| swing at 5 mVpp | 400 mVppd or more | 510 mVppd, ss_cold | |
| bias_supply | 1 % or less | 0.34 %, ss_cold | |
| bias_phase_margin | 60 deg or more | 84.5 deg, ss_cold | |
| startup | 10 us or less | 4.61 us, ss_cold | 4.61 us |
| f_low | 300 kHz or less | 167 kHz, ff_cold | 194 kHz |
| phase_margin | 60 deg or more | 76.0 deg, ff_cold | 73.3 deg |
| correction | 15 mV or more | 19.1 mV, ss_hot | |
| function, 5 and 600 mVpp at tt | no bit errors | 0 and 0 | 0 |
| duty, 5 and 600 mVpp at tt | 45 to 55 % | 49.8 and 49.9 % | 49.7 and 49.9 % |

The swing at tt was 585 and 586 mVppd at 5 and 600 mVpp, and the power 26.5 mW at 600 mVpp.
The earlier figures are those of the committed results, where the row had them.
