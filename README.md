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

Every figure below is from the schematic, before the stage was drawn, simulated by `signoff run signoff/renvra.toml` in one clean-clone CI run of revision 29d4a77 (`.ci/run` in a fresh clone with an empty HOME, 8 cores, verdict SIGNOFF OPEN), at the corners of the locked limits: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, 0 C) and ff_cold (1.98 V, 0 C). None comes from the model, which is not built yet. A row marked open is listed in `signoff/pending` with its reason. The table is printed by `python3 -m renvra.results build/signoff/renvra/spec/values.csv`, with a few cells filled by hand from the same run's post logs: the efficiency cells of benches that gave no value at some corners, the idle row, whose post found no whole transfer period, and the transfer energy at tt, ss_hot and ss_cold, which the stage bench prints although its row is judged at ff_cold alone.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| output_after_trim | max 2 % | 0.556 | 0.294 | 0.184 | 1.03 | met |
| output_after_trim_mismatch | max 2 % | 0.426 (worst of 8) |  |  |  | met |
| efficiency_5v0 | min 40 % | not measured | not measured | not measured | 36.8 | open |
| efficiency_1v2 | min 45 % | 40.6 | not measured | not measured | 31.3 | open |
| stage_selection_gain | min 2 | 3.78 |  |  |  | met |
| startup_time | max 10 us | 5.01 | 7.06 | 7.06 | 4.96 | met |
| ripple | max 80 mV | 88.3 | 55.1 | 56.6 | 85.1 | open |
| idle_supply_current | max 100 uA | not measured |  |  |  | open |
| regulation_typical | max 3 % | 1.72 |  |  |  | met |
| regulation_corners | max 3 % | 0.76 | 1.32 | 1.24 | 1.62 | met |
| model_agreement | max 4 pp |  |  |  |  | open |
| sequencer_bench | max 0 |  |  |  |  | open |
| sequencer_reset | max 0 |  |  |  |  | open |
| flow_route_violations | max 0 |  |  |  |  | open |
| flow_derate | min 5 % |  |  |  |  | open |
| flow_setup_slack_slow | min 0 ns |  |  |  |  | open |
| flow_setup_slack_fast | min 0 ns |  |  |  |  | open |
| flow_hold_slack_slow | min 0 ns |  |  |  |  | open |
| flow_hold_slack_fast | min 0 ns |  |  |  |  | open |
| untrimmed_error_mismatch | max 3 % | 1.5 (worst of 8) |  |  |  | stretch |
| model_efficiency_1v2 | min 55 % |  |  |  |  | stretch |
| stage_output_resistance_typical | max 1000 Ohm | 816 |  |  |  | met |
| stage_output_resistance | max 1200 Ohm | 816 | 947 | 927 | 717 | met |
| stage_parasitic_ratio | max 3 % | 3.5 | 3.83 | 3.61 | 3.54 | open |
| stage_transfer_energy | max 5 pJ | 13.1 | 10.1 | 9.8 | 18.7 | open |
| bypass_resistance | max 50 Ohm | 25.8 | 38.4 | 29.9 | 19.6 | met |
| bypass_switch_on_time | max 200 ns | 11.5 | 16.8 | 20.3 | 8 | met |
| bypass_switch_off_time | max 200 ns | 77.5 | 87.3 | 80.8 | 72.9 | met |
| bypass_static_current | max 0.5 uA | 0.121 | 0.0774 | 0.0685 | 0.206 | met |
| bypass_gate_stress | max 5.5 V | 3.88 | 3.78 | 3.84 | 3.96 | met |
| bypass_oxide_stress | max 5.5 V | 5.4 | 5.4 | 5.4 | 5.4 | met |
| bypass_start_output | max 0.3 V | 0.0143 | 0.02 | 0.0234 | 0.0105 | met |
| clock_edge | max 2 ns | 1.35 | 1.61 | 1.56 | 1.14 | met |
| clock_nonoverlap | min 1 ns | 2.16 | 1.5 | 1.91 | 2.94 | met |
| clock_fixed_power | max 40 uW |  |  |  | 31.1 | met |
| comparator_decision | max 5 ns | 1.51 | 2.17 | 2.5 | 1.08 | met |
| comparator_kickback_12 | min -2 mV and max 2 mV | 0.562 | 0.312 | 0.312 | 0.688 | met |
| comparator_kickback_25 | min -2 mV and max 2 mV | -0.188 | -0.312 | -0.312 | 0.0625 | met |
| comparator_kickback_32 | min -2 mV and max 2 mV | -0.0625 | -0.438 | -0.312 | 0.188 | met |
| comparator_kickback_38 | min -2 mV and max 2 mV | -0.562 | -0.938 | -0.688 | -0.312 | met |
| comparator_kickback_50 | min -2 mV and max 2 mV | -0.938 | -1.31 | -1.06 | -0.688 | met |
| divider_error_12 | min -0.3 % and max 0.3 % | -0.0134 | -0.029 | -0.111 | 0.00967 | met |
| divider_error_25 | min -0.3 % and max 0.3 % | -0.0142 | -0.0275 | -0.0868 | 0.0038 | met |
| divider_error_32 | min -0.3 % and max 0.3 % | -0.0145 | -0.0272 | -0.082 | 0.00228 | met |
| divider_error_38 | min -0.3 % and max 0.3 % | -0.0151 | -0.0278 | -0.0798 | 0.00121 | met |
| divider_error_50 | min -0.3 % and max 0.3 % | -0.016 | -0.0285 | -0.0773 | -0.0003 | met |
| divider_settling_12 | max 10 ns | 1.77 | 1.82 | 1.82 | 1.73 | met |
| divider_settling_25 | max 10 ns | 1.04 | 1.05 | 0.981 | 1.03 | met |
| divider_settling_32 | max 10 ns | 0.918 | 0.925 | 0.924 | 0.913 | met |
| divider_settling_38 | max 10 ns | 0.852 | 0.858 | 0.857 | 0.846 | met |
| divider_settling_50 | max 10 ns | 0.75 | 0.756 | 0.756 | 0.746 | met |
| divider_band_12 | max 10 ns | 1.77 | 1.82 | 1.82 | 1.73 | met |
| divider_band_25 | max 10 ns | 692 | 519 | 440 | 223 | open |
| divider_band_32 | max 10 ns | 943 | 712 | 681 | 808 | open |
| divider_band_38 | max 10 ns | 803 | 727 | 695 | 1.25e+03 | open |
| divider_band_50 | max 10 ns | 947 | 718 | 686 | 993 | open |
| stress_gate | max 5.5 V | 5.3 |  |  |  | met |
| stress_drain | max 10.5 V | 5.3 |  |  |  | met |
| stress_mim | max 5 V | 2.88 |  |  |  | met |
| stress_pwell_forward | max 0.3 V | 1.13 |  |  |  | open |
| stress_tap | min -0.1 V | -0.03 |  |  |  | met |
| startup_shallow_peak | max 1.32 V | 1.44 |  |  |  | open |
| startup_shallow_time | max 10 us | 0.957 |  |  |  | met |

The mismatch rows draw 8 fixed-seed samples at tt and give the worst. The comparator decides in 1.1 ns (ff_cold) to 2.5 ns (ss_cold) at 1 mV, with a kickback offset within 1.4 mV at SET 12, 25, 32, 38 and 50. The divider's regulation point lies within 0.12 % of 0.1 V x SET, and TAP first reaches 90 % of a VOUT step within 2 ns at every code. Away from SET 12, TAP then overshoots and takes 0.2 us to 1.3 us to come within 10 % (the divider_band rows), because the feed-forward capacitor is sized for SET 12. A shallower code step also leaves TAP high for about a microsecond, which is why the start-up at SET 12 overshoots to -1.44 V.

Efficiency is the weak part of the design. At -5.0 V it reaches 36.8 % at ff_cold, and at -1.2 V 40.6 % at tt and 31.3 % at ff_cold. The stage bench puts the overhead at 13.1 pJ per transfer at tt and 18.7 pJ at ff_cold, against a 5 pJ budget. At the other corners the 6 us settled runs still drift and hold fewer than three whole regulation cycles, so the post gives no figure there. The settled states per corner that finding 18 of the design review asks for are not built yet, and neither the ripple window nor the idle window is proven settled.

The stress bench at tt keeps every gate within 5.30 V and every MIM dielectric within 2.88 V, and the stage outputs stay within 6 mV of ground before EN. Parked flying nodes still sit up to 1.13 V below their p-wells when a stage starts and at EN low (finding 14), which needs the new drive of the pump cell.

The block benches were also run once at the crossings of the specification's ranges (`make crossings`, outside CI). The table is in `doc/crossings.md`, and its new misses are listed in `signoff/pending`.

### CI time

The CI run took 24.7 minutes on 8 cores (1483 s for `make test`) and 155 CPU minutes in all, against 104 minutes and 634 CPU minutes for the previous clean-clone run. The whole macro now costs about 20 CPU seconds per simulated microsecond (the 23 us mode step at tt ran 448 s), against 93 before. The decks solve with KLU, cap the time step at 5 ns, and run hand-drawn gates in place of kit cells in the clock generator, the logic's output buffers and the level shifter, with 338 MOSFETs in the clock generator where there were 571 (`doc/design_notes.md`). The longest bench, the 41.5 us sweep, still ran 16 minutes on one thread, just over the 15 minutes allowed for one bench. The plots below are drawn by `renvra.plots` from the waveforms of the same run.

![Setpoint sweep at tt](doc/sweep.png)

![Start-up at tt](doc/startup.png)

## Layout

The pump stage (`stage`: one pump cell with its bypass switch and negative level shifter) is the drawn block. `layout/stage.tcl` is one Magic script that places the kit's own device generators and draws every wire itself, and `make layout` runs it into `build/layout/stage.gds`. The pump cell's devices and capacitors are short tables at the top of the script, and the placement follows from them.

![Stage layout](doc/stage_layout.png)

The two flying capacitors fill the upper part. Each is 33 series MIM units of 30 um by 30 um (cap_mim_m3_1 with cap_mim_m3_2 stacked above it, as in the schematic) in three columns of eleven, and the columns are joined on all three plates. The upper cap of each pair sits 1.9 um to the left of the lower one, and the two contact arrays cover opposite sides of the unit, because the kit forbids a metal 4 to metal 5 cap contact over a metal 3 to metal 4 one (cap2m.8). Branch A is drawn left of the vertical axis and branch B is its mirror image: the pump transistors, their straps, and the boost and reset capacitors in the gap between the arrays. Each terminal rises on metal 3 to a channel of metal 2 tracks, one a net, below the arrays.

The pump transistors sit in one isolated p-well at PWELL, and the bypass switch and its latch in a second isolated p-well at VOUT. Both lie in one deep n-well, whose n+ ring is tied to VDD, and an n-well bar with its own n+ tap at VDD splits the two p-wells. Each transistor has its own p+ guard ring tied to its well (PWELL in the pump, VOUT in the bypass). A p+ substrate ring at VSS surrounds the deep n-well. The rings hold each well and the substrate at their own potentials close to every device, against the latch-up path of design review finding 14 (a flying n+ node, the p-well and the deep n-well at VDD). The pump's reset and gate-tracking switches sit next to the axis, and the HA, HB, GA and GB tracks run narrow at the foot of the channel, to keep the load on the small reset and boost capacitors low. The level shifter's 1.8 V transistors and HV PMOS sit to the left, outside the deep n-well, each in its own guard ring.

| Port | Layer | Place |
|---|---|---|
| VIN, VOUT, PWELL, VDD, VSS, BYP | metal 2 | left end of each track |
| CA, CB | metal 3 | bar under each flying-capacitor array |
| BA, BB, RA, RB | metal 3 | bottom plate of each boost and reset capacitor |

The figures below come from `signoff run signoff/stage.toml -j 2` on the extracted stage. The run ends in SIGNOFF FAIL, because the output resistance misses its limit at ss_hot and ss_cold, and the row is open in `signoff/pending`. Every other check passes.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, Magic and Netgen | 57 devices and 12 ports match |
| Area | 218,248 um2 (468.6 um by 465.7 um) |
| Extracted wiring capacitance | 11.7 pF |
| PWELL to VDD in the extracted netlist | 0.30 pF |
| Planted fault `stage_cross_gate` | caught by LVS |

| Corner | rout_ohm | alpha_pct | energy_pj |
|---|---|---|---|
| tt | 1114 | 3.47 | 8.25 |
| ss_hot | 1828 | 39.8 | 5.69 |
| ss_cold | 1868 | 38.4 | 5.54 |
| ff_cold | 689 | 2.48 | 12.0 |

On the schematic alone the same bench gives 801 Ohm, 2.03 % and 5.93 pJ at tt (`signoff sim signoff/stage.toml stage_rout --corner tt --schematic`). The drawn wiring on HA and GA takes a share of the 60 fF reset pulse and of the boost, so the input switch no longer pulls the rising flying node to VIN at the slow corners (see the design notes). In the whole-macro configuration the same bench on the extracted stage gives 1113 Ohm, 3.54 % and 8.19 pJ at tt (`signoff sim signoff/renvra.toml stage_rout --corner tt`). The extracted stage carries the junction capacitance of both p-wells, so the whole macro adds only the forward paths of the well junctions (`stage_wells`). The picture is made by `make doc/stage_layout.png` (`layout/render.py`, KLayout with the kit's layer colours, from the GDS).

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

After reset is released, the logic waits 40 clock cycles (2 us) with every stage bypassed before it accepts EN, so VOUT always starts from 0 V. When EN is accepted, the divider code is loaded from SET and stages are enabled from the output end, one every four cycles, as the setpoint needs (SET 12 uses one stage, 13 to 25 two, 26 to 38 three, 39 to 50 four). A new SET word is accepted only when two successive samples agree, so a skewed bus change is never read as a wrong code. A deeper setpoint takes effect at once. A shallower one moves the code one step per cycle in which the comparator asks for charge, so the divider tap never falls more than one step below the reference. EN low stops every stage clock and bypasses the stages from the input end, which discharges VOUT to 0 V.

The production trim measures VOUT once at SET = 50, TRIM = 16, 27 C and 1.8 V, and computes the code that brings the output to -5.0 V (`renvra/trim.py`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file as a SPICE subcircuit: `pump_cell`, `bypass`, `stage`, `clockgen`, `comparator`, `divider`, the logic wrapper `logic`, the top `renvra`, and the wire-load estimates of the control lines |
| `rtl/`, `tb/` | the sequencer in SystemVerilog, and the bench-only wrapper that starts it in a settled state |
| `benches/` | plain ngspice decks, one a bench, with the shared testbench fixture and the settled states in `benches/states/` |
| `states/` | the configuration that makes the settled states (`make states`) |
| `renvra/` | Python product code: waveform reading, whole-cycle efficiency, ripple and idle current, production trim, the stage-selection ratio, the settled-state generator, plots |
| `tests/` | pytest tests of the Python code, with their own inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copied locked limits and the list of open items (`pending`) |
| `benches/` | plain ngspice decks, one a bench, with the shared testbench fixture |
| `layout/` | the Magic script that draws `stage`, and the script that renders its picture |
| `renvra/` | Python product code: waveform reading, whole-cycle efficiency and idle current, production trim, the stage-selection ratio, plots |
| `tests/` | pytest tests of the Python code, with their own inputs in `tests/cases/`, and the planted fault patches in `tests/faults/` |
| `signoff/` | the sign-off configurations (`renvra.toml` for the macro, `stage.toml` for the drawn stage), the copied locked limits and the list of open items (`pending`) |
| `doc/` | design review, design notes and plots |

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI, Magic with the sky130A set-up for the layout, ngspice 45 with its Icarus co-simulation (ivlng), Icarus Verilog, the sky130A PDK in `$PDK_ROOT`, Python 3 with NumPy and pytest, and matplotlib for the plots. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To simulate the start-up and the setpoint sweep at typical and plot them into `doc/`:

    make sim

To draw the stage into `build/layout/stage.gds`, which the sign-off runs read:

    make layout

To run what CI runs (the Python tests, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`.ci/run` installs the packages and calls `make test`. While you work, run one bench at one corner with `signoff sim signoff/renvra.toml BENCH --corner tt`.

The efficiency, ripple, idle, trim and stage-selection benches start from settled states, one for each corner, setpoint and load, which `make states` takes from one long run each (12 us, or 30 us at no load from the loaded state) and writes to `benches/states/`. A deck picks its corner's state from its supply and temperature, and stops with an error where the state file has none. Each of these benches fails unless its window holds at least three whole regulation cycles and no node between stages moves its cycle mean by more than 25 mV from the first half of the window to the last. After any change to a cell, run `make states` again (about 40 minutes on 8 cores) and commit the new files with the change.
