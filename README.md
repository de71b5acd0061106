# essel-trip: brown-out reset for the SKY130 1.8 V core rail

essel-trip is a brown-out reset macro for the 1.8 V core rail of a small SKY130 microcontroller,
designed at transistor level on the sky130A PDK. It asserts the active-low reset RST_N when VDD
falls through 1.60 V and releases it four 32 kHz clock cycles after VDD has risen back through the
rising trip, 20 to 50 mV higher. A supply monitor that needs no bias holds reset through a
collapse of the rail and drives a power-on reset output POR_N, also with EN low. The macro draws
about 4.4 µA while it watches and about 35 nA in power-down, most of it the monitor's. Over 300
mismatch samples the falling trip has a σ of 8.4 mV and the hysteresis a σ of 2.6 mV. The
comparator uses a self-biased load-stage tail, whose PMOS tail takes its gate from the
comparator's own node B instead of a second bias. The comparator core, the bias, the clamp and the
monitor are drawn in Magic, and every trip and response figure is taken with their extracted
netlists.

## Block diagram

```
              TRIM2..0   EN
                 │        │
   VDD ──▶ ┌─────▼────────▼─┐ VTAP ┌─────────────────────┐ CMP  ┌─────────────┐ PG  ┌──────────┐
           │ bor_div        ├─────▶│ INP   bor_cmp       ├─────▶│ bor_clamp   ├────▶│ bor_seq  │
           │ res_high_po    │      │ input stage         │      │ starvation  │ RDY │ clock    │
           │ string and mux │ ┌───▶│ INN self-biased load│      │ detector,   │◀────┤ buffer,  │
           └────────────────┘ │    │ 2nd stage, inverter │      │ PG and RST_N│     │ 4 flops  │
   VREF 0.4 V ────────────────┴──┬─┤                     │      │ gates       ├──▶  └────▲─────┘
           ┌────────────────┐    │ └──────────▲──────────┘      └──▲───▲───▲──┘  RST_N   CLK
   EN ───▶ │ bor_bias       ├────┼────────────┘ VBP                │   │   │ LOWB
           │ β-multiplier   ├────┼─────────────────────────────────┘   │   │
           │ with start-up  │    └─────────────────────────────────────┘   │
           └────────────────┘                  VBP, VBN, VREF  ┌───────────┴────┐
   VDD ───────────────────────────────────────────────────────▶│ bor_por        ├──▶ POR_N
                                                               │ bias-free      │
                                                               │ supply monitor │
                                                               └────────────────┘
```

## Results

Every figure below comes from `signoff run signoff/bor.toml` through `.ci/run` on a clean clone,
run on 2026-12-27 (14 min 50 s of wall time on 8 cores by `time bash .ci/run`, and 17 min 35 s with
the same figures on an earlier clean run; `signoff/bor_cmp.toml` SIGNOFF PASS, and
`signoff/bor.toml` SIGNOFF OPEN with `droop_hold` its one open row), with
bor_bias, bor_cmp, bor_clamp and bor_por extracted from their layouts
(wiring capacitance) and the divider and sequencer simulated from their schematics with the kit's
devices ("extracted" in the last column). Rows marked (own) are the project's own. Trip figures
are static and taken at trim code 4, before trim. The corners are tt (1.8 V, 27 °C), ss_cold (ss,
1.71 V, −40 °C, high poly resistance and capacitance) and ff_hot (ff, 1.98 V, 125 °C, low
resistance and capacitance). Rows at 1.71 and 1.98 V, and rows with several runs a corner, show
the worst.

| row | what | limit | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|---|
| `trip_fall` | static falling trip, code 4 | 1.55 to 1.65 V | 1.599 V | 1.600 V | 1.604 V | extracted |
| `trip_fall_mismatch` | the same, 30 fixed-seed mismatch samples | 1.55 to 1.65 V | 1.585 to 1.615 V | – | – | extracted |
| `trip_rise` | static rising trip, code 4 | at most 1.70 V | 1.634 V | 1.633 V | 1.629 V | extracted |
| `hysteresis` | static rising less falling trip | 20 to 50 mV | 35.3 mV | 32.7 mV | 25.3 mV | extracted |
| `hysteresis_mismatch` (own) | the same, 30 fixed-seed mismatch samples | 20 to 50 mV | 29.8 to 40.2 mV | – | – | extracted |
| `no_chatter` | CMP edges over both trip windows | 2 | 2 | 2 | 2 | extracted |
| `assert_delay` | trip − 50 mV to RST_N low at 1 V/µs to a 1.2 V floor, from 1.71 and 1.98 V | at most 2 µs | 0.35 µs | 0.53 µs | 0.27 µs | extracted |
| `assert_near_trip` (own) | trip − 50 mV to RST_N low at 1 V/µs, VDD held 60 mV below the trip, from 1.71 and 1.98 V | at most 2 µs | 0.97 µs | 1.30 µs | 1.01 µs | extracted |
| `assert_shallow` (own) | trip − 50 mV to CMP low at 1 V/µs to a 1.45 V floor, from 1.71 and 1.98 V | at most 2 µs | 0.74 µs | 0.78 µs | 0.76 µs | extracted |
| `low_rail` | highest RST_N/VDD from 1.2 V to the trip | at most 0.1 | 1.0e-3 | 6.6e-4 | 4.7e-5 | extracted |
| `wake_valid` | EN rising to CMP valid and still high | at most 20 µs | 0.99 µs | 1.27 µs | 3.39 µs | extracted |
| `wake_reset` | highest RST_N/VDD while waking | at most 0.1 | 9.6e-6 | 2.2e-5 | 5.0e-5 | extracted |
| `bias_start` | EN rising to bias current within 10 % | at most 20 µs | 7.18 µs | 8.33 µs | 5.84 µs | extracted |
| `tail_start` | load-stage tail, least over most settled current, 64 starting states, corner supply and 1.2 V | at least 0.9 | 0.9993 | 0.9976 | 0.9998 | extracted |
| `idd_active` | VDD current, enabled, 1.8 V | at most 6 µA | 4.45 µA | – | – | extracted |
| `idd_pd` | VDD current, EN low | at most 100 nA | 35.7 nA | – | – | extracted |
| `function_tt` | CLK rising edges from release to RST_N rising | 4 | 4 | – | – | extracted |
| `function` | the same at every corner | 4 | 4 | 4 | 4 | extracted |
| `idd_active_worst` | VDD current, enabled (stretch, unmet) | at most 3 µA | 4.68 µA | 3.12 µA | 6.72 µA | extracted |
| `ripple` | CMP toggles under 50 mV, 10 MHz ripple (stretch) | 0 | 0 | 0 | 0 | extracted |
| `low_hold` (own) | highest RST_N/VDD, VDD held at 1.2 to 1.5 V | at most 0.1 | 3.6e-5 | 2.3e-5 | 1.8e-5 | extracted |
| `low_rail_pg` (own) | highest PG/VDD from 1.2 V to the trip | at most 0.1 | 1.2e-3 | 1.5e-3 | 1.2e-3 | extracted |
| `wake_low_pg` (own) | highest PG/VDD after EN rising with VDD at 1.2 and 1.5 V | at most 0.1 | 8.6e-4 | 8.7e-4 | 6.4e-4 | extracted |
| `enable_release` (own) | CLK rising edges from EN rising to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `ok_margin` (own) | OK's rise for good less the highest VDD with CMP falsely high, 1 V/ms ramp up | at least 50 mV | 1.33 V | 0.23 V | 1.26 V | extracted |
| `ok_fall` (own) | VDD passing OK's threshold at 1 V/µs to OK low, from 1.71 and 1.98 V | at most 1.5 µs | 0.09 µs | 0.27 µs | −0.07 µs | extracted |
| `collapse_assert` (own) | VDD at which RST_N falls below 10 % of VDD on a 1 V/µs fall to 0 V | at least 1.0 V | 1.29 V | 1.11 V | 1.53 V | extracted |
| `collapse_hold` (own) | highest RST_N/VDD from 0.8 V on the return, floors 0 and 0.9 V, rests of 1 and 20 µs | at most 0.1 | 6.3e-5 | 3.9e-4 | 7.1e-5 | extracted |
| `collapse_fast_hold` (own) | the same on a collapse to 0 V with 0.3 µs edges, rest 1 µs | at most 0.1 | 5.5e-4 | 0.036 | 2.6e-4 | extracted |
| `collapse_release` (own) | CLK rising edges from the release after each of those returns to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `droop_hold` (own) | lowest RST_N/VDD and POR_N/VDD on a droop to 1.66 V from the corner supply and from 1.98 V, 10 V/µs and 10 ns edges, rests of 0.3 and 20 µs | at least 0.9 | 0.996 | 0.995 | −0.011 (unmet) | extracted |
| `powerup_hold` (own) | highest RST_N/VDD from 0.8 V to the trip, power-up at 1 V/ms and 1 V/µs from 0 V | at most 0.1 | 6.4e-5 | 0.055 | 7.0e-5 | extracted |
| `powerup_release` (own) | CLK rising edges from the release on both power-ups to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `por_low` (own) | highest POR_N/VDD from 0.8 V to 20 mV below the monitor's threshold, both power-ups, EN high and low | at most 0.1 | 7.3e-5 | 0.055 | 6.0e-5 | extracted |
| `por_rise` (own) | monitor's rising threshold, 1 V/ms | 1.10 to 1.50 V | 1.329 V | 1.402 V | 1.189 V | extracted |
| `por_rise_mismatch` (own) | the same, 30 fixed-seed mismatch samples | 1.10 to 1.50 V | 1.271 to 1.359 V | – | – | extracted |
| `por_fall` (own) | monitor's falling threshold, 1 V/ms | at least 1.05 V | 1.257 V | 1.332 V | 1.133 V | extracted |
| `por_hysteresis` (own) | monitor's rising less falling threshold | at least 20 mV | 71.7 mV | 70.3 mV | 56.1 mV | extracted |
| `por_idd` (own) | monitor's own current at the corner supply | at most 200 nA | 28.5 nA | 24.7 nA | 55.1 nA | extracted |
| `core_hysteresis` | core alone, static hysteresis at the input (`signoff/bor_cmp.toml`) | 5.0 to 12.5 mV | 9.2 mV | 8.5 mV | 6.8 mV | extracted |
| `trim_monotonic` (own) | falling trip rises with every trim code | 1 | 1 | 1 | 1 | extracted |
| `trim_step_min`, `trim_step_max` (own) | trip steps between neighbouring codes | 10 to 20 mV | 14.05 to 15.73 mV | 14.07 to 15.76 mV | 14.07 to 15.74 mV | extracted |
| `model_trip` | model's falling trip less the transistors' | ±10 mV | −0.46 mV | −0.44 mV | −0.46 mV | model and extracted |
| `seq_bench`, `seq_reset` | sequencer's Icarus bench and reset test | 0 | 0, 0 | – | – | RTL |
| `seq_route`, `seq_setup`, `seq_hold` | sequencer's stock flow, slow and fast corners, 5 % derate | 0 violations, slack ≥ 0 | 0, 8.82 ns, 0.50 ns | – | – | routed |

At ss_cold CMP reads falsely high on the lowrail ramp up to 1.18 V, while OK is still low,
so `ok_margin` there is 0.23 V; at tt and ff_hot it never did above 0.5 V, and the margin is
OK's own rising threshold. The 30 mismatch samples at tt have a standard deviation of 7.9 mV on
the falling trip and 2.4 mV on the hysteresis. The longer `make mismatch` run below gives the
spread that a product sees. The stretch row `idd_active_worst` is unmet, because the comparator
buys back with current the speed that its matching areas cost (see `signoff/pending`).

| 300 samples at tt (`make mismatch`) | mean | σ | least | greatest | outside the window |
|---|---|---|---|---|---|
| falling trip, 1.55 to 1.65 V | 1.5990 V | 8.44 mV | 1.5767 V | 1.6218 V | 0 |
| rising trip, at most 1.70 V | 1.6342 V | 8.64 mV | 1.6118 V | 1.6578 V | 0 |
| hysteresis, 20 to 50 mV | 35.22 mV | 2.57 mV | 28.50 mV | 42.43 mV | 0 |

![Distributions over 300 mismatch samples](doc/mismatch.png)

The monitor shortened two figures that the comparator and the detector used to carry alone. On
the drop bench's 1 V/µs fall to 1.2 V reset falls within 0.53 µs, and in every run but ss_cold
from 1.71 V the monitor's fast-fall path takes it low ahead of the comparator. The comparator's
own speed is held by two more rows of the same bench. `assert_shallow` stops the fall at 1.45 V and is judged on CMP, so that no
fast path downstream of it can time itself. `assert_near_trip` holds VDD 60 mV below the trip
that the deck finds, just past the point from which the 2 µs are counted, where the comparator
decides at its smallest overdrive; from 1.98 V at −40 °C that fall is too shallow for the
fast-fall path, so RST_N waits for CMP. It falls within 1.30 µs at the three corners, within
1.22 µs at the crossings of tt, ss and ff devices with −40 and 125 °C, and within 1.43 µs with
the floor 51 mV below the trip (`doc/crossings.md`). At fs and 125 °C, a skewed crossing outside
those, RST_N takes 2.15 µs from 1.71 V with the floor 51 mV below the trip, which stands open in
`signoff/pending` as `near_trip_crossings`. On the okfall bench LOW empties the detector's node X,
so OK falls with the monitor. Where the fast-fall path fires first, that is before VDD reaches
OK's threshold, hence the negative figure at ff_hot. The detector's own pull-down is as slow as
before.

The same fast-fall path fires on the depth of a fall whatever level it ends at. The droop bench
takes VDD from its starting level to 1.66 V, above the window, at 10 V/µs or in 10 ns, and at
ff_hot a rest of 20 µs there pulls RST_N and POR_N to 0. That row, `droop_hold`, is the one open
row of `signoff/bor.toml` and waits for the monitor's next change.

The row `core_hysteresis` comes from `signoff run signoff/bor_cmp.toml` of the same run, with the
core, its bias and the clamp extracted. All four drawn cells pass DRC (KLayout and Magic), LVS and
extraction, and LVS refuses the planted fault `nwell_strap`. The planted faults `startup_open`,
`divider_unit`, `seq_three_edges` and `por_unhooked` fail their rows. The runs at the crossings of
the specification's ranges are recorded in `doc/crossings.md`. At two skewed crossings the
monitor's threshold leaves its 1.10 to 1.50 V window (`monitor_crossings` in `signoff/pending`),
and a collapse with 10 ns edges leaves RST_N at 0.17 to 0.35 V as VDD comes back through 0.8 V
(`fast_collapse`).
The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, every figure with its
source, the main curves and the behavioural model's parameters.

## Getting started

You need the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, KLayout,
Yosys with `read_slang`, Icarus Verilog, OpenVAF, OpenROAD with its flow scripts under
`$FLOW_HOME`, tclsh, make and `signoff`, the project's sign-off command. `.ci/run` installs the
Debian packages it finds missing and stops when a tool that Debian does not carry is absent.

| command | what it does |
|---|---|
| `make` | netlists every xschem cell, synthesises the sequencer to sky130_fd_sc_hd cells, draws the comparator core, bias, clamp and monitor, and runs the brownout bench at tt |
| `make test` | runs the unit tests of the benches' parsers, then `signoff run` on every configuration in `signoff/` |

`make sim BENCH=trip CORNER=ss_cold` runs one bench at one corner while you design. `make curves`
reruns the benches behind the datasheet's curves and redraws them in `doc/` (about 10 minutes).
`make mismatch` runs the trip bench over 300 fixed-seed mismatch samples at tt, writes the mean,
σ, extremes and the counts outside each window of the falling trip, the rising trip and the
hysteresis to `build/mismatch/summary.md`, and redraws `doc/mismatch.png` (about 40 minutes on 8
cores). `make unit` runs only the unit tests. The curves and the mismatch run need matplotlib
for `python3`, which CI does not install because no check uses them.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending` with its reason, and exits 0. SIGNOFF FAIL
and SIGNOFF ERROR exit non-zero.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | the watched 1.8 V core rail and ground |
| EN | input | high to watch, low for power-down |
| TRIM2, TRIM1, TRIM0 | input | static trim code, 4 (100) nominal, about 15 mV of trip a step |
| VREF | input | 0.4 V reference, from a source of up to 10 kΩ |
| CLK | input | 32 kHz clock, edges up to 20 ns |
| RST_N | output | active-low reset |
| POR_N | output | active-low power-on reset from the supply monitor, valid with EN low |

## Operation

The divider scales VDD by k = 0.2475 at code 4, and the comparator compares the tap with VREF.
A 0.1 pF capacitor from VDD to the tap carries a fast fall to the comparator, which the resistor
string alone passes on about 0.3 µs late at ss, −40 °C.
When VDD falls through the falling trip, the comparator output CMP falls, PG falls and clears the
sequencer's four flops at once, and RST_N falls. When VDD rises through the rising trip, CMP rises,
and PG follows once CMP and OK have held high for about 4 µs. RDY, and with it RST_N, then rises on
the fourth rising CLK edge after PG. The first flop takes PG as its D, so the count does not
depend on the clock's phase when PG rises. Code n trips at about 1.600 + (n − 4) × 0.015 V.

Below about 1.3 V the comparator cannot be trusted, so the clamp's starvation detector holds OK
low, and both PG and RST_N include OK and EN. OK rises for good at 1.26 to 1.41 V on a slow ramp up
and falls again 44 to 56 mV lower. With EN low every branch but the monitor's is off, the taps float up
to VDD, and OK, PG, RDY and RST_N are low. EN rising restarts the bias. The bias also starts by itself on a slow
supply ramp with EN high.

The start-up kick of the bias can make CMP and OK pulse high together for a fraction of a
microsecond after EN rises, even with VDD below the trip. PG is the flops' asynchronous clear, so
it passes through a glitch filter: a 2.9 MΩ poly resistor and a 2 pF MIM capacitor, emptied at once
when CMP or OK falls. The filter delays only the release, never the assertion.

The supply monitor bor_por watches VDD with a β-multiplier of its own (about 4 nA) and holds LOWB
and POR_N low while VDD is below its threshold, which rises at 1.19 to 1.40 V and falls 56 to
72 mV lower at the three corners. LOWB is an input of the RST_N and PG gates, and its inverse LOW
empties FILT and the detector's node X through NMOS switches that work down to about 0.6 V, so
the state after a collapse is the state after a power-up. A 0.8 pF capacitor from VDD catches a
fast fall, which the monitor's nA nodes could not follow, and latches the monitor low after 0.3 to
0.6 V of a 1 V/µs fall. A dip to 1.5 V with 1 V/µs edges asserts no reset when it lasts 0.3 µs
at tt and ss_cold, and does when it lasts 1 µs or more. From 1.98 V at ff_hot even a 0.3 µs dip to
1.5 V asserts reset, because it is deeper than the fast-fall path's threshold there.
`scripts/bor_por_sch.tcl` types out the monitor's schematic, because its two resistor strings are
84 identical units.

## Layout

![bor_cmp layout](doc/bor_cmp.png)

`layout/bor_cmp.tcl` draws bor_cmp from the kit's device generators in Magic (107 × 36 µm). The
input pair is split into four units of 7/3.57 a device on a common centroid with dummies, in its
own n-well strapped to CS. The NMOS mirrors share one interdigitated row of 3/5 units inside a
p-tap ring, and the long LVT loads (L = 10.6 µm) sit in a mirror-symmetric row, M8 M7 M10 M9
between two dummies, in an n-well tied to C. The twelve tail units share the VDD row with the load-stage
tail and the park switches.

`layout/bor_bias.tcl` (186 × 32 µm) and `layout/bor_clamp.tcl` (185 × 33 µm) draw the bias and the
clamp the same way. Their poly resistors (four and sixteen straight units of 180 µm) set the width
and their MIM capacitors set the height. In the bias, MNREF sits in the middle of its eight wide
units and MPREF beside MPMIRROR. In the clamp, the OK detector's replica chain has an n-well of its
own tied to TAIL, and the filter's MIM sits over the end of its resistor string so that FILT stays
short. `layout/bor_por.tcl` (185 × 90 µm) stacks the monitor's 84 resistor units and places its 42
transistors in one NMOS and one PMOS row above them, with the LVT follower in an n-well of its
own tied to its source. All four scripts source `layout/draw.tcl`, which places the kit's devices
and draws the tracks, risers, resistors and tap rings.

`make layout` writes the four GDS files to `build/layout/` and the picture above, which
`layout/bor_cmp_png.py` makes and `make picture` copies into `doc/`. Nothing drawn or extracted is
committed.

## Repository

| path | contents |
|---|---|
| `xschem/` | leaf cells bor_div, bor_bias, bor_cmp, bor_clamp, bor_por (schematics and symbols; bor_por's schematic is written by its script) |
| `model/bor.va` | behavioural model (Verilog-A for OpenVAF) |
| `flow/bor_seq/` | the sequencer's configuration and constraints for the stock OpenROAD flow |
| `spice/bor_top.spice` | top level |
| `layout/` | Magic scripts of the drawn cells, their shared drawing procedures and the core's picture script |
| `rtl/bor_seq.sv` | release sequencer |
| `scripts/` | sequencer synthesis (Yosys), its SPICE writer (Tcl), the monitor's schematic writer (Tcl), the mismatch summary (Tcl), and the datasheet's curves and mismatch distributions (Python) |
| `benches/` | ngspice testbenches, one per figure group, their shared fixture and figure reader, and the command benches of the model, the sequencer and its flow |
| `signoff/` | configurations, the locked limits (exact copies) and the pending list |
| `tests/` | unit tests of the benches' parsers and their inputs (`cases/`), and the planted faults (`faults/`), each a patch that is applied to a copy |
| `doc/` | datasheet and its curves, design review table, design failure notes, crossing runs and the layout picture |
