# gain_highest, attempt 1: R_S of 1 by 24.2 um

The core beta multiplier's R_S (xrs in la_bias_core) was lengthened from rsil 1 um by
23.8 um to 1 um by 24.2 um, 1.7 % more resistance. The length came from gm following 1/R_S
in each of the six stages, which would take the 0.91 dB over the row off the chain.

```
signoff sim signoff/telmar_limit.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out build/gain_attempt1
```

| Corner | Gain | Bandwidth |
|---|---|---|
| tt | 50.20 dB | 1338 MHz |
| ss_hot | 48.35 dB | 1160 MHz |
| ss_cold | 50.96 dB | 1385 MHz |
| ff_cold | 52.32 dB | 1499 MHz |
| ff_hot | 48.66 dB | 1280 MHz |

The row was missed by 0.32 dB at ff_cold. Each stage lost about 1.1 % of gain rather than 1.7 %,
because the tail current falls twice as fast as gm and the pairs' r_o rises with it. The
spread stayed at 3.97 dB.
