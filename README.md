# Renvra

Renvra is a negative charge-pump hard macro for SKY130 that supplies the stimulator rail of an implantable power-management chip. It regulates VOUT anywhere from -1.2 V to -5.0 V at loads up to 200 uA from a single 1.62 V to 1.98 V supply, over 0 C to 85 C. Four cross-coupled NMOS pump stages sit in series between ground and VOUT, and each stage has an NMOS bypass switch from ground to its output. The macro runs only the stages that the setpoint needs, so its efficiency holds at shallow outputs. A clocked comparator compares a divider tap with a trimmed reference and lets one charge transfer through whenever VOUT is shallower than its target (pulse skipping).

The design follows the stage-selective negative voltage generator of Lin and Ker ("Design of Stage-Selective Negative Voltage Generator to Improve On-Chip Power Conversion Efficiency for Neuron Stimulation", IEEE TCAS-I, 2020, Section III) and the four-phase pump cell of Liu et al. ("An 82.9%-Efficiency Triple-Output Battery Management Unit for Implantable Neuron Stimulator in 180-nm Standard CMOS", IEEE TCAS-II, 2019, Section III).

```
                  CLK 20 MHz                    SET[5:0] EN RST_N ALL_STAGES
                      |                                  |
                  +---v------+  CLKEN[4:1]         +-----v-----+
        PUMP ---->| clockgen |<--------------------| sequencer |<---- PUMP
          ^       +----------+  GCLK               +-----------+
          |        | six drive phases per stage       |BYP[4:1] |CODE[5:0]
          |        v                                  v          v
  GND -> [stage 4] -VL4-> [stage 3] -VL3-> [stage 2] -VL2-> [stage 1] -> VOUT --+-- C_OUT
          each stage: pump cell + bypass switch GND->VL_N + negative level shifter  |
          |                                                                        |
  +------------+  TAP   +-----------------------------------------------------+   |
  | comparator |<-------| divider: VREF -> setpoint DAC -> TAP -> R_BOT -> VOUT  |<--+
  |            |<-------| trim ladder: VREF -> tap TRIM -> VT -> GND           |
  +------------+  VT    +-----------------------------------------------------+
```

## Results

The figures below come from the clean-clone CI run of revision 1ef29fc (`.ci/run` in a fresh clone with an empty HOME, 8 cores), with the drawn stage extracted in all four places of the chain, at the corners of the locked limits: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, 0 C) and ff_cold (1.98 V, 0 C). In that run `signoff run` gave SIGNOFF OPEN for `stage` and SIGNOFF FAIL for `renvra`, because the start-up at ff_cold and the sweep printed no figure (below), so `make test` stopped before `renvra_hot`. Both planted faults (`stage_cross_gate`, `comparator_buffer_load`) were caught. It is not signed off: only SIGNOFF PASS is. Every figure is a transistor-level simulation with the extracted stage and the schematic of the other blocks; none comes from the model, which is not built yet. The settled benches and the start-up run each corner at its production trim code (16 at every corner, `benches/states/ship.inc`); the mode step and the sweep run at mid-code, as their rows ask. The efficiency, idle and stage-selection figures count the sequencer's own supply current as an estimate: `renvra/logic_supply.py` simulates the sequencer, synthesised on the kit's hd standard cells, on transistors with the free clock running as in regulation, without a clock tree or wiring. Start-up times run from EN, accepted 40 clock cycles after reset is released, to VOUT's first crossing into the 2 % band.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| output_after_trim | max 2 % | 0.0483 | 0.0823 | 0.086 | 0.477 | met |
| output_after_trim_mismatch | max 2 % | 0.603 (worst of 8) |  |  |  | met |
| efficiency_5v0 | min 40 % | 51.3 | 50.9 | 51.1 | 53.2 | met |
| efficiency_1v2 | min 45 % | 48.1 | 49.7 | 50.2 | 46.4 | met |
| stage_selection_gain | min 2 | 3.37 |  |  |  | met |
| startup_time | max 10 us | 4.13 | 7.06 | 7.02 | no figure | open |
| ripple | max 80 mV | 58.2 | 43.5 | 42.9 | 71.5 | met |
| idle_supply_current | max 100 uA | 44.2 |  |  |  | met |
| regulation_typical | max 3 % | no figure |  |  |  | not measured |
| regulation_corners | max 3 % | 0.334 | 0.268 | 0.181 | 0.962 | met |
| comparator_loop_offset_50 | min -2 mV and max 2 mV | -1.16 | -0.517 | -0.72 | -2.42 | open |
| untrimmed_error_mismatch (stretch) | max 3 % | 0.899 (worst of 8) |  |  |  | met |
| stress_pwell_forward | max 0.3 V | 1.12 |  |  |  | open |
| stress_gate | max 5.5 V | 5.37 |  |  |  | met |
| stress_bypassed_transfers | max 0 | 0 |  |  |  | met |
| startup_shallow_time | max 10 us | 2.51 |  |  |  | met |
| short_transfers_5v0 | max 0 | 0 | 0 | 0 | 0 | met |
| short_transfers_1v2 | max 0 | 0 | 0 | 0 | 0 | met |
| short_transfers_ripple | max 0 | 0 | 0 | 0 | 0 | met |

`signoff/renvra_hot.toml` runs the efficiency at -1.2 V, one stage, 200 uA at two crossings that the locked corners leave out: ff_hot_high (ff, 1.98 V, 85 C, resistors and capacitors high) and tt_hot_high (tt, 1.98 V, 85 C). The CI run above stopped before it, so the figures below come from `signoff sim signoff/renvra_hot.toml eff_1v2` on the same cells and settled states.

| Row | Limit | ff_hot_high | tt_hot_high | Status |
|---|---|---|---|---|
| efficiency_1v2_hot | min 45 % | 44.5 | 44.3 | open |
| short_transfers_1v2_hot | max 0 | 0 | 0 | met |

With each input switch in a p-well at its own flying node, the four stages reach -5.0 V at ss_cold, and the trim, the mode step, efficiency_5v0 and efficiency_1v2 are met at the four sign-off corners. Efficiency at -1.2 V, one stage, 200 uA misses 45 % at 85 C and 1.98 V with fast and with typical transistors (the table above) and at two of the other three 1.98 V crossings, 44.50 % at ss_cold_high and 44.87 % at ss_hot_high, with 45.92 % at tt_cold_high and 51.1 % to 52.5 % at the four 1.62 V crossings (`signoff sim crossings/renvra.toml eff_1v2` on this revision). The comparator's input pair is 6/1 um, which cuts its supply by about a third, and the sequencer's pin synchronisers run on the gated clock. A charge-recycling tank in the bottom-plate drivers met the row everywhere but ff_hot_high, and it is not kept, because it made every whole-macro run about a third slower, which pushed the mode step past its time limit in CI (design notes, Charge recycling through a tank, and The comparator's decision energy). At ff_cold the start-up crosses into the 2 % band 2.86 us after EN, but it reaches -5.135 V within the next microsecond, so the bench prints no time. A scratch copy at the previous production code (17, now 16) met the band (design notes, Two rows lost in the clean-clone run of 1ef29fc). In the same run the sweep's last falling step, to SET 12, had not settled by the end of its 6 us window: VOUT reached -1.2 V about 0.25 us later than in the run of 1a0c49f. The pin synchronisers, which now wait for the wake synchroniser, are the likely cause, and this was not traced. The step now lasts 7 us, and `signoff sim signoff/renvra.toml sweep --corner tt` on this revision reads a worst settled error of 0.618 % (the last falling step 0.402 %, with 6 whole cycles in its window). The clock generator lets no transfer start after a cut-off about 7 ns after each clock edge, and no short transfer is left. The forward bias of an isolated p-well junction reads 1.12 V in the stress run at tt: at the first transfers of a stage a flying node rises above VIN, and with it the well of its input switch, and PWELL still stands 0.76 V over a falling node (design notes, The input switch in a well of its own). The comparator's offset in the loop's timing reads -2.42 mV at ff_cold, SET 50, against +-2 mV (design notes, The comparator's loop offset at ff_cold). Every other block-bench row (bypass, clock generator, comparator, comparator in the loop's timing, and divider) is met at all four corners in the same run, and so are the stress rows other than stress_pwell_forward. `python3 -m renvra.results build/signoff/renvra/spec/values.csv` prints the whole table from a run. The crossings in `doc/crossings.md` were run with `make crossings` on the cells of 1a0c49f, which differ from these in the comparator's input pair and the sequencer; `signoff/pending` gives what was rerun.

![Setpoint sweep at tt](doc/sweep.png)

![Start-up at tt](doc/startup.png)

The two plots are drawn from the waves of the clean-clone run of 1a0c49f (`python3 -m renvra.plots build/signoff/renvra/spec doc`), whose clock generator and comparator pair differ from these, and were not redrawn.

### CI time

The clean-clone run of 1ef29fc took 75.4 minutes and 435 CPU minutes (25,973 s of user and 147 s of system time of `.ci/run` under `time`) on 8 cores. It stopped after `renvra` with SIGNOFF FAIL, so `renvra_hot` (about 3 minutes in earlier runs) did not run. For its first 10 minutes the efficiency runs at the crossings shared the machine, and for its last 5 minutes a scratch sweep did. That is over the budget of 200 CPU minutes and over the 30-minute aim, and a two-core machine could not run it within 120 minutes. The run of 1a0c49f, on the same clock generator, took 438 CPU minutes and 79.3 minutes with nothing else running.

The table below is read from the run folders' file times: each run is one ngspice thread, so its wall time is its CPU time when it has a core to itself. The sweep halves (up to 28.8 minutes), the mode steps (up to 25.4 minutes), the start-ups (up to 22.5 minutes), the stress run (19.8 minutes) and the idle run (16.8 minutes) take more than the 15 minutes of one thread that a bench may take.

| Bench | Runs | CPU minutes | Longest run, minutes | Simulated us | CPU s per simulated us |
|---|---|---|---|---|---|
| bypass | 4 | 0.7 | 0.2 |  |  |
| clockgen | 4 | 7.8 | 2.0 |  |  |
| comparator | 4 | 27.0 | 7.1 |  |  |
| comparator_loop | 4 | 26.4 | 7.0 |  |  |
| divider | 4 | 2.9 | 0.9 |  |  |
| eff_1v2 | 8 | 11.7 | 2.5 | 14.0 | 50 |
| eff_5v0 | 8 | 12.6 | 2.9 | 14.0 | 54 |
| eff_ratio | 4 | 5.4 | 2.2 | 3.5 | 73 |
| idle | 2 | 17.4 | 16.8 | 30.0 | 35 |
| modestep | 4 | 96.6 | 25.4 | 75.0 | 77 |
| ripple | 4 | 13.2 | 3.7 | 8.0 | 99 |
| startup | 4 | 68.0 | 22.5 | 33.9 | 120 |
| startup_12 | 1 | 6.0 | 6.0 | 6.0 | 60 |
| stress | 1 | 19.8 | 19.8 |  |  |
| sweep | 2 | 56.0 | 28.8 | 34.0 | 99 |
| trim | 20 | 52.4 | 3.1 | 30.0 | 105 |
| all renvra benches | 78 | 423.9 | | 248.4 | 82 |

The stage's own configuration (`signoff/stage.toml`, with its stage_rout runs and the ring check) and the planted stage fault took about 4 minutes of wall time, and the planted comparator fault reran the comparator bench at four corners in 398 s. The stress and block benches write no waves, so their simulated time is blank. `python3 -m renvra.cost build/signoff/renvra/spec` prints the table from a run.

What keeps the run above its budget: the mode step and the start-up must move VOUT over volts with only the load or the pump, the two sweep halves and the four mode steps alone take about 153 CPU minutes, and each microsecond of the whole macro costs 39 to 135 CPU seconds, about half of it in clocking that runs whether or not the pump transfers; solver settings that save time change the figures (design notes, Where the whole macro's time goes). The remaining lever is a cheaper circuit: the clock generator holds about 520 of the macro's 900 MOSFETs, and the load time follows the device count.

## Layout

The pump stage (`stage`: one pump cell with its bypass switch and negative level shifter) is the drawn block. `layout/stage.tcl` is one Magic script that places the kit's own device generators and draws every wire itself, and `make layout` runs it into `build/layout/stage.gds`. The pump cell's devices and capacitors are short tables at the top of the script, and the placement follows from them.

![Stage layout](doc/stage_layout.png)

The two flying capacitors fill the upper part. Each is 33 series MIM units of 30 um by 30 um (cap_mim_m3_1 with cap_mim_m3_2 stacked above it, as in the schematic) in seven columns, six of five units and an outer one of three, and the columns are joined on all three plates. The upper cap of each pair sits 1.9 um to the left of the lower one, and the two contact arrays cover opposite sides of the unit, because the kit forbids a metal 4 to metal 5 cap contact over a metal 3 to metal 4 one (cap2m.8). Branch A is drawn left of the vertical axis and branch B is its mirror image: the pump transistors, their straps, and the boost and reset capacitors in the gap between the arrays. Each terminal rises on metal 3 to a channel of metal 2 tracks, one a net, below the arrays.

The pump transistors sit in isolated p-wells inside one deep n-well, whose n+ ring is tied to VDD. Outward from the axis on each side lie a p-well at PWELL with the reset-pulse pair, a p-well at the flying node (A or B) with the input switch and its gate-tracking switch, and a p-well at PWELL with the output switch and the well selector. The bypass switch and its latch sit in a further p-well at VOUT. An n-well bar with its own n+ tap at VDD lies wherever the well changes. Each transistor has its own p+ guard ring tied to its well. A p+ substrate ring at VSS surrounds the deep n-well. The deep n-well ring, every bar and the substrate ring carry metal 1 over their taps with a contact about every 0.36 um, and each is tied to its VDD or VSS track at both ends and at most 48 um apart along the top side (`layout/ring_check.py` reads the longest stretch without a contact). The rings hold each well and the substrate at their own potentials close to every device, against the latch-up path of design review finding 14 (a flying n+ node, the p-well and the deep n-well at VDD). The pump's reset and gate-tracking switches sit next to the axis, and the HA, HB, GA and GB tracks run narrow at the foot of the channel, to keep the load on the small reset and boost capacitors low. The level shifter's 1.8 V transistors and HV PMOS sit to the left, outside the deep n-well, each in its own guard ring.

| Port | Layer | Place |
|---|---|---|
| VIN, VOUT, PWELL, VDD, VSS, BYP | metal 2 | left end of each track |
| CA, CB | metal 3 | bar under each flying-capacitor array |
| BA, BB, RA, RB | metal 3 | bottom plate of each boost and reset capacitor |

The figures below come from `signoff run signoff/stage.toml` in the same clean-clone run. The parasitic ratio misses its 3 % at ss_hot and ss_cold, and the energy per transfer its 5 pJ design budget at ff_cold; both rows are open in `signoff/pending`. Every other check passes. The PWELL capacitance was read from the extracted netlist of the same drawing.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, Magic and Netgen | 57 devices and 12 ports match |
| Area | 155,883 um2 (about 582 um by 268 um) |
| Extracted wiring capacitance | 12.3 pF |
| PWELL to VDD in the extracted netlist | 0.24 pF |
| Longest ring stretch without a contact to metal 1 (`stage_ring_contact_gap`, at most 3 um) | 0.705 um |
| Planted fault `stage_cross_gate` | caught by LVS |

| Corner | rout_ohm | loss of VDD at no load (alpha) | energy per transfer |
|---|---|---|---|
| tt | 769 | 2.73 % | 9.70 pJ |
| ss_hot | 944 | 3.54 % | 7.35 pJ |
| ss_cold | 903 | 3.64 % | 7.05 pJ |
| ff_cold | 668 | 2.47 % | 12.37 pJ |

Before the gate-tracking switch grew from 8 um to 32 um, the stage bench read 1421 Ohm and 26.8 % at ss_hot: the gate of each input switch lagged its falling flying node, so the switch conducted backwards from VIN into the delivering node (design notes, The slow-corner loss traced to the gate-tracking switch). The extracted stage carries the junction capacitance of its p-wells, so the whole macro adds only the forward paths of the PWELL and bypass well junctions (`stage_wells`). The picture is made by `make doc/stage_layout.png` (`layout/render.py`, KLayout with the kit's layer colours, from the GDS).

## Using the macro

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | the only supply |
| VSS | ground | 0 V | substrate and ground |
| VOUT | output | -1.2 V to -5.0 V | regulated rail, 0 to 200 uA, 220 pF outside |
| VREF | input | 1.2 V | reference from the bench |
| CLK | input | 20 MHz, 0 to VDD | pump and logic clock |
| RST_N | input | 0 to VDD | asynchronous reset of the logic, low at power-up |
| EN | input | 0 to VDD | runs the pump when high, discharges VOUT to 0 V when low |
| SET[5:0] | input | 0 to VDD | setpoint, \|VOUT\| = 0.1 V x SET, codes 12 to 50, others clamp |
| TRIM[4:0] | input | 0 to VDD | gain trim, 0.4 % of \|VOUT\| per step at SET = 50, code 16 is mid |
| ALL_STAGES | input | 0 to VDD | keeps all four stages active whatever SET is (characterization) |
| STAGES[2:0] | output | 0 to VDD | number of active stages |
| READY | output | 0 to VDD | high when CODE equals the target and no stage change is pending |

After reset is released, the logic waits 40 clock cycles (2 us) with every stage bypassed before it accepts EN, so VOUT always starts from 0 V. When EN is accepted, the divider code is loaded from SET and stages are enabled from the output end, one every four cycles, as the setpoint needs (SET 12 uses one stage, 13 to 25 two, 26 to 38 three, 39 to 50 four). A new SET word is accepted only when two successive samples agree, so a skewed bus change is never read as a wrong code. While nothing is pending the logic clock is stopped and only a wake synchroniser watches the pins, so a deeper SET reaches the divider code eight clock cycles after it changes. A deeper setpoint takes effect at once. A shallower one moves the code one step per cycle in which the comparator asks for charge, so the divider tap never falls more than one step below the reference. EN low stops every stage clock and bypasses the stages from the input end, which discharges VOUT to 0 V.

The production trim measures VOUT once at SET = 50, TRIM = 16, 27 C and 1.8 V, and computes the code that brings the output to -5.0 V (`renvra/trim.py`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file as a SPICE subcircuit: `pump_cell`, `bypass`, `stage`, `clockgen`, `comparator`, `divider`, the logic wrapper `logic`, the top `renvra`, and the wire-load estimates of the control lines |
| `rtl/`, `tb/` | the sequencer in SystemVerilog, and the bench-only wrapper that starts it in a settled state |
| `benches/` | plain ngspice decks, one a bench, with the shared testbench fixture and the settled states in `benches/states/` |
| `states/` | the configuration that makes the settled states (`make states`) |
| `renvra/` | Python product code: waveform reading, whole-cycle efficiency, ripple and idle current, the sequencer's supply estimate, production trim, the stage-selection ratio, the settled-state generator, plots |
| `layout/` | the Magic script that draws `stage`, and the script that renders its picture |
| `tests/` | pytest tests of the Python code, with their own inputs in `tests/cases/`, and the planted fault patches in `tests/faults/` |
| `signoff/` | the sign-off configurations (`renvra.toml` for the macro, `renvra_hot.toml` for the efficiency at 1.98 V and 85 C, `stage.toml` for the drawn stage), the cells and solver settings that the macro's configurations share (`renvra.cells.toml`), the copied locked limits and the list of open items (`pending`) |
| `doc/` | design review, design notes and plots |

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI, Magic with the sky130A set-up for the layout, ngspice 45 with its Icarus co-simulation (ivlng), Icarus Verilog, Yosys with `read_slang` for the sequencer's supply estimate, the sky130A PDK in `$PDK_ROOT`, Python 3 with NumPy and pytest, and matplotlib for the plots. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To simulate the start-up and the setpoint sweep at typical and plot them into `doc/`:

    make sim

To draw the stage into `build/layout/stage.gds`, which the sign-off runs read:

    make layout

To run what CI runs (the Python tests, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`.ci/run` installs the packages and calls `make test`. While you work, run one bench at one corner with `signoff sim signoff/renvra.toml BENCH --corner tt`.

The efficiency, ripple, idle, trim and stage-selection benches start from settled states, one for each corner, setpoint and load, which `make states` takes from one long run each (12 us, or 20 us at no load from the loaded state) and writes to `benches/states/`. Before those runs it takes the production trim measurement on each corner's process and records the code in `benches/states/ship.inc`, so the states and the efficiency, ripple, idle, stage-selection and start-up benches run at the code that the part ships with. The mode step, the sweep and the stress bench keep their own codes (mid-code, and TRIM 0 for stress). A deck picks its corner's state from its supply and temperature, and stops with an error where the state file has none. Each settled bench fails unless its window holds at least three whole regulation cycles and no node between stages moves its cycle mean by more than 25 mV from the first half of the window to the last, and unless the output's mean over those cycles lies within 2 % of its target. After any change to a cell, run `make states` again (about an hour on 8 cores, for five corners) and commit the new files with the change.

To run the block benches and the efficiency at -1.2 V at the crossings of the specification's ranges that the sign-off corners leave out, and write `doc/crossings.md` (about 30 minutes on 8 cores, outside CI):

    make crossings
