# Long record through the real-number model

The real-number model (model/colter_ladder_model.sv) steps the five integrators' state equations in time by the trapezoidal rule at 0.5 ns. Each record below drives it with 36 tones of 20 mV, spread evenly on a log scale from 10 kHz to 20 MHz on 1 kHz bins, for 1 ms after the filter has settled, so every tone makes whole periods. The output's spectrum at each tone, over the input's, is compared with the model's own AC response there (the same admittances at s = jw). The code is forced and the block figures are the model bench's at tt.

A tone inside the edge must match the AC's gain within 0.05 dB, and every tone must lie within -60 dB of the AC's complex response, measured against the passband's 0 dB. The trapezoidal rule maps a frequency f to tan(pi f h)/(pi h), 0.03 % high at 20 MHz with h = 0.5 ns, which sets the error at the upper tones. The model is linear and noiseless, so the largest bin off the tones shows only what is left of the settling and the arithmetic.

Run: 2026-12-24 16:15 UTC, 530 s wall time for both records side by side, on the commit "Merge branch 'main' into model" (716b559), `make model-long`. This page is written by measure/model_long.py from the run's records.

## Results

| mode | code | edge | largest gain error inside the edge | largest error against the AC | largest bin off the tones | state |
|---|---|---|---|---|---|---|
| 1 MHz | 12 | 1.0094 MHz | 0.00001 dB | -102.0 dB | -241.1 dBc | met |
| 2 MHz | 12 | 2.0020 MHz | 0.00002 dB | -93.6 dB | -235.0 dBc | met |

## Tones

Gain from the record and its difference from the AC's gain, in dB, in each mode (1 MHz, 2 MHz).

| tone | 1 MHz mode | difference | 2 MHz mode | difference |
|---|---|---|---|---|
| 10 kHz | -0.0720 | -0.00000 | -0.0786 | +0.00000 |
| 12 kHz | -0.0724 | -0.00000 | -0.0787 | +0.00000 |
| 15 kHz | -0.0731 | -0.00000 | -0.0789 | -0.00000 |
| 19 kHz | -0.0744 | -0.00000 | -0.0792 | -0.00000 |
| 24 kHz | -0.0763 | -0.00000 | -0.0797 | -0.00000 |
| 30 kHz | -0.0792 | -0.00000 | -0.0804 | -0.00000 |
| 37 kHz | -0.0835 | -0.00000 | -0.0815 | -0.00000 |
| 46 kHz | -0.0901 | -0.00000 | -0.0833 | -0.00000 |
| 57 kHz | -0.1001 | -0.00000 | -0.0859 | -0.00000 |
| 71 kHz | -0.1156 | -0.00000 | -0.0900 | -0.00000 |
| 88 kHz | -0.1382 | -0.00000 | -0.0962 | -0.00000 |
| 109 kHz | -0.1714 | -0.00000 | -0.1055 | -0.00000 |
| 135 kHz | -0.2188 | -0.00000 | -0.1196 | -0.00000 |
| 168 kHz | -0.2855 | -0.00000 | -0.1412 | -0.00000 |
| 209 kHz | -0.3710 | -0.00000 | -0.1732 | -0.00000 |
| 260 kHz | -0.4664 | -0.00000 | -0.2194 | -0.00000 |
| 323 kHz | -0.5412 | -0.00000 | -0.2832 | -0.00000 |
| 401 kHz | -0.5301 | +0.00000 | -0.3655 | -0.00000 |
| 499 kHz | -0.3308 | +0.00000 | -0.4603 | -0.00000 |
| 619 kHz | 0.0282 | +0.00000 | -0.5390 | -0.00000 |
| 770 kHz | -0.1359 | -0.00000 | -0.5419 | +0.00000 |
| 956 kHz | 0.0691 | +0.00001 | -0.3675 | +0.00000 |
| 1188 kHz | -20.3092 | -0.00016 | 0.0100 | +0.00000 |
| 1477 kHz | -45.5304 | +0.00012 | 0.0012 | -0.00000 |
| 1835 kHz | -50.1895 | -0.00022 | -0.1764 | +0.00002 |
| 2280 kHz | -51.3308 | +0.00025 | -15.7043 | -0.00058 |
| 2833 kHz | -45.1600 | +0.00008 | -48.2715 | +0.00051 |
| 3520 kHz | -43.8444 | +0.00002 | -47.7739 | -0.00057 |
| 4373 kHz | -43.9764 | -0.00004 | -53.7564 | +0.00115 |
| 5434 kHz | -44.7162 | -0.00010 | -46.0686 | +0.00036 |
| 6752 kHz | -45.7111 | -0.00018 | -44.4599 | +0.00008 |
| 8390 kHz | -46.7721 | -0.00028 | -44.5963 | -0.00016 |
| 10425 kHz | -47.8012 | -0.00041 | -45.5131 | -0.00048 |
| 12954 kHz | -48.8238 | -0.00069 | -46.8572 | -0.00095 |
| 16096 kHz | -50.1253 | -0.00161 | -48.4810 | -0.00171 |
| 20000 kHz | -52.4811 | -0.00501 | -50.3439 | -0.00301 |
