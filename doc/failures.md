# Design failures

Each note gives the symptom, its cause, the fix and the run that showed it. Runs named
`signoff sim signoff/bor.toml BENCH --corner C` are schematic simulations of the whole macro.
Block runs were scratch decks around one cell with ideal sources standing in for its neighbours.
They are not kept in the project.

## Hysteresis that was comparator delay

The first comparator showed 28 to 41 mV of hysteresis on the trip bench's 1 V/ms ramp, but most
of it was the comparator's slow decision at small overdrive. A DC sweep of the comparator alone
(block run in ngspice's default mode, bor_bias as its bias, VDD held at 1.6 V, INP swept up and
then down through INN = 0.4 V) gave a static hysteresis at the input of 2.7 mV at tt, 2.5 mV at ss_cold, 0.7 mV at
ff_hot, 3.3 mV at sf and 125 °C and none at all at fs and 125 °C, against the 5.0 to 12.5 mV that
the window needs. Raising α did not cure it. With α at 1.11 the same sweep gave 2.1 mV at fs and
125 °C and 8.5 mV at sf and 125 °C.

The sweep that printed I5/I6 just before each switch showed the cause. The load stage switched at
a current ratio of 1.08 to 1.09 at the cold corners and at tt, but at 1.014 at fs and 125 °C and
1.03 at ff_hot, where α was 1.11. There the LVT loads have a threshold of 0.08 V, so they run in
strong inversion with their VSD barely above saturation, and the "off" diode still carries much
of its branch (A and B only 0.11 V apart, against 0.30 V at tt). At the same crossing the LVT pair
sat in triode (CS 0.08 V above N11), because the regular NMOS diodes needed 0.50 V of VGS.

The loads are now regular pfet_01v8 in weak inversion (M7 and M10 7.5/3, M8 and M9 first
8.35/3, α = 1.113), which switch at a current ratio of 1.092 to 1.096 at every corner that was
tried. The pair's diodes and the mirrors are nfet_01v8_lvt (first 8/5 and 16/5), which keeps the
pair in saturation. The same DC sweep then gave 5.9 to 6.3 mV at −40 °C and 9.9 to 10.5 mV at 125 °C over
eleven process and resistor corners, and 7.9 mV at tt. The spread left is the expected PTAT
dependence of 2·n·UT·ln α. Loads with a lower W/L (4.5/5, 3/8) or a shorter L (6/2.4) lost
hysteresis at the cold corners again.

The regular loads swing A and B further, and the drop bench gave 1.74 µs at tt from 1.98 V. The
mirrors M5 and M6 were doubled to twice the pair's current, which brought it to 1.28 µs. The LVT
second-stage pair M1 and M2 drew 0.6 µA more on the regular loads' larger VSG, and is now
regular pfet_01v8 at a fifth of the loads' W/L. The trip bench now takes both trips statically.
On the schematic it gave 24.0 mV at ss_cold, 31.0 mV at tt and 41.3 mV at ff_hot
(`signoff sim signoff/bor.toml trip --corner ss_cold,ff_hot`, then `--corner tt`).

## Release after three edges when PG rises with CLK high

At ss, −40 °C and 1.98 V the brownout deck counted three clock edges from CMP's release to RST_N
rising (`signoff sim` of the crossing configuration, brownout bench). PG had risen 0.76 µs after
CMP, 12 µs after a rising CLK edge and with CLK still high, and the first dfrtp_1, whose D was tied
high, showed a one at Q as soon as its reset was released. Its master latch had followed D while
the reset was held, and the reset only cleared what Q showed. The first stage now takes PG as its
D, so its master holds a zero whenever PG was low at the last rising edge. RDY then rises on the
fourth rising edge after PG whatever the clock phase.

## Extraction slowed the comparator and shrank its hysteresis

The first drawn core took the drop at ss_cold from 1.98 V from 1.55 µs on the schematic to
1.91 µs, and the hysteresis from 24.0 to 21.2 mV at ss_cold and 41.3 to 37.7 mV at ff_hot
(`signoff sim signoff/bor.toml drop --corner ss_cold`, `trip --corner ss_cold,ff_hot`, core
extracted). Scratch copies of the extracted netlist showed where the time went: without its
wiring capacitance the drop took 1.45 µs, without that of A and B alone 1.64 µs, and with the
mirrors at L = 3 µm instead of 5 µm 1.54 µs, because the gates of M13 and M5 load N11 with about
1 pF that only the pair's current drives. Doubling the second stage made it slower (1.96 µs),
since its gates load A and B.

The mirrors are now 4.8/3 and 9.6/3, α is 1.127 (M8 and M9 8.45/3), and the layout no longer
draws full-height metal1 on every source and drain and spreads the A, B and C risers, which took
A and B from 31 and 34 fF to 23 and 25 fF. The full run then gave 1.42 µs at ss_cold from 1.98 V
and 23.4, 30.6 and 41.8 mV of hysteresis at ss_cold, tt and ff_hot. The cost is matching: the
falling trip's σ over the 30 samples at tt rose from 12.2 mV (schematic, L = 5 µm) to 16.3 mV.
Note that signoff runs ngspice with `ngbehavior=hsa`, and the scratch copies above were run that
way too. In ngspice's default mode the same deck gave 2.16 µs instead of 1.91 µs, so the DC
sweeps of the first note, which ran in the default mode, show the mechanism but not exact
figures. The figures that settle each row come from signoff's own runs.


## MIM capacitors drawn smaller than asked, and a lost resistor

The first drawings of the bias and the clamp failed LVS. The kit's MIM generator clamps each side
of a plate to 30 µm without a warning, so the 32 × 32 µm capacitors came out 30 × 30 µm, about
12 % short. In the clamp, Magic also dropped one of the sixteen filter resistors, because each was
generated at the origin and rotated there, where it landed exactly on the one before. `mim` in
`layout/draw.tcl` now raises the generator's limits to the drawn size, and the clamp's script
generates each resistor at its own place before rotating it. Both cells then matched
(`signoff extract` with a scratch configuration holding the one cell, and later
`signoff run signoff/bor_cmp.toml`).

## PG pulse on wake, and a timer that the start-up kick defeated

With VDD held at 1.5 V, below the trip, EN rising made CMP and OK both pulse high for about
0.3 µs, 1.5 µs after EN, and PG followed (wake bench at VDD = 1.5 V, tt: highest PG/VDD 1.03).
PG is the sequencer's asynchronous clear, so a clock edge inside the pulse could advance the
first flop or break its recovery time. The first fix gated PG with a timer, a MIM capacitor
charged by a PMOS copy of VBP. It did not work: the start-up injector drives VBP to 0.33 V for
about a microsecond (0.54 V settled), which raised the timer's current some forty-fold and charged
it in 1 µs, with 0.14 pF and also with 0.3 pF. Every copy of the reference carries that kick.

PG now passes through a glitch filter that needs no bias. A NAND of CMP and OK drives a
res_high_po resistor into a 1 pF MIM capacitor, an NMOS empties the capacitor at once when CMP or
OK falls, and the capacitor's level, through two inverters, is the fourth input of the PG gate.
CMP and OK must therefore both stay high for some microseconds before PG can rise, while PG still
falls with CMP. With four 0.35/180 segments (0.73 MΩ) and 1 pF the filter held at the three
corners, but the crossing runs found PG high at fs, −40 °C with VDD held at 1.2 V: OK's threshold
is about 1.21 V there, CMP read high for 0.63 µs on wake, and the detector passed it after
0.54 µs. The first repair doubled the segments on a misreading of the bias cell's comment, which
gives 724 kΩ for its four segments together, not each. It reached only 1.45 MΩ, and PG then rose
0.76 µs after CMP. The filter is now sixteen segments (2.9 MΩ) into a 2 pF MIM capacitor, a time
constant near 5.8 µs, and the detector's PMOS is 1/0.35 to hold its threshold near mid-supply.
The wake bench at 1.2 and 1.5 V then gave a highest PG/VDD of at most 0.0011 at tt, ss_cold and
ff_hot (row `wake_low_pg`) and 0.0015 at the crossings.

## Comparator too slow for the supply drop

The comparator with 50 µm² loads (pfet_01v8_lvt 2.5/20, α 1.08) and a two-unit tail needed 1.8 µs
at tt, 2.0 µs at ss_cold and 1.5 µs at ff_hot from VDD passing 1.55 V at 1 V/µs to its output
falling, in a block run with an ideal bias and an ideal divider. The budget is 1.0 µs. Nodes A and B
carry about 1 pF of load gates and swing 0.5 to 0.8 V on about 100 nA. The loads were halved to
25 µm² at the same W/L (1.8/14, 1.91/14) and a third tail unit was added, which gave 0.95, 1.07 and
0.85 µs in the same block run. The loads are below the plan's 50 µm². The mismatch run
(`trip_fall_mismatch`) covers the cost.

## Hysteresis over 50 mV in the whole macro

With α = 1.10 the block run at a fixed 1.8 V gave 9.4 mV at the input (38 mV at VDD), but the trip
bench gave 54.3 mV at tt (`signoff sim signoff/bor.toml trip --corner tt`). The bench ramps VDD,
so the trips are taken near 1.6 V rather than at 1.8 V, and the comparator's decision time on a
1 V/ms ramp adds to both edges. α was lowered to 1.06 (M8, M9 W 1.98 to 1.91 µm), which gave
41.4 mV at tt.

## Bias stalled on a slow supply ramp with EN high

On the lowrail bench at tt (EN high from the start, VDD rising at 1 V/ms) the reference stayed at
zero until VDD reached 1.65 V, and OK rose only at 1.66 V. A block run of bor_bias alone on a 0 to
2 V ramp never started at ss_cold (0.15 nA at 2 V). The start-up's stall detector (a pfet_01v8 from
VBP to ARM with its gate on VBN) needs VBP − VBN above a regular PMOS threshold, which a stalled
loop reaches only near 1.7 V at tt and not at all at ss_cold. It was replaced by a weak pull-up on
ARM that needs no bias: 16 pfet_01v8 0.42/10 in series with their gates on VBN. The loop then
starts at 0.97 V (tt), 1.12 V (ss_cold) and 0.81 V (ff_hot) in the same block run. The pull-up
leaves about 12 nA at tt and 25 nA at ff_hot once the loop runs, over the cell's budget line. L is
split into 10 µm devices because the ss model stops with "Pclm is not positive" on pfet_01v8 at
L = 20 µm.

An earlier start-up armed only by EN low had the same fault with EN tied high from power-up. The
stall detector above was the first fix for it.

## Supply drop starves every PMOS mirror

After the loads were resized, the drop bench at tt gave 2.23 µs against the 2 µs limit, with the
comparator at 2.22 µs (`signoff sim signoff/bor.toml drop --corner tt`). Probing showed VBP 0.17 V
short of its place below VDD for about 1.5 µs after VDD fell to 1.2 V, so the tails of the
comparator and the detector ran at a fraction of their current. VBP has about 70 fF to ground
(drains, wire) that the reference current alone must discharge at 1 V/µs. VBN then sagged from
0.483 to 0.358 V through the starved mirror. A 2 pF MIM capacitor from VBP to VDD and a 1 pF MIM
capacitor from VBN to VSS were added in bor_bias, and the cell's own VBP wire estimate was cut from
50 to 15 fF. The same bench then gave 1.37 µs at tt and 1.60 µs at ss_cold.

## Sequencer misbehaving on the slow clock edge

In the idd bench at ff_hot, 1.98 V, RST_N was low at 200 µs although PG was high throughout. RDY
rose at the fourth clock edge and fell 2.5 ns later, and the last flop failed to capture again at
later edges (`signoff sim signoff/bor.toml idd --corner ff_hot`). The same had been seen at tt with
a 50 ns step. The sequencer alone gave a different wrong answer for each solver setting (trtol,
reltol, gear) and each load on RDY, for example stages shifting on a falling edge or two stages
on one edge, but always the right one with a 0.1 ns clock edge. A run with breakpoints every 5 ps
around one failing edge was also right. The cause is numerical: the hd cells switch in tens of
picoseconds partway along the 15 ns ramp of CLK, where the source sets no breakpoint, and ngspice
stepped straight across the switching. The fixture's clock is now a repeating PWL ramp with a
corner every 1 ns along each 16 ns edge, and every simulation runs with `reltol=1e-4`. The
sequencer alone then gives RDY on the fourth edge with either tolerance. A clock buffer
(`clkbuf_1`, inserted by Yosys) now conditions the slow external edge before the four flops.

## OK path slower than its budget on the drop

The drop bench showed OK falling 6.89 µs (tt) and 3.36 µs (ss_cold) after VDD passed 50 mV below
the trip, with VDD resting at 1.2 V, and not at all at ff_hot (`signoff sim signoff/bor.toml drop
--corner ss_cold,ff_hot`, then `--corner tt`). This note first gave OK's threshold as about
1.02 V at tt and 1.13 V at ss_cold. Those figures were a start-up pulse of OK on the way up, not
its threshold. The lowrail bench now prints where OK rises for good on the 1 V/ms ramp up and
where it falls on the way down: 1.316 and 1.277 V at tt, 1.396 and 1.365 V at ss_cold, 1.258 and
1.209 V at ff_hot (`signoff sim signoff/bor.toml lowrail --corner ss_cold,ff_hot`, then
`--corner tt`). VDD resting at 1.2 V is thus below OK's falling threshold at every corner, and OK
falls slowly there because the bias starves. The bench does not take VDD through OK's threshold
at 1 V/µs, so it does not measure the OK path's own 1.5 µs budget. Reset is carried by
the comparator (1.42 µs at ss_cold from 1.98 V, core extracted).

The okfall bench now finds OK's falling threshold on a slow dip, returns to the supply, and then
drops VDD at 1 V/µs to 0.9 V. OK fell 6.32, 14.33 and 4.96 µs after VDD passed that threshold from
1.71 V, and 9.82, over 19 and 7.40 µs from 1.98 V (tt, ss_cold, ff_hot; `signoff sim` with the
bench in a scratch copy of `signoff/bor.toml`, bias, core and clamp extracted). Scratch probes
of the extracted macro found three causes. Only the VBN-biased sink pulls the detector's node X
down, and X starts near the old VDD, so the swing is larger from 1.98 V. X carries about 90 fF,
mostly the replica chain's device capacitance through M_BYP. Most of all, VBN sags by about
130 mV as the bias starves, so the sink current falls 20 times at tt and 65 times at ss_cold.
With VBN held by an ideal source in a scratch copy, OK fell in 1.91 µs (tt) and 2.40 µs
(ss_cold). The leaker plays no part.

Three changes were tried in a scratch clone. Figures are `ok_fall_us` at 1.71 / 1.98 V
(`signoff sim` of okfall with `--at vdd=1.71,1.98`, then lowrail, wake, idd, drop, lowhold and
brownout at the three corners, each with `--out` in the scratch folder).

| attempt | change | tt | ss_cold | ff_hot | what else moved |
|---|---|---|---|---|---|
| 1, drawn | the sink's gates on a net held from VBN by 2.9 MΩ and a 2 pF MIM (τ about 6 µs), and a 0.42/2 pfet on VBP that clips X to about VDD when the rail falls under it | 1.24 / 1.37 µs | 1.60 / 1.71 µs | 1.64 / 2.08 µs | `bias_start` missed, 13.9 to 31.9 µs against 20 µs, because the hold capacitor charges from VBN at wake. OK's thresholds moved by 3 mV at most, and every other row held |
| 2, drawn | attempt 1 with the replica chain reordered, so that the bypassed device sits on TAIL instead of X | 1.22 / 1.34 µs | 2.07 / 2.17 µs | 1.33 / 1.62 µs | `bias_start` missed, 14.1 to 32.1 µs |
| 3, schematic | a diode-mirrored 4× pull-down on X driven by the clip, without the hold, and the hold with a 0.5 pF capacitor | 1.96 / 3.28 µs, 1.22 / 1.61 µs | 3.40 / 6.44 µs, 1.24 / 1.52 µs | 2.65 / 4.46 µs, 2.26 / 4.56 µs | not drawn, since both stayed over the budget |

The hold removes the starvation and the clip removes the charge left on X above the falling rail.
What remains is X's fall from VDD to the inverter's threshold, which the sink's Iref/2 must carry
against the replica chain's channel charge, and at ff_hot the LVT chain still conducts at 0.9 V.
A hold that draws nothing from VBN at wake (a switch with a precharge, or a bias leg of its own)
together with more sink current is the next step. The present circuit stays, since every tried
change broke the locked `bias_start`, and the row `ok_fall` stands in `signoff/pending`.

With the supply monitor in place the row is met. On the okfall bench's 1 V/µs drop the monitor
asserts LOWB, and LOW empties X, so OK falls 0.09 and 0.27 µs after VDD passes OK's threshold
from 1.71 V at tt and ss_cold, and before it (by up to 0.32 µs) where the monitor's fast-fall
path fires first, from 1.98 V and at ff_hot (`signoff sim signoff/bor.toml okfall --corner
tt,ss_cold,ff_hot --at vdd=1.71,1.98`, bias, core, clamp and monitor extracted). The detector's
own pull-down is as slow as before. The row `ok_fall` has left `signoff/pending`.

## Hysteresis spread under mismatch

Thirty fixed-seed samples at tt put the static hysteresis at 16.2 to 47.3 mV, so two samples
leave 20 to 50 mV, although every corner lies inside it (`signoff sim signoff/bor.toml trip
--corner tt --samples 30`, bias, core and clamp extracted). With only the core extracted the same
run gave 15.9 to 46.4 mV. The load pairs M7/M10 and M8/M9 set
each trip, and their own VT mismatch moves the two trips apart or together. The specification
bounds the hysteresis at the corners only, so this is the project's own item. Three sizings were
tried in a scratch clone, each drawn and passing DRC and LVS, with the same commands
(`trip --corner tt --samples 30`, `trip --corner ss_cold,ff_hot --samples 0` and `drop --corner
ss_cold`, each with `--out` in the scratch folder):

| attempt | change | hysteresis over 30 samples | corners (ss_cold, tt, ff_hot) | falling trip over 30 samples | assertion at ss_cold, 1.98 V |
|---|---|---|---|---|---|
| now | loads 7.5/3 and 8.45/3 | 16.2 to 47.3 mV, σ 7.6 | 23.4, 30.6, 41.8 mV | 1.560 to 1.631 V | 1.49 µs |
| 1 | loads 11.25/4.5 and 12.68/4.5 (area × 2.25) | 22.1 to 44.1 mV, σ 6.0 | 25.5, 32.6, 44.0 mV | 1.569 to 1.662 V | 2.28 µs |
| 2 | loads 4/5.3 and 4.51/5.3, M1/M2 0.45/3 | 2.0 to 33.8 mV, σ 8.4 | 10.4, 16.7, 25.8 mV | 1.577 to 1.647 V | 1.31 µs |
| 3 | attempt 1's loads, M5/M6 14.4/3 (mirror ratio 3) | 24.9 to 43.6 mV, σ 4.8 | 25.2, 32.2, 43.2 mV | 1.571 to 1.646 V | 1.70 µs |

Attempt 1 narrowed the spread less than its area predicts, and the larger loads on A
and B took the assertion past the locked 2 µs. Attempt 2 moved the loads towards strong inversion
and lost the hysteresis itself. Attempt 3 bought the speed back with a larger mirror ratio and
held every sample and corner, but its assertion is 1.70 µs against the 1.6 µs design target that
leaves room for the locked 2 µs, and it raised the macro's active current at tt from 1.80 to
2.15 µA. The present sizes stayed then, and the item stood in `signoff/pending` with these
figures. The resize of the next section closed it (own row `hysteresis_mismatch`).

## Comparator resized for matching

Over 300 fixed-seed samples at tt the comparator above gave σ 18.0 mV of falling trip at VDD and
σ 9.2 mV of hysteresis, against 10 and 3 mV aimed at. The sizings below were tried on a scratch
netlist of the core with estimated wiring (50 fF on A and B, 40 fF on C, 30 fF on N11, N12 and
CS, and half of that in the mismatch runs of the old sizes and of attempt 1), in the core bench over 30 samples at tt and in the drop bench on a fall from 1.98 V to
1.45 V at ss_cold (`signoff sim X.toml core --corner tt --samples 30` and `signoff sim X.toml
drop --corner ss_cold --at vdd=1.98 --at floor_v=1.45`, scratch configurations with the bias,
clamp and monitor extracted). Figures at the core's input are about a quarter of those at VDD.
The old sizes gave σ 4.27 mV of falling trip and 8.7 mV of hysteresis with σ 2.36 mV at the
input, and CMP fell 1.92 µs after VDD passed 50 mV below the trip.

| attempt | change from the old sizes | falling trip σ | hysteresis, σ | CMP fall |
|---|---|---|---|---|
| 1 | pair 20/5, nfet_01v8 mirrors 7.2/6 and 14.4/6 | 2.66 mV | 10.2 mV, 2.49 mV | 2.94 µs, mirrors alone |
| 2 | attempt 1 with regular loads 7.5/12 and 8.45/12 (four times the area, four times the inversion level), mirror ratio 3 | 1.94 mV | 12.2 mV, 0.90 mV | 4.16 µs |
| 3 | attempt 1 with LVT loads 6/15 and 7.44/15, LVT M1 and M2 | 2.01 mV | 18.6 mV, 1.08 mV | 4.90 µs |
| 4 | pair 40/2.5, attempt 3's loads at 2.5/15 and 2.85/15, ten tail units | 1.79 mV | 9.5 mV, 0.41 mV | 1.17 µs |
| 5 | attempt 4 with M1 and M2 at 0.5/15 and twelve tail units (kept, with the pair of the next section) | 1.66 mV | 8.6 mV, 0.51 mV | 1.31 µs |

Attempt 1 showed where the matching came from and what the speed cost. The regular-VT mirrors
took the trip's σ from 4.27 to 2.66 mV, but their gates load N11 and N12 with about 1 pF that
only the pair's current drives. Single changes to the old sizes in the same drop run gave 1.94 µs
with the pair alone at 20/5, 1.14 µs with six tail units and 1.46 µs with a mirror ratio of 4, so
current buys the speed back.

Attempt 2 narrowed the hysteresis spread, but at ss_cold a regular pfet_01v8 load needs about
1.2 V of VSG at its current, so the low node sat at 0.01 V with M5 in triode and the load stage had
no headroom left at 1.45 V. Attempt 3 used LVT loads in strong inversion instead. Their
hysteresis is nearly flat with temperature (18.6, 17.1 and 16.6 mV at tt, ss_cold and ff_hot)
and its spread is 6 % of its value, but CMP fell only after 4.9 µs. A probe of A, B and C showed
why: with B high the load-stage tail is diode-connected, so C sits one LVT threshold under VDD
and must be charged through a tail that is barely on once VDD is at 1.45 V. A tail of 10/1 or
30/1 instead of 2/2 changed nothing. Attempt 4 took the pair to 40/2.5, for the most gm/Id at its
current, and bought the speed back with ten tail units, which also runs the loads deeper in
strong inversion. It met every aim, but the macro drew 5.93 µA at tt against the locked 6 µA,
because the LVT second-stage pair at 1.5/3 runs at the loads' VSG and carried three times a
load's current. M1 and M2 are now 0.5/15, a fifth of the loads' W/L as before, and twelve tail
units restore the speed (attempt 5, 4.39 and 4.71 µA at tt at 1.71 and 1.98 V). α was then set on the trip bench with the core
drawn: 1.128 gave 33.3 mV at tt, and 1.124 (M8 and M9 2.81/15) gave 31.9 mV before the pair
changed again (next section).

## Hysteresis over 50 mV at fs, 125 °C with the wide pair

With the pair at 40/2.5 the drawn core met every aim at the three corners, but the trip bench at
the crossings gave 55.6 mV of hysteresis at fs, 125 °C (1.71 and 1.98 V alike) against 25.9 to
33.2 mV at the other eleven, and 30 samples there spanned 47.2 to 61.6 mV with σ 16.1 mV on the
falling trip (`signoff sim CROSS.toml trip --corner fs_hot_lo --samples 30`, the scratch crossing
configuration of `doc/crossings.md`). The end of a trip run there put CS at 0.587 V and N11 at
0.559 V, so the pair ran with 28 mV of VSD, deep in triode. The regular-VT diodes need about
0.56 V at 0.5 µA when the NMOS is fast and hot, while the slow LVT pair at 125 °C lifts CS only
0.18 V above its gate. In triode the pair's gm/Id falls, which widens the hysteresis and lets the
mirrors' mismatch through.

On the scratch netlist with estimated wiring, wider mirrors (14.4/3 and 28.8/3, or 14.4/6 and
28.8/6) and LVT mirrors all lowered the NMOS diode voltage but cut the hysteresis at ff_hot to
12.8 to 18.6 mV, because the mirrors' output conductance then pulls both folds in. A narrower
pair raises CS instead: 32/3.125 gave 37.9 mV at fs, 125 °C and 22.8 mV at ff_hot, and 34/2.94
gave 41.6 and 23.8 mV. The pair is now 34/2.94 with α = 1.12 (M8 and M9 2.80/15), which gives
31.4, 29.9 and 24.0 mV at tt, ss_cold and ff_hot and 43.5 mV at fs, 125 °C with the core drawn.

## Comparator slow on a shallow fall at fs, 125 °C

The drop bench with a 1.45 V floor, run at the twelve crossings after the resize (`signoff sim
CROSS.toml drop --corner CROSSINGS --samples 0 --at vdd=1.71,1.98 --at floor_v=1.2,1.45`, the
scratch crossing configuration of `doc/crossings.md`), gave CMP 2.44 µs from 1.71 V and 2.85 µs
from 1.98 V after VDD passed 50 mV below the trip at fs, 125 °C, against the 2 µs of
`assert_shallow`. The three corners give 1.40 µs at worst and the other crossings 1.69 µs. From
1.71 V the fall is too shallow for the monitor's fast-fall path, so RST_N took 2.44 µs as well.

Cause: the pair's triode operation of the section above is still there with the 34/2.94 pair.
Node voltages written out from the same deck at VDD 1.45 V put CS at 0.577 V and N11 and N12 at
0.543 and 0.549 V, so the pair has about 30 mV across it and the mirrors see a 6 mV difference
(28 mV at ss, −40 °C). A and B then cross 1.91 µs after VDD reaches its floor, against 0.69 µs at
ss, −40 °C.

It was not mended then. The section above had already tried the two direct cures for the hysteresis at this
crossing: a lower NMOS diode voltage (wider or LVT mirrors) cut the hysteresis at ff_hot to 12.8
to 18.6 mV, and a narrower pair costs matching. A cure that keeps both would raise the pair's
headroom without the mirrors' output conductance, for example a pair of higher threshold with
the same area, or a short cascode under the pair; each needs the 300-sample run again. The item
stood in `signoff/pending` as `shallow_crossings`.

Attempt 1, a regular-VT pair (pfet_01v8 34/2.94 in place of the LVT pair, nothing else changed),
was run on the schematic against the present core on the schematic, from a scratch copy
(`signoff sim signoff/bor.toml drop --corner tt,ss_cold,ff_hot --schematic --at vdd=1.71,1.98
--at floor_v=1.45`, the same at fs_hot_lo from the scratch crossing configuration, and the trip
bench at the three corners, fs_hot_lo and ff_hot_highrc):

| figure | LVT pair (present) | regular-VT pair |
|---|---|---|
| CMP fall, floor 1.45 V, from 1.71 and 1.98 V, tt | 0.91, 1.04 µs | 0.99, 1.16 µs |
| the same, ss_cold | 0.95, 1.09 µs | 1.65, 1.94 µs |
| the same, ff_hot | 1.01, 1.13 µs | 0.82, 0.96 µs |
| the same, fs, 125 °C | 1.96, 2.25 µs | 0.91, 1.09 µs |
| hysteresis, tt, ss_cold, ff_hot | 30.7, 29.2, 23.0 mV | 30.7, 27.6, 17.2 mV |
| hysteresis, fs 125 °C 1.71 V, ff 125 °C 1.98 V high RC | 40.1, 21.8 mV | 12.4, 17.3 mV |

The higher threshold gives the pair its headroom at fs and 125 °C, and the fall there takes 0.9
to 1.1 µs. But the hysteresis at the hot crossings falls below 20 mV, and at ss_cold the tail has
less room at 1.45 V, so the fall slows to 1.94 µs. With the pair saturated the fold's hysteresis
at 125 °C is much smaller than the present 40 mV at fs, which came from the triode pair's lost
gain. A regular-VT pair therefore needs a stronger fold at high temperature that keeps tt at 31
to 33 mV, the conflict of finding 38. It was left, and the LVT pair stays.

Attempt 2 kept the LVT pair and tied its n-well to VDD instead of CS, so that the body effect
raises its threshold (the same runs, schematic):

| figure | LVT pair, well on CS (present) | LVT pair, well on VDD |
|---|---|---|
| CMP fall, floor 1.45 V, from 1.71 and 1.98 V, tt / ss_cold / ff_hot | 0.91, 1.04 / 0.95, 1.09 / 1.01, 1.13 µs | 0.51, 0.54 / 0.52, 0.56 / 0.43, 0.46 µs |
| the same, fs, 125 °C | 1.96, 2.25 µs | 0.50, 0.57 µs |
| hysteresis, tt, ss_cold, ff_hot | 30.7, 29.2, 23.0 mV | 29.4, 28.3, 16.1 mV |
| hysteresis, fs 125 °C 1.71 V, ff 125 °C 1.98 V high RC | 40.1, 21.8 mV | 12.0, 15.9 mV |

The fall is twice as fast at every corner, also because CS no longer carries the pair's well,
but the hysteresis at 125 °C falls to 12 to 16 mV as with the regular-VT pair. Both attempts show
that the present hysteresis at ff_hot and at fs, 125 °C rests on the pair working near or in
triode. A saturated pair is the cure for the slow fall only together with a fold whose
hysteresis holds at 125 °C, which the next change of the core must find (it also moves the
matching and the well strap that the planted fault `nwell_strap` guards). Left.

Attempt 3 kept attempt 2's well on VDD and strengthened the fold, M8 and M9 at 3.1/15 (α = 1.24
instead of 1.12). The trip bench on the schematic gave 69.6, 65.1 and 45.1 mV of hysteresis at
tt, ss_cold and ff_hot, 36.7 mV at fs, 125 °C and 44.1 mV at ff, 125 °C, 1.98 V, high RC, and the
fall at ss_cold from 1.98 V took 0.60 µs. The fold now holds at 125 °C, but tt is far above the
window's centre. Between the two values of α the hysteresis moves by about 3.4 mV at tt and
2 mV at fs, 125 °C for each 0.01 of α, so an α near 1.16 would put fs, 125 °C near 20 mV and tt
near 42 mV, an estimate from these two runs and not a run. That leaves little room for the
300-sample spread at either end. Left.

The comparator of the section "Late assertion on a shallow fall from 1.98 V at −40 °C" meets
`assert_shallow` here, with CMP 1.31 and 1.55 µs at fs, 125 °C (crossing runs of 2026-12-27): its
narrower pair lifts CS and its lighter loads and mirrors decide sooner. The same crossing still
misses on a fall that settles just below the trip (`near_trip_crossings` in `signoff/pending`).

## Late assertion on a shallow fall from 1.98 V at −40 °C

The own row `assert_near_trip` holds VDD, after a 1 V/µs fall, 60 mV below the falling trip that
the drop deck finds for itself, just past the point from which reset has 2 µs to fall. On the
comparator with the pair at 34/2.94, mirrors at 7.2/6 and 14.4/6 and loads at 2.5/15 and 2.8/15
(`signoff sim signoff/bor.toml drop --corner tt,ss_cold,ff_hot --at vdd=1.71,1.98 --at
below_trip=0.06`, bias, core, clamp and monitor extracted) RST_N fell 1.68 and 0.18 µs (tt),
1.81 and 2.17 µs (ss_cold) and 1.78 and 0.02 µs (ff_hot) after VDD passed 50 mV below the trip,
from 1.71 and 1.98 V. CMP alone took up to 2.15 µs. The same deck at tt and at ff, −40 °C, from
1.98 V (a scratch configuration with those corners) gave 2.02 and 2.04 µs. At 27 and 125 °C a
fall of 0.4 V from 1.98 V is deep enough for the monitor's fast-fall path, at −40 °C it is not,
so there RST_N waits for CMP.

Cause: two delays add. The divider's resistance against the pair's gate capacitance lets the tap
lag VDD by about 0.3 µs at ss, −40 °C. Then the load stage decides from a few mV of overdrive.
With the tail steered, B sits at C and must fall by about an LVT threshold, through the gate
capacitance of the four loads, driven only by the difference between the mirrored pair current
and α times the other; at 125 °C the regeneration is further limited by (α − 1)·gm of the loads.

The attempts were run on a scratch netlist of the core with its sizes as parameters and estimated
wiring, the other cells extracted, with the floor 52 mV below the static trip at ss, −40 °C, from
1.98 V, where the old core took 2.33 µs (2.51 µs extracted):

| attempt | change from the old core | RST_N fall | why it was left or kept |
|---|---|---|---|
| 1 | 0.1 pF MIM from VDD to the tap | 2.09 µs | too little alone; 0.15 pF and more move the tap by more than k times a fast VDD step |
| 2 | load-stage tail at an eighth | faster | hysteresis at ff_hot 5.8 mV |
| 3 | loads at half the area, mirror ratio 3, with 1 | 1.52 µs | 0.77 µA more at tt, hysteresis 20.0 mV at ff_hot |
| 4 | loads at half the area, mirrors L = 4 at W/L 1.2, α 1.13, with 1 | 1.35 µs | hysteresis at fs, 125 °C 46.4 mV on the scratch netlist, about 50 mV drawn |
| 5 | 4 with mirrors at W/L 1.8 | — | fs, 125 °C back in the window, but 20.5 mV at ff_hot |
| 6 | loads at three quarters of the area, mirrors L = 3, pair 28/3.57 | — | ff, 125 °C from 1.98 V took 1.71 µs |
| 7 | the kept sizes with L = 4 mirrors in 2.4 µm units | — | falling trip σ 10.1 mV over 30 samples drawn and extracted |
| kept | pair 28/3.57, mirrors 6/5 and 12/5 in 3 µm units, loads 1.77/10.6 and 2.0/10.6 (α 1.13), with 1 | 1.43 µs drawn and extracted (floor 51 mV below), 1.30 µs at 60 mV | every row but `droop_hold` holds at the three corners, as before |

The narrower pair lifts CS, which keeps the fs, 125 °C hysteresis in the window that attempt 4
left, and the L = 5 mirrors in 3 µm units keep the matching that attempt 7 lost. With the kept
core, `assert_near_trip` gives RST_N 0.97 and 0.18 µs (tt), 1.02 and 1.30 µs (ss_cold) and 1.01
and 0.02 µs (ff_hot), and at the crossings of tt, ss and ff with −40 and 125 °C RST_N falls within
1.22 µs, and within 1.43 µs with the floor 51 mV below the trip (`doc/crossings.md`, section "The
comparator at a floor just below the trip").

## Reset released on the return from a supply collapse

Before the supply monitor, the collapse and power-up benches were run at tt on the macro as it
stood, with bias, core and clamp extracted and a scratch top whose POR_N pin was tied to VDD, so
that the fixture could load it (`signoff sim signoff/bor.toml collapse --corner tt --at
floor_v=0,0.9 --at rest=1u,20u` and `signoff sim signoff/bor.toml powerup --corner tt --at
rate=1k,1meg`, in a scratch clone). On the fall to 0 V, RST_N never went below 10 % of VDD
(`assert_v` 0, RST_N still 0.40 V at VDD = 0). CMP stayed above VDD/2 all the way down and back,
so the return had no release reference and printed the failing `return_frac` 1 and
`release_edges` 0. The waveform showed RST_N above VDD/2 from 0.87 to 1.53 V for 0.66 µs on the
return after a 20 µs rest, and from 0.81 V until 0.45 µs after VDD was back at 1.8 V after a
1 µs rest. At floor 0.9 V reset was asserted only on the way back, at VDD 1.13 V (1 µs rest), or
2 µs into the rest (20 µs rest). The power-ups from a discharged macro were clean (`rst_frac`
4.0e-5 and 3.6e-3, four edges). The cause is the charge that the collapse leaves on FILT, on the
detector's node X, in the flops and on CMP, with no bias to clear it. The fix is the supply
monitor bor_por and its LOWB inputs in the clamp.

## Supply monitor threshold over corners

The monitor must rise at 1.10 to 1.50 V at every corner with under 50 nA, and nothing that sums
device thresholds holds that window, because each threshold falls by 1 to 2 mV/K and moves with
process. These attempts were made in scratch decks around the cell alone (DC sweeps of VDD and
transient ramps with the kit's models, outside the project):

| attempt | circuit | rising threshold | why it was left |
|---|---|---|---|
| 1 | PMOS and NMOS diode sums read by an inverter, with leakers, mirrors or NMOS diode dividers (six variants) | spans of 0.4 to 1.3 V over tt, ss, ff, sf and fs at −40 and 125 °C | about −2.4 to −2.8 mV/K, and leakers gate-driven from VDD draw µA |
| 2 | an LVT PMOS pull-up with its gate on VSS racing an NMOS whose gate sits at VDD less the PMOS-to-LVT threshold step, both near their zero-temperature-coefficient current density | 1.17 to 1.37 V at ss −40 °C, tt and ff 125 °C, 0.95 to 1.56 V at the sf and fs crossings, 33 nA | 7.4 mm of gate at W = 0.42 µm, which is 370 series units at the combined models' 20 µm length limit; long series stacks of off devices also failed the operating point at ss −40 °C |
| 3 | resistor-limited PMOS diode read by an NMOS (55 units of res_high_po) | 1.17 to 1.71 V | 100 to 170 nA |
| 4, kept | a β-multiplier of its own sets 4 nA, a regular PMOS diode and an LVT follower shift VDD down by their threshold step (0.47 V, flat with temperature), and two NMOS thresholds read it | 1.18 to 1.39 V at the three corners, 28 nA at tt | sf at 125 °C (0.94 V) and fs at −40 °C (1.64 V) leave the window at the crossings |

Three faults were found and mended while the kept circuit was brought up:

- The reader first had its second threshold as a diode in its source, so its output could not
  fall below that diode's drop. At ff_hot the next inverter sat at mid-supply and the monitor
  drew 1.4 µA. An NMOS follower now takes the second threshold off the reader's gate.
- Short LVT pull-ups that are off in normal operation leaked up to 0.9 µA at ff_hot (the POR_N
  buffer's 0.84/0.35). They are now L = 4 µm, and ff_hot draws 55 nA.
- The reader's output is a node of a few nA, and the coupling of the gates after it made the
  output chatter for 30 µs around the threshold on a 1 V/ms ramp. A Schmitt trigger now reads it.

## Monitor too slow for a fast collapse

A detector of a few nA needs microseconds to move its nodes, and at 1 V/µs VDD falls from the
threshold to 1.0 V in 0.3 µs. A coupling capacitor from the level shift's node A1 to VDD made A1
track the rail, but on a power-up from 0 V it also started A1 at VDD and read the rail as good
at 0.94 V on the return at tt. It was removed. The fast fall is now caught by a 0.8 pF MIM from
VDD to node D, which a falling rail pulls below VSS until an LVT NMOS conducts. That pull forces
the reader's output high and turns the reader off, so the static detector is latched in the low
state. With a 0.42/1 device and 0.45 pF the monitor asserted at 0.96 V at ss_cold, from 1.71 V.
A 2/1 device, 0.8 pF and 4.4 MΩ assert at 1.19 V there (scratch transient of the cell alone).

## Reset on a droop that stays above the window

The droop bench (`benches/droop.sp`) releases reset, takes VDD from its starting level to
1.66 V, rests, and returns, and prints the lowest RST_N/VDD and POR_N/VDD from the droop to
100 µs after the return. On the macro as it stands (`signoff sim signoff/bor.toml droop --corner
tt,ss_cold,ff_hot --at start_v=0,1.98 --at fall=0,10n --at rest=0.3u,20u`, bias, core, clamp and
monitor extracted) it gave:

| start, edge | tt | ss_cold | ff_hot, rest 0.3 µs | ff_hot, rest 20 µs |
|---|---|---|---|---|
| corner supply, 10 V/µs | 0.999 | 0.998 | 0.999 | −0.011 |
| corner supply, 10 ns | 0.998 | 0.999 | 0.996 | −0.011 |
| 1.98 V, 10 V/µs | 0.999 | 0.998 | 0.999 | −0.011 |
| 1.98 V, 10 ns | 0.996 | 0.995 | 0.996 | −0.011 |

At ff_hot a droop of 0.32 V that rests 20 µs pulls POR_N low 2.7 µs after it starts, and RST_N
with it. The same run with steps held at 20 ns gave the same figures. The likely cause, not yet
probed on the monitor's nodes, is the fast-fall path: C_FALL pulls node D about 0.3 V below VSS
on such a droop, which at ff and 125 °C is near M_FALL's LVT threshold, so M_FALL pulls KF down
slowly and latches the monitor low unless VDD returns first. The path fires on the depth of a
fall whatever level it ends at. The row `droop_hold` stands in
`signoff/pending` until the monitor's fast path is changed.

## A fast-fall path that reads the fall's depth

The droop record above was probed on the monitor's nodes at ff_hot, from 1.98 V to 1.66 V at
10 V/µs with a 20 µs rest, on the schematic (`signoff sim signoff/bor.toml droop --corner ff_hot
--schematic --at start_v=1.98 --at fall=0 --at rest=20u`, its deck rerun with the nodes saved).
C_FALL takes D to −0.30 V within the 32 ns edge. The old M_FALL (nfet_01v8_lvt 2/1) needs only
0.16 V of gate drive at 4 nA at ff and 125 °C, so KF falls to 0.84 V after 0.1 µs and LOWB and
POR_N are low 0.3 µs into the droop. On the schematic that is close to the short rest of
0.3 µs, while the extracted macro took 2.7 µs. The boosted level decision was not tried, because
it needs a falling threshold of 1.25 V or more and the static detector falls at 1.14 V at ff_hot
and 0.89 V at sf, 125 °C. The depth path was reworked instead. Every figure below is from the
schematic, on a scratch copy:

| attempt | circuit | result |
|---|---|---|
| A | regular PMOS against an LVT PMOS threshold step, detector's source on an LVT diode (DC screen only) | step 0.23 V at ss, −40 °C to 0.48 V at fs, 125 °C, too shallow at the slow PMOS corners, and the output cannot rise above the LVT diode (0.22 V at ff, 125 °C) |
| screen | regular PMOS less LVT NMOS, and an NMOS threshold plus a PTAT term, at nine process and temperature points (DC) | 0.44 to 0.68 V, and 0.60 to 0.67 V, too deep for a passive coupling; the HVT-to-LVT PMOS step (0.34 to 0.56 V) was the only one inside 0.35 to 0.60 V |
| B1 | D holds the level before the fall (C_FALL to VSS, R_D to VDD); FG one LVT PMOS threshold below VDD, coupled to VDD by a 4 × 4 µm MIM; M_FALL a pfet_01v8_hvt 0.42/8 with source and well on D and gate on FG | trips about 0.1 V deeper than the DC step; a 1 V/µs collapse from 1.71 V asserted at 0.95, 1.05 and 0.82 V (tt, ss_cold, ff_hot), because M_FALL's gate load let FG lag VDD |
| B2 | B1 with M_FALL 0.42/4 and a 10 × 10 µm MIM on FG | meets every budget at the three corners, below |

B2's changes to the monitor's device table: M_FALL becomes pfet_01v8_hvt 0.42/4 (drain KFB, gate
FG, source and body D); new M_FALLREF pfet_01v8_lvt 0.42/20 (FG diode from VDD), M_FALLREFSINK
nfet_01v8 0.42/8 (FG to VSS, gate NA), M_FALLSINK nfet_01v8 0.42/8 (KFB to VSS, gate NA) and
M_KFN nfet_01v8 0.42/0.5 (KF to VSS, gate KFB); M_KFBP and M_KFBN removed; C_FALL 20 × 20 µm
from D to VSS; new C_FG 10 × 10 µm from FG to VDD; R_D's 24 units from D to VDD. The FG branch
adds one reference copy, about 4 nA.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| `droop_hold` (lowest of its 8 cases) | 0.9954 | 0.9953 | 0.9955 |
| `collapse_assert` | 1.180 V | 1.184 V | 1.264 V |
| `ok_fall` from 1.71 and 1.98 V | 0.19, −0.09 µs | 0.18, −0.10 µs | 0.22, −0.05 µs |
| `por_rise`, `por_fall` | 1.321, 1.271 V | 1.395, 1.346 V | 1.183, 1.143 V |
| `por_idd` | 33.5 nA | 29.0 nA | 60.1 nA |
| `assert_delay` from 1.71 and 1.98 V | 0.70, 0.18 µs | 0.36, 0.08 µs | 0.78, 0.29 µs |
| `assert_shallow` from 1.71 and 1.98 V | 0.91, 1.05 µs | 0.95, 1.09 µs | 0.99, 1.12 µs |

`collapse_hold` stayed at most 6.5e-5, `collapse_release` and `powerup_release` at 4 edges, and
`powerup_hold` and `por_low` under 9e-5. At the twelve crossings `droop_hold` read 0.9951 to
0.9993 with a 20 µs rest (the 0.3 µs rest was not run there). The fall that trips the path at
10 V/µs lies at 0.34 to 0.58 V over the points tried (sf, −40 °C is the shallowest, only 10 to
50 mV deeper than the 0.33 V droop), and at 1 V/µs it lies about 0.15 V deeper, so a collapse from
1.71 V at ff or fs and 125 °C is asserted at about 1.00 V. B2 is not in the design yet, because
bor_por must be redrawn with it and every row run on its extraction. On the schematic,
`por_unhooked` did not make `collapse_hold` fail at tt, with the old monitor as with B2, so the
fault must be checked again on the redrawn monitor.

## Reset left part-high after a collapse with 10 ns edges

The collapse bench with edges of 10 and 100 ns (`signoff sim signoff/bor.toml collapse --corner
tt,ss_cold,ff_hot --at floor_v=0 --at rest=1u --at fall=10n,100n`, bias, core, clamp and monitor
extracted, 2026-12-27) read RST_N/VDD of 0.36, 0.41 and 0.21 at tt, ss_cold and ff_hot with
10 ns edges as VDD came back through 0.8 V, and 0.33 at ss_cold with 100 ns edges, against the
0.1 that `collapse_hold` sets for 1 V/µs edges. The waveform at tt shows RST_N at 0.23 V with
VDD at 0 V and 0.26 to 0.30 V on the way back, until the RST_N gate pulls it out near 1.5 V.
Cause, read from the waveform and not probed further: so fast a fall leaves charge on RST_N
that nothing can remove while VDD is near 0 V. Every release still counted four edges. Not
mended; it stands in `signoff/pending` as `fast_collapse`.

## Planted monitor fault masked by the detector

The first planted fault took LOWB off PG and FILT only. The collapse rows still passed at every
corner, because LOW also empties the detector's node X, so OK falls and clears the flops through
PG whatever the fault did (`signoff sim signoff/bor.toml collapse --corner tt,ss_cold,ff_hot
--at floor_v=0,0.9 --at rest=1u,20u` on a patched copy). The fault now also moves M_XCLR's drain
to VSS, which cuts every path from LOWB to the flops' clear. RST_N's own gate keeps LOWB. On a
patched copy `collapse_hold` then read 1.01 of VDD at tt (floor 0 V, rest 1 µs).

The faster comparator of the section "Late assertion on a shallow fall from 1.98 V at −40 °C"
hid the fault again: on a 1 V/µs collapse CMP now falls early enough to clear the flops through
PG, and the patched copy held `collapse_hold` at 7.4e-5 at worst over its twelve runs
(`signoff sim signoff/bor.toml collapse --corner tt,ss_cold,ff_hot` on a patched copy). A
collapse with 0.3 µs edges outruns the comparator, so there only the monitor can clear the flops.
The own row `collapse_fast_hold` judges that case: the patched copy read 1.010, 1.004 and 2.3e-4
of VDD at tt, ss_cold and ff_hot, and the design 5.5e-4, 0.036 and 2.6e-4 (`--at floor_v=0 --at
rest=1u --at fall=300n`). The fault now names that row.

## Bench faults

- tailstart printed zero for every run. `reset` drops the save list, so the tail current was
  never saved. The `save` now follows each `reset`.
- tailstart first took the ratio over both input sides together (0.66 at tt). The self-biased
  tail runs at about 300 nA with one output state and 450 nA with the other, which says nothing
  about start-up. The ratio is now taken over the initial conditions at each input side, and the
  worse side is printed.
- brownout counted clock edges from their nominal mid-points and read 3 instead of 4 at tt,
  because RST_N rose 0.8 ns before the fourth edge's mid-point. It now counts the clock's own
  rising crossings of 10 % of VDD between the comparator's release and RST_N rising.
- trip, drop, lowrail, lowhold and ripple started from 1.8 V at every corner instead of the
  corner's supply. The first full `signoff run signoff/bor.toml` failed on them for that reason.
  Each deck now starts from `{vdd}`, takes its times from expressions of it and, for lowhold,
  returns to it at the end and fails if reset is not released there.
- drop printed a negative time for OK or CMP when that node never fell. It now prints 1000 µs for
  a missing edge.
- tailstart could not fail. It held EN low for its first microsecond, and the park switches
  pulled A, B and D to VDD within nanoseconds, so every initial condition collapsed into one
  parked state. The deck now holds EN high from the start, sets A, B, C, D, N1 and CS, prints
  them at 0 and at 10 ns, reads the tail early (3 to 5 µs) and settled (15 to 20 µs), and runs at
  the corner supply and at 1.2 V. It reads the tail as the comparator's supply current less
  three copies of a bias unit, because device names do not survive extraction.
- trip first printed its rough passes under the figure names, and every value printed under a
  name is judged. The passes now measure into `fall_v` and `rise_v`.
- lowrail's `ok_rise_v` was OK's first rise, a start-up pulse. It is now the last rise below the
  trip.
- The planted fault `startup_open` stopped failing `function_tt` once the bias was drawn. It
  patched only the schematic, and every row now simulates the bias's extracted layout, so the
  open start-up branch never reached the simulation (`.ci/run` on a clean clone, faults 1 of 2).
  The patch now opens the injector's drain in the schematic and in the layout alike, so LVS
  still matches, and the fault builds with `make views layout`. On a patched copy, brownout at
  tt printed `release_edges = 0`.
- With the planted fault `divider_unit` the rising trip lay above pass 1's window of the trip
  bench. The later passes then built their windows from a zero, ngspice refused a negative stop
  time and the run was void. A missing rising trip would also have printed 0 V, which meets the
  `trip_rise` row's bare maximum. A pass that misses a trip now leaves the windows as they are
  (also in the core and model decks), and the bench prints 0 V for the falling trip and 10 V for
  the rising one, which fail their rows (`signoff sim signoff/bor.toml trip --corner tt
  --samples 0` on a patched copy).
- The trim bench's first fixture drove the trim pins with `v(vdd_drv)*{expression}` in a
  B-source. Under ngspice's `ngbehavior=hsa`, which signoff uses, the braces were lost and the
  pins went to 1.6 to 5 V, so codes 2 and 3 gave one trip and codes 4 to 7 another. The three
  bits are now `.param` lines that the sources multiply (`signoff sim` of trim at tt in a scratch
  copy of `signoff/bor.toml`). The trip bench gave the same figures before and after.
- `make curves` first asked the idd bench for 1.6 V, below the rising trip, where reset is never
  released and the bench prints its failing 1000 µA, so signoff stopped the target. The supply
  list now starts at 1.71 V.
- The collapse deck first named its bottom `floor`. ngspice reads that as its built-in function,
  so `{1 - floor}` stopped the deck and `{floor+0}` gave 0. The parameter is `floor_v`.
- The model bench first failed on the monitor's deck, because the hd buffer that loads POR_N was
  not in the netlist that signoff gives a command bench. The bench now lists
  sky130_fd_sc_hd__buf_4 among its cells.
- `make curves` drew the datasheet's collapse figure from the first tt run of the collapse
  bench by name. Once the row `collapse_fast_hold` added a run with 0.3 µs edges, that run sorted
  first and the figure showed it under a caption of 1 V/µs. `scripts/curves.py` now takes the one
  tt run whose folder names no edge time and stops when there is not exactly one (seen in the
  picture of `make curves` of 2026-12-27).
- The collapse deck first took the later of the CMP and POR_N rises as its release reference.
  With an ideal stand-in for the monitor, CMP never fell at tt on the collapse to 0 V, and the
  count read five edges, because the edge fell while OK and the wake filter were still coming up.
  The reference is now the last of the CMP, OK and POR_N rises.
