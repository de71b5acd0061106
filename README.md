# essel-trip: brown-out reset for the SKY130 1.8 V core rail

essel-trip is a brown-out reset macro for the 1.8 V core rail of a small SKY130 microcontroller,
designed at transistor level on the sky130A PDK. It asserts the active-low reset RST_N when VDD
falls through 1.60 V and releases it four 32 kHz clock cycles after VDD has risen back through the
rising trip, 20 to 50 mV higher. It draws about 1.5 µA while it watches and a few nA in power-down.
The comparator uses a self-biased load-stage tail, whose PMOS tail takes its gate from the
comparator's own node B instead of a second bias.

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
           ┌────────────────┐    │ └──────────▲──────────┘      └──▲───▲──────┘  RST_N   CLK
   EN ───▶ │ bor_bias       ├────┼────────────┘ VBP                │   │
           │ β-multiplier   ├────┼─────────────────────────────────┘   │ VBP, VBN
           │ with start-up  │    └─────────────────────────────────────┘ VREF
           └────────────────┘
```

## Results

Every figure below is from a schematic simulation of the whole macro with the kit's devices (no
block is drawn yet), by `signoff run signoff/bor.toml`, run on 2026-12-25. Trip figures are taken
at trim code 4, before trim. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −40 °C, high
poly resistance and capacitance) and ff_hot (ff, 1.98 V, 125 °C, low resistance and capacitance).
Rows at 1.71 and 1.98 V show the worse of the two supplies.

| row | what | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `trip_fall` | falling trip, 1 V/ms, code 4 | 1.55 to 1.65 V | 1.596 V | 1.596 V | 1.603 V |
| `trip_fall_mismatch` | falling trip, 30 fixed-seed mismatch samples | 1.55 to 1.65 V | 1.576 to 1.618 V | 1.575 to 1.619 V ¹ | 1.583 to 1.624 V ¹ |
| `trip_rise` | rising trip, 1 V/ms, code 4 | at most 1.70 V | 1.637 V | 1.637 V | 1.631 V |
| `hysteresis` | rising less falling trip | 20 to 50 mV | 41.4 mV | 40.2 mV | 28.4 mV |
| `no_chatter` | CMP edges over a slow dip | 2 | 2 | 2 | 2 |
| `assert_delay` | trip − 50 mV to RST_N low at 1 V/µs | at most 2 µs | 1.35 µs | 1.52 µs | 1.24 µs |
| `low_rail` | highest RST_N/VDD from 1.2 V to the trip | at most 0.1 | 6.1e-6 | 5.3e-6 | 1.9e-5 |
| `wake_valid` | EN rising to CMP valid | at most 20 µs | 0.84 µs | 1.03 µs | 0.74 µs |
| `wake_reset` | highest RST_N/VDD while waking | at most 0.1 | 6.5e-7 | 3.5e-6 | 9.6e-7 |
| `bias_start` | EN rising to bias current within 10 % | at most 20 µs | 6.0 µs | 7.1 µs | 4.8 µs |
| `tail_start` | load-stage tail, least over most settled current | at least 0.9 | 1.00 | 1.00 | 1.00 |
| `idd_active` | VDD current, enabled, 1.8 V | at most 6 µA | 1.50 µA | – | – |
| `idd_pd` | VDD current, EN low | at most 100 nA | 5.1 nA | – | – |
| `function_tt` | CLK rising edges from release to RST_N rising | 4 | 4 | – | – |
| `function` | the same at every corner | 4 | 4 | 4 | 4 |
| `idd_active_worst` | VDD current, enabled (stretch) | at most 3 µA | 1.63 µA | 1.27 µA | 2.17 µA |
| `ripple` | CMP toggles under 50 mV, 10 MHz ripple (stretch) | 0 | 0 | 0 | 0 |
| `low_hold` (own) | highest RST_N/VDD, VDD held at 1.2 to 1.5 V | at most 0.1 | 1.7e-5 | 6.5e-6 | 1.7e-5 |
| `low_rail_pg` (own) | highest PG/VDD from 1.2 V to the trip | at most 0.1 | 1.8e-3 | 1.2e-3 | 1.8e-3 |
| `model_trip` | model's falling trip less the transistors' | ±10 mV | not built | not built | not built |
| `seq_bench`, `seq_reset` | sequencer's Icarus bench and reset test | 0 | not built | – | – |
| `seq_setup`, `seq_hold`, `seq_route` | sequencer's stock flow | slack ≥ 0, 0 violations | not built | – | – |

¹ The row is held at tt. These samples come from one run outside CI,
`signoff sim signoff/bor.toml trip --corner ss_cold,ff_hot` (schematic, 30 fixed-seed samples a
corner), which also gave hysteresis from 26.1 to 48.9 mV at ss_cold and 24.3 to 30.8 mV at ff_hot.

The rows `model_trip` and `seq_*` wait for the Verilog-A model, the sequencer's bench and its
flow, which are not built yet. The OK path's own 1.5 µs budget has no bench yet, and the
comparator core is not drawn, so every trip and response row is judged on the schematic. These
are listed in `signoff/pending` with every other open item.

## Getting started

You need the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Yosys with
`read_slang`, tclsh, make and `signoff`, the project's sign-off command. `.ci/run` installs the
Debian packages it finds missing.

| command | what it does |
|---|---|
| `make` | netlists every xschem cell, synthesises the sequencer to sky130_fd_sc_hd cells and runs the brownout bench at tt |
| `make test` | runs `signoff run` on every configuration in `signoff/` |

`make sim BENCH=trip CORNER=ss_cold` runs one bench at one corner while you design.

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

## Operation

The divider scales VDD by k = 0.2475 at code 4, and the comparator compares the tap with VREF.
When VDD falls through the falling trip, the comparator output CMP falls, PG falls and clears the
sequencer's four flops at once, and RST_N falls. When VDD rises through the rising trip, CMP and PG
rise and RDY, and with it RST_N, rises on the fourth rising CLK edge. Code n trips at about
1.600 + (n − 4) × 0.015 V.

Below about 1.3 V the comparator cannot be trusted, so the clamp's starvation detector holds OK
low, and both PG and RST_N include OK and EN. With EN low every branch is off, the taps float up to
VDD, and OK, PG, RDY and RST_N are low. EN rising restarts the bias. The bias also starts by itself
on a slow supply ramp with EN high.

## Repository

| path | contents |
|---|---|
| `xschem/` | leaf cells bor_div, bor_bias, bor_cmp, bor_clamp (schematics and symbols) |
| `spice/bor_top.spice` | top level |
| `rtl/bor_seq.sv` | release sequencer |
| `scripts/` | sequencer synthesis (Yosys) and its SPICE writer (Tcl) |
| `benches/` | ngspice testbenches, one per figure group, and their shared fixture |
| `signoff/` | configuration, the locked limits (an exact copy) and the pending list |
| `tests/faults/` | planted faults, each a patch that is applied to a copy |
| `doc/` | design review table and design failure notes |
