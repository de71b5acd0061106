# essel-trip: brown-out reset for the SKY130 1.8 V core rail

essel-trip is a brown-out reset macro for the 1.8 V core rail of a small SKY130 microcontroller,
designed at transistor level on the sky130A PDK. It asserts the active-low reset RST_N when VDD
falls through 1.60 V and releases it four 32 kHz clock cycles after VDD has risen back through the
rising trip, 20 to 50 mV higher. It draws about 1.8 µA while it watches and a few nA in power-down.
The comparator uses a self-biased load-stage tail, whose PMOS tail takes its gate from the
comparator's own node B instead of a second bias. The comparator core, the bias and the clamp are
drawn in Magic, and every trip and response figure is taken with their extracted netlists.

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

Every figure below comes from `signoff run signoff/bor.toml`, run on 2026-12-25, with bor_bias,
bor_cmp and bor_clamp extracted from their layouts (wiring capacitance) and the divider and
sequencer simulated from their schematics with the kit's devices ("extracted" in the last column).
Rows marked (own) are the project's own. Trip figures are static and taken at trim code 4, before trim. The corners are
tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −40 °C, high poly resistance and capacitance) and ff_hot
(ff, 1.98 V, 125 °C, low resistance and capacitance). Rows at 1.71 and 1.98 V show the worse of the
two supplies.

| row | what | limit | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|---|
| `trip_fall` | static falling trip, code 4 | 1.55 to 1.65 V | 1.601 V | 1.605 V | 1.596 V | extracted |
| `trip_fall_mismatch` | the same, 30 fixed-seed mismatch samples | 1.55 to 1.65 V | 1.560 to 1.631 V | – | – | extracted |
| `trip_rise` | static rising trip, code 4 | at most 1.70 V | 1.632 V | 1.628 V | 1.638 V | extracted |
| `hysteresis` | static rising less falling trip | 20 to 50 mV | 30.6 mV | 23.4 mV | 41.8 mV | extracted |
| `no_chatter` | CMP edges over both trip windows | 2 | 2 | 2 | 2 | extracted |
| `assert_delay` | trip − 50 mV to RST_N low at 1 V/µs, from 1.71 and 1.98 V | at most 2 µs | 1.24 µs | 1.49 µs | 1.04 µs | extracted |
| `low_rail` | highest RST_N/VDD from 1.2 V to the trip | at most 0.1 | 5.7e-5 | 2.9e-5 | 1.2e-4 | extracted |
| `wake_valid` | EN rising to CMP valid and still high | at most 20 µs | 0.98 µs | 1.12 µs | 0.78 µs | extracted |
| `wake_reset` | highest RST_N/VDD while waking | at most 0.1 | 1.3e-5 | 2.0e-4 | 1.7e-5 | extracted |
| `bias_start` | EN rising to bias current within 10 % | at most 20 µs | 6.29 µs | 7.31 µs | 5.11 µs | extracted |
| `tail_start` | load-stage tail, least over most settled current, 64 starting states, corner supply and 1.2 V | at least 0.9 | 0.9997 | 0.9994 | 0.9998 | extracted |
| `idd_active` | VDD current, enabled, 1.8 V | at most 6 µA | 1.80 µA | – | – | extracted |
| `idd_pd` | VDD current, EN low | at most 100 nA | 5.5 nA | – | – | extracted |
| `function_tt` | CLK rising edges from release to RST_N rising | 4 | 4 | – | – | extracted |
| `function` | the same at every corner | 4 | 4 | 4 | 4 | extracted |
| `idd_active_worst` | VDD current, enabled (stretch) | at most 3 µA | 1.92 µA | 1.45 µA | 2.61 µA | extracted |
| `ripple` | CMP toggles under 50 mV, 10 MHz ripple (stretch) | 0 | 0 | 0 | 0 | extracted |
| `low_hold` (own) | highest RST_N/VDD, VDD held at 1.2 to 1.5 V | at most 0.1 | 1.2e-4 | 2.2e-5 | 2.5e-5 | extracted |
| `low_rail_pg` (own) | highest PG/VDD from 1.2 V to the trip | at most 0.1 | 1.3e-3 | 1.6e-3 | 1.3e-3 | extracted |
| `wake_low_pg` (own) | highest PG/VDD after EN rising with VDD at 1.2 and 1.5 V | at most 0.1 | 8.9e-4 | 9.1e-4 | 9.5e-4 | extracted |
| `enable_release` (own) | CLK rising edges from EN rising to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `ok_margin` (own) | OK's rise for good less the highest VDD with CMP falsely high, 1 V/ms ramp up | at least 50 mV | 1.32 V | 1.40 V | 1.26 V | extracted |
| `core_hysteresis` | core alone, static hysteresis at the input (`signoff/bor_cmp.toml`) | 5.0 to 12.5 mV | 8.2 mV | 6.4 mV | 11.2 mV | extracted |
| `trim_monotonic` (own) | falling trip rises with every trim code | 1 | 1 | 1 | 1 | extracted |
| `trim_step_min`, `trim_step_max` (own) | trip steps between neighbouring codes | 10 to 20 mV | 14.07 to 15.74 mV | 14.12 to 15.80 mV | 13.99 to 15.65 mV | extracted |
| `ok_fall` (own) | VDD passing OK's threshold at 1 V/µs to OK low, from 1.71 and 1.98 V | at most 1.5 µs | 9.82 µs | over 19 µs | 7.40 µs | extracted, open |
| `model_trip` | model's falling trip less the transistors' | ±10 mV | −0.84 mV | −0.88 mV | −0.78 mV | model and extracted |
| `seq_bench`, `seq_reset` | sequencer's Icarus bench and reset test | 0 | 0, 0 | – | – | RTL |
| `seq_route`, `seq_setup`, `seq_hold` | sequencer's stock flow, slow and fast corners, 5 % derate | 0 violations, slack ≥ 0 | 0, 8.82 ns, 0.50 ns | – | – | routed |

CMP never read falsely high above 0.5 V on the lowrail ramp at these corners, so `ok_margin` is
OK's own rising threshold there. OK falls again at 1.275 V (tt), 1.363 V (ss_cold) and 1.208 V
(ff_hot) on the way down. The 30 mismatch samples at tt have a standard deviation of 16.7 mV on the
falling trip, and their static hysteresis spans 16.2 to 47.3 mV (see `signoff/pending`).

The row `core_hysteresis` comes from `signoff run signoff/bor_cmp.toml` of the same day, with the
core, its bias and the clamp extracted. All three cells pass DRC (KLayout and Magic), LVS and
extraction, and LVS refuses the planted fault `nwell_strap`. The planted faults `startup_open`,
`divider_unit` and `seq_three_edges` fail their rows. The runs at the crossings of the
specification's ranges are recorded in `doc/crossings.md`.

The OK path misses its own 1.5 µs budget at every corner (`ok_fall`, open in `signoff/pending`).
Reset is still asserted by the comparator within 1.49 µs on the same kind of drop
(`assert_delay`). The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, every
figure with its source, the main curves and the behavioural model's parameters.

## Getting started

You need the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, KLayout,
Yosys with `read_slang`, Icarus Verilog, OpenVAF, OpenROAD with its flow scripts under
`$FLOW_HOME`, tclsh, make and `signoff`, the project's sign-off command. `.ci/run` installs the
Debian packages it finds missing and stops when a tool that Debian does not carry is absent.

| command | what it does |
|---|---|
| `make` | netlists every xschem cell, synthesises the sequencer to sky130_fd_sc_hd cells, draws the comparator core, bias and clamp, and runs the brownout bench at tt |
| `make test` | runs the unit tests of the benches' parsers, then `signoff run` on every configuration in `signoff/` |

`make sim BENCH=trip CORNER=ss_cold` runs one bench at one corner while you design. `make curves`
reruns the benches behind the datasheet's curves and redraws them in `doc/` (about 10 minutes).
`make unit` runs only the unit tests.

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
When VDD falls through the falling trip, the comparator output CMP falls, PG falls and clears the
sequencer's four flops at once, and RST_N falls. When VDD rises through the rising trip, CMP rises,
and PG follows once CMP and OK have held high for about 4 µs. RDY, and with it RST_N, then rises on
the fourth rising CLK edge after PG. The first flop takes PG as its D, so the count does not
depend on the clock's phase when PG rises. Code n trips at about 1.600 + (n − 4) × 0.015 V.

Below about 1.3 V the comparator cannot be trusted, so the clamp's starvation detector holds OK
low, and both PG and RST_N include OK and EN. OK rises for good at 1.26 to 1.40 V on a slow ramp up
and falls again 30 to 50 mV lower. With EN low every branch is off, the taps float up to VDD, and
OK, PG, RDY and RST_N are low. EN rising restarts the bias. The bias also starts by itself on a slow
supply ramp with EN high.

The start-up kick of the bias can make CMP and OK pulse high together for a fraction of a
microsecond after EN rises, even with VDD below the trip. PG is the flops' asynchronous clear, so
it passes through a glitch filter: a 2.9 MΩ poly resistor and a 2 pF MIM capacitor, emptied at once
when CMP or OK falls. The filter delays only the release, never the assertion.

## Layout

![bor_cmp layout](doc/bor_cmp.png)

`layout/bor_cmp.tcl` draws bor_cmp from the kit's device generators in Magic (70 × 35 µm). The
input pair is split into four units a device on a common centroid with dummies, in its own n-well
strapped to CS. The NMOS mirrors share one interdigitated row inside a p-tap ring, and the load
stage sits in an n-well tied to C.

`layout/bor_bias.tcl` (186 × 32 µm) and `layout/bor_clamp.tcl` (185 × 33 µm) draw the bias and the
clamp the same way. Their poly resistors (four and sixteen straight units of 180 µm) set the width
and their MIM capacitors set the height. In the bias, MNREF sits in the middle of its eight wide
units and MPREF beside MPMIRROR. In the clamp, the OK detector's replica chain has an n-well of its
own tied to TAIL, and the filter's MIM sits over the end of its resistor string so that FILT stays
short. All three scripts source `layout/draw.tcl`, which places the kit's devices and draws the
tracks, risers and tap rings.

`make layout` writes the three GDS files to `build/layout/` and the picture above, which
`layout/bor_cmp_png.py` makes and `make picture` copies into `doc/`. Nothing drawn or extracted is
committed.

## Repository

| path | contents |
|---|---|
| `xschem/` | leaf cells bor_div, bor_bias, bor_cmp, bor_clamp (schematics and symbols) |
| `model/bor.va` | behavioural model (Verilog-A for OpenVAF) |
| `flow/bor_seq/` | the sequencer's configuration and constraints for the stock OpenROAD flow |
| `spice/bor_top.spice` | top level |
| `layout/` | Magic scripts of the drawn cells, their shared drawing procedures and the core's picture script |
| `rtl/bor_seq.sv` | release sequencer |
| `scripts/` | sequencer synthesis (Yosys), its SPICE writer (Tcl) and the datasheet's curves (Python) |
| `benches/` | ngspice testbenches, one per figure group, their shared fixture, and the command benches of the model, the sequencer and its flow |
| `signoff/` | configurations, the locked limits (exact copies) and the pending list |
| `tests/` | unit tests of the benches' parsers and their inputs (`cases/`), and the planted faults (`faults/`), each a patch that is applied to a copy |
| `doc/` | datasheet and its curves, design review table, design failure notes, crossing runs and the layout picture |
