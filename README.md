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

Every figure below is from the schematic (no layout is extracted yet), simulated by `signoff run signoff/renvra.toml` in one clean-clone CI run of revision 63a7b41 (`.ci/run` in a fresh clone with an empty HOME, 8 cores, verdict SIGNOFF OPEN), at the corners of the locked limits: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, 0 C) and ff_cold (1.98 V, 0 C). None comes from the model, which is not built yet. The commits after that revision change only documents, plots and the reasons in `signoff/pending`. A row marked open is listed in `signoff/pending` with its reason. The table is printed by `python3 -m renvra.results build/signoff/renvra/spec/values.csv`, with a few cells filled by hand from the same run: efficiency_5v0 at ff_cold, from the post log of a bench that gave no value at the other corners, the idle row, whose post found no whole transfer period, and the transfer energy at tt, ss_hot and ss_cold, which the stage bench printed although its row is judged at ff_cold alone.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| output_after_trim | max 2 % | 0.424 | 0.43 | 0.334 | 0.419 | met |
| output_after_trim_mismatch | max 2 % | 0.536 (worst of 8) |  |  |  | met |
| efficiency_5v0 | min 40 % | not measured | not measured | not measured | 36.4 | open |
| efficiency_1v2 | min 45 % | 39.9 | 39.5 | 41.8 | 32.8 | open |
| stage_selection_gain | min 2 | 3.97 |  |  |  | met |
| startup_time | max 10 us | 5.38 | 7.31 | 7.43 | 5.06 | met |
| ripple | max 80 mV | 88.4 | 57.4 | 63.8 | 76.7 | open |
| idle_supply_current | max 100 uA | not measured |  |  |  | open |
| regulation_typical | max 3 % | 1.86 |  |  |  | met |
| regulation_corners | max 3 % | 1.97 | 1.99 | 1.95 | 179 | open |
| model_agreement | max 4 pp |  |  |  |  | open |
| sequencer_bench | max 0 |  |  |  |  | open |
| sequencer_reset | max 0 |  |  |  |  | open |
| flow_route_violations | max 0 |  |  |  |  | open |
| flow_derate | min 5 % |  |  |  |  | open |
| flow_setup_slack_slow | min 0 ns |  |  |  |  | open |
| flow_setup_slack_fast | min 0 ns |  |  |  |  | open |
| flow_hold_slack_slow | min 0 ns |  |  |  |  | open |
| flow_hold_slack_fast | min 0 ns |  |  |  |  | open |
| untrimmed_error_mismatch | max 3 % | 1.9 (worst of 8) |  |  |  | stretch |
| model_efficiency_1v2 | min 55 % |  |  |  |  | stretch |
| stage_output_resistance_typical | max 1000 Ohm | 819 |  |  |  | met |
| stage_output_resistance | max 1200 Ohm | 819 | 954 | 933 | 717 | met |
| stage_parasitic_ratio | max 3 % | 3.59 | 3.89 | 3.68 | 3.62 | open |
| stage_transfer_energy | max 5 pJ at ff_cold | 12.9 | 10.0 | 9.7 | 18.8 | open |
| bypass_resistance | max 50 Ohm | 25.5 | 37.5 | 29.2 | 19.5 | met |
| bypass_switch_on_time | max 200 ns | 3.35 | 4.89 | 3.5 | 2.51 | met |
| bypass_switch_off_time | max 200 ns | 61.6 | 63.4 | 62.5 | 60.8 | met |
| bypass_static_current | max 0.5 uA | 0.622 | 0.356 | 0.328 | 1.06 | open |
| clock_edge | max 2 ns | 1.35 | 1.61 | 1.56 | 1.14 | met |
| clock_nonoverlap | min 1 ns | 2.27 | 1.89 | 2.2 | 3.03 | met |
| comparator_decision | max 5 ns | 1.49 | 2.14 | 2.48 | 1.07 | met |
| comparator_kickback_12 | min -2 mV and max 2 mV | 0.656 | 0.469 | 0.469 | 0.844 | met |
| comparator_kickback_50 | min -2 mV and max 2 mV | -1.03 | -1.34 | -1.09 | -0.781 | met |
| divider_error_12 | min -0.3 % and max 0.3 % | -0.0134 | -0.029 | -0.111 | 0.00967 | met |
| divider_error_50 | min -0.3 % and max 0.3 % | -0.016 | -0.0285 | -0.0773 | -0.0003 | met |
| divider_settling_12 | max 10 ns | 1.73 | 1.77 | 1.77 | 1.69 | met |
| divider_settling_50 | max 10 ns | 0.748 | 0.754 | 0.754 | 0.956 | met |
| stress_gate | max 5.5 V | 6.43 |  |  |  | open |
| stress_drain | max 10.5 V | 5.3 |  |  |  | met |
| stress_mim | max 5 V | 2.88 |  |  |  | met |
| stress_pwell_forward | max 0.3 V | 1.15 |  |  |  | open |
| stress_tap | min -0.1 V | -0.0301 |  |  |  | met |
| startup_shallow_peak | max 1.32 V | 0.944 |  |  |  | met |

The mismatch rows draw 8 fixed-seed samples at tt and give the worst. The comparator decides in 1.5 ns (tt) to 2.5 ns (ss_cold) at 1 mV, with a kickback offset within 1.4 mV at SET 12 and 50. The divider's regulation point lies within 0.12 % of 0.1 V x SET, and TAP settles within 2 ns.

Efficiency is the weak part of this first cut. At -5.0 V it reaches 36.4 % at ff_cold, and at tt, ss_hot and ss_cold the 4 us settled run has not reached regulation, so no whole cycle is found. The stage bench puts the overhead at 12.9 pJ per transfer at tt and 18.8 pJ at ff_cold, against a 5 pJ budget.

Some benches do not yet measure what their rows claim, as the review of the first cut found (`doc/design_review.rst`, finding 18). The review put most of the ripple figure at tt down to the settling of the start, and the same deck reads 88.4 mV with ngspice's default solver and 66.0 mV with KLU (`signoff sim`, tt). Before EN is accepted, VOUT rises to +0.6 V in the start-up bench and the stage outputs to 0.61 V to 0.81 V in the stress bench, because the bypass latches are not set when the macro starts from 0 V (`doc/design_notes.md`). The stress row sees it, and the start-up row does not yet check for it.

The CI run took 104 minutes on 8 cores (6218 s for `make test`), and 634 CPU minutes in all. Its longest bench, the 41.5 us sweep, ran 64 minutes on one ngspice thread, about 93 CPU seconds per simulated microsecond, and started 39 minutes into the run. That is close to CI's 120-minute limit on this machine and far beyond it on a 2-core machine, so cutting the cost per simulated microsecond and the longest bench comes first in the next round of work. The plots below are drawn by `renvra.plots` from that run's waveforms.

![Setpoint sweep at tt](doc/sweep.png)

![Start-up at tt](doc/startup.png)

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
| `cells/` | one block a file as a SPICE subcircuit: `pump_cell`, `bypass`, `stage`, `clockgen`, `comparator`, `divider`, the logic wrapper `logic`, the top `renvra`, and the wire-load estimates |
| `rtl/`, `tb/` | the sequencer in SystemVerilog, and the bench-only wrapper that starts it in a settled state |
| `benches/` | plain ngspice decks, one a bench, with the shared testbench fixture |
| `renvra/` | Python product code: waveform reading, whole-cycle efficiency and idle current, production trim, the stage-selection ratio, plots |
| `tests/` | pytest tests of the Python code, with their own inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copied locked limits and the list of open items (`pending`) |
| `doc/` | design review, design notes and plots |

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI, ngspice 45 with its Icarus co-simulation (ivlng), Icarus Verilog, the sky130A PDK in `$PDK_ROOT`, Python 3 with NumPy and pytest, and matplotlib for the plots. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To simulate the start-up and the setpoint sweep at typical and plot them into `doc/`:

    make sim

To run what CI runs (the Python tests, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`.ci/run` installs the packages and calls `make test`. While you work, run one bench at one corner with `signoff sim signoff/renvra.toml BENCH --corner tt`.
