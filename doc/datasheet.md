# essel-trip brown-out reset datasheet

essel-trip watches the 1.8 V core rail of a SKY130 microcontroller and is powered by that rail.
It asserts the active-low reset RST_N when VDD falls through 1.60 V and releases it on the fourth
rising edge of the 32 kHz clock after VDD has risen back through the rising trip, 20 to 50 mV
higher. Assertion is asynchronous: on a 1 V/µs fall RST_N is low within 2 µs of VDD passing 50 mV
below the trip. Below about 1.3 V a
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

The divider scales VDD by k = 0.2475 at code 4 and the comparator compares the tap with VREF. The
comparator's hysteresis comes from positive feedback in its self-biased load stage. When VDD falls
through the falling trip, the comparator output CMP falls, the clamp's PG falls and clears the
sequencer's flip-flops at once, and RST_N falls. When VDD rises through the rising trip, CMP rises
and PG follows once CMP and OK have held high for about 4 µs. RST_N rises on the fourth rising
CLK edge after PG.

![Brown-out at tt: VDD dips from 1.8 to 1.5 V and back at 3 V/ms](brownout.png)

The figure shows the brownout bench at tt, 1.8 V (`make curves`, extracted). EN rises at 5 µs,
PG follows at 10 µs, and RST_N is released at 127 µs on the fourth clock edge. The dip at 3 V/ms
takes VDD through the falling trip, and RST_N falls with CMP and PG at 252 µs. On the way up CMP
rises at 330 µs, PG follows 3.5 µs later, and RST_N rises at 440 µs on the fourth clock edge
after PG.

![Wake at tt, 1.71 V](wake.png)

EN rising restarts the bias (`make curves`, wake bench, tt, 1.71 V, extracted). The start-up
branch kicks the reference current to about 4 µA for a microsecond before it settles at about
95 nA. CMP first rises about 1.2 µs after EN, falls back for about 0.8 µs while the kicked bias
settles, and is valid for good 2.7 µs after EN (0.7 µs at 1.98 V). PG waits for its filter, which
the short pulse of CMP does not pass. RST_N stays low until the fourth clock edge after PG, beyond
the 70 µs of the run.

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
floor_v=1.5 --at rest=0.3u,1u,3u`, run on 2026-12-26 with the resized comparator, extracted) gave:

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

Every figure comes from `signoff run` on each configuration in `signoff/`, run on 2026-12-26
through `.ci/run` on a clean clone (22 min 55 s on 8 cores; 27 min 25 s with the same figures on a later clean run). The corners are tt (tt, 1.8 V, 27 °C), ss_cold (ss, 1.71 V,
−40 °C, high poly resistance and capacitance) and ff_hot (ff, 1.98 V, 125 °C, low resistance and
capacitance). Rows taken at 1.71 and 1.98 V show the worse of the two supplies. Rows marked (own)
are the project's additions to the specification. The source column says what was simulated:
"extracted" means the bias, comparator core, clamp and monitor from their layouts with the divider
and sequencer from their schematics, "model" is the Verilog-A model, "RTL" is the sequencer's
SystemVerilog in Icarus, and "routed" is the stock OpenROAD flow's final layout.

| row | condition | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| `trip_fall` | static falling trip, code 4 | 1.55 to 1.65 V | 1.6008 V | 1.6015 V | 1.6048 V | extracted |
| `trip_fall_mismatch` | the same, 30 fixed-seed mismatch samples | 1.55 to 1.65 V | 1.584 to 1.611 V | | | extracted |
| `trip_rise` | static rising trip, code 4 | at most 1.70 V | 1.6322 V | 1.6314 V | 1.6288 V | extracted |
| `hysteresis` | rising less falling trip | 20 to 50 mV | 31.4 mV | 29.9 mV | 24.0 mV | extracted |
| `hysteresis_mismatch` (own) | the same, 30 fixed-seed mismatch samples | 20 to 50 mV | 27.2 to 36.6 mV | | | extracted |
| `no_chatter` | CMP edges over both trip windows | 2 | 2 | 2 | 2 | extracted |
| `assert_delay` | trip − 50 mV to RST_N low at 1 V/µs | at most 2 µs | 0.35 µs | 0.54 µs | 0.27 µs | extracted |
| `assert_shallow` (own) | trip − 50 mV to CMP low at 1 V/µs to a 1.45 V floor | at most 2 µs | 1.29 µs | 1.40 µs | 1.38 µs | extracted |
| `low_rail` | highest RST_N/VDD from 1.2 V to the trip | at most 0.1 | 9.2e-4 | 6.7e-4 | 4.9e-5 | extracted |
| `wake_valid` | EN rising to CMP valid | at most 20 µs | 2.71 µs | 1.36 µs | 3.66 µs | extracted |
| `wake_reset` | highest RST_N/VDD while waking | at most 0.1 | 4.1e-5 | 1.3e-4 | 6.0e-5 | extracted |
| `bias_start` | EN rising to bias current within 10 % | at most 20 µs | 7.17 µs | 8.33 µs | 5.84 µs | extracted |
| `tail_start` | load-stage tail, least over most current, 64 starting states | at least 0.9 | 0.9993 | 0.9977 | 0.9998 | extracted |
| `idd_active` | supply current, enabled, 1.8 V | at most 6 µA | 4.44 µA | | | extracted |
| `idd_pd` | supply current, EN low | at most 100 nA | 35.9 nA | | | extracted |
| `function_tt` | clock edges from release to RST_N rising | 4 | 4 | | | extracted |
| `function` | the same at every corner | 4 | 4 | 4 | 4 | extracted |
| `model_trip` | model's falling trip less the transistors' | ±10 mV | −0.73 mV | −0.67 mV | −0.78 mV | model and extracted |
| `seq_bench` | sequencer against its reference, cycle by cycle | 0 failures | 0 | | | RTL |
| `seq_reset` | unknown RDY once PG has been low | 0 | 0 | | | RTL |
| `seq_route` | detailed-route violations | 0 | 0 | | | routed |
| `seq_setup` | worst setup slack, slow and fast, 5 % derate | at least 0 ns | 8.82 ns | | | routed |
| `seq_hold` | worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.50 ns | | | routed |
| `idd_active_worst` | supply current, enabled (stretch, unmet) | at most 3 µA | 4.69 µA | 3.12 µA | 6.73 µA | extracted |
| `ripple` | CMP toggles under 50 mV, 10 MHz ripple (stretch) | 0 | 0 | 0 | 0 | extracted |
| `low_hold` (own) | highest RST_N/VDD, VDD held at 1.2 to 1.5 V | at most 0.1 | 3.6e-5 | 2.3e-5 | 1.8e-5 | extracted |
| `low_rail_pg` (own) | highest PG/VDD from 1.2 V to the trip | at most 0.1 | 1.2e-3 | 1.5e-3 | 1.2e-3 | extracted |
| `wake_low_pg` (own) | highest PG/VDD after EN, VDD at 1.2 and 1.5 V | at most 0.1 | 8.6e-4 | 8.7e-4 | 6.4e-4 | extracted |
| `enable_release` (own) | clock edges from EN rising to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `ok_margin` (own) | OK's rise less the highest VDD with CMP falsely high | at least 50 mV | 1.33 V | 1.41 V | 1.26 V | extracted |
| `ok_fall` (own) | VDD passing OK's threshold at 1 V/µs to OK low | at most 1.5 µs | 0.09 µs | 0.27 µs | −0.06 µs | extracted |
| `collapse_assert` (own) | VDD at RST_N low on a 1 V/µs fall to 0 V | at least 1.0 V | 1.29 V | 1.11 V | 1.53 V | extracted |
| `collapse_hold` (own) | highest RST_N/VDD from 0.8 V on the return, floors 0 and 0.9 V, rests 1 and 20 µs | at most 0.1 | 6.7e-5 | 3.8e-4 | 7.1e-5 | extracted |
| `collapse_release` (own) | clock edges from the release after a return to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `droop_hold` (own) | lowest RST_N/VDD and POR_N/VDD on a fast droop to 1.66 V | at least 0.9 | 0.996 | 0.995 | −0.011 (unmet) | extracted |
| `powerup_hold` (own) | highest RST_N/VDD from 0.8 V to the trip, power-up at 1 V/ms and 1 V/µs | at most 0.1 | 6.1e-5 | 0.055 | 6.5e-5 | extracted |
| `powerup_release` (own) | clock edges from the release on a power-up to RST_N rising | 4 | 4 | 4 | 4 | extracted |
| `por_low` (own) | highest POR_N/VDD from 0.8 V to 20 mV below the threshold, EN high and low | at most 0.1 | 7.2e-5 | 0.055 | 6.0e-5 | extracted |
| `por_rise` (own) | monitor's rising threshold | 1.10 to 1.50 V | 1.329 V | 1.402 V | 1.189 V | extracted |
| `por_rise_mismatch` (own) | the same, 30 fixed-seed mismatch samples | 1.10 to 1.50 V | 1.271 to 1.359 V | | | extracted |
| `por_fall` (own) | monitor's falling threshold | at least 1.05 V | 1.257 V | 1.332 V | 1.133 V | extracted |
| `por_hysteresis` (own) | monitor's rising less falling threshold | at least 20 mV | 71.7 mV | 70.3 mV | 56.1 mV | extracted |
| `por_idd` (own) | monitor's own current | at most 200 nA | 28.5 nA | 24.7 nA | 55.1 nA | extracted |
| `trim_monotonic` (own) | falling trip rises with every code | 1 | 1 | 1 | 1 | extracted |
| `trim_step_min` (own) | smallest trip step between codes | at least 10 mV | 14.08 mV | 14.10 mV | 14.08 mV | extracted |
| `trim_step_max` (own) | largest trip step between codes | at most 20 mV | 15.76 mV | 15.79 mV | 15.76 mV | extracted |
| `core_hysteresis` | comparator core alone, at its input | 5.0 to 12.5 mV | 8.30 mV | 7.88 mV | 6.57 mV | extracted |

Trips are static: VDD passes each trip on a ramp slow enough that halving its rate moves the trip
by less than 1 mV. CMP never read falsely high above 0.5 V on the lowrail ramp at these corners,
so `ok_margin` is OK's own rising threshold. The 30 mismatch samples at tt have a standard
deviation of 7.2 mV on the falling trip and 2.1 mV on the hysteresis. The stretch row
`idd_active_worst` is unmet, because the comparator buys back with current the speed that its
matching areas cost. The monitor's fast-fall path asserts reset within
0.54 µs on the drop bench's 1 V/µs fall, ahead of the comparator, and LOW empties the detector
with it, so OK falls with the monitor on the okfall bench (before VDD reaches OK's threshold at
ff_hot, hence the negative figure). The comparator's own speed is held by `assert_shallow`,
the drop bench with a 1.45 V floor, judged on CMP.

## Matching

![Falling trip and hysteresis over 300 mismatch samples](mismatch.png)

The comparator's pair is pfet_01v8_lvt 34/2.94 (100 µm² a device), its mirrors are nfet_01v8
7.2/6 and 14.4/6, and its loads are pfet_01v8_lvt 2.5/15 and 2.80/15 in strong inversion, whose
low gm/Id cuts how much of their mismatch reaches the input. Over 300 fixed-seed samples at tt
(`make mismatch`, extracted) the trip window is never left:

| figure | mean | σ | least | greatest | window | outside |
|---|---|---|---|---|---|---|
| falling trip | 1.6008 V | 6.84 mV | 1.5834 V | 1.6204 V | 1.55 to 1.65 V | 0 |
| rising trip | 1.6321 V | 6.88 mV | 1.6124 V | 1.6498 V | at most 1.70 V | 0 |
| hysteresis | 31.28 mV | 1.91 mV | 26.38 mV | 38.09 mV | 20 to 50 mV | 0 |

Thirty samples at the crossings with the narrowest and the widest hysteresis give (a scratch
configuration with those corners, `trip --corner ff_cold_lo,fs_hot_lo,ff_hot_highrc --samples
30`, as in `doc/crossings.md`, extracted):

| crossing | falling trip | hysteresis |
|---|---|---|
| ff, −40 °C, 1.71 V | 1.586 to 1.613 V, σ 7.3 mV | 22.3 to 32.8 mV, σ 2.4 mV |
| fs, 125 °C, 1.71 V | 1.567 to 1.612 V, σ 10.2 mV | 38.7 to 48.7 mV, σ 2.3 mV |
| ff, 125 °C, 1.98 V, high poly resistance and capacitance | 1.588 to 1.617 V, σ 7.4 mV | 20.4 to 25.6 mV, σ 1.2 mV |

The last crossing has the narrowest hysteresis of the resized comparator, with a mean of
22.8 mV: every sample holds 20 mV, by 0.4 mV at the least, and its mean less three σ is 19.3 mV.

## Trip over temperature

![Static trips over temperature](trip.png)

Over −40 to 125 °C the falling trip moves by at most 3.2 mV and the rising trip by at most
2.2 mV at each process corner, and the hysteresis stays between 24.0 and 33.8 mV: 26.0 to
31.4 mV at tt, 29.9 to 33.8 mV at ss and 24.0 to 27.6 mV at ff, narrowest at ff and 125 °C
(`make curves`, trip bench with `--at temp=-40,27,85,125`, run on 2026-12-26, extracted). The
corner's own supply and poly resistance are kept at each temperature. Before the comparator was
resized for matching, the hysteresis grew from about 24 mV at −40 °C to about 41 mV at 125 °C.
At the twelve crossings of the specification's ranges that the three corners leave out, the
falling trip lies at 1.5948 to 1.6057 V and the hysteresis at 22.7 to 43.5 mV, widest at fs and
125 °C (trip bench, scratch crossing configuration of `doc/crossings.md`, run on 2026-12-26,
extracted).

## Trim

![Static falling trip over the trim codes](trim.png)

Each code moves the falling trip by 14 to 16 mV, and the trip rises with the code. The steps grow
towards code 7 because the trip is VREF / k and the taps are equal resistor steps (trim bench,
`make curves`, run on 2026-12-26, extracted). The hysteresis follows the trip, since it is fixed at the comparator's
input.

| code | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| 0 | 1.5429 | 1.5435 | 1.5468 |
| 1 | 1.5570 | 1.5576 | 1.5609 |
| 2 | 1.5713 | 1.5720 | 1.5753 |
| 3 | 1.5859 | 1.5866 | 1.5899 |
| 4 | 1.6008 | 1.6015 | 1.6048 |
| 5 | 1.6160 | 1.6167 | 1.6199 |
| 6 | 1.6314 | 1.6322 | 1.6354 |
| 7 | 1.6472 | 1.6480 | 1.6511 |

## Supply current

![Supply current](idd.png)

The enabled current rises with temperature because the bias is PTAT (idd bench with
`--at vdd=1.71,1.8,1.9,1.98`, `make curves`, run on 2026-12-26, extracted): 4.37 to 4.69 µA at
tt, 2.83 to 3.12 µA at ss_cold and 6.35 to 6.73 µA at ff_hot over 1.71 to 1.98 V. It grew from
1.8 µA at tt with the comparator's resize for matching, whose larger tail current buys back the
speed that its larger devices cost. The 6 µA of `idd_active` is judged at tt and 1.8 V only, and
the 3 µA stretch row is unmet at every corner (3.12 µA at ss_cold and 1.98 V).
With EN low every branch but the monitor's is off, and the power-down current is the monitor's
25 to 55 nA and leakage, which grows with temperature: 33 to 36 nA at tt, 28 to 30 nA at ss_cold
and 84 to 95 nA at ff_hot.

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
| vos | offset at the input | 0.026 mV | 0.028 mV | −0.015 mV |
| vhyst | hysteresis at the input | 8.21 mV | 7.83 mV | 6.40 mV |
| tau | decision time constant | 2.51 µs | 2.70 µs | 2.77 µs |
| vok, vokhyst | OK's rising threshold and its hysteresis | 1.3 V, 40 mV | | |
| tready | release filter | 5.8 µs | | |
| vpor | monitor's rising threshold | 1.3289 V | 1.4023 V | 1.1893 V |
| vporhyst | monitor's hysteresis | 71.7 mV | 70.3 mV | 56.1 mV |

The model bench takes k and kstep from the divider alone near the trip, and vos, vhyst and τ from
the extracted comparator core biased by the bias and loaded by the clamp at the supply where the
macro trips. τ is the core's half-way delay after a 10 mV step past its falling trip, divided by
ln 2. Then the model and the transistors go through the same static falling trip. The model's
trip is 1.6001 V at tt against 1.6008 V for the transistors, and its hysteresis is 32.8 mV against
31.4 mV. The model leaves out the sequencer, and it holds vos and vhyst at the values taken at
the trip's supply. The OK parameters are fixed defaults from the lowrail bench, not fitted. The monitor's
thresholds come from its own bench (por), run on the extracted monitor at the same corner, and the
model's monitor also empties the detector, so OK and PG fall with it. With the divider fault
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

The comparator core is 125 × 43 µm with a common-centroid input pair in its own n-well and its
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
| comparator's own assertion at fs, 125 °C | CMP 2.44 µs from 1.71 V and 2.85 µs from 1.98 V after VDD passes 50 mV below the trip, on the 1 V/µs fall to 1.45 V, against 2 µs | The LVT pair works in triode at that crossing, about 30 mV under its sources. The three corners hold it with 1.40 µs at worst, the other crossings with 1.69 µs. |
| worst-corner current (stretch row) | 6.73 µA at ff_hot, 1.98 V, against 3 µA | The comparator runs twelve tail units and its load stage at twice the pair's current, which buys back the speed that its matching areas cost. The locked 6 µA at tt holds with 4.44 µA. |
