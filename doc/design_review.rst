Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand. The table keeps each finding, its severity, what was done about it and the test or run that covers it. A run marked *not built yet* is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim string in series with the setpoint DAC made \|VOUT\| non-linear in SET (+5.1 % at SET 12 with SET 50 exact).
     - Serious
     - TRIM selects the comparator reference VT from a ladder on VREF, and a fixed 0.62-unit branch makes \|VOUT\| = 0.1 V x SET at mid-code.
     - ``divider`` bench (error at SET 12, 25, 38, 50), ``sweep`` and ``modestep`` rows.
   * - 2
     - The divider's own capacitance gave TAP a 120 ns pole, so several transfers fired per crossing and the ripple reached 104 mV to 149 mV.
     - Serious
     - C_FF across R_BOT, sized in the divider bench for 90 % settling within 10 ns.
     - ``divider`` bench (settle_12_ns, settle_50_ns), ``ripple`` row.
   * - 3
     - Releasing BYP before CLKEN left the node between two stages undriven, which forward-biased the isolated p-well.
     - Serious
     - A stage's BYP and CLKEN change on the same clock edge, so it is never clocked while bypassed, and the next step waits four cycles while the level shifter switches with a current-limited pull-up (8 ns to 20 ns in the ``bypass`` bench).
     - ``stress`` bench (pwell_forward_v through start-up and discharge). The sequencer's self-checking bench is not built yet.
   * - 4
     - A sequencer acting on SET events left stages running or half enabled after reversals and EN toggles.
     - Serious
     - The sequencer compares its state with level targets every cycle and takes one step.
     - Not built yet: the sequencer's self-checking bench.
   * - 5
     - Reset or EN low with CODE at a shallow code pulled TAP to -1.9 V, onto the junctions of 1.8 V switches.
     - Serious
     - Reset and EN low set CODE to 50, and CODE moves shallower one step per cycle with PUMP high.
     - ``stress`` bench (tap_min_v through start-up and EN-low discharge).
   * - 6
     - The comparator's kickback could not settle at TAP between decisions, a 1.7 % error at -1.2 V.
     - Serious
     - Both comparator inputs see similar source resistance, so the kick is mostly common-mode.
     - ``comparator`` bench with the real divider (kick_12_mv, kick_50_mv).
   * - 7
     - Stage 1's flying capacitors hold up to 5.8 V, beyond the 5.0 V model range of the MIM.
     - Serious
     - Every flying, boost, reset and feed-forward capacitor is a series pair of equal MIM halves, and C_OUT is an HV NMOS capacitor.
     - ``stress`` bench (mim_max_v, gate_max_v).
   * - 8
     - The eff_ratio row needs four stages at -1.2 V, which the pins could not force.
     - Serious
     - Input ALL_STAGES keeps all four stages active.
     - ``eff_ratio`` bench.
   * - 9
     - About 60 to 100 whole-macro transients at 4 CPU minutes each overrun the CI time.
     - Serious
     - Settled benches start from initial conditions on every storage node and run 2.5 us.
     - The README records the CI time and the CPU time per simulated microsecond.
   * - 10
     - The comparator, phase generator and clock gate draw 40 uW to 60 uW, not 25 uW.
     - Minor
     - The fixed-power budget is 60 uW.
     - ``clockgen`` bench (pfixed_uw), ``eff_1v2`` row.
   * - 11
     - Three clamped level shifters draw 6 uA from the pumped rail, not 2 uA.
     - Minor
     - The idle budget is 63 uA.
     - ``idle`` row, ``bypass`` bench (static_ua).
   * - 12
     - TRIM 0 at SET 50 puts about 5.38 V on the bypass switch and cascodes.
     - Minor
     - The stress cases include TRIM 0 and 31.
     - ``stress`` bench at TRIM 0. TRIM 31 is not built yet.
   * - 13
     - VDD of 1.98 V and the aggressor exceed the 1.95 V model range of the 1.8 V devices.
     - Minor
     - Accepted as an exception of the specification's supply conditions.
     - Recorded in the datasheet's conditions. The stress bench does not yet report it apart.

A second review of the plan found three more cases, lettered here so that they do not collide with the numbered findings.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - A
     - Enabling at SET 12 with CODE at 50 runs three stages for 0.6 us and drives VOUT to about -2.7 V, far past -1.2 V.
     - Serious
     - EN high is accepted only after the discharge timer has run out, and CODE is loaded from SET as the first stage is enabled.
     - ``startup_12`` bench (peak_v, row startup_shallow_peak).
   * - B
     - A SET change from 31 to 32 sampled with skew reads as 63, clamps to 50 and drives VOUT towards -4.0 V.
     - Serious
     - SET is synchronised and a new word is accepted only when two successive samples agree.
     - Not built yet: the skewed 31-to-32 case in the sequencer's self-checking bench.
   * - C
     - A 2 us window can hold no pump transfer at idle, so the idle current can read 30 uA low.
     - Serious
     - Idle current is averaged over at least five whole transfer periods, and the measurement fails with fewer.
     - ``idle`` row (renvra.efficiency --idle) and its tests.

Review of the first cut
-----------------------

The first cut of the whole macro was read against its clean-clone sign-off run, and one finding was simulated on its own. None of these findings is fixed yet. Each stays open with the run that will cover it, and the rows they touch are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Parked flying nodes sit up to 0.55 V (tt) and 0.74 V (ff_cold) below their p-well at SET 12, and the same happens when a new stage pumps into its closed bypass, in the mode step and at EN low.
     - Serious
     - Partly fixed. Each transfer toggles the branches, so between transfers the low node waits on its conducting output switch and the high node on its input switch, and a skipped transfer holds every phase. The p-well follows the low flying node through a cross-coupled selector (2 um MWA and MWB). The p-well junctions of the pump and bypass, of C_OUT and of the node capacitors are in ``cells/wire_loads.spice`` with estimated areas, outside the drawn stage. Stress at tt reads 0.33 V in regulation at -5.3 V but 0.76 V for about 1 ns at the first transfers of each newly enabled stage, so the row stays open (design notes).
     - ``stress`` bench at tt (pwell_forward_v, and pwell_regulation_v over 7 us to 9 us). Regulation at SET 12, the mode step and ff_cold are not built yet.
   * - 15
     - A transfer costs 12.9 pJ at tt and 18.8 pJ at 1.98 V against 5 pJ, most of the loss at -1.2 V.
     - Serious
     - Partly fixed. With the toggle drive each gate node of an input switch makes one move per transfer instead of a pulse up and down, the boost capacitor is 0.24 pF instead of 0.6 pF, the split-gate drivers never conduct through both devices and are sized to 1.9 ns (10 to 90 %) at the slow corners, the phases are gated per stage, and the bottom plates are 0.45 pF from the metal 3 area. ``stage_rout`` read 10.75 pJ at ff_cold (18.7 pJ before) and 7.79 pJ at tt on the schematic, and reads 12.0 pJ at ff_cold and 8.95 pJ at tt on the extracted stage with the 32 um gate-tracking switch (``signoff run signoff/stage.toml``). Charge recycling was tried with ideal drives and dropped, because the delivering output switch still conducts halfway through the shared swing (alpha 2.0 % to 4.2 %). The row stays open after four recorded attempts.
     - ``stage_rout`` (energy_pj, at ff_cold), ``clockgen`` (etransfer_pj, pclock_uw 29.0 uW at ff_cold), ``eff_1v2`` (49.0 % at tt, 38.2 % at ff_cold).
   * - 16
     - The sequencer reads PUMP only in one half period, so a limit cycle in the other half freezes CODE.
     - Serious
     - Fixed in the RTL. The decision of the first half is held on the falling edge of GCLK, and CODE steps shallower after a decision in either half. In the ff_cold mode step (``signoff sim``) CODE now falls from 50 to 12 in about 13 us and VOUT reaches -1.23 V to -1.28 V, against -3.35 V before. With the divider of finding 25, CODE reaches 12 16.3 us (tt) and 17.9 us (ff_cold) after the step without a stall, and VOUT averages -1.208 V (tt) and -1.205 V (ff_cold) from 19.5 us to 23 us (design notes). The row still misses 3 %, in the window before the step, because the settled start leaves the divider's inner nodes at 0 V.
     - ``modestep`` at every corner, which now writes CODE, STAGES, PUMP, TAP and VT. The sequencer bench's unread-half case is not built yet.
   * - 17
     - EN low puts 6.43 V on the bypass gate at tt, TRIM 0, and about 7.3 V is expected at ff_cold at no load.
     - Serious
     - Fixed in the bypass cell. The pull-ups are 1.8 V PMOS limited to 35 uA (ss_cold) to 105 uA (ff_cold) behind HV cascodes, and the clamp diodes are 4 um wide. Bypassed from -5.3 V, the switch gate stays within 3.6 V to 3.8 V of VL at every corner, and the stress bench at tt now reads 5.30 V, set by the drain of the switch (``signoff sim``).
     - ``bypass`` bench at every corner (gate_max_v, oxide_max_v) and ``stress`` bench at tt. The stress bench's ss_cold, ff_cold, TRIM 31 and no-load cases are not built yet.
   * - 18
     - Settled starts come from one tt profile, the ripple and trim benches do not check regulation, the idle window holds no whole cycle, start-up stops at its first crossing, and the deep n-well under C_OUT is missing.
     - Serious
     - Partly fixed. The start-up bench now runs 1 us past the crossing (1.5 us before revision 581aacd) and prints no time unless VOUT regulates inside the band and never overshoots it. The settled benches start their pins at their levels, and the logic preset waits for them, because a preset taken at 1 ps read SET as 0 and started with one stage. The efficiency, ripple, idle, trim and stage-selection benches start from settled states for each corner, setpoint and load, made by ``make states`` from one long run each and committed in ``benches/states`` with a digest of the sources they simulated. Each of these benches fails unless its window holds three whole regulation cycles and no node between stages moves its cycle mean by more than 25 mV. The idle window runs 20 us, which holds three whole cycles only if they last under about 6.7 us. The trim runs last 3.5 us and average from 1.5 us, because a trimmed code moves the target by up to about 0.1 V, which the load carries in about 0.9 us (design notes, The trim window held too few cycles). The mode step and the sweep start from the same states, so the divider's inner nodes start where the loop holds them. The p-well to deep n-well junctions of the stages, C_OUT and the node capacitors are in the schematic (finding 14).
     - The rows themselves, the posts' whole-cycle and drift checks (``renvra.efficiency``, ``renvra.ripple``, ``renvra.trim``), and the pytest test that fails when a state is older than its sources.
   * - 19
     - The clean-clone run took 83 minutes and 487 CPU minutes, and the sweep alone 43 to 65 minutes of one thread.
     - Serious
     - Partly fixed. The whole-macro decks solve with KLU and cap the time step at 5 ns, and the logic's output buffers are hand-drawn. On 1 us of the ``eff_1v2`` deck this took the cost from 80 s to 46 s. Device bypass was tried and dropped because it moved the stage figures by 15 % (design notes). The sweep runs as two halves from the settled states at -1.2 V and -5.0 V, each an ngspice run of one thread, side by side in one command bench.
     - The README records the CI time, its CPU minutes and the cost per simulated microsecond (62.4 minutes and 400 CPU minutes in the clean-clone run of revision 154ead3, and about 60 CPU seconds per simulated microsecond with the extracted stage). Continued under finding 31.
   * - 20
     - The series MIM midpoints have no DC path, so in silicon leakage sets the split.
     - Minor
     - Argued, no tie. The middle plate carries no junction or device, so equal halves in series share every change of charge equally from the all-zero start, and only unequal leakage of the two dielectrics could move the split, which the kit does not model. A res_high_po tie of 100 MOhm would be about 100 mm long per stack (design notes).
     - ``stress`` bench (mim_max_v 2.89 V at tt from an all-zero start, start-up to -5.3 V and EN-low discharge).
   * - 21
     - Clamp currents are about 9 uA at tt and 15 uA at ff_cold, against 6 uA.
     - Minor
     - Open.
     - ``idle`` row.
   * - 22
     - C_OUT, an inversion-mode HV NMOS with its gate at VSS, loses capacitance near -1.2 V at ss_cold.
     - Minor
     - Open. Its capacitance at -1.2 V and ss_cold is to be checked.
     - ``eff_1v2`` and ``sweep`` rows at -1.2 V.
   * - 23
     - The clock generator says that a late decision shortens a transfer, while the plan says a transfer is never cut short.
     - Minor
     - The clock generator keeps its rule and states it once: a transfer starts when the decision arrives and always ends at the next clock edge, so a late decision gives a shorter transfer. This differs from the plan's wording, which is kept here as the exception. A registered decision was built and dropped (finding 26), and the short-transfer rows now fail any transfer start under 15 ns in the efficiency and ripple windows.
     - ``clockgen`` bench; ``short_transfers_5v0``, ``short_transfers_1v2`` and ``short_transfers_ripple``.
   * - 24
     - At SET 12 the start-up reaches only -0.94 V 3.8 us after EN and is still falling, while the peak row passes.
     - Serious
     - Fixed. The cause was the bypass latches, which were not set at a start from 0 V, so VOUT sat at +0.6 V when EN was accepted. With the level-sensitive set of the bypass cell the start-up at SET 12 reaches -1.176 V 0.96 us after EN (tt, ``signoff sim``). It now overshoots to -1.44 V, so the peak row is missed. At -1.37 V, 1.2 us after CODE stepped from 50 to 12, TAP still sat 46 mV above VT, which fits the slow recovery of TAP after a code step found under finding 25. With the divider's feed-forward that follows the code (finding 25), the start-up reaches -1.176 V 2.16 us after EN and peaks at 1.223 V (tt, ``signoff sim``).
     - ``startup_12`` with both figures as rows (time_us and peak_v).
   * - 25
     - In the ff_cold mode step the loop holds VOUT near -3.4 V at CODE 32, with TAP 32 mV to 46 mV below VT at each firing decision.
     - Serious
     - Partly fixed. Each DAC branch carries its own capacitor to a far plate held at VREF, pulled low before an opening switch lets go, so the capacitive ratio at TAP follows the resistive one at every code, and VT takes a matching switched load for the kickback. TAP now stays within 10 % of a VOUT step after 0.96 ns to 1.56 ns at every code and corner, with at most 17 % overshoot, and a single code step lands within about 1 mV. With a larger switched load and a smaller fixed load on VT, the kickback offset reads -0.94 mV to +0.94 mV at every code at tt, ss_hot, ss_cold and ff_cold. In the first mode step with this divider, TAP sat 32 mV (tt) and 37 mV (ff_cold) above its resistive value on average while CODE walked down, because after each carry the off branches' resistor lines, resting at VREF, drained into TAP. Bits 0 to 3 now hold their line end and both capacitor plates at VSS while off, which brought that average to -4.1 mV at tt and +3.4 mV at ff_cold (``modestep``). The carries also took TAP to -0.46 V for about 2 ns (ff_cold), because the far plate of the opening large branch was pulled faster than the closing ones brought their charge. Longer pull devices in bits 4 and 5 cut this to -0.14 V, which still exceeds the -0.1 V of stress_tap where bit 3 opens. At codes 20 to 38 the comparator still decides to pump with TAP 17 mV to 19 mV (tt) and 37 mV to 38 mV (ff_cold) below VT just before the clock edge, while at SET 12 it does so 0.5 mV (tt) and 4.6 mV (ff_cold) above VT, so part of the in-loop offset remains and is not explained yet (design notes).
     - ``divider`` (error, settle and band at SET 12, 25, 32, 38, 50) at tt, ss_hot, ss_cold and ff_cold, and ``comparator`` (kick at the same codes) benches; ``modestep`` writing TAP, VT, CODE and PUMP, run at tt and ff_cold with this divider (``signoff sim``).

Review of the drawn stage
-------------------------

The macro with its drawn stage was read against its clean-clone sign-off run, with four probe decks on the whole macro. Findings 27, 29, 30 and 36 concern the pump wells, the input switch, the rings and the tile of the drawn stage, and they are worked when the stage is drawn again.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The loop regulates with TAP about 16 mV below VT at tt, SET 50, in bursts of up to six transfers, and at ff_cold, SET 12, most PUMPD pulses are glitches that start no transfer.
     - Serious
     - Traced to the simulation. At the usual truncation tolerance (xtrtol 7) steps of a few ns ring on the comparator's latch nodes, and the ringing decides. At xtrtol 3 the same cells regulate 0.12 % deep at tt (design notes, The decision timing that was kept), and every whole-macro run now uses it. A clock generator that registers the decision at the clock edge was built and dropped, because it hung its comparator at ff_cold and missed the fixed-power row. In the clean-clone run of revision 11b6115 the in-loop offset reads -1.39 mV to +1.51 mV and the hysteresis at most 1.68 mV at every corner, and the ripple 43.4 mV to 72.6 mV where the stages reach -5.0 V. A transfer still starts when the decision arrives, and that run still shows a few transfers of 7 ns to 14 ns that start 12 ns to 19 ns after a clock edge, and glitches under 1 ns at an edge at ss_hot, so the clock generator now lets no transfer start after a cut-off 6.7 ns to 7.5 ns after each edge, and a started transfer runs to the next edge (design notes, Transfer starts after a cut-off).
     - ``comparator_loop`` (in-loop offset and hysteresis at SET 12, 32 and 50, trtol 1, every corner); ``short_transfers_5v0``, ``short_transfers_1v2`` and ``short_transfers_ripple``; the clockgen bench's late decision, which must start no transfer; the ``ripple`` and ``trim`` rows.
   * - 27
     - The pump's p-well forward-biases by 0.72 V to 0.75 V at every transfer of a newly enabled stage, and by 0.39 V to 0.54 V in regulation.
     - Serious
     - Open. The input switches moved into p-wells of their own at their flying nodes (finding 30), so PWELL holds only the output switches, the well selector and the reset-pulse pair. The new wells add a junction of their own: each flying node jumps above VIN by the charge that its capacitor gave up when its bottom plate rises, and the input switch's drain at VIN then sits below its well. The stress bench now reads every junction of every isolated p-well from 1 us, after the drivers have settled from the all-zero start: 1.10 V at tt, a flying node over VIN at the first transfers of a stage, and 0.56 V in regulation at -5.3 V, while PWELL over the falling node still reads 0.76 V and 0.34 V (clean-clone CI run of revision a0f9f1a). A stage start that limits each transfer's charge is needed and not built (design notes, The input switch in a well of its own). Two well selectors were tried and dropped there.
     - ``stress`` (pwell_forward_v, and pwell_regulation_v printed beside it, with each junction's largest forward bias in its log). The stress cases of regulation at SET 12, the mode step and ff_cold are not built yet.
   * - 28
     - The sequencer clocked a stage for four cycles while its BYP was high, eight transfers into each closed bypass.
     - Serious
     - Fixed. BYP and CLKEN of a stage change on the same clock edge, and the next step waits four cycles (rtl/sequencer.sv). An Icarus stimulus, not committed, found 19 cycles with both high on the old RTL and none on the new one.
     - ``stress_bypassed_transfers`` (0 at tt against 32 before, ``signoff sim signoff/renvra.toml stress --corner tt``). The sequencer's self-checking bench is not built yet.
   * - 29
     - The deep n-well and substrate rings of the drawn stage are strapped in local interconnect only.
     - Serious
     - Fixed. The deep n-well ring, every n-well bar and the substrate ring carry metal 1 over their taps with a contact about every 0.36 um, and each is tied to its VDD or VSS track at both ends and at most 48 um apart along the top side (design notes, Split p-wells and strapped rings).
     - ``stage_ring_contact_gap`` in ``signoff/stage.toml`` (``layout/ring_check.py``, the longest stretch of any ring without a contact, at most 3 um); the layout picture.
   * - 30
     - The input switch has almost no overdrive at the slow corners, so the stage reads 1204 Ohm and 11.1 % at ss_cold and the start-up at ss_cold misses.
     - Serious
     - Fixed in part. Each input switch and its gate-tracking switch sit in a p-well at their flying node, so the switch has no body effect, and the switch is 28 um with a 0.27 pF boost. The extracted stage reads 936 Ohm and 3.47 % at ss_hot and 883 Ohm and 3.54 % at ss_cold, against 1193 Ohm and 11.7 % (clean-clone CI run of revision a0f9f1a), and four stages reach -4.985 V at ss_cold in the settled-state run. The parasitic ratio still misses its 3 % at the slow corners (``signoff/pending``), and the new wells bring the junction of finding 27's row.
     - ``stage_rout`` in ``signoff/stage.toml``; the ``startup``, ``trim``, efficiency, ripple and mode-step rows at ss_cold.
   * - 31
     - CI took 436 CPU minutes on a clean clone, which a two-core machine cannot run within 120 minutes.
     - Serious
     - Not met. The extracted stage is simulated with its parallel devices merged, the settled windows are shorter, the trim reuses identical runs, the mode step stops once READY returns, and the stage bench runs once (design notes, Cost of a sign-off run). The tolerance that finding 26 needs and the runs at the production codes cost more than that saved: the clean-clone run of revision 11b6115 took 667 CPU minutes and 105 minutes on 8 cores. Where that time goes is in the design notes (Where the whole macro's time goes). The settled windows were then shortened further and the sweep's rising setpoints moved closer: the clean-clone run of revision 581aacd simulated 206 us against 258 us and took 460 CPU minutes and 75.2 minutes on 8 cores, against 495 for revision 64788b6. The budget is out of reach with the current cells: the four mode steps alone take about 16 us each and 65 to 100 CPU minutes, and solver settings that save time change the figures (design notes, Why the budget is out of reach with these cells). The levers left are the clock generator's device count and a faster mode step, both cell changes.
     - The bench table in the README, from the clean-clone run of revision a0f9f1a: 339 CPU minutes and 57.3 minutes on 8 cores, after the stages reached -5.0 V at ss_cold (finding 30) and the slow corner's start-up and mode step stopped waiting out their limits.
   * - 32
     - The settled benches ran at TRIM 16 while a production part runs at its trimmed code.
     - Minor
     - Fixed. ``make states`` first takes the production trim measurement on each corner's process and writes the codes to ``benches/states/ship.inc``. The states, and the efficiency, ripple, idle, stage-selection and start-up benches, run at their corner's code.
     - ``startup`` and ``ripple`` rows; ``tests/test_states.py`` fails when the codes are older than the cells.
   * - 33
     - Regulation cycles were found around the whole window's mean, so a drifting output gave none.
     - Minor
     - Fixed. Each cycle edge is the first fall through VOUT's mean over two cycles after a confirmed top, and the drift check is unchanged.
     - ``tests/test_cycles.py`` (drifting, settling and bursting outputs); ``output_after_trim_mismatch``.
   * - 34
     - The stage bench's initial conditions name hierarchical nodes that the extracted netlist does not hold.
     - Minor
     - No change to the bench. The sign-off command renames hierarchical nodes for an extracted cell and voids a run when ngspice reports an initial condition on a node that does not exist, which a scratch copy with a made-up node confirmed (design notes).
     - ``stage_rout`` in both configurations.
   * - 35
     - The documents disagreed on figures and runs, and the pump cell's comments read as a history.
     - Minor
     - The README's figures come from one clean-clone run, named once, and the pending list cites the same run. The pump cell's comments give the reason for each size as it is now, and the history of its sizes is in the design notes.
     - Read at the next review.
   * - 36
     - The two flying-capacitor arrays fill about 30 % of the drawn stage's box.
     - Minor
     - Fixed. Each flying-capacitor array is seven columns (six of five units and one of three), so the stage is about 582 um by 268 um, 155,883 um2 against 222,663 um2 (design notes, Split p-wells and strapped rings).
     - The README's area and the layout picture.
   * - 37
     - Efficiency at -1.2 V never ran at 1.98 V and 85 C, where idle drivers leaked, and omitted the sequencer's supply.
     - Serious
     - High-threshold pull-ups, gated synchronisers, smaller comparator pair, sequencer supply estimated. Still missed at 1.98 V.
     - ``signoff/renvra_hot.toml``, ``make crossings``.
