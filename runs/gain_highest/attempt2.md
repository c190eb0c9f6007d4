# gain_highest, attempt 2: tail reference mirror 5 % smaller

R_S was left at 1 by 23.8 um, and the PMOS that feeds the tail reference (xm5 in
la_bias_core) was narrowed from 40 um to 38 um. Every tail then carries 5 % less than an
eighth of M1's current, so the pairs run below M1's current density.

```
signoff sim signoff/telmar_limit.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out build/gain_attempt2
```

| Corner | Gain | Bandwidth |
|---|---|---|
| tt | 49.51 dB | 1333 MHz |
| ss_hot | 47.67 dB | 1154 MHz |
| ss_cold | 50.27 dB | 1379 MHz |
| ff_cold | 51.65 dB | 1496 MHz |
| ff_hot | 47.99 dB | 1276 MHz |

The row was met, with 0.35 dB in hand. The spread was 3.98 dB, as before the change, so the
pairs' lower density bought no tracking over temperature. It was not adopted, because
it leaves the pairs off M1's density, which the stage schematics rely on for gm to follow
1/R_S. The other rows were not run on this attempt.
