# Design failures

Each note gives the symptom, its cause, the fix and the run that showed it. Runs named
`signoff sim signoff/bor.toml BENCH --corner C` are schematic simulations of the whole macro.
Block runs were scratch decks around one cell with ideal sources standing in for its neighbours.
They are not kept in the project.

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
the trip, with VDD resting at 1.2 V, above the VDD at which OK rises on a slow ramp (about 1.02 V
at tt and 1.13 V at ss_cold), and not at all at ff_hot (`signoff sim signoff/bor.toml drop
--corner ss_cold,ff_hot`, then `--corner tt`). Whether OK falls at 1.2 V thus depends on how the
bias recovers after the drop, and the bench does not take VDD through OK's threshold, so it does
not measure the OK path's own 1.5 µs budget. Reset is carried by
the comparator (1.52 µs at ss_cold). No fix yet: a bench that takes VDD through OK's threshold at
1 V/µs is still to be built, and the item stands in `signoff/pending`.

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
