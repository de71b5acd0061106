# essel-trip brown-out reset datasheet

essel-trip watches the 1.8 V core rail of a SKY130 microcontroller and is powered by that rail.
It asserts the active-low reset RST_N when VDD falls through 1.60 V and releases it on the fourth
rising edge of the 32 kHz clock after VDD has risen back through the rising trip, 20 to 50 mV
higher. Assertion is asynchronous: on a 1 V/µs fall RST_N is low within 2 µs of VDD passing 50 mV
below the trip. At fs and 125 °C, a skewed process corner, a fall from 1.71 V that settles 51 mV
below the trip takes 2.15 µs (Open items). Below about 1.3 V a
starvation detector holds reset on its own, so reset holds for any rail down to 1.2 V. A supply
monitor that needs no bias holds reset through a collapse of the rail to 0 V and gives a
power-on reset, POR_N, that is valid with EN low. The macro draws about 4.4 µA while it watches
and about 35 nA with EN low, most of it the monitor's.

The divider, the bias, the comparator, the clamp and the monitor are transistor circuits on the
sky130A PDK. The bias, the comparator core, the clamp and the monitor are drawn in Magic and
every analog figure below is taken with their extracted netlists. The divider is simulated from its schematic. The release
sequencer is four sky130_fd_sc_hd flip-flops, simulated as the kit's transistors in the analog
runs.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | watched 1.8 V core rail, also the macro's supply |
| VSS | supply | ground |
| EN | input | high to watch, low for power-down |
| TRIM2, TRIM1, TRIM0 | input | static trim code, 4 (100) nominal |
| VREF | input | 0.4 V reference |
| CLK | input | 32 kHz clock for the release count |
| RST_N | output | active-low reset, drives a standard-cell input and its wire |
| POR_N | output | active-low power-on reset, low while VDD is below the monitor's threshold, valid with EN low, drives a standard-cell input and its wire |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD in operation | 1.71 | 1.80 | 1.98 | V |
| VDD with reset held | 1.2 | | | V |
| temperature | −40 | 27 | 125 | °C |
| VREF | | 0.400 | | V |
| VREF source resistance | | | 10 | kΩ |
| CLK frequency | | 32 | | kHz |
| CLK edge time | | | 20 | ns |
| EN and TRIM source resistance | | | 10 | kΩ |

The trim code must be static while EN is high. EN may rise at any VDD in the operating range or
below the trip. The first release after EN rises also waits for four clock edges.

## Operation

The divider scales VDD by k = 0.2475 at code 4 and the comparator compares the tap with VREF.
A 0.1 pF capacitor from VDD to the tap carries a fast fall to the comparator, which the resistor
string alone passes on about 0.3 µs late at ss, −40 °C. The
comparator's hysteresis comes from positive feedback in its self-biased load stage. When VDD falls
through the falling trip, the comparator output CMP falls, the clamp's PG falls and clears the
sequencer's flip-flops at once, and RST_N falls. When VDD rises through the rising trip, CMP rises
and PG follows once CMP and OK have held high for about 4 µs. RST_N rises on the fourth rising
CLK edge after PG.

![Brown-out at tt: VDD dips from 1.8 to 1.5 V and back at 3 V/ms](brownout.png)

The figure shows the brownout bench at tt, 1.8 V (`make curves`, extracted). EN rises at 5 µs,
PG follows at 10 µs, and RST_N is released at 127 µs on the fourth clock edge. The dip at 3 V/ms
takes VDD through the falling trip, and RST_N falls with CMP and PG at 251 µs. On the way up CMP
rises at 329 µs, PG follows 3.5 µs later, and RST_N rises at 440 µs on the fourth clock edge
after PG.

![Wake at tt, 1.71 V](wake.png)

EN rising restarts the bias (`make curves`, wake bench, tt, 1.71 V, extracted). The start-up
branch kicks the reference current to about 4 µA for a microsecond before it settles at about
95 nA. CMP rises 1.0 µs after EN and stays valid (0.7 µs after EN at 1.98 V). PG waits for its
filter and rises 5.7 µs after EN. RST_N stays low until the fourth clock edge after PG, beyond the
70 µs of the run.

## Supply monitor and power-on reset

Everything above rests on the bias, which starves below about 1.2 V and cannot follow a rail that
collapses at 1 V/µs. The monitor bor_por watches VDD with a bias of its own and holds LOWB and
POR_N low while VDD is below its threshold, with EN high or low. Its β-multiplier sets about 4 nA,
a regular PMOS diode and an LVT follower shift VDD down by the step between their thresholds,
which barely moves with temperature, and two NMOS thresholds read the result. A Schmitt trigger
and the hysteresis branch give 56 to 72 mV between the rising and falling thresholds. In the
clamp, LOWB is an input of the RST_N and PG gates, and LOW (LOWB inverted) empties the wake
filter's capacitor FILT and the starvation detector's node X and pulls RST_N and PG low through
NMOS switches that work with VDD down to about 0.6 V. The state after a collapse is then the state
after a power-up.

A fast fall is caught separately. A 0.8 pF capacitor from VDD pulls the monitor's node D below
VSS when the rail falls fast, and once D is an LVT threshold below VSS the monitor is latched in
its low state. A fall at 1 V/µs is therefore seen after 0.3 to 0.6 V of it, above the static
falling threshold where the fall starts high.

![Collapse at tt: VDD from 1.8 to 0 V and back at 1 V/µs with 1 µs at 0 V](collapse.png)

The figure shows the collapse bench at tt (`make curves`, collapse with `--at floor_v=0 --at
rest=1u`, extracted). RST_N falls at 1.29 V and POR_N at 1.28 V on the way down. POR_N rises again at the
monitor's threshold on the way back, and RST_N stays low until the fourth clock edge after the
release, at 314 µs.

The shortest dips from the tt and ss_cold supplies are ignored. The collapse bench with a 1.5 V
floor and 1 V/µs edges (`signoff sim signoff/bor.toml collapse --corner tt,ss_cold,ff_hot --at
floor_v=1.5 --at rest=0.3u,1u,3u`, run on 2026-12-27, extracted) gave:

| time at 1.5 V | tt, from 1.8 V | ss_cold, from 1.71 V | ff_hot, from 1.98 V |
|---|---|---|---|
| 0.3 µs | not asserted | not asserted | asserted, monitor |
| 1 µs | asserted, comparator | asserted, comparator | asserted, monitor |
| 3 µs | asserted, comparator | asserted, comparator | asserted, monitor |

VDD is below the falling trip for about 0.2 µs longer than it rests at 1.5 V, so a rest of 1 µs
keeps the comparator's input about 1.2 µs under its threshold, enough at tt and ss_cold. The collapse rows of
that bench judge a collapse and miss on these dips by design.

From 1.98 V at 125 °C the dip is 0.48 V deep, more than the fast-fall path's threshold at that
corner, so the monitor asserts reset even on the shortest dip. A longer dip below the trip is
asserted by the comparator at every corner.

## Characteristics

Every figure comes from `signoff run` on each configuration in `signoff/`, run on 2026-12-27
through `.ci/run` on a clean clone (14 min 50 s on 8 cores; 17 min 35 s with the same figures on an
earlier clean run). The corners are tt (tt, 1.8 V, 27 °C), ss_cold (ss, 1.71 V,
−40 °C, high poly resistance and capacitance) and ff_hot (ff, 1.98 V, 125 °C, low resistance and
capacitance). Rows taken at 1.71 and 1.98 V show the worse of the two supplies. Rows marked (own)
are the project's additions to the specification. The source column says what was simulated:
"extracted" means the bias, comparator core, clamp and monitor from their layouts with the divider
and sequencer from their schematics, "model" is the Verilog-A model, "RTL" is the sequencer's
SystemVerilog in Icarus, and "routed" is the stock OpenROAD flow's final layout.

| row | condition | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| `trip_fall` | static falling trip, code 4 | 1.55 to 1.65 V | 1.5989 V | 1.6002 V | 1.6042 V | extracted |
| `trip_fall_mismatch` | the same, 30 fixed-seed mismatch samples | 1.55 to 1.65 V | 1.585 to 1.615 V | | | extracted |
| `trip_rise` | static rising trip, code 4 | at most 1.70 V | 1.6342 V | 1.6329 V | 1.6295 V | extracted |
| `hysteresis` | rising less falling trip | 20 to 50 mV | 35.3 mV | 32.7 mV | 25.3 mV | extracted |
| `hysteresis_mismatch` (own) | the same, 30 fixed-seed mismatch samples | 20 to 50 mV | 29.8 to 40.2 mV | | | extracted |
| `no_chatter` | CMP edges over both trip windows | 2 | 2 | 2 | 2 | extracted |
| `assert_delay` | trip − 50 mV to RST_N low at 1 V/µs to a 1.2 V floor | at most 2 µs | 0.35 µs | 0.53 µs | 0.27 µs | extracted |
| `assert_near_trip` (own) | trip − 50 mV to RST_N low at 1 V/µs, VDD held 60 mV below the trip | at most 2 µs | 0.97 µs | 1.30 µs | 1.01 µs | extracted |
| `assert_shallow` (own) | trip − 50 mV to CMP low at 1 V/µs to a 1.45 V floor | at most 2 µs | 0.74 µs | 0.78 µs | 0.76 µs | extracted |
| `low_rail` | highest RST_N/VDD from 1.2 V to the trip | at most 0.1 | 1.0e-3 | 6.6e-4 | 4.7e-5 | extracted |
| `wake_valid` | EN rising to CMP valid | at most 20 µs | 0.99 µs | 1.27 µs | 3.39 µs | extracted |
| `wake_reset` | highest RST_N/VDD while waking | at most 0.1 | 9.6e-6 | 2.2e-5 | 5.0e-5 | extracted |
| `bias_start` | EN rising to bias current within 10 % | at most 20 µs | 7.18 µs | 8.33 µs | 5.84 µs | extracted |
| `tail_start` | load-stage tail, least over most current, 64 starting states | at least 0.9 | 0.9993 | 0.9976 | 0.9998 | extracted |
| `idd_active` | supply current, enabled, 1.8 V | at most 6 µA | 4.45 µA | | | extracted |
| `idd_pd` | supply current, EN low | at most 100 nA | 35.7 nA | | | extracted |
| `function_tt` | clock edges from release to RST_N rising | 4 | 4 | | | extracted |
| `function` | the same at every corner | 4 | 4 | 4 | 4 | extracted |
| `model_trip` | model's falling trip less the transistors' | ±10 mV | −0.46 mV | −0.44 mV | −0.46 mV | model and extracted |
| `seq_bench` | sequencer against its reference, cycle by cycle | 0 failures | 0 | | | RTL |
| `seq_reset` | unknown RDY once PG has been low | 0 | 0 | | | RTL |
| `seq_route` | detailed-route violations | 0 | 0 | | | routed |
| `seq_setup` | worst setup slack, slow and fast, 5 % derate | at least 0 ns | 8.82 ns | | | routed |
| `seq_hold` | worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.50 ns | | | routed |
| `idd_active_worst` | supply current, enabled (stretch, unmet) | at most 3 µA | 4.68 µA | 3.12 µA | 6.72 µA | extracted |
| `ripple` | CMP toggles under 50 mV, 10 MHz ripple (stretch) | 0 | 0 | 0 | 0 | extracted |
| `low_hold` (own) | highest RST_N/VDD, VDD held at 1.2 to 1.5 V | at most 0.1 | 3.6e-5 | 2.3e-5 | 1.8e-5 | extracted |
| `low_rail_pg` (own) | highest PG/VDD from 1.2 V to the trip | at most 0.1 | 1.2e-3 | 1.5e-3 | 1.2e-3 | extracted |
| `wake_low_pg` (own) | highest PG/VDD after EN, VDD at 1.2 and 1.5 V | at most 0.1 | 8.6e-4 | 8.7e-4 | 6.4e-4 | extracted |
| `enable_release` (own) | clock edges from EN rising to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `ok_margin` (own) | OK's rise less the highest VDD with CMP falsely high | at least 50 mV | 1.33 V | 0.23 V | 1.26 V | extracted |
| `ok_fall` (own) | VDD passing OK's threshold at 1 V/µs to OK low | at most 1.5 µs | 0.09 µs | 0.27 µs | −0.07 µs | extracted |
| `collapse_assert` (own) | VDD at RST_N low on a 1 V/µs fall to 0 V | at least 1.0 V | 1.29 V | 1.11 V | 1.53 V | extracted |
| `collapse_hold` (own) | highest RST_N/VDD from 0.8 V on the return, floors 0 and 0.9 V, rests 1 and 20 µs | at most 0.1 | 6.3e-5 | 3.9e-4 | 7.1e-5 | extracted |
| `collapse_fast_hold` (own) | the same on a collapse to 0 V with 0.3 µs edges, rest 1 µs | at most 0.1 | 5.5e-4 | 0.036 | 2.6e-4 | extracted |
| `collapse_release` (own) | clock edges from the release after a return to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `droop_hold` (own) | lowest RST_N/VDD and POR_N/VDD on a fast droop to 1.66 V | at least 0.9 | 0.996 | 0.995 | −0.011 (unmet) | extracted |
| `powerup_hold` (own) | highest RST_N/VDD from 0.8 V to the trip, power-up at 1 V/ms and 1 V/µs | at most 0.1 | 6.4e-5 | 0.055 | 7.0e-5 | extracted |
| `powerup_release` (own) | clock edges from the release on a power-up to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `por_low` (own) | highest POR_N/VDD from 0.8 V to 20 mV below the threshold, EN high and low | at most 0.1 | 7.3e-5 | 0.055 | 6.0e-5 | extracted |
| `por_rise` (own) | monitor's rising threshold | 1.10 to 1.50 V | 1.329 V | 1.402 V | 1.189 V | extracted |
| `por_rise_mismatch` (own) | the same, 30 fixed-seed mismatch samples | 1.10 to 1.50 V | 1.271 to 1.359 V | | | extracted |
| `por_fall` (own) | monitor's falling threshold | at least 1.05 V | 1.257 V | 1.332 V | 1.133 V | extracted |
| `por_hysteresis` (own) | monitor's rising less falling threshold | at least 20 mV | 71.7 mV | 70.3 mV | 56.1 mV | extracted |
| `por_idd` (own) | monitor's own current | at most 200 nA | 28.5 nA | 24.7 nA | 55.1 nA | extracted |
| `trim_monotonic` (own) | falling trip rises with every code | 1 | 1 | 1 | 1 | extracted |
| `trim_step_min` (own) | smallest trip step between codes | at least 10 mV | 14.05 mV | 14.07 mV | 14.07 mV | extracted |
| `trim_step_max` (own) | largest trip step between codes | at most 20 mV | 15.73 mV | 15.76 mV | 15.74 mV | extracted |
| `core_hysteresis` | comparator core alone, at its input | 5.0 to 12.5 mV | 9.19 mV | 8.49 mV | 6.81 mV | extracted |

Trips are static: VDD passes each trip on a ramp slow enough that halving its rate moves the trip
by less than 1 mV. At ss_cold CMP reads falsely high on the lowrail ramp up to 1.18 V, while OK
is still low, so `ok_margin` is 0.23 V there; at tt and ff_hot it is OK's own rising threshold.
The 30 mismatch samples at tt have a standard deviation of 7.9 mV on the falling trip and 2.4 mV
on the hysteresis. The stretch row `idd_active_worst` is unmet, because the comparator buys back
with current the speed that its matching areas cost. On the drop bench's 1 V/µs fall to 1.2 V reset
falls within 0.53 µs, and in every run but ss_cold from 1.71 V the monitor's fast-fall path takes
it low ahead of the comparator. LOW empties the detector with it, so OK falls with the monitor on the okfall bench (before VDD
reaches OK's threshold at ff_hot, hence the negative figure). The comparator's own speed is held
by `assert_shallow`, the drop bench with a 1.45 V floor, judged on CMP, and by
`assert_near_trip`, the same bench with VDD held 60 mV below the trip that it finds, where the
comparator decides at its smallest overdrive and, from 1.98 V at −40 °C, alone.

## Matching

![Falling trip and hysteresis over 300 mismatch samples](mismatch.png)

The comparator's pair is pfet_01v8_lvt 28/3.57 (100 µm² a device), its mirrors are nfet_01v8
6/5 and 12/5, drawn in 3 µm units, and its loads are pfet_01v8_lvt 1.77/10.6 and 2.0/10.6 in
strong inversion, whose low gm/Id cuts how much of their mismatch reaches the input. Over 300
fixed-seed samples at tt (`make mismatch`, run on 2026-12-27, extracted) the trip window is never
left:

| figure | mean | σ | least | greatest | window | outside |
|---|---|---|---|---|---|---|
| falling trip | 1.5990 V | 8.44 mV | 1.5767 V | 1.6218 V | 1.55 to 1.65 V | 0 |
| rising trip | 1.6342 V | 8.64 mV | 1.6118 V | 1.6578 V | at most 1.70 V | 0 |
| hysteresis | 35.22 mV | 2.57 mV | 28.50 mV | 42.43 mV | 20 to 50 mV | 0 |

The load pairs (37.5 and 42.4 µm²) are smaller than the 50 µm² of the architecture's section
"Trip points", so that the comparator decides quickly on a fall that settles just below the trip,
and the σ of 8.44 and 2.57 mV stay inside the aims of 10 and 3 mV of its section "Matching". The
hysteresis is centred at 35.2 mV, above the 31 to 33 mV aimed at there. The lighter loads make the fold
narrower at ff_hot than at tt (0.72 times), so the centre no longer presses the core's own row
(`core_hysteresis` 6.81 mV at ff_hot, against its 5.0 to 12.5 mV), and the higher centre keeps
the narrowest crossing, ff, 125 °C with high poly resistance and capacitance, clear of 20 mV.

Thirty samples at the crossings with the narrowest and the widest hysteresis give (a scratch
configuration with those corners, `trip --corner ff_cold_lo,fs_hot_lo,ff_hot_highrc --samples
30`, as in `doc/crossings.md`, run on 2026-12-27, extracted):

| crossing | falling trip | hysteresis |
|---|---|---|
| ff, −40 °C, 1.71 V | 1.587 to 1.618 V, σ 8.0 mV | 23.3 to 34.9 mV, σ 2.7 mV |
| fs, 125 °C, 1.71 V | 1.571 to 1.624 V, σ 13.1 mV | 35.7 to 44.4 mV, σ 2.1 mV |
| ff, 125 °C, 1.98 V, high poly resistance and capacitance | 1.591 to 1.622 V, σ 8.3 mV | 20.8 to 25.6 mV, σ 1.2 mV |

The last crossing has the narrowest hysteresis, with a mean of 23.7 mV: every sample holds
20 mV, by 0.8 mV at the least, and its mean less three σ is 20.2 mV.

## Trip over temperature

![Static trips over temperature](trip.png)

Over −40 to 125 °C the falling trip moves by at most 3.5 mV and the rising trip by at most
2.9 mV at each process corner, and the hysteresis stays between 25.3 and 38.3 mV: 29.3 to
35.3 mV at tt, 32.7 to 38.3 mV at ss and 25.3 to 31.1 mV at ff, widest near room temperature and
narrowest at ff and 125 °C (`make curves`, trip bench with `--at temp=-40,27,85,125`, run on
2026-12-27, extracted). The corner's own supply and poly resistance are kept at each temperature.
At the twelve crossings of the specification's ranges that the three corners leave out, the
falling trip lies at 1.5958 to 1.6052 V and the hysteresis at 23.8 to 41.6 mV, widest at fs and
125 °C (trip bench, scratch crossing configuration of `doc/crossings.md`, run on 2026-12-27,
extracted).

## Trim

![Static falling trip over the trim codes](trim.png)

Each code moves the falling trip by 14 to 16 mV, and the trip rises with the code. The steps grow
towards code 7 because the trip is VREF / k and the taps are equal resistor steps (trim bench,
`make curves`, run on 2026-12-27, extracted). The hysteresis follows the trip, since it is fixed at the comparator's
input.

| code | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| 0 | 1.5411 | 1.5422 | 1.5463 |
| 1 | 1.5552 | 1.5563 | 1.5603 |
| 2 | 1.5695 | 1.5707 | 1.5747 |
| 3 | 1.5840 | 1.5853 | 1.5893 |
| 4 | 1.5989 | 1.6002 | 1.6042 |
| 5 | 1.6140 | 1.6153 | 1.6193 |
| 6 | 1.6295 | 1.6308 | 1.6348 |
| 7 | 1.6452 | 1.6466 | 1.6505 |

## Supply current

![Supply current](idd.png)

The enabled current rises with temperature because the bias is PTAT (idd bench with
`--at vdd=1.71,1.8,1.9,1.98`, `make curves`, run on 2026-12-27, extracted): 4.37 to 4.68 µA at
tt, 2.84 to 3.12 µA at ss_cold and 6.35 to 6.72 µA at ff_hot over 1.71 to 1.98 V. It grew from
1.8 µA at tt with the comparator's resize for matching, whose larger tail current buys back the
speed that its larger devices cost. The 6 µA of `idd_active` is judged at tt and 1.8 V only, and
the 3 µA stretch row is unmet at every corner (3.12 µA at ss_cold and 1.98 V).
With EN low every branch but the monitor's is off, and the power-down current is the monitor's
25 to 55 nA and leakage, which grows with temperature: 33 to 36 nA at tt, 28 to 30 nA at ss_cold
and 83 to 95 nA at ff_hot.

## Behavioural model

`model/bor.va` models the divider, the comparator with its hysteresis, the starvation detector,
the supply monitor with POR_N and the PG gating in Verilog-A for OpenVAF. The comparator's decision is a state x between −1 and 1
with τ·dx/dt = tanh((v_in + x·vhyst/2) / vsharp) − x, so the hysteresis is continuous positive
feedback and τ sets the delay. Compile it with `openvaf model/bor.va` and load the result with
ngspice's `osdi` command.

| parameter | meaning | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| k | tap ratio VTAP/VDD at code 4 | 0.24747 | 0.24747 | 0.24740 |
| kstep | fall of the ratio per code | 0.002326 | 0.002329 | 0.002321 |
| vos | offset at the input | 0.036 mV | 0.036 mV | −0.007 mV |
| vhyst | hysteresis at the input | 9.05 mV | 8.41 mV | 6.59 mV |
| tau | decision time constant | 1.65 µs | 1.80 µs | 1.70 µs |
| vok, vokhyst | OK's rising threshold and its hysteresis | 1.3 V, 40 mV | | |
| tready | release filter | 5.8 µs | | |
| vpor | monitor's rising threshold | 1.3289 V | 1.4023 V | 1.1893 V |
| vporhyst | monitor's hysteresis | 71.7 mV | 70.3 mV | 56.1 mV |

The model bench takes k and kstep from the divider alone near the trip, and vos, vhyst and τ from
the extracted comparator core biased by the bias and loaded by the clamp at the supply where the
macro trips. τ is the core's half-way delay after a 10 mV step past its falling trip, divided by
ln 2. Then the model and the transistors go through the same static falling trip. The model's
trip is 1.5985 V at tt against 1.5989 V for the transistors, and its hysteresis is 36.1 mV against
35.3 mV (model bench of the same run). The model leaves out the sequencer, and it holds vos and vhyst at the values taken at
the trip's supply. The OK parameters are fixed defaults from the lowrail bench, not fitted. The monitor's
thresholds come from its own bench (por), run on the extracted monitor at the same corner, and the
model's monitor also empties the detector, so OK and PG fall with it. Without parameters the
model takes the tt column's vhyst and τ and draws the 4.45 µA of `idd_active`. With the divider fault
`divider_unit` (one bottom unit 10.31 µm long instead of 105.54 µm), the model bench gave k =
0.23248, a model trip of 1.7032 V and a transistor trip of 1.7041 V at tt, so the model follows a
moved divider.

## Release sequencer

`rtl/bor_seq.sv` is four flip-flops in a shift register, cleared at once by PG low. The first
stage takes PG as its input. The self-checking Icarus testbench checks it against a reference
model over 3104 PG pulses and 1152 releases, including PG falling on and between clock edges and
pulses shorter than a clock period. The stock OpenROAD flow on sky130hd routes it on a 50 × 50 µm
die with no violation, and the worst slacks with a 5 % derate are 8.82 ns setup and 0.50 ns hold
over the ss 100 °C 1.60 V and ff −40 °C 1.95 V Liberty corners. The kit has no Liberty at 1.71 V
or at 125 °C, so the slow corner runs below the macro's supply.

## Layout

![Comparator core layout](bor_cmp.png)

The comparator core is 107 × 36 µm with a common-centroid input pair in its own n-well and its
long loads in a mirror-symmetric row. The bias
(186 × 32 µm) and the clamp (185 × 33 µm) are set by their poly resistors and MIM capacitors.
The monitor (185 × 90 µm) is set by its 84 resistor units in one stack, with its transistors in
one NMOS and one PMOS row above them and its LVT follower in an n-well of its own. All four pass
the KLayout and Magic DRC decks and LVS.

## Open items

These stand in `signoff/pending`, and CI prints them.

| item | figure | what remains |
|---|---|---|
| monitor at the skewed crossings | rising 0.944 V at sf, 125 °C and 1.642 V at fs, −40 °C, up to 1.528 V over 30 samples at ff, −40 °C | The window is 1.10 to 1.50 V. The NMOS reader and the PMOS level shift move apart in the skewed corners. The three sign-off corners and the other crossings hold it. |
| reset on a fast droop above the window | at ff_hot a droop from 1.98 V to 1.66 V at 10 V/µs or in 10 ns that rests 20 µs pulls RST_N and POR_N to 0 | The monitor's fast-fall path fires on the depth of a fall whatever level it ends at. A rest of 0.3 µs asserts nothing, and tt and ss_cold hold 0.995 or more. |
| assertion just past trip − 50 mV at fs, 125 °C | RST_N 2.15 µs from 1.71 V with VDD held 51 mV below the trip (1.98 µs at 60 mV), against 2 µs | The LVT pair has little headroom over the regular-VT mirror diodes when NMOS is fast and PMOS slow at 125 °C. The three corners hold `assert_near_trip` (1.30 µs at worst), and the crossings of tt, ss and ff devices with −40 and 125 °C hold it within 1.22 µs. |
| reset on a collapse with 10 ns edges | RST_N/VDD 0.21 to 0.41 as VDD comes back through 0.8 V, against 0.1 | The charge that so fast a fall leaves on RST_N holds it at 0.17 to 0.35 V until VDD is back at 1.2 to 1.6 V. RST_N never rises with VDD, and the release counts four edges. Edges of 0.3 µs meet `collapse_fast_hold`. |
| worst-corner current (stretch row) | 6.72 µA at ff_hot, 1.98 V, against 3 µA | The comparator runs twelve tail units and its load stage at twice the pair's current, which buys back the speed that its matching areas cost. The locked 6 µA at tt holds with 4.45 µA. |
