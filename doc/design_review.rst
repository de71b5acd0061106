Design review
=============

The plan of the macro was reviewed before design work. Each finding below gives the failing case
worked through, its severity, the fix that went into the design, the row or run that covers it,
and where it stands now. Figures come from schematic simulations of the whole macro, from the full
run ``signoff run signoff/bor.toml`` of 2026-12-25 unless a row names a
``signoff sim signoff/bor.toml BENCH --corner C`` run. The last rows record a second review of the plan and the changes that the design
work made to it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 12 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - pfet_01v8_lvt matches twice as badly as pfet_01v8. A 20 µm² pair and 10 µm² loads give
       about 25 mV of trip σ at VDD, so one of 30 samples fails the ±50 mV window with 32 to
       74 % odds.
     - serious
     - Pair 10/5 (50 µm²) a device, NMOS mirrors 4/5 (20 µm²). The loads were later cut to
       25 µm² for speed (see the last rows).
     - ``trip_fall_mismatch``
     - Met at tt: 30 samples from 1.576 to 1.618 V, σ 9.8 mV at VDD.
   * - 2
     - 50 µm² divider units give 2.4 to 2.9 pF of string, 0.8 to 1.5 µs of tap lag at
       1 V/µs, and the drop misses 2 µs at ss_cold.
     - serious
     - 0.45 µm wide res_high_po units, 0.18 to 0.28 pF of string. Neither 0.35 µm (matching)
       nor 0.69 µm (lag with the pair's gate load) met both budgets in block runs.
     - ``assert_delay``
     - Block runs: lag 0.24 µs near the trip, 0.30 µs at worst (ss_cold), ratio σ 0.29 mV at
       the input. The drop bench is met at all three corners.
   * - 3
     - At 1 V/µs the decision happens at 1.2 V, where the bias starves at ss_cold and OK falls
       only as fast as its leaker allows (about 7 µs for 20 fF).
     - serious
     - The drop bench prints when CMP and when OK fell. VBP and VBN were decoupled to their
       rails so the bias holds through the drop (see the last rows).
     - ``assert_delay`` at ss_cold
     - Met, carried by the comparator. Outside CI, ``signoff sim signoff/bor.toml drop
       --corner ss_cold,ff_hot`` gave 1.52 µs at ss_cold and 1.24 µs at ff_hot (CMP fell at
       1.51 and 1.25 µs). The full run gave 1.35 µs at tt. With VDD resting at 1.2 V, above
       the VDD at which OK rises, OK fell 6.89 µs (tt) and 3.36 µs (ss_cold) after
       trip − 50 mV, and not at all at ff_hot. The OK path's own 1.5 µs budget has no bench yet
       (``clamp_ok_fall`` in the pending list).
   * - 4
     - dfrtp_1 leakage at ff_hot takes the worst-corner total to about 3 µA.
     - moderate (stretch row)
     - Budget lines for the sequencer, gates and trim. The stretch row is recorded as at risk.
     - ``idd_active_worst``
     - ff_hot: 2.17 µA at 1.98 V, 1.95 µA at 1.71 V, under the 3 µA stretch line.
   * - 5
     - LVT loads at 125 °C run at 4 to 5 UT of VSG, the fold nearly vanishes, and the
       hysteresis falls to about 8 mV at VDD.
     - serious
     - Loads long and narrow, W/L near 1/8, and α set from runs at all three corners.
     - ``hysteresis`` at ff_hot
     - Met. Outside CI, ``signoff sim signoff/bor.toml trip --corner ss_cold,ff_hot`` gave
       28.4 mV at ff_hot (falling 1.6026 V, rising 1.6311 V), and 24.3 to 30.8 mV over its
       30 fixed-seed mismatch samples there.
   * - 6
     - low_rail reads about 1.0 whatever the design, because RST_N falls after CMP inside a
       window that ends at the trip.
     - serious
     - The window on the way down ends 2 mV below the trip measured by the same deck.
     - ``low_rail``
     - Met at tt, ss_cold and ff_hot.
   * - 7
     - The drop bench starts its fast ramp with reset already low, so it finds no edge.
     - serious
     - The deck returns to 1.8 V, holds until 820 µs and checks that RST_N is above 90 % of
       VDD before the drop, or prints 1000 µs.
     - ``assert_delay``
     - Met. The bench prints ``released_frac`` = 1 at every corner.
   * - 8
     - At ss_cold the VDS differences between T5 and T6 and across the load pairs pull both
       trips in by up to 17 %.
     - serious
     - T5, T6 L = 5 µm, loads L = 14 µm, α from the corner runs.
     - ``hysteresis`` at ss_cold
     - Met. The same run outside CI gave 40.2 mV at ss_cold (falling 1.5964 V, rising
       1.6366 V), and 26.1 to 48.9 mV over its 30 mismatch samples there, close to the
       50 mV limit.
   * - 9
     - At ss_cold OK could rise at 1.25 V with CMP wrongly high up to 1.33 V, a release too
       short for low_rail to see.
     - serious
     - The project's own bench lowhold (1.2, 1.3, 1.4 and 1.5 V for five clock periods each).
       lowrail prints the VDD at which OK rises and the highest CMP/VDD below the trip.
     - ``low_hold``
     - Met at all three corners.
   * - 10
     - The start-up's injector conducts into the park switches in power-down.
     - serious
     - An EN-driven series switch in the injector. The sense leg cannot conduct in power-down
       because its gate is the parked VBN.
     - ``idd_pd``, ``bias_start``
     - Met: power-down 3.0 nA (1.71 V) and 5.1 nA (1.98 V) at tt; bias start 4.6 to 7.1 µs.
   * - 11
     - Parking OUT low fights the output inverter in power-down.
     - serious
     - A, B and D are parked at VDD, so the inverter itself holds OUT low.
     - ``idd_pd``
     - Met.
   * - 12
     - Ripple centred 30 mV above the trip starts inside the hysteresis band.
     - minor (stretch row)
     - The deck measures its own trip, reaches the level from 1.8 V at 1 V/ms, settles and
       counts only once the ripple starts.
     - ``ripple``
     - 0 toggles at all three corners.
   * - 13
     - Second review: OK rising at 1.31 V with CMP falsely high up to 1.39 V gives PG high
       over a range that neither the 1 V/ms ramp nor the lowhold levels see. A rail resting
       at 1.35 V would release reset.
     - serious
     - The project's own row ``low_rail_pg``: the highest PG/VDD between 1.2 V and the
       falling trip on both lowrail ramps, at most 0.1, at every corner.
     - ``low_rail_pg``
     - Met at all three corners.
   * - 14
     - Design work: with 50 µm² loads the comparator needed 1.5 to 2.0 µs after VDD passed
       1.55 V, against its 1.0 µs share.
     - serious
     - Loads 25 µm² at the same W/L and a third tail unit (300 nA). This trades about 0.3 mV
       of input σ for speed.
     - ``assert_delay``, ``trip_fall_mismatch``
     - Both met at tt.
   * - 15
     - Design work: on a 1 V/µs drop the ground load on VBP lags VDD and every PMOS mirror
       starves, which took the drop to 2.23 µs at tt.
     - serious
     - 2 pF MIM from VBP to VDD and 1 pF MIM from VBN to VSS in bor_bias.
     - ``assert_delay``
     - Met at all three corners.
   * - 16
     - Design work: the start-up armed only by EN, and then a stall detector on VBP − VBN,
       left the bias stalled on a slow ramp with EN high (never started at ss_cold).
     - serious
     - A weak pull-up on ARM that needs no bias, 16 pfet_01v8 0.42/10 in series, gated by VBN.
     - ``low_rail``, ``bias_start``
     - Met. It costs about 12 nA at tt and 25 nA at ff_hot.
