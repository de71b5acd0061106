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

The tables of this section were run before the comparator was resized for matching. The section
"The comparator at the crossings" below gives the trips, tail start-up and assertion times of
the comparator as it stands.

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

## The comparator at the crossings

The comparator as it stands (pair 28/3.57, mirrors 6/5 and 12/5, loads 1.77/10.6 and 2.0/10.6,
α 1.13, and the divider's 0.1 pF speed-up capacitor) was run at the twelve crossings from the
project root, with bias, core, clamp and monitor extracted, on 2026-12-27:

    signoff sim CROSS.toml trip tailstart --corner CROSSINGS --samples 0 -j 3
    signoff sim CROSS.toml drop --corner CROSSINGS_BUT_HI --samples 0 --at vdd=1.71,1.98 -j 6
    signoff sim CROSS.toml drop --corner fs_hot_lo --samples 0 --at vdd=1.71,1.98 --at below_trip=0.051 -j 2

with CROSSINGS the list at the top of this file and CROSSINGS_BUT_HI the same without sf_hot_hi
and fs_hot_hi (11, 4 and 2 minutes of wall time beside other runs). The drop bench sets its own
starting supply, so the crossings that differ only in supply give the same drop figures, and the
`_hi` rows repeat their `_lo` rows. The drop bench runs each of its three rows: `assert_delay`
(RST_N, a fall to 1.2 V), `assert_shallow` (CMP, a fall to 1.45 V) and `assert_near_trip`
(RST_N, the floor held 60 mV below the deck's own falling trip), all timed from VDD passing 50 mV
below that trip. CMP is given for the last as well.

| crossing | falling trip (V) | rising trip (V) | hysteresis (mV) | tail_start | RST_N, floor 1.2 V, from 1.71 and 1.98 V (µs) | CMP, floor 1.45 V (µs) | RST_N, floor 60 mV below the trip (µs) | CMP, the same (µs) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_lo | 1.5994 | 1.6349 | 35.5 | 0.9996 | 0.32, 0.06 | 0.60, 0.74 | 0.99, 0.06 | 0.99, 1.24 |
| ss_cold_hi | 1.6001 | 1.6330 | 32.9 | 0.9990 | 0.50, 0.17 | 0.57, 0.72 | 0.93, 1.18 | 0.92, 1.17 |
| ff_cold_lo | 1.6018 | 1.6312 | 29.4 | 0.9987 | 0.38, 0.10 | 0.58, 0.74 | 0.94, 1.18 | 0.93, 1.17 |
| ff_hot_lo | 1.6048 | 1.6292 | 24.4 | 0.9994 | 0.27, −0.01 | 0.68, 0.82 | 1.09, −0.01 | 1.09, 1.32 |
| sf_cold_lo | 1.6006 | 1.6326 | 32.0 | 0.9990 | 0.40, 0.11 | 0.53, 0.66 | 0.86, 0.90 | 0.86, 1.09 |
| fs_cold_lo | 1.6017 | 1.6312 | 29.6 | 0.9988 | 0.51, 0.15 | 0.61, 0.77 | 0.97, 1.21 | 0.96, 1.20 |
| sf_hot_lo | 1.5989 | 1.6358 | 37.0 | 0.9995 | 0.26, −0.01 | 0.57, 0.70 | 0.96, −0.01 | 0.95, 1.19 |
| sf_hot_hi | 1.5989 | 1.6358 | 37.0 | 0.9995 | 0.26, −0.01 | 0.57, 0.70 | 0.96, −0.01 | 0.95, 1.19 |
| fs_hot_lo | 1.5958 | 1.6374 | 41.6 | 0.9995 | 0.30, 0.05 | 1.31, 1.55 | 1.98, 0.06 | 1.98, 2.31 |
| fs_hot_hi | 1.5958 | 1.6374 | 41.6 | 0.9995 | 0.30, 0.05 | 1.31, 1.55 | 1.98, 0.06 | 1.98, 2.31 |
| ss_cold_lowrc | 1.6000 | 1.6330 | 33.1 | 0.9997 | 0.47, 0.18 | 0.52, 0.64 | 0.81, 1.03 | 0.81, 1.03 |
| ff_hot_highrc | 1.6052 | 1.6290 | 23.8 | 0.9988 | 0.26, −0.01 | 0.70, 0.86 | 1.15, −0.01 | 1.15, 1.42 |

Every trip, hysteresis, tail start-up, `assert_delay` and `assert_shallow` figure holds its limit
at every crossing, and `assert_near_trip` at every crossing but fs, 125 °C. A negative delay means
that the monitor's fast-fall path pulled RST_N low before VDD reached 50 mV below the trip. The
hysteresis spans 23.8 to 41.6 mV, narrowest at ff, 125 °C and widest at fs, 125 °C.

At fs and 125 °C the fall from 1.71 V to 60 mV below the trip takes RST_N low after 1.98 µs, and
with the floor 51 mV below the trip after 2.15 µs; from 1.98 V CMP takes 2.31 and 2.49 µs, but
that fall is deep enough for the fast-fall path, which takes RST_N low within 0.07 µs. There the
LVT pair has the least headroom over the regular-VT mirror diodes, as in the failure notes'
section "Comparator slow on a shallow fall at fs, 125 °C". It stands in `signoff/pending` as
`near_trip_crossings`.

### The comparator at a floor just below the trip

The shallow fall of the row `assert_near_trip` was run at the crossings of tt, ss and ff devices
with −40 and 125 °C, each with the typical poly resistance and capacitance, and at the three
corners, with the floor 60 mV (the row's) and 51 mV below the deck's falling trip:

    signoff sim CROSS.toml drop --corner tt,ss_cold,ff_hot,tt_cold,tt_hot,ss_cold_n,ss_hot,ff_cold,ff_hot_n --samples 0 --at vdd=1.71,1.98 --at below_trip=0.06,0.051 -j 3

where tt_cold, tt_hot, ss_cold_n, ss_hot, ff_cold and ff_hot_n are those devices at −40 and
125 °C, 1.8 V (the deck sets its own supply). The deck holds the floor within 0.5 mV of its aim
(its `floor_below_mv` printed 60.47 to 60.53 and 51.47 to 51.53 mV). Times in µs from VDD
passing 50 mV below the trip, from 1.71 and 1.98 V:

| devices, temperature | RST_N, 60 mV below | CMP, 60 mV below | RST_N, 51 mV below | CMP, 51 mV below |
|---|---|---|---|---|
| tt, 27 °C (tt corner) | 0.97, 0.18 | 0.96, 1.23 | 1.06, 0.22 | 1.06, 1.36 |
| ss_cold | 1.02, 1.30 | 1.00, 1.29 | 1.12, 1.43 | 1.11, 1.43 |
| ff_hot | 1.01, 0.02 | 1.01, 1.21 | 1.11, 0.02 | 1.11, 1.32 |
| tt, −40 °C | 0.97, 1.22 | 0.97, 1.22 | 1.06, 1.35 | 1.07, 1.34 |
| tt, 125 °C | 0.98, 0.03 | 0.97, 1.22 | 1.08, 0.04 | 1.07, 1.34 |
| ss, −40 °C | 0.93, 1.18 | 0.92, 1.17 | 1.02, 1.30 | 1.01, 1.29 |
| ss, 125 °C | 0.99, 0.06 | 0.99, 1.24 | 1.09, 0.07 | 1.09, 1.36 |
| ff, −40 °C | 0.94, 1.18 | 0.93, 1.17 | 1.03, 1.30 | 1.03, 1.29 |
| ff, 125 °C | 1.09, −0.01 | 1.09, 1.32 | 1.20, 0.01 | 1.19, 1.45 |

RST_N falls within 1.43 µs in every run and CMP within 1.45 µs. From 1.98 V at −40 °C the fall
is too shallow for the fast-fall path at every process, so RST_N waits for CMP. At 27 and 125 °C
from 1.98 V the path fires first. The 9 mV between the two floors moves RST_N by
0.09 to 0.13 µs where the comparator decides.

Thirty fixed-seed mismatch samples of the same fall from 1.98 V, with the floor 60 mV below each
sample's own trip, at ss_cold and at tt, −40 °C
(`signoff sim CROSS.toml drop --corner ss_cold,tt_cold --samples 30 --at vdd=1.98 --at
below_trip=0.06 -j 8`, 2026-12-27), took RST_N low 1.18 to 1.45 µs (σ 0.067 µs) and 1.11 to
1.35 µs (σ 0.061 µs) after VDD passed 50 mV below the trip.

Deeper floors were run from 1.98 V at −40 °C, where the fall is shallowest for the fast-fall path
(`signoff sim CROSS.toml drop --corner ss_cold,tt_cold,ff_cold --samples 0 --at vdd=1.98 --at
below_trip=0.07,0.085,0.1,0.13 -j 2`, 2026-12-27). RST_N falls sooner the deeper the floor, and
from 100 mV below the trip the fast-fall path fires at each of the three:

| floor below the trip | ss_cold | tt, −40 °C | ff, −40 °C |
|---|---|---|---|
| 51 mV | 1.43 µs | 1.35 µs | 1.30 µs |
| 60 mV | 1.30 µs | 1.22 µs | 1.18 µs |
| 70 mV | 1.18 µs | 1.11 µs | 0.43 µs |
| 85 mV | 1.03 µs | 0.98 µs | 0.22 µs |
| 100 mV | 0.55 µs | 0.30 µs | 0.15 µs |
| 130 mV | 0.23 µs | 0.15 µs | 0.11 µs |

## Supply monitor

The runs of this section were made before the comparator's change of 2026-12-27 for falls that
settle just below the trip; the monitor has not changed since, and the section "The comparator at
the crossings" above gives the present comparator. The monitor's own bench and the collapse and
power-up benches were run at the twelve crossings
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
later.

The power-up bench now takes the same reference. It was run again at all twelve crossings at
1 V/ms and 1 V/µs with EN high, on the resized comparator with bias, core, clamp and monitor
extracted (`signoff sim CROSS.toml powerup --corner CROSSINGS --samples 0 --at rate=1k,1meg -j 5`,
6 minutes, 2026-12-26; none timed out). Every one of the 24 runs counted 4 edges, the highest
RST_N/VDD was 0.055 and the highest POR_N/VDD 0.055 (both at ss, −40 °C, 1.71 V on the 1 V/µs
ramp). At the three corners the new reference gave the same figures as the old one in every run
of the power-up rows.

## Static trips

The trip bench takes each trip in three passes, the last at 25 mV/ms through a window of 15 mV.
Halving that rate moved each trip by at most 0.25 mV at each corner, against the 1 mV that
defines a static trip (the clean `.ci/run` of 2026-12-27 at 25 mV/ms, and `signoff sim
signoff/bor.toml trip --corner tt,ss_cold,ff_hot --samples 0 --at slow=12.5 -j 3` on the same
design, core extracted).

| corner | falling trip at 25 and 12.5 mV/ms (V) | rising trip at 25 and 12.5 mV/ms (V) |
|---|---|---|
| tt | 1.5989, 1.5991 | 1.6342, 1.6340 |
| ss_cold | 1.6002, 1.6003 | 1.6329, 1.6327 |
| ff_hot | 1.6042, 1.6044 | 1.6295, 1.6293 |

The core's own bench was checked the same way at 20 and 10 V/s on its input
(`signoff sim signoff/bor_cmp.toml core --corner tt,ss_cold,ff_hot -j 3`, then with `--at
slow=10`). Each trip moved by 0.10 to 0.11 mV, against the 0.25 mV of its row.

## Mismatch runs

`make mismatch` ran the trip bench over 300 fixed-seed samples at tt, with the bias, core, clamp
and monitor extracted, on 2026-12-27 in 48 minutes beside other runs. `scripts/mismatch.tcl`
wrote the table below, and `scripts/mismatch_plot.py` drew `doc/mismatch.png`.

| figure | samples | mean | σ | least | greatest | window | below | above |
|---|---|---|---|---|---|---|---|---|
| falling trip | 300 | 1.5990 V | 8.44 mV | 1.5767 V | 1.6218 V | 1.55 to 1.65 V | 0 | 0 |
| rising trip | 300 | 1.6342 V | 8.64 mV | 1.6118 V | 1.6578 V | at most 1.70 V | 0 | 0 |
| hysteresis | 300 | 35.22 mV | 2.57 mV | 28.50 mV | 42.43 mV | 20 to 50 mV | 0 | 0 |

The aims were σ of the falling trip at most 10 mV and σ of the hysteresis at most 3 mV, and both
are met. The hysteresis's centre lies at 35.2 mV, above the 31 to 33 mV aimed at (datasheet,
section "Matching").

Thirty fixed-seed samples were run at the crossings with the narrowest and the widest static
hysteresis, ff, −40 °C, 1.71 V, fs, 125 °C, 1.71 V and ff, 125 °C, 1.98 V with high poly
resistance and capacitance, from the project root with the extracted core:

    signoff sim CROSS.toml trip --corner ff_cold_lo,fs_hot_lo,ff_hot_highrc --samples 30 -j 3

(41 minutes beside other runs), each crossing's samples summed up by `tclsh scripts/mismatch.tcl`
on a folder that holds them alone:

| crossing | falling trip (V) | hysteresis (mV) |
|---|---|---|
| ff_cold_lo | 1.5874 to 1.6184, mean 1.6016, σ 8.0 mV | 23.28 to 34.91, mean 29.44, σ 2.65 |
| fs_hot_lo | 1.5710 to 1.6240, mean 1.5973, σ 13.1 mV | 35.72 to 44.40, mean 41.21, σ 2.08 |
| ff_hot_highrc | 1.5908 to 1.6218, mean 1.6051, σ 8.3 mV | 20.76 to 25.64, mean 23.69, σ 1.15 |

Every sample stays inside 1.55 to 1.65 V and 20 to 50 mV. At ff_hot_highrc the least sample
is 0.76 mV inside the window, and the mean less three σ is 20.2 mV. That crossing lies outside
the locked corners and no row judges samples there. At fs_hot_lo the falling trip spreads most,
where the LVT pair has the least headroom over the mirror diodes.

The OK margin was run the same way at tt on 2026-12-27 (`signoff sim signoff/bor.toml lowrail
--corner tt --samples 30 -j 3`). In four samples CMP read falsely high on the way up at up to
1.076 V, while OK was still low, which leaves margins of 0.240 to 0.284 V; in the other 26 it did
not above 0.5 V, so the margin is OK's own threshold. OK rose for good at 1.313 to 1.387 V (σ
19 mV) and fell again at 1.253 to 1.329 V. The highest PG/VDD between 1.2 V and the trip was
0.0017 and the highest RST_N/VDD 0.0010.

## Tail start-up check

The tailstart deck was run once on a scratch copy of the comparator whose input tail takes its
gate from C instead of VBP, a tail that cannot start. The comparator current stayed at zero from
all 64 starting states at tt and 1.8 V, and the deck printed `itail_ratio = 0`.

## Schematic runs before the core was drawn

The same benches were run at the same crossings on the schematic before the core was drawn, with
the earlier mirrors (L = 5 µm) and α = 1.113. Every row held then, with the hysteresis at 24.1 to
41.2 mV and the assertion delay at most 1.39 µs. The 1.6 µs that the plan kept for extraction was
met with a worst of 1.55 µs at ss_cold from 1.98 V.

## Step limits of the testbenches

The testbenches in `benches/` simulate the whole macro, its four sky130_fd_sc_hd flip-flops
included, through supply ramps of up to 3 ms while the 32 kHz clock runs. When `.tran` gives no
maximum step, ngspice caps every step at TSTEP as soon as TSTEP is below a fiftieth of the run, so
the decks used to cross millisecond ramps in 20 ns steps. Every deck now sets its own maximum step
(TMAX, the fourth argument of `.tran`). The clock's corners and the truncation error still set the
small steps at the edges.

### Step limits

| Deck | Before | After | Reason |
|---|---|---|---|
| trip.sp | `.tran 100n {t6}` | `.tran 100n {t6} 0 1u` | trips on ramps of 25 V/s to 2 V/ms, CMP read alone |
| trim.sp | `.tran 500n {t3}` | `.tran 500n {t3} 0 1u` | the same ramps, clock held low |
| model/trip.sp | `.tran 100n {t6}` | `.tran 100n {t6} 0 1u` | the same ramps |
| model/divider.sp | `.tran 100n 20u` | `.tran 100n 20u 0 1u` | static divider |
| okfall.sp | `.tran 20n {t_end}` | `.tran 20n {t_end} 0 1u` | 1 V/ms dip, OK's own edge times the 1 V/µs fall |
| lowhold.sp | `.tran 20n 860u` | `.tran 20n 860u 0 1u` | steady levels |
| brownout.sp | `tran 20n 560u` | `tran 20n 560u 0 1u`, Gear | 3 V/ms dip, counts clock edges |
| powerup.sp | `.tran 20n {t_end}` | `.tran 20n {t_end} 0 1u`, Gear | 1 V/ms and 1 V/µs ramps, counts clock edges |
| lowrail.sp | `.tran 20n {t_end}` | `.tran 20n {t_end} 0 200n` | 1 V/ms ramps, glitch at the monitor's switching |
| idd.sp | `tran 20n 420u` | `tran 20n 420u 0 200n` | means over two clock periods |
| core.sp | `.tran 50n {t6}` | `.tran 50n {t6} 0 200n` | input ramps of 20 V/s, 1 µV figures |
| ripple.sp | `.tran {t_step} {t_stop}` | `.tran {t_step} {t_stop} 0 {t_max}` | 1 µs on the ramp pass, 5 ns under the 10 MHz ripple |
| tailstart.sp | `tran 10n 20u` | `tran 10n 20u 0 100n` | start-up within the first microsecond |
| model/delay.sp | `.tran 10n {step_at + 20u}` | `.tran 10n {step_at + 20u} 0 100n` | decision of about 4 µs after a 10 ns step |
| por.sp | `.tran 100n {t_end}` | `.tran 100n {t_end} 0 100n` | monitor's slow fall |
| drop.sp | `.tran 20n {t_end}` | `.tran 20n {t_end} 0 20n` | reset timed on a 1 V/µs fall |
| collapse.sp | `.tran 20n {t_end}` | `.tran 20n {t_end} 0 20n` | assertion on a 1 V/µs collapse |
| wake.sp | `tran 20n 70u` | `tran 20n 70u 0 20n` | bias start-up within microseconds |

The last four decks keep the step they had, because their figures time events of a few
microseconds. At 1 µs steps the monitor's falling threshold in por.sp moved by 1.2 mV. At 50 ns or
1 µs steps, with either integration method, drop.sp moved the reset's timing by up to 50 ns and
collapse.sp moved the assertion by up to 45 mV. A run of drop.sp at 5 ns gave 0.159 µs and
0.005 µs at ss_cold and ff_hot with VDD at 1.98 V, against 0.148 µs and −0.010 µs at 20 ns, so
these figures carry about 15 ns of numerical error even at the old step. drop.sp and
collapse.sp were changed again later (section "Step windows on the fast edges"). At 1 µs steps lowrail.sp
missed the 1 mV glitch on RST_N that the monitor's switching causes on the way down, and idd.sp
raised its means by up to 0.2 %. Both take 200 ns. core.sp moved by 21 µV at 1 µs and by at most
2.4 µV at 200 ns.

powerup.sp now also takes the window's end of POR_N/VDD by interpolation, because the last step
inside the window can stop up to 1 µs short of it. Without that the unit test in
`tests/powerup.test` read 0.195 for a known 0.200.

### Step windows on the fast edges

A clean run of `.ci/run` on 2026-12-26 took 31 min 42 s (spec 1117 s, faults 753 s), over the 30
minutes aimed at. The drop and collapse decks spent 2,611 s of the spec's 8,585 s of CPU, because
their 20 ns step held through the slow dip, the release and the hold around the one fast event,
and the faults' run of `por_unhooked` is twelve collapse runs. Both decks now take steps of up to
1 µs and hold about 40 ns only where it matters: a flat PWL source whose corners every 40 ns are
breakpoints, from the drop to the end in drop.sp and for 2.2 µs from the fall and from the return
in collapse.sp. collapse.sp now integrates with Gear, as brownout.sp and powerup.sp do, because
its release after the return now falls at long steps. The new droop deck is built the same way,
with 1 µs windows from each edge.

Both decks were run at the three corners with every point that their rows use, before (the
clean CI run above) and after (`signoff sim signoff/bor.toml drop --corner tt,ss_cold,ff_hot --at
vdd=1.71,1.98 --at floor_v=1.2,1.45` and `signoff sim signoff/bor.toml collapse --corner
tt,ss_cold,ff_hot --at floor_v=0,0.9 --at rest=1u,20u`, bias, core, clamp and monitor extracted):

| figure | before | after | largest move |
|---|---|---|---|
| drop `cmp_fall_us` (12 runs) | 0.8501 to 1.4027 µs | 0.8500 to 1.4028 µs | 0.14 ns |
| drop `delay_us` (12 runs) | −0.0012 to 1.1904 µs | 0.0189 to 1.2006 µs | 22 ns (ff_hot, 1.71 V) |
| drop `ok_fall_us` (9 runs with a fall through OK's threshold) | 0.0208 to 0.5460 µs | 0.0199 to 0.5467 µs | 0.9 ns |
| collapse `assert_v` (12 runs) | 1.1100 to 1.5476 V | 1.1100 to 1.5283 V | 19 mV (ff_hot, floor 0.9 V) |
| collapse `por_low_v` | 1.0991 to 1.5247 V | 1.0991 to 1.5248 V | 0.1 mV |
| collapse `return_frac` | at most 8.7e-5 | at most 3.8e-4 | 3e-4 of VDD |
| collapse `release_edges` | 4 in every run | 4 in every run | none |

The RST_N fall that the monitor's fast path makes is an edge of a few tens of ns, and its time
moved by up to one old step of 20 ns. The old run put the assertion at ff_hot at 1.5476 V with a
0.9 V floor and at 1.5282 V with a 0 V floor, though both falls are the same down to 0.9 V; the
new run gives 1.5283 V for both. The 12 drop runs took 460 s of CPU instead of 1,669 s, and the
12 collapse runs 292 s instead of about 750 s. The next clean run of `.ci/run`, with the droop bench's 24
runs added, took 22 min 55 s (spec 1048 s, faults 292 s), and a later one of the same benches,
with the same figures, 27 min 25 s (spec 1204 s, faults 402 s): the machine's own speed moves a
run by some 20 %. The clean run of 2026-12-27, with the drop deck's faster return, the rows
`assert_near_trip` and `collapse_fast_hold` and the sped-up comparator, took 17 min 35 s (spec
899 s, faults 131 s), and a later clean run of the same design with the same figures 14 min 50 s
(spec 762 s, faults 104 s).

### The drop deck's faster return

The drop deck finds the falling trip on a 1 V/ms dip to 1.5 V and used to return at the same
rate. The return now takes 10 V/ms, which cuts 0.19 to 0.43 ms of simulated time from every drop
run; the trip is still taken on the way down. Both decks were run on the same design at the three
corners, from 1.71 and 1.98 V, the old one from a scratch configuration that names a copy of it
(`signoff sim OLD.toml drop --corner tt,ss_cold,ff_hot --at vdd=1.71,1.98 -j 3`), the new one in
the clean `.ci/run` of 2026-12-27. Times in µs, from 1.71 and 1.98 V:

| corner | `assert_delay`, old deck | new deck | `assert_shallow`, old deck | new deck |
|---|---|---|---|---|
| tt | 0.3528, 0.0862 | 0.3528, 0.0860 | 0.5938, 0.7392 | 0.5938, 0.7396 |
| ss_cold | 0.5270, 0.1456 | 0.5270, 0.1456 | 0.6171, 0.7756 | 0.6171, 0.7761 |
| ff_hot | 0.2735, 0.0156 | 0.2735, 0.0158 | 0.6370, 0.7586 | 0.6370, 0.7587 |

No figure moved by more than 0.5 ns. The CPU time was not compared, because the old deck ran
beside other work.

### The sequencer at long steps

Longer steps can make the sequencer release reset after too few clock edges. Two causes were
found.

ngspice sets no breakpoint for the next corner of a repeated PWL source when a step ends exactly
at the end of its first period. The clock's period used to end on a rising edge, so the first step
of the second period was bounded only by the step before it. At 1 µs it crossed the first 4.3 ns
of that edge in one step. The first flip-flop switched before the edge had reached it, and the
second took its new state on the same edge (brownout at tt released after three edges). The
pattern in `benches/fixture.spice` now starts 1 µs ahead of its first rising edge, so the period
ends in the low phase. The clock, its edges and their corners are the same, and `clk_at` must be
at least 1 µs.

With steps longer than about 20 ns, the trapezoidal rule crosses PG's sub-nanosecond rise in a
single step of a few nanoseconds, overshoots it by 50 to 60 mV and rings. With CLK high the
flip-flops' latches then flip, and reset is released as PG rises (powerup at ss_cold and 1 V/µs
with 1 µs steps, collapse at ss_cold, floor_v=0 and rest=20u with 50 ns steps). Gear integration
does not ring, so brownout.sp and powerup.sp, whose figures count the release edges, set
`.option method=gear`. The other decks with long steps read RST_N only while PG is low, or check
the release long after the count ends, so a flipped flip-flop cannot move their figures.

The power-up deck was run at ss_cold with a 1 V/µs ramp to 135 µs, VDD stepped by 2 mV from
1.700 V, and a run failed when RDY rose before 120 µs:

| Integration | Clock pattern | TMAX | Runs | Early releases |
|---|---|---|---|---|
| trapezoidal | as before | 20 ns | 50 | 0 |
| trapezoidal | as before | 50 ns | 100 | 0 |
| trapezoidal | as before | 100 ns | 50 | 2 |
| trapezoidal | as before | 200 ns | 50 | 4 |
| trapezoidal | as before | 1 µs | 50 | 3 |
| trapezoidal | 1 µs ahead | 100 ns | 50 | 3 |
| trapezoidal | 1 µs ahead | 200 ns | 50 | 0 |
| trapezoidal | 1 µs ahead | 500 ns | 50 | 1 |
| trapezoidal | 1 µs ahead | 1 µs | 50 | 2 |
| Gear | as before | 1 µs | 50 | 1 |
| Gear | 1 µs ahead | 1 µs | 150 | 0 |

The brownout deck with Gear, the new pattern and 1 µs steps released after four edges in all 40
runs with EN rising between 3.00 and 8.07 µs. The trapezoidal rule keeps its old step wherever
the count matters, since the full run at 50 ns still released early once.

### Figures before and after

Both runs were made on the macro as it stood before the comparator was resized for matching, so
that only the step limits differ. Every figure below comes from runs with bor_bias, bor_cmp,
bor_clamp and bor_por extracted (the configuration lists their layouts) and the divider and the
sequencer as schematics. Every row is
still met. The resolution is the printed precision or what the old step resolves on the bench's
ramp, whichever is coarser. The note names the reason for a move larger than the resolution.

| Row | Where | Before | After | Difference | Unit | Resolution | Note |
|---|---|---|---|---|---|---|---|
| trip_fall | tt | 1.6011 | 1.60111 | +1e-05 | V | 10 µV, printed |  |
| trip_fall | ss_cold | 1.60467 | 1.60467 | 0 | V | 10 µV, printed |  |
| trip_fall | ff_hot | 1.59598 | 1.59598 | 0 | V | 10 µV, printed |  |
| hysteresis | tt | 30.567 | 30.56 | -0.007 | mV | 0.01 mV, two trips |  |
| hysteresis | ss_cold | 23.415 | 23.411 | -0.004 | mV | 0.01 mV, two trips |  |
| hysteresis | ff_hot | 41.779 | 41.772 | -0.007 | mV | 0.01 mV, two trips |  |
| trip_rise | tt | 1.63167 | 1.63167 | 0 | V | 10 µV, printed |  |
| trip_rise | ss_cold | 1.62809 | 1.62808 | -1e-05 | V | 10 µV, printed |  |
| trip_rise | ff_hot | 1.63776 | 1.63776 | 0 | V | 10 µV, printed |  |
| no_chatter | tt | 2.0 | 2.0 | 0 | edges | 1 edge |  |
| no_chatter | ss_cold | 2.0 | 2.0 | 0 | edges | 1 edge |  |
| no_chatter | ff_hot | 2.0 | 2.0 | 0 | edges | 1 edge |  |
| assert_delay | tt vdd=1.71 | 0.352033 | 0.352033 | 0 | µs | 20 ns, old step |  |
| assert_delay | tt vdd=1.98 | 0.0817332 | 0.0817332 | 0 | µs | 20 ns, old step |  |
| assert_delay | ss_cold vdd=1.71 | 0.541264 | 0.541264 | 0 | µs | 20 ns, old step |  |
| assert_delay | ss_cold vdd=1.98 | 0.147964 | 0.147964 | 0 | µs | 20 ns, old step |  |
| assert_delay | ff_hot vdd=1.71 | 0.24097 | 0.24097 | 0 | µs | 20 ns, old step |  |
| assert_delay | ff_hot vdd=1.98 | -0.0099295 | 0.0100705 | +0.02 | µs | 20 ns, old step |  |
| low_rail | tt | 0.000913612 | 0.000922008 | +8.4e-06 | of VDD | highest point | peak |
| low_rail | ss_cold | 0.000635849 | 0.000656732 | +2.09e-05 | of VDD | highest point | peak |
| low_rail | ff_hot | 4.10261e-05 | 1.67164e-05 | -2.43e-05 | of VDD | highest point | peak |
| wake_valid | tt vdd=1.71 | 0.98278 | 0.98278 | 0 | µs | 20 ns, old step |  |
| wake_valid | tt vdd=1.98 | 0.63955 | 0.63955 | 0 | µs | 20 ns, old step |  |
| wake_valid | ss_cold vdd=1.71 | 1.12144 | 1.12144 | 0 | µs | 20 ns, old step |  |
| wake_valid | ss_cold vdd=1.98 | 0.81174 | 0.81174 | 0 | µs | 20 ns, old step |  |
| wake_valid | ff_hot vdd=1.71 | 0.77825 | 0.77825 | 0 | µs | 20 ns, old step |  |
| wake_valid | ff_hot vdd=1.98 | 0.558 | 0.558 | 0 | µs | 20 ns, old step |  |
| wake_reset | tt vdd=1.71 | 9.624291e-06 | 9.624292e-06 | +1e-12 | of VDD | highest point |  |
| wake_reset | tt vdd=1.98 | 8.496853e-06 | 8.496853e-06 | 0 | of VDD | highest point |  |
| wake_reset | ss_cold vdd=1.71 | 8.671747e-06 | 8.671708e-06 | -3.9e-11 | of VDD | highest point |  |
| wake_reset | ss_cold vdd=1.98 | 0.0001117604 | 0.0001117604 | 0 | of VDD | highest point |  |
| wake_reset | ss_cold vdd=1.98 | 0.00011176 | 0.00011176 | 0 | of VDD | highest point |  |
| wake_reset | ff_hot vdd=1.71 | 1.216542e-05 | 1.216542e-05 | 0 | of VDD | highest point |  |
| wake_reset | ff_hot vdd=1.71 | 1.21654e-05 | 1.21654e-05 | 0 | of VDD | highest point |  |
| wake_reset | ff_hot vdd=1.98 | 9.997954e-06 | 9.997955e-06 | +1e-12 | of VDD | highest point |  |
| bias_start | tt vdd=1.71 | 6.28892 | 6.28892 | 0 | µs | 20 ns, old step |  |
| bias_start | tt vdd=1.98 | 6.03184 | 6.03184 | 0 | µs | 20 ns, old step |  |
| bias_start | ss_cold vdd=1.71 | 7.30855 | 7.31017 | +0.00162 | µs | 20 ns, old step |  |
| bias_start | ss_cold vdd=1.98 | 7.11213 | 7.11213 | 0 | µs | 20 ns, old step |  |
| bias_start | ff_hot vdd=1.71 | 5.11621 | 5.11621 | 0 | µs | 20 ns, old step |  |
| bias_start | ff_hot vdd=1.98 | 4.85149 | 4.85178 | +0.00029 | µs | 20 ns, old step |  |
| tail_start | tt vdd=1.71 | 0.999712 | 0.999712 | 0 | ratio | 6 digits, printed |  |
| tail_start | tt vdd=1.98 | 0.999712 | 0.999712 | 0 | ratio | 6 digits, printed |  |
| tail_start | ss_cold vdd=1.71 | 0.999396 | 0.999396 | 0 | ratio | 6 digits, printed |  |
| tail_start | ss_cold vdd=1.98 | 0.999396 | 0.999396 | 0 | ratio | 6 digits, printed |  |
| tail_start | ff_hot vdd=1.71 | 0.999836 | 0.999836 | 0 | ratio | 6 digits, printed |  |
| tail_start | ff_hot vdd=1.98 | 0.999836 | 0.999836 | 0 | ratio | 6 digits, printed |  |
| idd_active | tt | 1.82384 | 1.82385 | +1e-05 | µA | 6 digits, printed |  |
| idd_active | ss_cold | 1.28094 | 1.28095 | +1e-05 | µA | 6 digits, printed |  |
| idd_active | ff_hot | 2.67721 | 2.67724 | +3e-05 | µA | 6 digits, printed | mean |
| idd_pd | tt vdd=1.71 | 31.5771 | 31.5808 | +0.0037 | nA | 6 digits, printed | mean |
| idd_pd | tt vdd=1.98 | 34.6437 | 34.6545 | +0.0108 | nA | 6 digits, printed | mean |
| idd_pd | ss_cold vdd=1.71 | 27.419 | 27.4205 | +0.0015 | nA | 6 digits, printed | mean |
| idd_pd | ss_cold vdd=1.98 | 29.2974 | 29.3004 | +0.003 | nA | 6 digits, printed | mean |
| idd_pd | ff_hot vdd=1.71 | 81.0687 | 81.0842 | +0.0155 | nA | 6 digits, printed | mean |
| idd_pd | ff_hot vdd=1.98 | 92.1416 | 92.1692 | +0.0276 | nA | 6 digits, printed | mean |
| function_tt | tt | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| function_tt | ss_cold | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| function_tt | ff_hot | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| function | tt | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| function | ss_cold | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| function | ff_hot | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| model_trip | tt | -0.84 | -0.84 | 0 | mV | 0.01 mV, printed |  |
| model_trip | ss_cold | -0.88 | -0.87 | +0.01 | mV | 0.01 mV, printed |  |
| model_trip | ff_hot | -0.78 | -0.78 | 0 | mV | 0.01 mV, printed |  |
| idd_active_worst | tt vdd=1.71 | 1.7575 | 1.7575 | 0 | µA | 6 digits, printed |  |
| idd_active_worst | tt vdd=1.98 | 1.9536 | 1.95361 | +1e-05 | µA | 6 digits, printed |  |
| idd_active_worst | ss_cold vdd=1.71 | 1.28094 | 1.28095 | +1e-05 | µA | 6 digits, printed |  |
| idd_active_worst | ss_cold vdd=1.98 | 1.47593 | 1.47593 | 0 | µA | 6 digits, printed |  |
| idd_active_worst | ff_hot vdd=1.71 | 2.45199 | 2.452 | +1e-05 | µA | 6 digits, printed |  |
| idd_active_worst | ff_hot vdd=1.98 | 2.67721 | 2.67724 | +3e-05 | µA | 6 digits, printed | mean |
| ripple | tt | 0.0 | 0.0 | 0 | toggles | 1 toggle |  |
| ripple | ss_cold | 0.0 | 0.0 | 0 | toggles | 1 toggle |  |
| ripple | ff_hot | 0.0 | 0.0 | 0 | toggles | 1 toggle |  |
| low_hold | tt | 3.545404e-05 | 3.779456e-05 | +2.34e-06 | of VDD | highest point | peak |
| low_hold | tt | 3.5454e-05 | 3.77946e-05 | +2.34e-06 | of VDD | highest point | peak |
| low_hold | ss_cold | 2.511619e-05 | 2.336204e-05 | -1.75e-06 | of VDD | highest point | peak |
| low_hold | ff_hot | 1.855664e-05 | 1.75705e-05 | -9.86e-07 | of VDD | highest point | peak |
| low_rail_pg | tt | 0.00123537 | 0.00123536 | -1e-08 | of VDD | highest point |  |
| low_rail_pg | ss_cold | 0.00151565 | 0.00151569 | +4e-08 | of VDD | highest point | peak |
| low_rail_pg | ff_hot | 0.00122588 | 0.00122586 | -2e-08 | of VDD | highest point | peak |
| wake_low_pg | tt vdd=1.2 | 0.0003182151 | 0.0003182232 | +8.1e-09 | of VDD | highest point | peak |
| wake_low_pg | tt vdd=1.5 | 0.0008553507 | 0.0008553732 | +2.25e-08 | of VDD | highest point | peak |
| wake_low_pg | ss_cold vdd=1.2 | 0.0003823422 | 0.0003823421 | -1e-10 | of VDD | highest point |  |
| wake_low_pg | ss_cold vdd=1.5 | 0.00086774 | 0.0008677408 | +8e-10 | of VDD | highest point |  |
| wake_low_pg | ff_hot vdd=1.2 | 0.0009071202 | 0.0003478864 | -0.000559 | of VDD | highest point | peak |
| wake_low_pg | ff_hot vdd=1.5 | 0.0006406697 | 0.0006406703 | +6e-10 | of VDD | highest point |  |
| enable_release | tt | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| enable_release | ss_cold | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| enable_release | ff_hot | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| ok_margin | tt | 1.33154 | 1.33145 | -9e-05 | V | 20 µV, 1 V/ms × 20 ns | ramp |
| ok_margin | ss_cold | 1.40645 | 1.40628 | -0.00017 | V | 20 µV, 1 V/ms × 20 ns | ramp |
| ok_margin | ff_hot | 1.26023 | 1.26017 | -6e-05 | V | 20 µV, 1 V/ms × 20 ns | ramp |
| ok_fall | tt vdd=1.71 | 0.0886166 | 0.0883316 | -0.000285 | µs | 20 ns, old step |  |
| ok_fall | tt vdd=1.98 | -0.179983 | -0.179443 | +0.00054 | µs | 20 ns, old step |  |
| ok_fall | ss_cold vdd=1.71 | 0.269622 | 0.269964 | +0.000342 | µs | 20 ns, old step |  |
| ok_fall | ss_cold vdd=1.98 | -0.0216769 | -0.0201865 | +0.00149 | µs | 20 ns, old step |  |
| ok_fall | ff_hot vdd=1.71 | -0.0648396 | -0.0652171 | -0.000378 | µs | 20 ns, old step |  |
| ok_fall | ff_hot vdd=1.98 | -0.318038 | -0.319022 | -0.000984 | µs | 20 ns, old step |  |
| trim_monotonic | tt | 1.0 | 1.0 | 0 |  | 1 |  |
| trim_monotonic | ss_cold | 1.0 | 1.0 | 0 |  | 1 |  |
| trim_monotonic | ff_hot | 1.0 | 1.0 | 0 |  | 1 |  |
| trim_step_min | tt | 14.07 | 14.08 | +0.01 | mV | 0.01 mV, printed |  |
| trim_step_min | ss_cold | 14.12 | 14.13 | +0.01 | mV | 0.01 mV, printed |  |
| trim_step_min | ff_hot | 13.99 | 14.0 | +0.01 | mV | 0.01 mV, printed |  |
| trim_step_max | tt | 15.74 | 15.75 | +0.01 | mV | 0.01 mV, printed |  |
| trim_step_max | ss_cold | 15.8 | 15.81 | +0.01 | mV | 0.01 mV, printed |  |
| trim_step_max | ff_hot | 15.65 | 15.66 | +0.01 | mV | 0.01 mV, printed |  |
| collapse_assert | tt floor_v=0 | 1.2855 | 1.2855 | 0 | V | 20 mV, 1 V/µs × 20 ns |  |
| collapse_assert | ss_cold floor_v=0 | 1.11 | 1.11 | 0 | V | 20 mV, 1 V/µs × 20 ns |  |
| collapse_assert | ff_hot floor_v=0 | 1.5476 | 1.5282 | -0.0194 | V | 20 mV, 1 V/µs × 20 ns |  |
| collapse_hold | tt floor_v=0 rest=1u | 5.46304e-05 | 5.46303e-05 | -1e-10 | of VDD | highest point |  |
| collapse_hold | tt floor_v=0 rest=20u | 5.7091e-05 | 5.3369e-05 | -3.72e-06 | of VDD | highest point | peak |
| collapse_hold | tt floor_v=0.9 rest=1u | 2.39294e-05 | 2.39294e-05 | 0 | of VDD | highest point |  |
| collapse_hold | tt floor_v=0.9 rest=20u | 4.70023e-05 | 4.70257e-05 | +2.34e-08 | of VDD | highest point | peak |
| collapse_hold | ss_cold floor_v=0 rest=1u | 6.67888e-05 | 6.67888e-05 | 0 | of VDD | highest point |  |
| collapse_hold | ss_cold floor_v=0 rest=20u | 0.000271652 | 8.73976e-05 | -0.000184 | of VDD | highest point | peak |
| collapse_hold | ss_cold floor_v=0.9 rest=1u | 2.387e-05 | 2.387e-05 | 0 | of VDD | highest point |  |
| collapse_hold | ss_cold floor_v=0.9 rest=20u | 3.79209e-05 | 3.79892e-05 | +6.83e-08 | of VDD | highest point | peak |
| collapse_hold | ff_hot floor_v=0 rest=1u | 6.85123e-05 | 6.6267e-05 | -2.25e-06 | of VDD | highest point | peak |
| collapse_hold | ff_hot floor_v=0 rest=20u | 7.23368e-05 | 6.42568e-05 | -8.08e-06 | of VDD | highest point | peak |
| collapse_hold | ff_hot floor_v=0.9 rest=1u | 3.09104e-05 | 3.09102e-05 | -2e-10 | of VDD | highest point |  |
| collapse_hold | ff_hot floor_v=0.9 rest=20u | 6.3616e-05 | 6.36112e-05 | -4.8e-09 | of VDD | highest point | peak |
| collapse_release | tt floor_v=0 rest=1u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | tt floor_v=0 rest=20u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | tt floor_v=0.9 rest=1u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | tt floor_v=0.9 rest=20u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | ss_cold floor_v=0 rest=1u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | ss_cold floor_v=0 rest=20u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | ss_cold floor_v=0.9 rest=1u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | ss_cold floor_v=0.9 rest=20u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | ff_hot floor_v=0 rest=1u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | ff_hot floor_v=0 rest=20u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | ff_hot floor_v=0.9 rest=1u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| collapse_release | ff_hot floor_v=0.9 rest=20u | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| powerup_hold | tt rate=1k | 2.91459e-05 | 5.422e-05 | +2.51e-05 | of VDD | highest point | peak |
| powerup_hold | tt rate=1meg | 9.03186e-05 | 6.28329e-05 | -2.75e-05 | of VDD | highest point | peak |
| powerup_hold | ss_cold rate=1k | 2.34591e-05 | 4.48702e-05 | +2.14e-05 | of VDD | highest point | peak |
| powerup_hold | ss_cold rate=1meg | 0.0546704 | 0.0548032 | +0.000133 | of VDD | highest point | peak |
| powerup_hold | ff_hot rate=1k | 4.39779e-05 | 5.6191e-05 | +1.22e-05 | of VDD | highest point | peak |
| powerup_hold | ff_hot rate=1meg | 3.43845e-05 | 3.56921e-05 | +1.31e-06 | of VDD | highest point | peak |
| powerup_release | tt rate=1k | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| powerup_release | tt rate=1meg | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| powerup_release | ss_cold rate=1k | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| powerup_release | ss_cold rate=1meg | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| powerup_release | ff_hot rate=1k | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| powerup_release | ff_hot rate=1meg | 4.0 | 4.0 | 0 | edges | 1 edge |  |
| por_low | tt en_high=0 rate=1k | 1.15503e-07 | 9.89395e-08 | -1.66e-08 | of VDD | highest point | peak |
| por_low | tt en_high=0 rate=1meg | 7.18972e-05 | 6.89725e-05 | -2.92e-06 | of VDD | highest point | peak |
| por_low | tt en_high=1 rate=1k | 1.17063e-07 | 1.00886e-07 | -1.62e-08 | of VDD | highest point | peak |
| por_low | tt en_high=1 rate=1meg | 8.36065e-05 | 7.24951e-05 | -1.11e-05 | of VDD | highest point | peak |
| por_low | ss_cold en_high=0 rate=1k | 1.12605e-07 | 1.1259e-07 | -1.5e-11 | of VDD | highest point | peak |
| por_low | ss_cold en_high=0 rate=1meg | 0.054352 | 0.055285 | +0.000933 | of VDD | highest point | peak |
| por_low | ss_cold en_high=1 rate=1k | 1.12606e-07 | 1.1259e-07 | -1.6e-11 | of VDD | highest point | peak |
| por_low | ss_cold en_high=1 rate=1meg | 0.0539613 | 0.0552327 | +0.00127 | of VDD | highest point | peak |
| por_low | ff_hot en_high=0 rate=1k | 3.39635e-07 | 3.28071e-07 | -1.16e-08 | of VDD | highest point | peak |
| por_low | ff_hot en_high=0 rate=1meg | 6.13802e-05 | 5.8738e-05 | -2.64e-06 | of VDD | highest point | peak |
| por_low | ff_hot en_high=1 rate=1k | 3.41584e-07 | 3.28959e-07 | -1.26e-08 | of VDD | highest point | peak |
| por_low | ff_hot en_high=1 rate=1meg | 5.80048e-05 | 5.95912e-05 | +1.59e-06 | of VDD | highest point | peak |
| por_rise | tt | 1.32891 | 1.32891 | 0 | V | 0.1 mV, 1 V/ms × 100 ns |  |
| por_rise | ss_cold | 1.4023 | 1.4023 | 0 | V | 0.1 mV, 1 V/ms × 100 ns |  |
| por_rise | ff_hot | 1.1893 | 1.1893 | 0 | V | 0.1 mV, 1 V/ms × 100 ns |  |
| por_fall | tt | 1.25725 | 1.25725 | 0 | V | 0.1 mV, 1 V/ms × 100 ns |  |
| por_fall | ss_cold | 1.33199 | 1.33199 | 0 | V | 0.1 mV, 1 V/ms × 100 ns |  |
| por_fall | ff_hot | 1.1332 | 1.1332 | 0 | V | 0.1 mV, 1 V/ms × 100 ns |  |
| por_hysteresis | tt | 71.659 | 71.659 | 0 | mV | 0.2 mV, two thresholds |  |
| por_hysteresis | ss_cold | 70.316 | 70.316 | 0 | mV | 0.2 mV, two thresholds |  |
| por_hysteresis | ff_hot | 56.107 | 56.107 | 0 | mV | 0.2 mV, two thresholds |  |
| por_idd | tt | 28.5021 | 28.5021 | 0 | nA | 6 digits, printed |  |
| por_idd | ss_cold | 24.7263 | 24.7263 | 0 | nA | 6 digits, printed |  |
| por_idd | ff_hot | 55.0967 | 55.0967 | 0 | nA | 6 digits, printed |  |
| core_hysteresis | tt | 8.2414 | 8.2407 | -0.0007 | mV | 1 µV, 20 V/s × 50 ns |  |
| core_hysteresis | ss_cold | 6.3804 | 6.3804 | 0 | mV | 1 µV, 20 V/s × 50 ns |  |
| core_hysteresis | ff_hot | 11.1821 | 11.1797 | -0.0024 | mV | 1 µV, 20 V/s × 50 ns | ramp |

The notes are as follows:

- peak: the row is the highest ratio to VDD at the simulator's time points, and a glitch shorter
  than a step counts only where a point falls on it. These rows lie between 1e-7 and 0.055 of VDD
  against a limit of 0.1. They move by as much in wake.sp and collapse.sp, whose step did not
  change, because the new clock pattern moves the points. At 1 V/µs the power-up peaks at ss_cold
  moved towards a 5 ns run of the old deck (POR_N/VDD 0.0552 there, 0.0544 before, 0.0553 now).
- mean: the means over two clock periods moved by at most 0.03 % (92.142 to 92.169 nA at ff_hot
  with VDD at 1.98 V).
- ramp: a crossing on a slow ramp moves by up to one step of the ramp. OK's rise on the 1 V/ms
  ramp moved by at most 0.17 mV (one 200 ns step is 0.2 mV), and the core's hysteresis at ff_hot
  by 2.4 µV (one 200 ns step at 20 V/s is 4 µV).

Some rows moved by exactly their resolution. assert_delay at ff_hot with VDD at 1.98 V rose by
exactly one 20 ns step, although the deck's step did not change. The new clock pattern moves the
time points ahead of the drop. The trim steps and model_trip at ss_cold moved by their last
printed digit.

### Run time

The times are the sums of the runs' durations, taken from their files, on a machine shared with
other work, so they stand for CPU time. drop, collapse, wake and por kept their step and show the
spread from the load (0.8 to 1.3 times). The count of time points does not depend on the load.

| Bench | Runs | Before (s) | After (s) | Time points before | Time points after |
|---|---|---|---|---|---|
| trip | 3 | 226 | 164 | 104,637 | 49,072 |
| drop | 6 | 624 | 724 | 309,173 | 309,750 |
| lowrail | 3 | 795 | 236 | 408,263 | 79,311 |
| wake | 12 | 116 | 142 | 48,659 | 48,797 |
| okfall | 6 | 854 | 191 | 362,507 | 49,532 |
| tailstart | 6 | 1,110 | 321 | 1,566,308 | 198,703 |
| idd | 9 | 430 | 162 | 212,627 | 44,410 |
| brownout | 3 | 199 | 63 | 94,303 | 14,689 |
| ripple | 3 | 480 | 383 | 259,006 | 199,733 |
| lowhold | 3 | 292 | 68 | 143,516 | 18,748 |
| collapse | 15 | 897 | 733 | 317,700 | 318,366 |
| powerup | 18 | 5,698 | 891 | 2,039,788 | 271,295 |
| por | 3 | 82 | 62 | 90,635 | 90,635 |
| trim | 3 | 264 | 215 | 78,627 | 50,428 |
| model | 3 | 252 | 126 | 290,674 | 125,037 |
| all of bor.toml | 96 | 12,318 | 4,481 | 6,326,423 | 1,868,506 |
| core (bor_cmp.toml) | 3 | 38 | 12 | 44,873 | 11,720 |

The command below took 37 minutes with `-j 6` before and 19 minutes with `-j 4` after, with the
machine loaded by other work. The CPU time fell from 12,318 s to 4,481 s, by a factor of 2.7, so a
`signoff run` that took 43 to 57 minutes should take about 16 to 21 minutes on the same 8 cores if
its time follows the CPU time.

### Runs

Both runs of the macro's benches were made from the project root after `make views layout`, with
the same command:

    signoff sim signoff/bor.toml trip drop lowrail wake okfall tailstart idd brownout ripple lowhold collapse powerup por trim model --corner tt,ss_cold,ff_hot --samples 0 -j 6 --out before

The run after the change used `-j 4 --out after`. Before it, lowrail and idd had been run alone at
1 µs and at 200 ns, as in

    signoff sim signoff/bor.toml lowrail --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out lowrail

and the full run repeated every figure of those runs exactly.

The core was run before and after its change with

    signoff sim signoff/bor_cmp.toml core --corner tt,ss_cold,ff_hot -j 3 --out core_before
    signoff sim signoff/bor_cmp.toml core --corner tt,ss_cold,ff_hot -j 3 --out core_after
