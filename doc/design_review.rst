Design review
=============

The plan of the macro was reviewed before design work, and the first circuit was reviewed again
once it worked. Each finding below gives the failing case worked through, its severity, the fix
that went into the design, the row or run that covers it, and where it stands now. Rows 1 to 12
are findings on the plan, 13 comes from a second review of the plan, 14 to 16 are changes that the
design work made to it, 17 to 27 are findings on the first circuit, 28 to 32 are findings on the
drawn macro, 33 to 36 are findings on the macro with its supply monitor, 37 to 41 are findings on
the plan of the next steps, D1 to D4 are changes made while the findings on the first circuit
were closed, D5 comes from the crossing runs of the comparator resized for matching, and D6 from
a fall held just below the assertion point.
Figures come from the full run ``signoff run signoff/bor.toml`` of 2026-12-25, with the comparator
core extracted from its layout, unless a row names another run.
Runs at the crossings of the specification's ranges are in ``doc/crossings.md``.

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
     - Pair 28/3.57 (100 µm²) a device, nfet_01v8 mirrors 6/5 and 12/5, and pfet_01v8_lvt
       loads 1.77/10.6 and 2.0/10.6 in strong inversion (rows 30, 32, 39 and D6). The earlier
       sizes are in rows 24 and D1.
     - ``trip_fall_mismatch``
     - Met at tt: 30 samples from 1.585 to 1.615 V, σ 7.9 mV at VDD (run of 2026-12-27).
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
     - Met: 0.53 µs at worst, at ss_cold from 1.71 V (run of 2026-12-27). OK's thresholds were first quoted from a start-up pulse (about 1.02 V
       at tt). The lowrail bench now gives OK rising for good at 1.316, 1.396 and 1.258 V and
       falling at 1.277, 1.365 and 1.209 V (tt, ss_cold, ff_hot), so VDD resting at 1.2 V lies
       below OK's falling threshold. OK then fell 5.9 µs (tt) and 6.1 µs (ss_cold) after
       trip − 50 mV on the drop bench, and not at all at ff_hot. The okfall bench now times the
       OK path from VDD passing OK's own threshold at 1 V/µs: 6.32, 14.33 and 4.96 µs from
       1.71 V and 9.82, over 19 and 7.40 µs from 1.98 V (tt, ss_cold, ff_hot), against its
       1.5 µs budget (``ok_fall`` in the pending list). Probes put the delay on the VBN-biased
       sink and on VBN sagging as the bias starves, not on the leaker, which carries picoamps.
   * - 4
     - dfrtp_1 leakage at ff_hot takes the worst-corner total to about 3 µA.
     - moderate (stretch row)
     - Budget lines for the sequencer, gates and trim. The stretch row is recorded as at risk.
     - ``idd_active_worst``
     - ff_hot: 2.61 µA at 1.98 V and 2.39 µA at 1.71 V, under the 3 µA stretch line.
   * - 5
     - LVT loads at 125 °C run at 4 to 5 UT of VSG, the fold nearly vanishes, and the
       hysteresis falls to about 8 mV at VDD.
     - serious
     - Loads long and narrow, W/L near 1/8, and α set from runs at all three corners. That did
       not hold statically in weak inversion (row 24). The loads are now LVT at W/L 1/6 in strong
       inversion, where the off side is off at every corner.
     - ``hysteresis`` at ff_hot
     - Met: static hysteresis 25.3 mV at ff_hot and 41.6 mV at fs, 125 °C (runs of
       2026-12-27).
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
     - T5, T6 L = 5 µm, loads L = 14 µm, α from the corner runs. The mirrors are now L = 5 µm
       and the loads L = 10.6 µm (row D6). Shorter mirrors pulled the folds in again (the
       failure notes give 12.8 mV at ff_hot with L = 3 µm).
     - ``hysteresis`` at ss_cold
     - Met: static hysteresis 32.7 mV at ss_cold (run of 2026-12-27).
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
     - Met: power-down 3.4 nA (1.71 V) and 5.5 nA (1.98 V) at tt; bias start 4.6 to 7.0 µs.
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
     - Loads 25 µm² at the same W/L and a third tail unit (300 nA). The redesign of row 24
       replaced these loads, and rows D1 and D3 restored the speed.
     - ``assert_delay``, ``trip_fall_mismatch``
     - Met: see row 20.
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
   * - 17
     - PG pulses high on wake with the rail below the trip. With VDD held at 1.5 V, CMP and OK
       pulse high together for about 0.3 µs after EN rises, and PG follows (highest PG/VDD 1.03
       at tt). PG is the flops' asynchronous clear.
     - serious
     - A glitch filter on PG that needs no bias: CMP and OK must both hold high for about 4 µs
       (2.9 MΩ res_high_po into a 2 pF MIM, emptied at once when either falls). A timer fed from
       VBP failed first (row D2), and a 0.73 MΩ, 1 pF filter let a 0.63 µs pulse through at fs,
       −40 °C and 1.2 V.
     - own row ``wake_low_pg``
     - Met: highest PG/VDD at 1.2 and 1.5 V at most 0.0011 at the three corners and 0.0015 at
       the twelve crossings.
   * - 18
     - lowrail's ``ok_rise_v`` was OK's first rise, a start-up pulse near 1.0 V, and the notes quoted
       it as OK's threshold.
     - serious
     - lowrail prints the VDD at which OK rises for good (its last rise below the trip) and where it
       falls on the way down. Row 3 and the failure note are corrected.
     - lowrail figures
     - OK rises for good at 1.26 to 1.40 V over the three corners and 1.17 to 1.45 V over the
       crossings.
   * - 19
     - The comparator's validity and OK's threshold nearly touch: at sf and −40 °C CMP/VDD reached
       1.0 just above 1.2 V with OK rising a few mV later.
     - serious
     - A margin of at least 50 mV between OK's rise for good and the highest VDD below the trip at
       which CMP is still falsely high on the way up.
     - own row ``ok_margin``
     - Met: CMP is never falsely high above 0.5 V at the three corners, so the margin is OK's own
       threshold (1.26 to 1.40 V). See ``doc/crossings.md`` for the crossings and the 30-sample
       run.
   * - 20
     - assert_delay was taken from each corner's own supply only, and extraction adds the wiring
       of A, B, C and D.
     - serious
     - The row runs from 1.71 and 1.98 V at every corner. The schematic kept 1.6 µs or less (1.55 µs
       at ss_cold from 1.98 V) before the core was drawn.
     - ``assert_delay`` (both supplies)
     - Met on the extracted core: 1.42 µs at ss_cold from 1.98 V, 1.23 µs from 1.71 V. Extraction
       first took it to 1.91 µs (row D1).
   * - 21
     - Hysteresis spread at the window's edge: the first circuit's 30 samples at ss_cold spanned
       26.1 to 48.9 mV on the 1 V/ms ramp.
     - moderate
     - The static hysteresis is re-centred (rows 24 and 33), and the 30-sample runs of the static
       hysteresis at the crossings with the widest and the narrowest hysteresis are recorded.
     - recorded runs, ``hysteresis_mismatch`` in the pending list
     - Not met for every sample, because the load pairs' own mismatch sets each trip: 15.9 to
       46.4 mV at tt, 8.5 to 40.3 mV at ff, −40 °C (narrowest) and 27.3 to 60.0 mV at fs,
       125 °C (widest), σ 7.4 to 8.1 mV. See ``doc/crossings.md``.
   * - 22
     - wake_valid passed an output that fell back, since it took CMP's last rise.
     - minor
     - CMP must still be high at the end of the window, or the figure fails.
     - ``wake_valid``
     - Met: 0.54 to 1.10 µs.
   * - 23
     - bor_bias gave no reason for its device sizes.
     - minor (style)
     - A short reason beside each device, the loop, the PTAT resistor, the start-up chain, the
       injector and both MIM capacitors.
     - reading
     - Done. Every device of the schematic carries its reason.
   * - 24
     - The hysteresis was mostly comparator delay. A DC sweep of the comparator alone at 1.6 V gave
       0 to 3.3 mV at the input over the corners (none at fs and 125 °C), against 5.0 to 12.5 mV.
     - serious
     - Trips are static (three passes, the last at 25 mV/ms). The loads are regular pfet_01v8 in
       weak inversion, which switch at a current ratio of 1.09 at every corner, and the pair's
       diodes and mirrors are nfet_01v8_lvt, which keeps the LVT pair out of triode at fs and
       125 °C.
     - ``trip_fall``, ``trip_rise``, ``hysteresis``
     - Met: 23.4, 30.6 and 41.8 mV (ss_cold, tt, ff_hot), 23 to 43 mV at the crossings. Halving the
       slow rate moves each trip by less than 1 mV (``doc/crossings.md``).
   * - 25
     - tail_start could not fail: EN was low for the first microsecond and the park switches
       collapsed every initial condition into one state.
     - serious
     - EN high from t = 0, A, B, C, D, N1 and CS set to each rail (64 states), printed at 0 and
       10 ns, the tail read early and settled, at the corner supply and at 1.2 V. The tail is the
       comparator's supply current less a replica of its input tail, since device names do not
       survive extraction.
     - ``tail_start``
     - Met: at least 0.9994. A scratch copy whose input tail takes its gate from C instead of VBP
       stays at zero current from all 64 states and the deck prints 0 (block deck at tt, 1.8 V).
   * - 26
     - No row held the four-edge hold after enable.
     - moderate
     - CLK rising edges from EN rising to the first RST_N rise, counted in the brownout deck.
     - own row ``enable_release``
     - Met: 4 at every corner and crossing.
   * - 27
     - idd_active accepted a macro stuck in reset.
     - minor
     - idd prints 1000 µA when RST_N is not released.
     - ``idd_active``
     - Met: 1.80 µA at tt.
   * - 28
     - False release on the return from a collapse: from the corner supply VDD falls at 1 V/µs to
       0 V, rests and returns at 1 V/µs, and RST_N rises with VDD from about 0.9 to 1.4 V for
       0.1 to 0.5 µs before a proper four-edge hold. The collapse leaves charge on FILT, on the
       detector's node X, in the flops and on CMP, and nothing clears it without a bias.
     - serious
     - The supply monitor bor_por, which needs no bias, holds LOWB low below its threshold. In
       the clamp LOW (LOWB inverted by an LVT inverter) empties FILT and X and pulls RST_N and
       PG low, and LOWB is an input of both output gates.
     - own rows ``collapse_hold`` and ``collapse_release`` at floors 0 and 0.9 V with rests of 1
       and 20 µs, ``powerup_hold``, ``powerup_release`` and ``por_low``, planted fault
       ``por_unhooked``
     - Met at the three corners with the monitor, bias, core and clamp extracted. The fault is
       caught by ``collapse_hold``.
   * - 29
     - No assertion on a fall below 1.2 V: at 1 V/µs RST_N follows VDD down and is below 10 % of
       VDD only near 0 V, because the comparator needs 1.0 to 1.5 µs and OK cannot fall once the
       bias starves.
     - serious
     - The monitor's fast-fall path: a 0.8 pF MIM from VDD pulls node D below VSS on a fast
       fall, an LVT NMOS then forces the monitor's reader into its low state, and LOWB falls.
     - own row ``collapse_assert``
     - Met: RST_N low at 1.11 V (ss_cold) to 1.55 V (ff_hot) on the fall from the corner supply.
   * - 30
     - Hysteresis spread under mismatch set by the load area: 16.2 to 47.3 mV over 30 samples
       at tt.
     - serious for a product
     - The divider ratio was dropped (row 38). The loads are now pfet_01v8_lvt 1.77/10.6 and
       2.0/10.6 in strong inversion, whose low gm/Id cuts the referred mismatch by more than
       their area would (regular-VT loads at four times the area ran out of headroom at
       ss_cold). Rows 39 and D6 give the rest of the resize.
     - own row ``hysteresis_mismatch``, ``make mismatch``
     - Closed: 30 samples span 29.8 to 40.2 mV, and 300 samples have a mean of 35.22 mV and a σ of
       2.57 mV, from 28.50 to 42.43 mV (``make mismatch`` of 2026-12-27).
   * - 31
     - The dips that the macro ignores were not stated.
     - moderate
     - The datasheet gives the collapse bench's run at a 1.5 V floor with 1 V/µs edges and 0.3,
       1 and 3 µs at the bottom, and which of them assert reset.
     - datasheet, collapse bench with ``--at floor_v=1.5 --at rest=0.3u,1u,3u``
     - Stated.
   * - 32
     - The trip's spread over 300 fixed-seed samples at tt has grown to σ 18.0 mV, with 3 samples
       outside 1.55 to 1.65 V, while the 30 samples of the locked row all pass.
     - serious for a product
     - Regular-VT mirrors at three times their area, the pair at 100 µm² a device, and twelve
       tail units to buy back the speed (row 39).
     - ``make mismatch``, ``trip_fall_mismatch``
     - Closed: 300 samples give σ 8.44 mV at VDD (2.1 mV at the input), from 1.5767 to
       1.6218 V, none outside 1.55 to 1.65 V (``make mismatch`` of 2026-12-27).
   * - 33
     - A fast droop that ends above the window resets the macro: from 1.98 V at ff_hot, VDD
       falling at 10 V/µs or in 10 ns to 1.66 V and resting 2 µs pulls RST_N and POR_N to 0.
     - moderate
     - The monitor's fast-fall path must only hasten a decision on level, so that no droop that
       ends at 1.65 V or higher asserts reset.
     - own bench ``droop`` and row ``droop_hold``
     - Open: the bench, run on the macro as drawn, confirms it only with a rest of 20 µs (lowest
       RST_N/VDD −0.011 at ff_hot, 0.995 or more at tt and ss_cold, 0.996 at ff_hot with a rest
       of 0.3 µs). ``droop_hold`` stands in ``signoff/pending`` until the monitor's fast path
       changes. A path that compares the fall's depth with the HVT-to-LVT PMOS threshold step
       meets it on the schematic at the three corners and the crossings and waits for the
       monitor's redraw (failure notes).
   * - 34
     - The monitor's threshold overlaps the brown-out window at fs, −40 °C (1.604 to 1.671 V
       rising over 30 samples) and falls to 0.944 V at sf, 125 °C.
     - serious for a product
     - A rising threshold that follows one device type and is flat in temperature.
     - key-less item ``monitor_crossings`` in ``signoff/pending``
     - Open. It belongs to the monitor's next step.
   * - 35
     - CI took 43 to 57 minutes, because every deck capped ngspice's step at its ``.tran`` step
       (lowrail crossed 2.6 ms in 20 ns steps).
     - serious
     - Each deck sets a maximum step fitted to its slowest event, and the decks whose figures
       time a microsecond event keep 20 ns. The clock pattern starts 1 µs ahead of its first
       edge, and brownout and powerup integrate with Gear, because longer steps let the
       sequencer release early.
     - the run time of ``.ci/run`` on a clean clone, recorded in the README; both columns in
       ``doc/crossings.md``
     - Met: 27 minutes on 8 cores. The benches' CPU time fell from 12,318 to 4,481 s on
       the same design, and no figure moved by more than its resolution. The resized comparator
       took a later run to 31 min 42 s, and the drop, collapse and droop decks now hold 40 ns
       steps only on their fast edges: 22 min 55 s and 27 min 25 s on two clean runs with the
       droop bench added, the faults' phase from 753 to 292 and 402 s. The clean run of
       2026-12-27 took 17 min 35 s.
   * - 36
     - No row timed the comparator once the monitor's fast path asserted the drop bench's fall,
       and CMP took 2.07 µs at ss_cold from 1.98 V to a 1.45 V floor.
     - serious
     - Own row on CMP's own fall from 1.71 and 1.98 V to 1.45 V, held. The comparator's speed
       came back with current while its devices grew (row 39).
     - own row ``assert_shallow``
     - Met at the three corners: CMP falls 0.59 to 0.74 µs at tt, 0.62 to 0.78 µs at ss_cold and
       0.64 to 0.76 µs at ff_hot after VDD passes 50 mV below the trip (run of 2026-12-27), and
       1.31 and 1.55 µs at fs, 125 °C (row D5).
   * - 37
     - A level-only rule for fast edges would lose ``collapse_assert`` and ``ok_fall``, which
       rest on the monitor's depth path today.
     - serious
     - A depth path between 0.35 and 0.60 V at every corner and crossing, or a fast edge that
       boosts a level decision.
     - own rows ``droop_hold``, ``collapse_assert`` and ``ok_fall``
     - Open. It belongs to the monitor's next step.
   * - 38
     - A hysteresis centre of 35 mV at tt would break the core's locked row at ff_hot, because
       the fold scaled every corner together.
     - serious
     - Centre at 31 to 33 mV at tt and σ of the hysteresis at most 3 mV. The long LVT loads in
       strong inversion make the fold nearly flat in temperature, so ff_hot now sits below tt.
     - ``core_hysteresis``, own row ``hysteresis_mismatch``
     - Met for the spread, σ 2.57 mV over 300 samples. The centre now lies at 35.3 mV at tt,
       above 31 to 33 mV: the lighter loads of row D6 put ff_hot at 0.72 times tt, so the
       core's row no longer caps it (32.7 mV at ss_cold, 25.3 mV at ff_hot; ``core_hysteresis``
       9.19, 8.49 and 6.81 mV).
   * - 39
     - The named changes did not close the matching aims: the LVT pair alone gave 2.18 mV of
       trip σ at the input.
     - serious for the matching step
     - Pair 28/3.57 (100 µm²), nfet_01v8 mirrors 6/5 and 12/5 (about twice their area before the resize),
       pfet_01v8_lvt loads 1.77/10.6 and 2.0/10.6 in strong inversion, second stage 0.5/15,
       and twelve tail units to buy back the speed. The stretch row prints unmet.
     - ``make mismatch`` (300 samples at tt), ``trip_fall_mismatch``, own row
       ``hysteresis_mismatch``, key-less item ``stretch_current``
     - Met: over 300 samples σ 8.44 mV on the falling trip and 2.57 mV on the hysteresis, centred
       at 35.22 mV, with the sizes of row D6. ``idd_active_worst`` prints 6.72 µA at ff_hot
       (4.45 µA at tt against the locked 6 µA).
   * - 40
     - The comparator's own assertion row judged on RST_N would time the fast path, which
       fires after 0.3 V at ff_hot.
     - moderate
     - ``assert_shallow`` is judged on CMP from trip − 50 mV and prints 1000 µs when CMP never
       falls, when the trip is missing or when reset was not released before the drop.
     - own row ``assert_shallow``
     - Met (row 36).
   * - 41
     - With the top drawn, a listed parent would hide its children's schematics, so two planted
       faults and the sequencer's netlist would no longer reach the rows.
     - serious
     - ``divider_unit`` patches layout and schematic alike, ``seq_three_edges`` rebuilds the
       flow and the top, and the flow's final netlist becomes the sequencer's.
     - faults caught on the whole extraction
     - Open. It belongs to the whole macro's layout.
   * - D1
     - Design work: the first drawn core slowed the drop to 1.91 µs at ss_cold from 1.98 V
       (1.55 µs on the schematic) and cut the hysteresis by 12 % (21.2 mV at ss_cold).
     - serious
     - α raised from 1.113 to 1.127. The mirrors went from L = 5 to 3 µm, which cuts the gate load on
       N11 and N12. The layout dropped the full-height metal1 on sources and drains and spread
       the A, B and C risers, which took A and B from 31 and 34 fF to 23 and 25 fF.
     - ``assert_delay``, ``hysteresis``
     - Met: 1.42 µs and 23.4 mV at ss_cold. The mirrors' smaller
       area raised the trip's σ (row 1).
   * - D2
     - Design work: a wake timer charged from VBP (0.14 and 0.3 pF MIM) reached its threshold in
       1 µs, because the start-up kick drives VBP to 0.33 V (0.54 V settled) and raises every
       copy of the reference some forty-fold.
     - serious
     - Replaced by the bias-free glitch filter of row 17.
     - ``wake_low_pg``
     - Met.
   * - D3
     - Design work: the regular-VT loads swing A and B further, and the drop took 1.74 µs at tt
       from 1.98 V on the schematic. The LVT second-stage pair drew 0.6 µA more on the loads'
       larger VSG.
     - serious
     - M5 and M6 at twice the pair's current, M1 and M2 regular pfet_01v8 at a fifth of the loads'
       W/L.
     - ``assert_delay``, ``idd_active``
     - Met: 1.20 µs at tt, 1.80 µA.
   * - D4
     - Design work: at ss, −40 °C and 1.98 V the brownout deck counted three edges. PG rose while
       CLK was high, and the first dfrtp_1, with D tied high, showed a one at Q as soon as its
       reset was released.
     - serious
     - The first stage takes PG as its D, so the count no longer depends on the clock's phase.
     - ``function``, own row ``enable_release``
     - Met: 4 at every corner and crossing.
   * - D5
     - Design work: at fs, 125 °C, a crossing that the three corners leave out, VDD falling at
       1 V/µs from 1.71 or 1.98 V to 1.45 V and held there took CMP low 2.44 and 2.85 µs after
       VDD passed 50 mV below the trip, against the 2 µs of ``assert_shallow``. From 1.71 V the
       monitor's fast-fall path does not fire, so RST_N took 2.44 µs too. The LVT pair works in
       triode there, about 30 mV under its sources, over regular-VT NMOS diodes at 0.55 V.
     - serious
     - The sizes of row D6: the narrower pair 28/3.57 lifts CS, and the lighter loads and
       mirrors let the load stage decide sooner. Three earlier attempts on the schematic (a
       regular-VT pair, the pair's well on VDD, and that well with a stronger fold) made the
       fall fast but cut the hysteresis at 125 °C.
     - crossing runs of the drop bench, ``doc/crossings.md``, section "The comparator at the
       crossings"
     - Met: CMP falls 1.31 and 1.55 µs after VDD passes 50 mV below the trip at fs, 125 °C, and
       within 0.86 µs at the other crossings. The same crossing misses on a floor just below the
       trip (``near_trip_crossings`` in ``signoff/pending``).
   * - D6
     - A 1 V/µs fall from 1.98 V held 60 mV below the trip, at −40 °C: RST_N 2.17 µs (ss_cold).
     - serious
     - Lighter loads and mirrors, pair 28/3.57, 0.1 pF tap speed-up.
     - own row ``assert_near_trip``
     - Met: 1.30 µs at worst.
