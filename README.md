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

The figures below come from the clean-clone CI run of revision a9e5421 (`.ci/run` in a fresh clone with an empty HOME, 8 cores), with the drawn stage extracted in all four places of the chain, at the corners of the locked limits: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, 0 C) and ff_cold (1.98 V, 0 C). They were read from that run's bench logs while it was still running: its start-up bench at ss_cold had not finished when this was written, so that run's verdict and CI time are not recorded here. That run lists `idle_supply_current` in `signoff/pending` although the row is met, so it ends in SIGNOFF FAIL on that row alone or more. The row has been removed since, and no clean-clone run of the later revision was made. None of the figures comes from the model, which is not built yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| efficiency_5v0 | min 40 % | 51.8 | no whole cycle (VOUT stops near -3.6 V) | 28.9 | 45.2 | open |
| efficiency_1v2 | min 45 % | 48.8 | 29.1 | 27.3 | 40.1 | open |
| stage_selection_gain | min 2 | 3.24 | | | | met |
| startup_time | max 10 us | 4.26 | not reached | not finished | | open |
| ripple | max 80 mV | 89.5 | no whole cycle | no whole cycle | 2 whole cycles | open |
| idle_supply_current | max 100 uA | 44.2 (6 whole cycles) | | | | met |
| regulation_typical | max 3 % | 1.79 | | | | met |
| regulation_corners | max 3 % | 1.62 | 27.8 | 36.2 | 0.31 | open |
| output_after_trim | max 2 % | | no whole cycle | 36.2 | | open |
| stage output resistance (stage bench) | max 1200 Ohm | 880 | 1421 | 1213 | 687 | open |
| stress_pwell_forward | max 0.3 V | 0.757 | | | | open |
| stress gate | max 5.5 V | 5.40 | | | | met |

At tt the whole macro now meets both efficiency rows, the stage-selection gain, idle current and both regulation rows. The extracted stage loses far more than its schematic at the slow corners (27 % of VDD at no load at ss_hot, against 7.5 % on the schematic), so at ss_hot the four stages cannot hold -5.0 V at 200 uA and every row that needs it fails there. That loss has not been traced yet (`doc/design_notes.md`). Block-bench figures (bypass, clock generator, comparator, divider) are in the same run's `spec/table.md` and were met at every corner in the helpers' runs named in the design notes. The crossings are in `doc/crossings.md`.

### CI time

The whole macro costs about 33 CPU seconds per simulated microsecond on the schematic and more with the drawn stage (`doc/design_notes.md`, Cost of the new cells and of the drawn stage), against about 20 in the previous clean-clone run, because the clock generator grew from 338 to 491 MOSFETs and the divider gained its switched branches. The CI run of revision a9e5421 had run longer than 50 minutes when this was written, with its start-up bench at ss_cold still going after 38 minutes of one thread. It is over the 30-minute aim and very likely over 200 CPU minutes. The plots below are from an earlier run and show the first-cut pump stage.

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

The figures below come from `signoff run signoff/stage.toml` on the drawn stage with its 32 um gate-tracking switches and 0.36 pF reset capacitors (run in a work tree of the same files before the merge; the clean-clone CI run repeats it). The output resistance misses its limit at ss_cold, by 4 Ohm, and the row is open in `signoff/pending`. Every other check passes.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, Magic and Netgen | 45 devices and 12 ports match |
| Area | 222,663 um2 (478.1 um by 465.7 um) |
| Extracted wiring capacitance | 11.9 pF |
| PWELL to VDD in the extracted netlist | 0.32 pF |
| Planted fault `stage_cross_gate` | caught by LVS |

| Corner | rout_ohm | loss of VDD at no load (alpha) | energy per transfer |
|---|---|---|---|
| tt | 765 | 3.23 % | 8.95 pJ |
| ss_hot | 1033 | 7.07 % | 6.76 pJ |
| ss_cold | 1204 | 11.5 % | 6.56 pJ |
| ff_cold | 666 | 2.60 % | 12.0 pJ |

Before the gate-tracking switch grew from 8 um to 32 um, the same run gave 1421 Ohm and 26.8 % at ss_hot: the gate of each input switch lagged its falling flying node, so the switch conducted backwards from VIN into the delivering node (design notes, The slow-corner loss traced to the gate-tracking switch). The extracted stage carries the junction capacitance of both p-wells, so the whole macro adds only the forward paths of the well junctions (`stage_wells`). The picture is made by `make doc/stage_layout.png` (`layout/render.py`, KLayout with the kit's layer colours, from the GDS).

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
| `layout/` | the Magic script that draws `stage`, and the script that renders its picture |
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
