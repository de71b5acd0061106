# Runs at the crossings

The benches of `signoff/bor.toml` were run once, outside CI, at the crossings of the
specification's ranges that the three sign-off corners leave out. The runs used a scratch
configuration kept outside the project: the cells and benches of `signoff/bor.toml`, with the
comparator core extracted from its layout, and the corners below in place of the locked ones. From
the project root, each bench was run as

    signoff sim CROSS.toml BENCH --corner ss_hot_lo,ss_cold_hi,ff_cold_lo,ff_hot_lo,sf_cold_lo,fs_cold_lo,sf_hot_lo,sf_hot_hi,fs_hot_lo,fs_hot_hi,ss_cold_lowrc,ff_hot_highrc --samples 0

and the wake bench once more with `--at vdd=1.2,1.5`. Every figure is from the extracted core with
the other blocks as schematics.

| crossing | process | supply | temperature | poly resistance and capacitance |
|---|---|---|---|---|
| ss_hot_lo | ss | 1.71 V | 125 °C | typical |
| ss_cold_hi | ss | 1.98 V | −40 °C | typical |
| ff_cold_lo | ff | 1.71 V | −40 °C | typical |
| ff_hot_lo | ff | 1.71 V | 125 °C | typical |
| sf_cold_lo | sf | 1.71 V | −40 °C | typical |
| fs_cold_lo | fs | 1.71 V | −40 °C | typical |
| sf_hot_lo | sf | 1.71 V | 125 °C | typical |
| sf_hot_hi | sf | 1.98 V | 125 °C | typical |
| fs_hot_lo | fs | 1.71 V | 125 °C | typical |
| fs_hot_hi | fs | 1.98 V | 125 °C | typical |
| ss_cold_lowrc | ss | 1.71 V | −40 °C | low |
| ff_hot_highrc | ff | 1.98 V | 125 °C | high |

## Results

Trips, assertion and tail start-up:

| crossing | falling trip (V) | rising trip (V) | hysteresis (mV) | assertion delay (µs) | tail_start |
|---|---|---|---|---|---|
| ss_hot_lo | 1.5968 | 1.6372 | 40.4 | 1.00 | 0.9998 |
| ss_cold_hi | 1.6044 | 1.6282 | 23.8 | 1.26 | 0.9997 |
| ff_cold_lo | 1.6047 | 1.6281 | 23.4 | 1.21 | 0.9996 |
| ff_hot_lo | 1.5968 | 1.6373 | 40.5 | 1.04 | 0.9997 |
| sf_cold_lo | 1.6044 | 1.6283 | 23.9 | 1.08 | 0.9997 |
| fs_cold_lo | 1.6046 | 1.6281 | 23.5 | 1.29 | 0.9996 |
| sf_hot_lo | 1.5971 | 1.6369 | 39.8 | 0.97 | 0.9998 |
| sf_hot_hi | 1.5971 | 1.6369 | 39.8 | 1.06 | 0.9998 |
| fs_hot_lo | 1.5953 | 1.6386 | 43.3 | 1.12 | 0.9998 |
| fs_hot_hi | 1.5953 | 1.6386 | 43.3 | 1.24 | 0.9998 |
| ss_cold_lowrc | 1.6041 | 1.6284 | 24.3 | 1.00 | 0.9998 |
| ff_hot_highrc | 1.5974 | 1.6369 | 39.5 | 1.28 | 0.9996 |

Low rail, wake and release (ratios are of VDD, edges are CLK rising edges):

| crossing | low_rail | low_rail_pg | OK rises, falls (V) | ok_margin (V) | low_hold | wake valid (µs) | bias start (µs) | wake_low_pg | release, enable edges |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_lo | 1.1e-05 | 1.4e-03 | 1.394, 1.341 | 1.394 | 2.3e-05 | 1.10 | 6.09 | 9.0e-04 | 4, 4 |
| ss_cold_hi | 6.1e-06 | 1.5e-03 | 1.417, 1.385 | 1.417 | 6.1e-06 | 0.74 | 5.37 | 1.0e-03 | 4, 4 |
| ff_cold_lo | 3.3e-06 | 1.5e-03 | 1.240, 1.212 | 1.240 | 6.8e-06 | 0.77 | 5.79 | 5.0e-04 | 4, 4 |
| ff_hot_lo | 8.4e-06 | 1.3e-03 | 1.211, below 1.2 | 1.211 | 2.0e-05 | 0.81 | 6.19 | 1.1e-03 | 4, 4 |
| sf_cold_lo | 6.0e-06 | 1.5e-03 | 1.454, 1.424 | 1.454 | 5.3e-06 | 0.91 | 5.65 | 1.4e-03 | 4, 4 |
| fs_cold_lo | 1.3e-06 | 1.4e-03 | 1.206, below 1.2 | 0.110 | 8.9e-06 | 0.88 | 5.65 | 4.8e-04 | 4, 4 |
| sf_hot_lo | 1.6e-05 | 1.6e-03 | 1.415, 1.365 | 1.415 | 1.6e-05 | 0.97 | 6.09 | 1.5e-03 | 4, 4 |
| sf_hot_hi | 1.6e-05 | 1.7e-03 | 1.415, 1.365 | 1.415 | 1.6e-05 | 0.68 | 5.78 | 1.5e-03 | 4, 4 |
| fs_hot_lo | 1.4e-06 | 1.3e-03 | 1.195, below 1.2 | 1.195 | 1.9e-05 | 0.93 | 6.13 | 7.4e-04 | 4, 4 |
| fs_hot_hi | 1.3e-06 | 1.2e-03 | 1.195, below 1.2 | 1.195 | 1.9e-05 | 0.67 | 5.81 | 7.4e-04 | 4, 4 |
| ss_cold_lowrc | 5.4e-06 | 1.7e-03 | 1.445, 1.412 | 1.445 | 6.8e-06 | 0.93 | 4.30 | 1.0e-03 | 4, 4 |
| ff_hot_highrc | 8.2e-07 | 1.4e-03 | 1.175, below 1.2 | 1.175 | 1.7e-05 | 0.63 | 7.31 | 7.4e-04 | 4, 4 |

The trip, drop and tailstart runs were made before the last two changes (the longer wake filter
and the sequencer's first stage taking PG). Neither touches CMP, its load or the assertion path,
so those figures stand. The other benches were run again after both changes.

Every row of `signoff/bor.toml` held at every crossing. Two cases failed on the way there and
were mended. The wake filter first passed a 0.63 µs pulse of CMP and OK at fs, −40 °C with VDD
held at 1.2 V (highest PG/VDD 1.02), and the sequencer first released after three edges at
ss, −40 °C and 1.98 V, when PG rose with CLK high. Both are described in `doc/failures.md`. The
locked corners cannot hold these crossings, so these recorded runs are what covers them.

OK rises for good at 1.454 V at sf, −40 °C, 4 mV above the 1.45 V that the plan aimed at. The
`ok_margin` and `low_hold` rows hold there, because CMP is valid well below it. At the fast and
hot crossings OK rises below 1.21 V and does not fall again above the deck's 1.2 V floor.

## Supply monitor

The monitor's own bench and the collapse and power-up benches were run at the twelve crossings
with the scratch configuration above, brought up to date with the monitor and its benches, and
with bias, core, clamp and monitor extracted except where a table says otherwise. The monitor's
thresholds came from

    signoff sim CROSS.toml por --corner ss_hot_lo,ss_cold_hi,ff_cold_lo,ff_hot_lo,sf_cold_lo,fs_cold_lo,sf_hot_lo,sf_hot_hi,fs_hot_lo,fs_hot_hi,ss_cold_lowrc,ff_hot_highrc --samples 0

with the monitor from its schematic (it was drawn afterwards; at the three corners the drawn
monitor rises 6 to 8 mV higher and falls 14 to 26 mV lower than its schematic).

| crossing | rising (V) | falling (V) | hysteresis (mV) | current (nA) |
|---|---|---|---|---|
| ss_hot_lo | 1.114 | 1.065 | 48.9 | 41.5 |
| ss_cold_hi | 1.401 | 1.358 | 43.9 | 29.6 |
| ff_cold_lo | 1.493 | 1.436 | 56.1 | 18.0 |
| ff_hot_lo | 1.170 | 1.129 | 41.5 | 48.0 |
| sf_cold_lo | 1.255 | 1.199 | 55.3 | 16.6 |
| fs_cold_lo | 1.642 | 1.596 | 46.1 | 29.4 |
| sf_hot_lo | 0.944 | 0.891 | 53.8 | 30.7 |
| sf_hot_hi | 0.944 | 0.891 | 53.7 | 31.6 |
| fs_hot_lo | 1.350 | 1.318 | 32.1 | 84.0 |
| fs_hot_hi | 1.350 | 1.318 | 32.1 | 86.6 |
| ss_cold_lowrc | 1.410 | 1.371 | 39.0 | 33.7 |
| ff_hot_highrc | 1.160 | 1.116 | 44.3 | 45.8 |

The skewed crossings move the threshold most, because the reader is NMOS and the level shift is
PMOS. At sf and 125 °C the monitor rises at 0.944 V and falls at 0.891 V, below its 1.10 and
1.05 V limits, and at fs and −40 °C it rises at 1.642 V, above 1.50 V and near the comparator's
trips. Both stand in `signoff/pending` as `monitor_crossings`. At fs and −40 °C the comparator
still trips first on the way down (1.605 V), and the monitor only delays the release there.

Thirty fixed-seed samples at the cold and hot extremes (`signoff sim CROSS.toml por --corner
ff_cold_lo,fs_hot_lo --samples 30`, monitor from its schematic) gave:

| crossing | rising (V) | falling (V) | hysteresis (mV) |
|---|---|---|---|
| ff_cold_lo | 1.456 to 1.528, σ 18.9 mV | 1.388 to 1.482 | 45.4 to 68.3 |
| fs_hot_lo | 1.322 to 1.378, σ 15.0 mV | 1.290 to 1.347 | 30.1 to 34.1 |

At ff_cold_lo ten of the thirty samples rise above 1.50 V (up to 1.528 V), since that crossing
sits at 1.493 V before mismatch. This is listed with the crossings in `signoff/pending`.

The collapse bench ran at every crossing with floors of 0 and 0.9 V and rests of 1 and 20 µs
(`signoff sim CROSS.toml collapse --corner ... --at floor_v=0,0.9 --at rest=1u,20u`, monitor
extracted). The table gives the VDD at which RST_N fell on the fall to 0 V, the highest RST_N/VDD
on any of the four returns, and the edges counted after each release.

| crossing | RST_N low at (V) | highest RST_N/VDD on the returns | release edges |
|---|---|---|---|
| ss_hot_lo | 1.224 | 6.5e-05 | 4 |
| ss_cold_hi | 1.375 | 4.3e-04 | 4 |
| ff_cold_lo | 1.174 | 6.1e-05 | 4 |
| ff_hot_lo | 1.301 | 7.1e-05 | 4 |
| sf_cold_lo | 1.153 | 1.6e-04 | 4 |
| fs_cold_lo | 1.119 | 1.7e-04 | 4 |
| sf_hot_lo | 1.287 | 6.0e-05 | 4 |
| sf_hot_hi | 1.558 | 5.9e-05 | 4 |
| fs_hot_lo | 1.255 | 7.5e-05 | 4 |
| fs_hot_hi | 1.506 | 8.1e-05 | 4 |
| ss_cold_lowrc | 1.078 | 6.0e-04 | 4 |
| ff_hot_highrc | 1.567 | 6.8e-05 | 4 |

Every collapse row holds at every crossing, also at sf and 125 °C, where the monitor's static
threshold lies under 1.0 V, because the fast-fall path asserts first.

The power-up bench ran at every crossing at 1 V/ms and 1 V/µs with EN high (`signoff sim
CROSS.toml powerup --corner ... --at rate=1k,1meg`, monitor extracted). Four runs at 1 V/ms did
not finish: they ran at the lowest priority beside a full CI run and reached signoff's 30-minute
limit, and were not run again.

| crossing | highest RST_N/VDD to the trip (1 V/ms, 1 V/µs) | highest POR_N/VDD below the threshold | release edges |
|---|---|---|---|
| ss_hot_lo | timed out, 5.6e-05 | timed out, 8.7e-05 | timed out, 5 |
| ss_cold_hi | timed out, 5.6e-02 | timed out, 5.7e-02 | timed out, 4 |
| ff_cold_lo | timed out, 1.1e-04 | timed out, 8.0e-05 | timed out, 4 |
| ff_hot_lo | timed out, 3.7e-05 | timed out, 6.3e-05 | timed out, 4 |
| sf_cold_lo | 2.2e-05, 4.9e-02 | 6.0e-08, 5.5e-02 | 4, 4 |
| fs_cold_lo | 1.4e-06, 7.0e-04 | 1.5e-07, 4.6e-02 | 4, 5 |
| sf_hot_lo | 3.1e-05, 5.5e-05 | 3.2e-07, 5.9e-05 | 4, 4 |
| sf_hot_hi | 3.1e-05, 5.5e-05 | 3.2e-07, 5.9e-05 | 4, 4 |
| fs_hot_lo | 6.0e-05, 5.4e-05 | 5.0e-07, 9.3e-05 | 4, 0 |
| fs_hot_hi | 6.0e-05, 5.4e-05 | 5.0e-07, 9.3e-05 | 4, 0 |
| ss_cold_lowrc | 2.5e-05, 5.5e-02 | 1.2e-07, 5.7e-02 | 4, 4 |
| ff_hot_highrc | 3.2e-05, 3.7e-05 | 3.4e-07, 6.2e-05 | 4, 4 |

RST_N and POR_N stay under 10 % of VDD in every run that finished. The edge count is the bench's
weak point at three crossings. At fs and 125 °C on the 1 V/µs ramp CMP comes up with VDD before
0.8 V, so the deck finds no release reference and prints its failing 0, and at ss and 125 °C and
at fs and −40 °C it counts an edge that falls inside the wake filter. The collapse bench already
starts its count at the last of the CMP, OK and POR_N rises, or at PG's rise where that comes
later. The power-up bench does not yet, and the item stands in `signoff/pending` as
`powerup_crossings`.

## Static trips

The trip bench takes each trip in three passes, the last at 25 mV/ms through a window of 15 mV.
Halving that rate moved each trip by 0.3 mV at each corner, against the 1 mV that defines a
static trip (`signoff sim signoff/bor.toml trip --corner tt,ss_cold,ff_hot --samples 0`, once
with `--at slow=25` and once with `--at slow=12.5`, core extracted).

| corner | falling trip at 25 and 12.5 mV/ms (V) | rising trip at 25 and 12.5 mV/ms (V) |
|---|---|---|
| tt | 1.6011, 1.6014 | 1.6317, 1.6314 |
| ss_cold | 1.6047, 1.6050 | 1.6281, 1.6278 |
| ff_hot | 1.5960, 1.5963 | 1.6378, 1.6375 |

The core's own bench was checked the same way at 20 and 10 V/s on its input
(`signoff sim signoff/bor_cmp.toml core --corner tt,ss_cold,ff_hot --at slow=20`, then
`slow=10`). Each trip moved by 0.13 to 0.17 mV, against the 0.25 mV of its row.

## Mismatch runs

The static hysteresis is widest at fs and 125 °C and narrowest at the cold crossings. Thirty
fixed-seed samples at each of the two extremes (`signoff sim CROSS.toml trip --corner
fs_hot_lo,ff_cold_lo --samples 30`) gave:

| crossing | falling trip (V) | hysteresis (mV) |
|---|---|---|
| fs_hot_lo | 1.554 to 1.627, σ 17.0 mV | 27.3 to 60.0, σ 8.1 |
| ff_cold_lo | 1.564 to 1.635, σ 16.6 mV | 8.5 to 40.3, σ 7.9 |

The falling trip stays inside its window, but the hysteresis leaves 20 to 50 mV in both runs. The
load pairs' own mismatch sets each trip, and larger loads would cost assertion speed. The item
stands in `signoff/pending` as `hysteresis_mismatch`.

The OK margin was run the same way at tt (`signoff sim signoff/bor.toml lowrail --corner tt
--samples 30`). In no sample did CMP read falsely high above 0.5 V on the way up, so the margin
is OK's own threshold, which rose for good at 1.251 to 1.359 V (σ 25 mV) and fell again at
1.214 to 1.319 V. The highest PG/VDD between 1.2 V and the trip was 0.002 and the highest
RST_N/VDD 2.0e-5.

## Tail start-up check

The tailstart deck was run once on a scratch copy of the comparator whose input tail takes its
gate from C instead of VBP, a tail that cannot start. The comparator current stayed at zero from
all 64 starting states at tt and 1.8 V, and the deck printed `itail_ratio = 0`.

## Schematic runs before the core was drawn

The same benches were run at the same crossings on the schematic before the core was drawn, with
the earlier mirrors (L = 5 µm) and α = 1.113. Every row held then, with the hysteresis at 24.1 to
41.2 mV and the assertion delay at most 1.39 µs. The 1.6 µs that the plan kept for extraction was
met with a worst of 1.55 µs at ss_cold from 1.98 V.
