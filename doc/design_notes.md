# Design notes

Each entry records a design failure met while building Renvra, what caused it and how it was fixed.

## Pump cell

### The NMOS input switch cannot be turned on by a VDD-swing boost

The input switch of a branch (MIA between VIN and node A) must conduct while A sits at VIN and block while A sits at VIN - VDD. Its gate therefore has to swing from below VIN - VDD + Vth to above VIN + Vth plus overdrive, which is more than VDD. A gate node that is reset once per cycle and lifted by a capacitor driven from 0 V to VDD moves by VDD at most, so a four-phase cell with one boost capacitor per branch left the switch with less than 0.8 V of gate drive, body effect included.

The gate node GA is now reset twice per cycle. MXA ties GA to A, so GA follows A down to VIN - VDD and up to VIN. MXA's own gate HA must sit above VIN + Vth while A rises, which a small cross-coupled pair (MHA, MHB) and a 0.3 pF reset capacitor per branch provide. Once A is high, HA drops back to VIN and the boost capacitor lifts GA to VIN + VDD. Each stage therefore takes six drive signals (CA, CB, BA, BB, RA, RB) where the plan named four.

### The reset switch was too small to drag the gate node along

With MXA at 2 um, GA reached only VIN - 0.46 V before RA fell, because GA carries the 0.6 pF boost capacitor as well as the gate of MIA. A first-cut stage gave VOUT = -1.30 V at 100 uA. MXA is now 20 um wide, which brings GA to VIN within the 4 ns reset pulse, and the reset capacitors grew to 0.3 pF to drive its gate.

### The kit's p-well to deep n-well diode conducted in reverse

An instance of sky130_fd_pr__model__parasitic__diode_pw2dn between the stage p-well (VOUT) and the deep n-well (VDD) carried 200 uA with 3.2 V of reverse bias in the transient of the pump cell, although the same instance alone gave picoamperes. The current swamped the 100 uA load. The instance was removed from the schematic, and the junction bias is read from node voltages in the stress bench. The extracted stage will carry the junction as Magic finds it.

## Pump cell with toggle drive

The second cut drives each stage by toggling its branches. Between transfers the high flying node waits on its input switch (its gate boosted to VIN + VDD) and the low node on its conducting output switch, so no node waits below the p-well. A transfer first drops the boost of the high branch, then lets that bottom plate fall, and lets the other bottom plate rise only once the falling one is low. A skipped transfer, or a stage whose enable is low, holds every phase. The p-well of the cell follows the low flying node through two 2 um cross-coupled switches (MWA, MWB), so its body is never above the lower channel node of a delivering switch. The figures below come from `signoff sim` on the `stage_rout`, `clockgen` and `stress` benches unless a scratch deck is named.

### The delivering switch must be off before the other node rises

The output switch of a branch has the other flying node as its gate, so it stays on until that node has fallen by about VDD - Vth. A rising node that starts earlier pushes its charge back into VOUT. In a scratch deck of the cell with ideal drives (tt, 1.5 ns edges, 100 uA and 300 uA), a rising edge that started 0.5 ns after the falling one gave alpha = 7.2 % and 1 ns gave 2.1 %. Each driver's pull-up now waits until the other bottom plate has fallen below about 0.35 V, sensed through 40 um of res_high_po and 32 fF, which gives 1.3 ns to 2.1 ns between the 10 % points over the corners.

### Charge recycling sent charge back into VOUT

Shorting the two bottom plates for the first half of each toggle moves both flying nodes towards the middle while the delivering output switch still conducts, because its gate has fallen by only VDD/2. In the same scratch deck (tt) the recycle cut the drive energy from 3.1 pJ to 2.2 pJ per transfer but raised alpha from 2.0 % to 4.2 %, so it is not in the cell. Recycling needs an output switch whose gate is pulled off before the bottom plates move, which costs another phase and an auxiliary switch per branch.

### A reset window that closed before the node rose

With the interlock at 50 um and the reset window of the rising branch ending about 3.5 ns after the decision, the new high node at ff_cold (resistors high) rose after its window had closed. Its gate node stayed below VIN, the boost lifted it only to 1.2 V, and the branch stopped recharging: the stage gave alpha = 59 % (`stage_rout`, ff_cold). The window now ends about 4.5 ns after the decision and the interlock is 40 um long, because both delays scale with the same resistor and capacitor corner.

### The slow corners outran a fixed reset window

At ss_hot and ss_cold the toggle comes about 3 ns after the decision and the rising plate 2 ns later, so the fixed reset window had closed before the node rose, as at ff_cold above: alpha read 36 % at ss_hot and 78 % at ss_cold (`stage_rout`, attempt 3). The reset of the rising branch now lasts through the shared window and until its own bottom plate is sensed high, and its boost waits for the reset to fall (a three-input NOR), so the order holds at any corner. With 20 um input switches the stage then gave 1468 Ohm and 3.99 % at ss_hot and 1594 Ohm and 3.36 % at ss_cold, with the boosted gate only about VDD above a source whose body sits VDD lower. The input switches are now 40 um with a 0.24 pF boost capacitor: 1112 Ohm and 4.91 % at ss_hot, 1182 Ohm and 6.47 % at ss_cold (final cell). The parasitic ratio at the slow corners is the charge that each rising node gives to its gate node through MXA, about 0.4 pF against 30 pF, and stays open.

### Forward bias at the first transfers of a stage

The cross-coupled well selector connects the well to a falling node only once the other node is a threshold above it. While the bottom plates do not overlap (1.3 ns to 1.9 ns, set by the non-overlap row) the other node still sits at the stage output, so a node that falls further than a threshold below the output forward-biases its junction to the well until the other node rises. In regulation the falling node reaches only the stage's headroom below the output, and the stress bench at tt reads at most 0.33 V between 7 us and 9 us at -5.3 V (pwell_regulation_v). At the first transfers of a newly enabled stage, whose input and output are still close together, the node falls almost VDD below the output, and the junction clamps it at 0.76 V for about 1 ns per transfer (2.355 us, 2.555 us, 2.755 us and 2.955 us in the stress run, one stage after another). A selector whose gate does not depend on the other flying node, or a second phase that holds the well during the gap, is needed.

With the supply stepping from 0 V at the first time point, the stress bench first read 0.94 V at 20 ps, the supply edge coupled through the new well junctions onto the wells. The whole-macro fixture now starts with VDD at its level.

### The input switch and its boost capacitor set most of the cell's own energy

Every transfer lifts one gate node by about 2 x VDD: VDD with its flying node through MXA, and VDD from the boost. The charge for the first part comes through the flying capacitor and is lost when the node falls again, so it scales with the boost capacitor. In the scratch deck a 60 um input switch with a 0.6 pF boost capacitor cost 9.0 pJ in the drives at tt, and 20 um with 0.12 pF cost 2.9 pJ for about the same output resistance (880 Ohm against 940 Ohm), because the larger capacitor also loaded the reset of MXA. The first toggle cut used 20 um and 0.12 pF, and the slow corners then needed 40 um and 0.24 pF (above).

### Attempts on the energy per transfer

The row is judged at ff_cold with `signoff sim signoff/renvra.toml stage_rout --corner ff_cold`.

| Attempt | Change | Energy at ff_cold | Rout, alpha at ff_cold |
|---|---|---|---|
| 0 | first cut, parked nodes, 280/80 um drivers, 0.9 pF bottom plates | 18.66 pJ (13.07 pJ at tt) | 717 Ohm, 3.55 % |
| 1 | toggle drive, 20 um input switches with 0.12 pF boost, split-gate drivers of 260/70 um, bottom plate 0.45 pF from the metal 3 area | 9.41 pJ (6.96 pJ at tt) | 757 Ohm, 1.50 % |
| 2 | drivers 228/62 um, interlock 50 um, shorter reset window | 7.60 pJ, not valid | 815 Ohm, 59.3 % |
| 3 | drivers 210/72 um, interlock 40 um, reset window back | 9.09 pJ | 770 Ohm, 1.52 % |
| 4 | reset and boost of the rising branch self-timed, 40 um input switches with 0.24 pF boost, pull-up 232 um for the ss_cold edge (2.04 ns at 210 um) | 10.75 pJ (10.62 pJ at 210 um, 7.79 pJ at tt) | 706 Ohm, 1.84 % |

Attempt 3 left the ss corners broken (below), and attempt 4 is the cell as it stands. It trades energy for output resistance: at ss_hot and ss_cold attempt 3's timing fix with 20 um input switches gave 1468 Ohm and 1594 Ohm, against 1112 Ohm and 1182 Ohm with 40 um, while `eff_1v2` at ff_cold fell from 40.1 % (attempt 3) to 36.2 % with the 210 um pull-up and 38.2 % with the final 232 um one, and at tt from 51.3 % to 49.0 %. `eff_5v0` at ff_cold reads 46.0 % (210 um pull-up), against 36.8 % for the first cut.

The clock generator bench puts the stage's drivers at 4.1 pJ per transfer at ff_cold (final cell, etransfer_pj), most of it the gate charge of the two output devices, which the 2 ns edge row into 31 pF sets. The bottom plates take about 1.9 pJ, the gate path of the input switches and the top-plate junctions about 1.5 pJ, and the bench's fixed clock power about 0.7 pJ. The 5 pJ budget would need a weaker driver than the edge row allows, or charge recycling with separately gated output switches.

### The clock generator grew

Each stage's drivers now hold a branch register, gate the shared timing themselves, and drive each output device through its own chain, so the clock generator holds 491 MOSFET instances against 318 (the kit clock gate not counted), and each pump cell 10 against 8. The whole-macro cost follows the device count, so it should rise by about a sixth. It was not measured.

### The middle plate of a series MIM stack

Each flying, boost and reset capacitor is two halves of equal area in series, and the middle plate (metal 4 and capm between them) carries no junction and no device. Its voltage is therefore set by charge alone. At power-up every plate is at 0 V, and two equal halves in series carry equal charge in every later transfer, so each half takes half of the stack's voltage whatever the waveform. The stress bench starts every node at 0 V (uic) and reads each half of stage 1 to 4 through start-up to -5.3 V at TRIM 0 and the EN-low discharge. At tt the largest voltages on the upper and lower half of each stack agree to the millivolt, and the largest is 2.89 V, half of stage 1's 5.77 V. Only a difference in leakage between the two dielectrics can move the split, and the kit's MIM models carry no leakage, so that drift is not simulated. No high-value tie was added: 100 MOhm of res_high_po is about 100 mm of 0.35 um strip per stack, and a diffusion on the middle plate would leak one way only.

## Bypass switch

### The latch beat the pull-up

A latch NMOS whose gate sits at the clamp voltage (VL + 4 V) is stronger than an HV PMOS pull-up with 1.8 V of gate drive, so the shifter would not switch into bypass at ss_cold. Long-channel latch devices fixed that, but then the old high side discharged too slowly through the latch when the bypass was released, and the latch flipped back after the strong pull-up pulse ended.

The clamp is now three diode-connected devices (about VL + 3 V), the latch devices are 1/0.5 um, the strong pull-ups and cascodes are 60 um, and the strong pulse lasts about 5 ns, set by two starved inverters instead of kit delay cells (0.4 ns each). The shifter now switches both ways at tt, ss_hot, ss_cold and ff_cold (`bypass` bench).

### The edge pulses had the wrong polarity

After the delay chain was rebuilt with an odd number of inversions, each strong pull-up stayed on for as long as its input level lasted, and the shifter drew 134 uA. The NAND inputs were swapped so that each pulse follows its own edge.

## Simulation

### A .control run made the d_cosim model start twice

In ngspice batch mode a deck with `run` in its .control section simulates twice. The second run found the Icarus simulation already used and reported no ports, so the logic stopped. Every deck that has a .control section now ends it with `quit`, and the others measure with `.meas` alone.

### The whole macro cost 93 CPU seconds per simulated microsecond

The clean-clone run of revision 63a7b41 took 634 CPU minutes, and its 41.5 us sweep ran 64 minutes on one thread. The cost was taken apart on 1 us of the `eff_1v2` deck at tt, run alone with `rusage all`. That deck holds about 960 MOSFET instances and 5,700 equations, and it takes about 2,700 accepted and 700 rejected time points per microsecond, at about 6.6 Newton iterations each. Two thirds of the time went into loading the device models, which ngspice does for every device at every iteration whether it switches or not. Removing three idle clock-generator stage drivers (276 MOSFETs) cut the load time by 37 %, so the cost follows the device count almost linearly. The kit's standard cells draw each finger as its own instance. The 19 kit buf_2 output buffers of the logic cost 25 % of the run, and the same buffers hand-drawn with one instance per device cost 11 %.

These changes were kept. KLU factors the matrix in half the time of Sparse, and it gave the stage bench's figures to five digits (819.3 Ohm, 3.593 %, 12.865 pJ with both). A 5 ns cap on the time step, in place of the 1 ns that ngspice takes from the print step, removes about 11 % of the time points. The logic's output buffers are hand-drawn. Together these brought the 1 us deck from 80 s to 46 s. Other runs shared the machine, so these times are good to about 10 %.

Device bypass (`.options bypass=1`) cut the time by a further 40 %, but it moved the stage bench to 700 Ohm, 4.38 % and 11.65 pJ, against 821 Ohm, 3.58 % and 12.71 pJ with reltol tightened to 1e-4. It was dropped, because it is an error of 15 %, not a tolerance.

### Cost of the new cells and of the drawn stage

The 6 us `startup_12` deck at tt (`signoff sim`, one thread on a quiet machine) took 155 s with the first-cut pump and the code-following divider on the schematic, 203 s with the first-cut stage extracted, and 200 s with the toggle-drive stage on the schematic, whose clock generator has 491 MOSFETs where the first cut had 338. The whole macro therefore costs about 33 CPU seconds per simulated microsecond on the schematic and more with the drawn stage, against about 20 in the previous clean-clone run. The sweep runs as two halves of 16.5 us and 19.5 us side by side, the efficiency decks 4.5 us and the trim runs 2 us, to keep every bench near 15 minutes of one thread.

## Clock generator

### The kit delay cells were too short

Without junction areas in the kit netlist, dlygate4sd3_1 and its kin give only 0.1 ns to 0.4 ns each, so the 2 ns to 6 ns phase delays would have needed 15 to 20 cells. Each delay is now a res_high_po, a 32 fF MIM capacitor and a buf_1.

### A falling CLKEN could cut CA short

With the registered enable driving the gates at once, it changed 0.2 ns to 0.45 ns after the previous charge phase fell at tt and ss_hot, so a stage being disabled could lose the tail of its CA pulse. About 1 ns of delay now sits between the enable register and the gates.

### The series MIM midpoints have no DC path

The node between the two halves of a flying capacitor has no DC path, so the operating point failed and ngspice fell back to a transient operating point. Benches set those midpoints with .ic.

### The edge was worst at ss_cold, not ss_hot

The slow PMOS at 0 C made ss_cold the worst corner for the CA rise (1.82 ns at 240 um). The last PMOS is now 280 um, which gives 1.56 ns.

## Comparator and divider

### Kickback rectified into a DC shift

In the first comparator (tail 4/0.15, C_FF 0.3 pF, about 0.1 pF on VT) each input took about 35 fC per decision. VT swung by about 230 mV and TAP by about 100 mV, and off DAC and select switches conducted when the nodes went below ground, which turned the swing into about +20 mV of DC shift. TAP now carries 0.81 pF and VT 1.84 pF of MIM to VSS, and the tail is 1/0.15, which brings the kickback offset within about 1.1 mV in the comparator bench.

### The middle plate of C_FF floated

The operating point failed with a singular matrix at the middle plate of the C_FF stack. R_BOT is now four pieces with its middle tied to that plate, which gives the plate a DC path and puts half the voltage on each dielectric.

### Offset sigma of 5.5 mV

Sensitivity runs showed the latch PMOS carrying 0.32 of its own threshold mismatch to the input. A longer device made it worse (1.4), a short and wide one (4/0.15) cut it to 0.13, and with a 12/1 input pair the sigma is now 3.0 mV (72 scratch samples).

### The kit resistor is not 320 Ohm/sq

res_high_po at w = 0.35 um simulates as 347 Ohm/sq with a 714 Ohm head at tt and 27 C. Every divider length is fitted to that.

### One C_FF cannot compensate both ends of the DAC

C_FF is sized so that TAP follows a VOUT step without overshoot at SET 12. At SET 50, where R_TOP is four times smaller, TAP moves 2.5 times its final change and relaxes with about 0.4 us. A C_FF switched with CODE was not added, because its switching would inject glitches into TAP. The feed-forward that follows the code (below) replaces this compromise.

## Sequencer in ngspice

### XSPICE devices cut the time-step tolerance

Any XSPICE device makes ngspice lower trtol to 1 for the whole netlist, which cost about 30 % of CPU. Every run sets `xtrtol=7` through the configuration's init lines, which restores the default, and the logic's timing moved by less than 1 ps.

### Outputs scheduled at time zero

With a 100 ps d_cosim delay, the reset values that Icarus sends at time zero gave an "impossible delay" warning. The delay is 300 ps, about a kit flop's clock-to-output time.

### Only one d_cosim instance per run

ivlng runs one Icarus simulation per ngspice process, so a second `logic` instance crashes ngspice. Every netlist holds exactly one.

### CODE froze when the loop fired in the unread half

The comparator decides at both clock edges, but the sequencer read PUMP only on the rising edge of GCLK, where the latch holds the second half's decision. A limit cycle that fired only in the first half left CODE where it was, and in the clean-clone run the ff_cold mode step stalled at -3.35 V. The sequencer now holds PUMP on the falling edge of GCLK and steps CODE shallower after a decision in either half, still one step per clock period. Rerun at ff_cold with `signoff sim`, CODE fell from 50 to 12 in about 13 us and VOUT reached -1.23 V to -1.28 V, where the slow recovery of TAP after a code step (see Divider and comparator at mid codes) holds it.

### Stages clocked into their closed bypass

The sequencer raised a stage's CLKEN four cycles before it released BYP, and raised BYP four cycles before it dropped CLKEN, so that the node between two stages was never undriven. In the start-up at TRIM 0 each new stage then made 8 transfers while its BYP was still high, 32 in all, each with its p-well forward-biased. BYP and CLKEN of a stage now change on the same clock edge, and the next step waits four cycles (200 ns), the limit of the bypass bench's switching rows, while the node capacitor holds the node between the stages. The stress bench counts the transfers that a stage makes while its BYP is high: 32 before and 0 after the change (`signoff sim signoff/renvra.toml stress --corner tt`). The largest p-well forward bias of that run stays at 0.75 V, because every transfer of a newly enabled stage forward-biases its well. The count reads the sequencer's BYP output, so a transfer made while the switch itself is still turning off is not counted.

## Whole macro

### Stages sharing charge through bare nodes

With nothing but switches on the nodes between stages, every transfer shared charge directly between the flying capacitors of two stages. VL2 swung between -5.0 V and -3.0 V in every cycle, the comparator asked for 32 M transfers per second, and VOUT stayed at -4.9 V at 200 uA with an efficiency near 31 %. Each node between stages now carries 60 pF of HV NMOS capacitance, as VOUT does.

### A shallower setpoint waits for the load

The first mode-step bench gave the output 11.5 us to move from -5.0 V to -1.2 V, and it reached only -2.6 V (an error of 116 %). Nothing in the macro lifts VOUT, so only the 200 uA load does, and as VOUT rises above the parked flying nodes of stage 1, the junctions of its p-well (tied to VOUT) forward-bias and the load also discharges the stage's capacitors. VOUT rose at about 0.2 V/us instead of the 0.38 V/us that the output capacitance alone would give. The mode step and the rising steps of the sweep now run 21 us and 8 us each. The forward bias is a stress of its own, which the stress bench does not yet cover for the mode step.

### Settled starts that were not settled

Two causes kept the settled benches from starting in regulation. The nodes between stages were started at equal shares of VOUT, while a scratch run at SET = 50 and tt settled with the stages nearest the input carrying less (VL4 near -1.1 V, VL3 near -2.3 V, VL2 near -3.6 V). With equal shares the efficiency bench at tt found only two whole cycles in its window. With the corrected shares, an interrupted CI run read 41.7 % at tt and 35.1 % at ff_cold. The divider tap and the reference also started at 0 V, and they now start at 62 mV. In the clean-clone run that followed, with both changes, the output at tt, ss_hot and ss_cold still crept towards -5.0 V through the whole 4 us run, so the bench found no whole cycle there. The creep is not understood yet, and the divider's initial conditions may be part of it.

### Too few regulation cycles for the trim

The regulation cycle at SET = 50 is 0.3 us to 0.6 us long and irregular, so a 1 us window held 0 to 1 whole cycles and the trim failed at most points. The trim now takes the plain time average over 1 us to 2.5 us, whose error from a part cycle is about 0.1 %.

### The logic preset read SET before the pins arrived

Once the bypass cells obeyed BYP from any start, the settled runs at SET = 50 lost 0.5 V in their first 0.7 us, and the trim at tt read 3.3 % after trim (`signoff sim`, tt). The bench wrapper of the sequencer presets its registers at 1 ps, but the first pin events reach Icarus a few ps after time zero, so it read SET as 0, started with one stage, and bypassed stages 2 to 4 until the sequencer had enabled them again 400 ns to 800 ns later. With the first-cut bypass cell the same wrong BYP levels had no effect, because its latch ignored a level without an edge, so the old figures were right by accident. The wrapper now presets at 0.1 ns, and the settled initial conditions set the pins to their levels. Rerun at tt, the trim reads 0.56 % and the mode step 0.76 %.

### A start-up that ends at its first crossing

The start-up bench stopped when VOUT first reached -4.95 V, so an overshoot or a sag after the crossing went unseen. It now runs 1.5 us past the crossing of -4.9 V and prints the time only if the mean of the last 1 us lies within 2 % of -5.0 V and VOUT never goes beyond -5.1 V. A first version asked every point after the crossing to stay inside the band, and it passed at tt by 1 mV only, because the tops of the ripple reach -4.901 V. That judges the ripple, which has its own row, so the mean is checked instead.

### The -5.0 V efficiency run drifts by 60 mV

With the settled start fixed, the efficiency bench at -5.0 V and tt still drifts from -4.95 V to -5.01 V over its 6 us run, and the post finds only two whole cycles. The nodes between stages start at shares taken from one run at tt, and finding 18 of the design review asks for settled states per corner, setpoint and load from a committed generator. That generator is not built yet.

### Settled states from one long run each

The settled benches now start from states that `make states` (`renvra/states.py`, `states/renvra.toml`) takes from one run of 12 us (40 us at no load) at each corner, setpoint and load, keeping every node voltage at the last time point. A deck picks its corner's state in its control section from the supply and the temperature, because a deck sees no corner name, and then reloads the circuit with that state. The first version put each corner's initial conditions in an `.if` block, which made ngspice lose the kit's model parameters after the reload (`Undefined parameter [rrdl]`), so each initial condition now picks its value with a conditional expression.

The settled runs showed how far the old preset was off. At SET = 50 and tt the nodes between stages settle at -3.80 V, -2.53 V and -1.27 V, against -3.6 V, -2.3 V and -1.1 V in the preset, and the new divider's internal nodes started at 0 V. From the new states the efficiency bench at -5.0 V finds 8 whole cycles at tt (`signoff sim`, tt), where it found 2 before.

The first drift check also judged VOUT and allowed 10 mV. At -5.0 V the regulation cycles are irregular (0.22 us to 1.95 us at tt), and the cycle means of VOUT and VL2 wander by 12 mV to 14 mV between the first and the last cycles of a settled window, so the check refused a settled run. Whole cycles start and end VOUT at the same crossing, so VOUT can't hand stored charge to the window and is no longer judged. The nodes between stages may move their cycle means by 25 mV, which is 3 pC on 60 pF of node capacitance and up to 60 pF of flying capacitance, under 0.5 % of the charge that 200 uA delivers in the window.

## Attempts on the efficiency rows

Attempts 1, 3 and 4 are the efficiency benches on the schematic, over whole regulation cycles (attempt 3 in a CI run that was interrupted later, attempt 4 in the clean-clone run). Attempt 2 is the supply current of a scratch run from 0.5 us to 1 us after a settled start, not the efficiency bench.

| Attempt | Change | efficiency_5v0 | efficiency_1v2 |
|---|---|---|---|
| 1 | first cut, bare nodes between stages, window 1.5 us to 3 us | 31.4 % | not measured (2 whole cycles) |
| 2 | 60 pF on every node between stages | about 32 % (scratch run, start not settled) | not run |
| 3 | settled start corrected, window 1.5 us to 4 us | 41.7 % (35.1 % at ff_cold) | 39.9 % (34.6 % at ff_cold) |
| 4 | divider and reference started at 62 mV | not measured at tt, 36.4 % at ff_cold | 39.9 % (32.8 % at ff_cold) |

The stage bench puts the overhead at 12.9 pJ per transfer at tt against a 5 pJ budget. The flying-capacitor drivers take about 3.6 pJ (clock generator bench) and the bottom plates about 2.9 pJ. Most of the rest is the charge that the gate-boost path of each input switch moves, about 1 pF swung through twice VDD on every transfer. A smaller boost capacitor with a narrower input switch, and a final driver sized for the floating top plate, are the next steps.

## Open failures from the clean-clone run

These were found in the clean-clone run of revision 63a7b41. Where a later section fixes one, its entry says so.

### The level-shifter pull-up overrides its clamp

The stress bench saw 6.43 V on the gate of stage 1's bypass switch, 0.8 us after EN fell at TRIM 0. The strong pull-up (60 um HV PMOS) drives the gate node harder than the three-diode clamp can hold it at VL + 3 V while VOUT is still near -4.6 V. A clamp sized for the strong pulse, or a pulse that ends before the clamp is reached, is needed. Fixed in the bypass cell's second cut below, and the stress bench at tt now reads 5.30 V (`signoff sim`).

### Parked flying nodes forward-bias the p-well at start-up

In the first 0.2 us after EN is accepted, a stage's parked flying nodes sit at VIN - VDD while its p-well, tied to the stage's own output, is still near 0 V, so the junction takes up to 1.15 V of forward bias. The p-well tie or the order in which a new stage's phases start has to change.

### The bypass latches are not set at a start from 0 V

In the clean-clone run of revision 63a7b41, VOUT rose to +0.6 V in the 2.2 us before EN was accepted in the start-up bench, although reset holds every BYP high. The stress bench saw the stage outputs 0.61 V to 0.81 V above ground in the same interval (fwd_vl1 to fwd_vl4). The latch of the level shifter is set only by the strong pull-up pulse that follows a BYP edge, and the weak hold pull-up cannot overturn a latch that starts the other way. From a start with every node at 0 V the delay chain of the edge detector already looks like a settled high BYP, so no pulse fires and the switch stays off while the load lifts VOUT onto the p-well junctions. A scratch deck of the bypass cell alone at tt, with BYP high from the start and 200 uA into its output, confirmed it: no pulse, the gate at 0.42 V and the output at +0.40 V after 1 us (not committed). The same happens in silicon whenever the latch powers up in the pumping state. A level-sensitive set of the latch, or a BYP edge issued by the sequencer once reset is released, is needed, and it is the first suspect for the slow shallow start-up of finding 24 in the design review. Fixed in the bypass cell's second cut below. With it the stress bench at tt keeps the stage outputs within 6 mV of ground before EN, and the start-up at SET 12 reaches -1.176 V 0.96 us after EN (`signoff sim`), which confirms the suspicion.

### The ripple figure depends on the linear solver

The ripple deck at tt read 88.4 mV with ngspice's default Sparse solver and 66.0 mV with KLU (`signoff sim` of the same revision, run for its CPU time, which KLU cut from 231 s to 158 s). Two direct solvers should agree far more closely on a settled waveform, so the 1 us window still holds the transient of the start that finding 18 of the design review describes. The benches now use KLU for its speed (see Simulation). The ripple figure stays doubtful under either solver until the settled benches prove their own settling.

### The mode step does not settle at ff_cold

At ff_cold VOUT had risen only to -3.35 V 21 us after the step to SET = 12, about three times slower than at the other corners. The sequencer read PUMP in only one half period, and the fix is under Sequencer in ngspice.

### The sweep's steps down needed more time

With 2.5 us per step down, the sweep read -2.35 V at SET 25 (6.2 % error), because a newly enabled stage first has to charge its node. The steps down now last 5 us.

## Bypass switch, second cut

These fixes were simulated on the bypass cell alone (`bypass` bench at tt, ss_hot, ss_cold and ff_cold). The whole-macro stress and start-up benches have not been rerun with the new cell, so `stress_gate` and `stress_pwell_forward` stay in `signoff/pending` until they are.

### The latch was set only by an edge

The first cut set its latch with a strong pulse after each BYP edge, so a latch that started in the pumping state stayed there while BYP was high. With the new start case in the bypass bench (BYP high from time zero, 200 uA into 60 pF, uic), the old cell left its switch gate 0.09 V to 0.43 V above VL, and VL rose to 0.53 V to 0.67 V. The switch side now has a pull-up that stays on for as long as BYP is high, so the bypassed state no longer depends on an edge. Only the pumping side still uses a pulse after BYP falls, and its timer node starts at 0 V, so a start with BYP low gets the pulse as well. VL now stays below 24 mV in the start case at every corner.

### The strong pull-up overpowered the clamp

The 60 um strong pull-ups had to beat 1/0.5 um latch devices whose gates sat on the clamp, and they carried milliamperes into three 1/0.5 um diodes while VL was deep. Bypassed from -5.3 V through 1 kOhm and 300 pF, the old cell put 4.75 V (ss_cold) to 6.78 V (ff_cold) between the switch gate and VL. The pull-ups are now 1.8 V PMOS whose current is limited to 35 uA at ss_cold and 105 uA at ff_cold, the latch devices are 0.42/4 um, and the clamp diodes are 4 um wide. The largest gate-to-VL voltage is now 3.96 V (ff_cold), including a DC sweep of VL from 0 V to -5.4 V in the bypassed state. The pull-up still turns the latch over at ss_cold with a quarter of its current.

### The hold current and the pulse logic leaked into the static current

A pumping stage drew 0.62 uA at tt and 1.06 uA at ff_cold, mostly through the 0.42/8 um HV PMOS hold and the kit gates of the edge detector. The hold is now two 0.42/20 um HV PMOS in series, and the kit gates are gone. The pulse is timed by one starved inverter on a 5 x 5 um MIM capacitor. The static current is 0.07 uA to 0.21 uA over the four corners.

### The set pulse was barely longer than the fall of the gate

With the longer latch devices, the switch gate takes 26 ns to 50 ns to fall to VL after BYP falls, and the first pulse timer (0.42/8 um starved PMOS) gave only 48 ns to 81 ns. The timer PMOS is now 16 um long, which gives 105 ns to 185 ns. The 0.42/20 um size of the 1.8 V PMOS could not be used for it, because its model bin has a negative Pclm at the ss corners and ngspice stops with a fatal error.

## Divider and comparator at mid codes

These entries come from the divider and comparator benches, which now run at SET 12, 25, 32, 38 and 50, and from scratch decks of the divider and comparator alone. No whole-macro bench was run for them.

### The offset in the loop is not kickback

With a static VOUT the kickback offset stays within -1.3 mV to +0.7 mV at every code and corner, and the divider's static error within 0.11 %. A 4 us scratch run at SET 32 and ff_cold, with the 40 MHz decision clock, put the mean of TAP minus VT within 0.03 mV of its operating-point value, so the kick is not rectified into TAP either. The comparator alone is therefore not the source of the tens of millivolts seen in the ff_cold mode step (design review, finding 25).

### C_FF over-gains TAP at mid codes

C_FF is sized for SET 12, so at higher codes TAP first moves by the capacitive ratio and then relaxes to the resistive one, which takes 0.2 us to 1.3 us to come within 10 %. After a 100 mV step of VOUT, TAP overshoots its final change by 47 % to 65 % at SET 25, 78 % to 100 % at SET 32 and 99 % to 118 % at SET 38 (100 % at SET 32 and ff_cold). The old settling figure, the first crossing of 90 %, hid this. The divider bench now also prints band_XX_ns, the time after which TAP stays within 10 % of its final change, and it is 220 ns to 1250 ns at SET 25 to 50.

A bang-bang loop acts on the peaks of TAP, so the over-gained step of each transfer moves the regulation point. In a scratch loop at SET 32 and ff_cold, with the real divider and comparator, 520 pF, 200 uA and a bench current source that takes a fixed charge for each pump decision (about 160 mV of VOUT a transfer), VOUT averaged -3.32 V and TAP sat 30 mV below VT on average. With C_FF shrunk to 0.35 pF, which matches the ratio at SET 32 only, the same loop averaged -3.24 V.

### Shallower code steps leave TAP high

Switching a branch off leaves TAP at its old voltage, and it relaxes to the new value through the same slow path. At ff_cold and VOUT = -3.2 V, a step from CODE 33 to 32 left TAP 24 mV above its final value after 25 ns and 6 mV after 1 us. At a carry the branches that switch on also dump the charge of their own parasitic capacitance, held at VREF, into TAP: from CODE 32 to 31 TAP rose from 62 mV to 151 mV, although its final value is 36 mV, and was still 88 mV after 1 us. While CODE walks down in a mode step, each step therefore makes the comparator pump for up to a microsecond, which fits the 33 mV by which TAP sat above the resistor ratio in the review's run.

### A capacitor across every DAC branch

The first attempt put a MIM capacitor from VREF to every branch node, 80 fF a unit so that each branch has the time constant of R_BOT with C_FF, and removed the 0.81 pF from TAP to VSS. The overshoot fell to within 11 % at every code at ff_cold, but the code step from 32 to 31 then lifted TAP to 0.87 V, because the branches switched on bring their capacitors charged to VREF while the branch switched off takes its charge away. The attempt was dropped and is not in the cell. A code-dependent feed-forward needs branch capacitors that are parked near TAP's voltage while off and moved by their far plate, so that switching a branch on or off moves TAP by its resistive step. TAP's capacitance then also changes 2.6 times across the codes, so VT needs a matching change or both nodes need several picofarads more to keep the kick common-mode.

### The comparator bench ran more than five minutes

With five dividers and six comparators the bench took 5.4 minutes at tt with the default solver. It now uses KLU, bisects over 8 mV either side in 7 steps (0.125 mV resolution), holds each bisection run for 167 ns and takes the decision time at the seventh clock edge, which brings ff_cold to 2.2 minutes. The shorter window moved the kick figures at tt by at most 0.125 mV.

## Clock generator with hand-drawn gates

The kit gates of the clock generator were replaced by hand-drawn static CMOS gates, one instance per device, which cut the cell from 571 to 338 MOSFET instances. Only the logic clock gate (sky130_fd_sc_hd__dlclkp_1) is still a kit cell. The phase lines leave the shared part in whichever polarity lets each stage gate them with a single NAND2 or NOR2, and the enable and toggle registers are transmission-gate latches with weak keepers. These entries were found on the `clockgen` bench and on `stage_rout`.

### The register output fell 1 ns late

In the first cut both latches of each register had 0.42 um transmission gates against 0.42/1 um keepers. A rising input fought the keeper through the weak PMOS of the gate, so the stage enable fell 1.2 ns after CMPCLK rose, against 0.2 ns for a rising enable, and reached the phase gates 2.6 ns after CMPCLK. That is later than the fastest comparator decision. The transmission-gate PMOS is now 1 um, and the enable falls 0.1 ns after CMPCLK rises.

### The first cut kept the old delay lengths

Hand-drawn gates are faster than the kit gates they replace, but the new reset and charge paths have a different number of stages. With the old RC lengths, RA stayed high for 4.6 ns instead of 3.6 ns and CA rose 1.9 ns after RA instead of 1.3 ns at tt. The lengths were set again against the old cell's edges, measured from PUMPD on the same bench.

### A shorter charge delay let CA fall too soon after BA

A symmetric charge delay that gave CA its 1.3 ns after RA also moved the end of CA up, and the gap from the fall of BA to the fall of CA shrank from 1.8 ns to 1.3 ns at tt. The first inverter of the charge delay now has a low threshold, so the delay is longer for the end of CA than for its start. The gap is 1.9 ns at tt (1.1 ns between the 10 % and 90 % points, against 0.94 ns before).

### The NOR2 into the charge driver cost energy

The second cut gated CA with a NOR2 that drove the 48/16 um inverter directly. Its slow series pull-up raised the driver energy on the `clockgen` bench from 4.47 pJ to 4.72 pJ per stage and transfer at ff_cold, and the `stage_rout` energy from 12.83 pJ to 13.29 pJ at tt. CA is now gated by a NAND2 ahead of the three inverters of the old chain, which brought the `stage_rout` figure to 13.06 pJ at tt. A third attempt, long-channel first inverters in every RC delay to cut their crowbar current, gave 13.10 pJ and made the delays uneven between edges, so it was dropped. The final cell gives 13.07 pJ at tt, still 0.24 pJ above the kit-cell version, and 18.66 pJ at ff_cold, where the `stage_transfer_energy` row is judged, against 18.8 pJ before.

### The reset-to-boost gap shrank at the slow corners

With the first sizes of the reset gates, the gap from the end of RA to the start of BA (10 % points) was 1.87 ns at tt but only 1.04 ns at ss_hot and 1.27 ns at ss_cold, against 1.61 ns and 1.78 ns with the kit cells. The 2 um reset NAND2 drove 100 fF of line and four NOR2, and the 1.3 um pull-down of each RA gate left a slow tail on RA. Both slow down at low supply while the RC delays shrink at the low resistor and capacitor corner. The reset NAND2 is now 3/4 um, the RA pull-down 2 um and the boost delay 86 um long. The gap is now 1.63 ns at ss_hot, 1.89 ns at ss_cold, 2.32 ns at tt and 3.24 ns at ff_cold (2.36 ns before), so BA starts later in the transfer at the fast corner.

### Latches at the operating point

The operating point can leave a register's master latch at its midpoint (0.64 V in one run, with 188 uA through the keepers), or resolve it either way. The transient settles it within about 10 ns, and the first CMPCLK low period loads CLKEN. In the final `clockgen` runs the enable registers come up set at tt, ss_hot and ss_cold and clear at ff_cold, while the kit register came up clear at tt. Where the comparator asks to pump before the first clock edge, every stage can then start a transfer in that first half period. The whole-macro benches have not been run with this cell.

## Feed-forward that follows the code

Every DAC branch now carries its own MIM capacitor, about 75 fF per unit, from its branch node to a far plate that a PMOS holds at VREF while the branch is on. The capacitive ratio at TAP then follows the resistive one at every code, and C_FF (0.91 pF) stands for the 11.38 units of R_BOT. The 0.81 pF from TAP to VSS is gone. The switch gate closes at once through a small PMOS and opens through 0.4 MOhm and 40 fF, about 30 ns. When a branch turns off, its far plate is pulled to VSS while the switch still conducts, which moves TAP by the branch's resistive step, and the plate returns to VREF through 0.5 MOhm once the switch is open. An off branch rests with both plates at VREF, so it brings no charge when it closes. The static divider current is unchanged (idiv_ua 5.06 uA at -5.0 V, `signoff sim ... divider --corner tt`). The cell grew from 6 to 48 MOSFETs in the branches, with 30 passive devices.

With these sizes, band_XX_ns is 0.96 ns to 1.56 ns at SET 12 to 50 at tt, ss_hot, ss_cold and ff_cold, and the overshoot of TAP after a 100 mV step is at most 17 % (SET 50, ss_cold), against 161 % before (`signoff sim signoff/renvra.toml divider --corner C`).

### Weak holds and a latch that resolved in the divider bench

The first sizes held each far plate with 0.21 um of PMOS per unit, about 3 ns with its capacitor, and used 80 fF per unit. The divider bench at tt then read band_12_ns 1065 ns, band_25_ns 976 ns, band_32_ns 647 ns and band_38_ns 738 ns, with 26 % to 89 % overshoot. Two causes were found in scratch decks of the same bench. The holds let TAP jump by the ratio of C_FF alone for a few ns, and the held comparator, released from the operating point with its latch at the midpoint, resolved about 40 ns into the run and kicked TAP by 7 mV. The holds are now 0.84 um per unit (about 0.7 ns), the capacitors 3 % under the exact unit for the 0.2 pF that the branch lines and the comparator add at TAP, and the divider bench starts the held comparator with a settled decision, as the comparator bench already did. The old cell read the same figures with and without that start, because its latch never resolved.

### The kickback followed the capacitance at TAP

The capacitance at TAP now grows from about 2.1 pF at SET 12 to 4.9 pF at SET 50, while VT kept its fixed 1.84 pF. The comparator bench at tt read kick_12_mv -2.8 mV and the other four codes beyond the -8 mV edge of its search (`signoff sim signoff/renvra.toml comparator --corner tt`). Each branch now also switches a capacitor onto VT with the same gate, and the fixed VT load fell to 1.1 pF. With VT capacitors equal to the branch capacitors the figures were -0.06 mV, -1.81 mV, -1.94 mV, -2.19 mV and -2.19 mV at SET 12, 25, 32, 38 and 50 (tt), because TAP also carries the line and junction load of each branch. With VT capacitors 15 % larger they are +1.06 mV, -0.69 mV, -0.94 mV, -1.19 mV and -1.31 mV at tt. At ff_cold the same cell reads +0.81 mV, -1.44 mV, -1.81 mV, -2.06 mV and -2.19 mV, so SET 38 and 50 miss the 2 mV limit there, and the VT load of the larger branches needs a few per cent more. The comparator bench was not run at ss_hot and ss_cold. The plate of an off VT capacitor keeps its charge through its open switch, so in silicon its leakage decides the small step that VT takes when the branch closes again.

### The kick offset moved with the corner

The cell above, run at ss_hot, read +1.31 mV, -0.19 mV, -0.31 mV, -0.56 mV and -0.69 mV at SET 12, 25, 32, 38 and 50, so the corners spread the high codes by about 1.5 mV and SET 12 by only 0.5 mV (`signoff sim signoff/renvra.toml comparator --corner ss_hot`). A larger VT capacitor raises the figure at every code by about the same amount, while a smaller fixed VT load lowers SET 12 most, because the total at VT is smallest there. Fitting both to the tt and ff_cold runs gave VT capacitors with 1.22 times the side of the branch capacitor (about 1.5 times its value) and a fixed load of about 0.7 pF (two 13.2 um squares). This fourth attempt reads as follows (`signoff sim signoff/renvra.toml comparator --corner C`).

| Corner | SET 12 | SET 25 | SET 32 | SET 38 | SET 50 | tdec_ns |
|---|---|---|---|---|---|---|
| tt | +0.69 mV | +0.31 mV | +0.19 mV | -0.06 mV | -0.19 mV | 1.51 |
| ss_hot | +0.94 mV | +0.81 mV | +0.69 mV | +0.56 mV | +0.44 mV | 2.17 |
| ss_cold | +0.56 mV | +0.44 mV | +0.44 mV | +0.31 mV | +0.19 mV | 2.52 |
| ff_cold | +0.31 mV | -0.31 mV | -0.44 mV | -0.69 mV | -0.94 mV | 1.10 |

Every code now keeps at least 1.06 mV of the 2 mV limit at every corner. The change touches only the capacitors on VT, so the divider bench was not rerun for it.

### Steps of the code

A scratch deck (not committed) held VOUT at -3.2 V through 520 pF and walked CODE 33, 32, 31, 30, 29 with 1 us per code at tt. The error of TAP against its value 1 us later is listed below, for the old and the new cell.

| Step | Old cell, 25 ns | Old cell, 300 ns | New cell, 25 ns | New cell, 300 ns |
|---|---|---|---|---|
| 33 to 32 | +19.6 mV | +9.9 mV | +1.3 mV | +1.0 mV |
| 32 to 31 | +63.2 mV | +50.0 mV | -0.5 mV | +17.0 mV |
| 31 to 30 | +41.5 mV | +22.0 mV | +17.0 mV | +10.7 mV |

A single step now lands within about 1 mV. The carry from 32 to 31 still leaves TAP about 17 mV high for a microsecond, and the tail of the step from 31 to 30 is the same error. Each res_high_po segment of a branch carries about 50 fF of its own capacitance to the substrate, so the 11.4 MOhm unit branch is a line of about 1.6 pF. An off branch rests at VREF along its whole length, and when it closes its line drains into TAP over several microseconds. Only the small branches (bits 0 to 2) are slow enough to matter. A fix needs the off lines held near their conducting profile, which costs reference current, and it is not built.

In the same deck, a start-up step from CODE 50 to 12 with VOUT at 0 V leaves TAP 231 mV below its resistive value after 25 ns, relaxing with about 1 us, where the old cell left it 214 mV above. The far plates of the branches that open are pulled to VSS, while TAP sits near 0.6 V at that moment, so the departing capacitors take too much charge. A low TAP only delays the pump, so the start-up at SET 12 now arrives without overshoot (see the review table for the run).
## Stage layout

### Stacked MIM contacts crossed

The first stacked pair put the upper cap exactly over the lower one. Magic's full rules refused the metal 4 to metal 5 cap contact over the metal 3 to metal 4 one (cap2m.8), and the upper cap's metal 4 plate covered the lower cap's bottom-plate contact, which would short CA to FA. Each cap's contact now covers 45 % of the unit, on opposite sides, and the upper cap sits 1.9 um to the left, so its metal 4 ends 0.58 um short of the bottom-plate contact.

### The boost capacitor's strap missed its top plate

With the contact on 45 % of the unit, the upper cap's metal 5 plate covers only that part, and the straps were dropped at the middle of the whole unit. LVS found GA and GB open, while the larger units happened to meet their strap. The script now computes the plate over the contact and drops every strap and column bar there.

### The substrate ring's thick-oxide layer was too narrow

The kit's HV substrate guard ring gave a thick-oxide (hvi) band 0.54 um wide, which the KLayout deck refuses (hvi.1, 0.6 um) and Magic's rules accept. The ring's diffusion is widened to 0.4 um on each side by the script.

### A lone gate pad under the metal 1 area rule

XPYD (0.15 um long) left its lower gate contact as a metal 1 pad of less than 0.083 um2 (m1.6). Every transistor now gets a metal 1 bar over its lower gate pads, as over its upper ones.

### Inner probes lost in the extracted stage

The settled start and the stress bench named inner nets as in the schematic (xdut.xstage1.xpump.a). signoff renamed such probes in the stage bench, whose deck instantiates the stage itself, but not in the whole-macro decks, where the stage sits inside `renvra`, so ngspice ignored every initial condition of the settled start there with a warning. `benches/settled.py` and `benches/stress.sp` now name the nets of the flat extracted netlist (xdut.xstage1.xpump_a). A run with `--schematic` ignores those initial conditions in turn.

### Initial conditions of the stage bench

The stage bench names its initial conditions as in the schematic (xstage.xpump.a), while the extracted stage calls the net xstage.xpump_a. Because the deck instantiates the stage itself, signoff rewrites the names before each run on the extracted stage, and it voids a run in which ngspice warns of an initial condition on a node that does not exist. Both were checked at tt. The decks that `signoff sim signoff/stage.toml stage_rout --corner tt` and the same command on `signoff/renvra.toml` ran hold the rewritten names, and their logs carry no such warning. A 100 ns copy of the bench with one made-up node added to its `.ic` line was voided with "IC on non-existent node - xstage.xpump_nosuch, ignored", and the same copy without it ran. The bench is unchanged. A run of the deck by hand on the extracted netlist gets no rewrite, so its flying nodes start at 0 V.

### The drawn wiring raised the parasitic ratio

On the extracted stage the stage bench gives 4.06 % at tt against 3.50 % on the schematic, and 12.6 pJ per transfer against 10.0 pJ. Each flying node carries about 0.11 pF of drawn wiring to VSS, VOUT, VIN, its bottom plate and the other node, and each middle node 0.11 pF to VSS, while each bottom plate has 0.51 pF to VSS. Where that capacitance sits in the drawing is not broken down yet, and it is not mended.

### The reset and boost nodes lost their swing to the drawn wiring

The first drawing of the toggle-drive cell passed DRC and LVS, but the extracted stage gave 1832 Ohm and 12.1 % at tt, against 801 Ohm and 2.03 % on the schematic (`signoff sim signoff/stage.toml stage_rout --corner tt`, with and without `--schematic`). In that drawing HA carried 42 fF of wiring and GA 43 fF. The reset capacitor is now 60 fF and the boost capacitor 0.24 pF, so the wiring took a large share of both pulses. In a copy of the tt deck that saved the inner nodes, HA peaked at 1.24 V instead of 1.71 V, MXA left GA 0.35 V below A before the boost, and GA reached 1.25 V instead of 1.50 V. The input switch then left A 0.22 V above VIN after each rise.

The reset and gate-tracking switches now sit next to the axis, and the HA, HB, GA and GB tracks run 0.4 um wide at the foot of the channel. HA now carries 28 fF (4 fF of it to its own middle plate) and GA 40 fF (14 fF of it to its own middle plate). The stage then gives 1114 Ohm and 3.47 % at tt and 689 Ohm and 2.48 % at ff_cold, but 1828 Ohm and 39.8 % at ss_hot and 1868 Ohm and 38.4 % at ss_cold (`signoff run signoff/stage.toml`). Most of what remains on HA is coupling to the substrate under the channel and to the p-well, which the drawing cannot remove. The reset and boost capacitors of the pump cell must be sized for the drawn load, which is a change to the cell, and the row stays open.

### Reset and boost capacitors for the drawn load

Two changes to the pump cell were tried against the slow corners of the extracted stage (`signoff sim signoff/stage.toml stage_rout`). A reset capacitor of 0.12 pF instead of 60 fF gave 1772 Ohm and 23.3 % at ss_hot and 1491 Ohm and 38.7 % at ss_cold. A boost capacitor of 0.36 pF instead of 0.24 pF on top of it gave 1421 Ohm and 26.8 % at ss_hot, where the schematic of the same cell gives 1107 Ohm and 7.5 % (`--schematic`). Both changes are kept. Even at 100 uA the extracted stage delivers -1.04 V at ss_hot against -1.39 V on the schematic, so a loss remains that the reset and boost sizes do not explain, and it has not been traced. With the drawing's own attempt (the gate and reset tracks moved to the foot of the channel) these are three recorded attempts on the output-resistance rows.

### The extracted stage does not reach -5.0 V at ss_hot

The settled run of the whole macro at SET = 50, 200 uA and ss_hot (`make states`, extracted stage) ended at -3.6 V, with the loop pumping at every decision, and the efficiency bench there found no whole regulation cycle (`signoff sim signoff/renvra.toml eff_5v0 --corner ss_hot`). Four extracted stages at 1421 Ohm, each losing 27 % of VDD at no load, reach only about -3.6 V at 200 uA from 1.62 V. At ss_cold the same stage regulates, at 28.9 % efficiency over 34 whole cycles, and at ff_cold it gives 45.2 %. The loss at light load that the schematic does not show (under Reset and boost capacitors for the drawn load) is the first thing to trace, and the rows that need -5.0 V at ss_hot are listed in `signoff/pending`.

### The slow-corner loss traced to the gate-tracking switch

The stage bench at ss_hot was rerun in two scratch copies that saved the inner nodes of branch A, one with the extracted stage and one with the schematic (`signoff sim signoff/stage.toml stage_rout --corner ss_hot`, with and without `--schematic`, each deck cut to 2 us). Over 1.4 us to 2 us at 100 uA the extracted stage held VOUT at -1.04 V and the schematic at -1.38 V, from the same start.

- When CA falls, A falls by about VDD and GA has to follow it through MXA, whose gate HA then sits at VIN, so its drive is only VIN - A. On the extracted stage GA stayed 0.73 V, 0.37 V and 0.12 V above A 1.5 ns, 3 ns and 4.5 ns after the fall, against 0.66 V, 0.06 V and 0 V on the schematic. While GA lags, the input switch conducts backwards from VIN into the delivering node.
- The rising node then started higher and the input switch, with its gate 1.16 V above VIN and its body 1.05 V below, pulled A only from 0.55 V to 0.47 V above VIN in the half period (0.21 V to 0.13 V on the schematic). The input switch has almost no overdrive at ss_hot either way.
- The loss feeds itself: a shallower output leaves MXA less drive, and the drawn HA (28 fF of wiring, a reset pulse of 1.30 V against 1.59 V) was enough to start it on the extracted stage.

Scratch copies of the extracted netlist with one change each gave these outputs at 100 uA, ss_hot (same deck): boost capacitor 1.5 times larger -0.954 V (worse, more charge on GA for MXA to pull), MXA 16 um -1.286 V, reset capacitor 0.24 pF -1.189 V, MXA 24 um -1.353 V, MXA 16 um with 0.24 pF -1.364 V, MXA 32 um with 0.24 pF -1.408 V.

The cell and the drawing were then changed together, and each was checked with `signoff run signoff/stage.toml` (DRC, LVS, extraction and the stage bench at the four corners):

| MXA, reset capacitor | tt | ss_hot | ss_cold | ff_cold | VOUT at 300 uA, ss_cold | DRC, LVS |
|---|---|---|---|---|---|---|
| 8 um, 0.12 pF (before) | 880 Ohm | 1421 Ohm, 26.8 % | 1213 Ohm, 37.1 % | 687 Ohm, 12.9 pJ | -0.655 V | clean |
| 24 um, 0.12 pF | 780 Ohm | 1494 Ohm, 9.2 % | 1777 Ohm, 19.2 % | 664 Ohm | -0.776 V | clean |
| 32 um, 0.24 pF | 766 Ohm | 1114 Ohm, 7.3 % | 1348 Ohm, 12.9 % | 665 Ohm | -1.007 V | clean |
| 48 um, 0.24 pF | 762 Ohm | 1082 Ohm, 7.7 % | 1479 Ohm, 12.4 % | 663 Ohm | -0.976 V | clean |
| 32 um, 0.36 pF (kept) | 765 Ohm | 1033 Ohm, 7.1 % | 1204 Ohm, 11.5 % | 666 Ohm, 12.0 pJ | -1.072 V | clean |
| 32 um, 0.54 pF; 40 um, 0.48 pF | | | | | | LVS mismatch, not pursued |

The percentages are the loss of VDD at no load (alpha). The output resistance is a difference between 100 uA and 300 uA, so it rises where the light-load point improves more than the heavy one (24 um at ss_cold); the output at 300 uA is the figure that the deep setpoint needs. With the kept sizes the output resistance misses its 1200 Ohm limit only at ss_cold, by 4 Ohm. The energy per transfer at ff_cold fell from 12.9 pJ to 12.0 pJ, because less charge flows backwards through the input switch. The two larger reset capacitors did not fit between the arrays as drawn: LVS found a mismatch, which was not traced, and the rows use the 0.36 pF cell.

With the kept cell, the settled run of the whole macro at SET = 50 and 200 uA ended at -4.985 V at ss_hot and -4.977 V at ss_cold (`make states`), against -3.6 V at ss_hot before. From those states the efficiency bench gives 48.6 % at ss_hot over 13 whole cycles (`signoff sim signoff/renvra.toml eff_5v0 --corner ss_hot`), the trim bench 0.34 % (`trim --corner ss_hot`) and the start-up bench 8.36 us (`startup --corner ss_hot`).

### The p-wells of the pump and the bypass

The pump devices sit in their own isolated p-well at PWELL and the bypass devices in theirs at VOUT, inside one deep n-well. An n-well bar with its own n+ tap at VDD splits the two, and it joins the ring at both ends. Its n+ diffusion must run into the ring's diffusion, because a bar that stopped 0.3 um short broke the tap spacing (diff/tap.3) and the tap's contact overlap (licon.7). The drawn pump p-well is 153 um by 16 um (2,440 um2, 338 um of edge) and the bypass p-well 111 um by 16 um (1,776 um2, 255 um of edge). The forward-only diodes of `stage_wells` take these drawn areas.

### Split p-wells and strapped rings

Each input switch and its gate-tracking switch now sit in a p-well at their flying node (The input switch in a well of its own). The layout script draws an n-well bar tied to VDD wherever the body net changes along the row, so the row holds, outward from the axis on each side, the reset-pulse pair on PWELL, the A or B well, and the output switch with the well selector on PWELL, then the bypass well at VOUT. The three PWELL wells cover 1,835 um2 with 326 um of edge, read from the drawing (deep n-well less n-well), and `stage_wells` takes these values. The deep n-well ring, the bars and the substrate ring were tapped only in local interconnect and tied at two corners (design review, finding 29). Each now carries metal 1 with a contact about every 0.36 um and is tied to its track at both ends and at most 48 um apart along the top side. `layout/ring_check.py` reads the longest stretch of any ring without a contact, 0.705 um, against the 3 um of `stage_ring_contact_gap`. A copy of the drawing with 10 um of contacts removed from the bottom side read 10.63 um, and the drawing before the straps failed the check, because its bar had no contact. Folding each flying-capacitor array into seven columns (six of five units and one of three) shrank the box from 478 um by 466 um to about 582 um by 268 um. The longer plate straps cost about 0.1 point of alpha and 0.17 pJ per transfer on the extracted stage (`signoff run signoff/stage.toml`, three columns against seven, with the 40 um input switches).

### The mode step with the new divider

`modestep` was run with the cell before the held branches at tt (`signoff sim signoff/renvra.toml modestep --corner tt`) and, with the larger VT load, at ff_cold (`--corner ff_cold`). Its waves were read against the resistive value of TAP, ((CODE + 0.62) VREF + 11.38 VOUT) / (CODE + 12), averaged over each 0.5 us.

| Figure | tt | ff_cold |
|---|---|---|
| worst_error_pct | 8.43 % | 15.48 % |
| error_deep (0.9 us to 1.5 us) | 8.43 % (-5.42 V) | 15.48 % (-5.77 V) |
| error_shallow (22.4 us to 23 us) | 0.92 % (-1.211 V) | 0.11 % (-1.199 V) |
| CODE reaches 12 | 17.2 us | 18.35 us |
| TAP above its resistive value during the walk (0.5 us means) | 15 mV to 67 mV, 32 mV overall | 11 mV to 83 mV, 37 mV overall |
| VOUT below the target of the present code | 0.16 V to 0.35 V, 0.23 V overall | 0.13 V to 0.44 V, 0.29 V overall |

The finding of the design review, a loop held near -3.4 V at CODE 32, is gone at both corners: CODE walks down to 12 without a stall, and VOUT settles within 1 % of -1.2 V. The deep window fails for a reason outside the loop. The settled start of `benches/settled.inc` gives initial conditions only to TAP, VT, the trim tap and the R_BOT taps, while the branch nodes, far plates, VT loads and resistor lines of the new divider start at 0 V under `uic`. When the logic preset loads CODE 50 at 1 ns, the far plates rise to VREF and lift TAP to 0.95 V (tt), so the loop pumps without a break for about 1.5 us and VOUT falls to -5.55 V at tt and -5.99 V at ff_cold before the step. The generator of the settled start has to set these nodes for the settled code.

During the walk TAP stayed well above its resistive value, most of all just after the carries from 32 to 31 and from 16 to 15, so the comparator fired while VOUT was still a few tenths of a volt deeper than the target of the present code. This is the carry error of the entry above, accumulated over steps that come every 0.3 us to 0.5 us, faster than the lines relax.

### Held line ends for the small branches

Bits 0 to 3 now use a branch that holds both plates of its capacitor and the end of its line at VSS while it is off. The far plate is pulled to VSS by one NMOS on CODEB, so it still moves TAP by the branch's step before the slow gate opens the switch, and it stays there. A second NMOS holds the branch node at VSS, driven by an inverter on the switch gate whose pull-down is an LVT device with a weak PMOS load. The hold reaches its own threshold when the switch gate has fallen to 0.58 V (tt) or 0.60 V (ff_cold), with the switch nearly off, and an off node then sits at 5 mV (bit 3, tt) or less (scratch deck below). The line of an off branch then runs from VREF to 0 V instead of resting at VREF, so it differs from its conducting profile only by TAP's own voltage at the near end. The 0.5 MOhm return resistor of these four branches is gone, and each gained one MOSFET (four in the cell). Bits 4 and 5 keep the plain branch, because their lines are one and two segments long. The cost is the current of every held branch that is off, 0.1 uA per unit. The reference current at SET 50 and -5.0 V rises from 6.06 uA to 7.43 uA at tt (iref_ua), while idiv_ua stays 5.06 uA.

A scratch deck (not committed) held VOUT at -3.2 V through 520 pF, kept the comparator in evaluate, and stepped CODE 33, 32, 31, 30, 31, 32 with 3 us per code. The table gives TAP against its value 2.95 us after each step, at 300 ns (tt and ff_cold).

| Step | Before, tt | Held, tt | Before, ff_cold | Held, ff_cold |
|---|---|---|---|---|
| 33 to 32 | +2.0 mV | +0.5 mV | +1.1 mV | -0.1 mV |
| 32 to 31 | +46.3 mV | +4.6 mV | +43.5 mV | +8.5 mV |
| 31 to 30 | +7.3 mV | +2.4 mV | +9.4 mV | +2.5 mV |
| 30 to 31 | +10.8 mV | -5.1 mV | +7.1 mV | -3.3 mV |
| 31 to 32 | +4.3 mV | -2.5 mV | +3.5 mV | -3.4 mV |

For the old cell the reference itself was still high after the carry (40.6 mV against 35.9 mV at tt), so its error is larger than listed. The held branch now brings slightly too little charge when it closes, because its line end starts at 0 V rather than at TAP.

The divider bench meets every row at tt, ss_hot, ss_cold and ff_cold with the held branches (error within -0.112 %, settle and band at most 1.56 ns, overshoot at most 17.4 % at SET 50 and ss_cold, `signoff sim signoff/renvra.toml divider --corner C`). The comparator bench reads the kick offsets below (`signoff sim signoff/renvra.toml comparator --corner C`).

| Corner | SET 12 | SET 25 | SET 32 | SET 38 | SET 50 | tdec_ns |
|---|---|---|---|---|---|---|
| tt | +0.69 mV | +0.31 mV | +0.19 mV | -0.06 mV | -0.19 mV | 1.50 |
| ss_hot | +0.94 mV | +0.81 mV | +0.69 mV | +0.56 mV | +0.44 mV | 2.17 |
| ss_cold | +0.56 mV | +0.44 mV | +0.44 mV | +0.31 mV | +0.19 mV | 2.53 |
| ff_cold | +0.19 mV | -0.31 mV | -0.56 mV | -0.81 mV | -0.94 mV | 1.11 |

These equal the figures without the held branches within one step of the search (0.125 mV), so every code still keeps at least 1.06 mV of the 2 mV limit.

With the held branches `modestep` reads as follows (`signoff sim signoff/renvra.toml modestep --corner tt`, and `--corner ff_cold`).

| Figure | tt | ff_cold |
|---|---|---|
| worst_error_pct | 8.44 % | 15.48 % |
| error_deep (0.9 us to 1.5 us) | 8.44 % (-5.42 V) | 15.48 % (-5.77 V) |
| error_shallow (22.4 us to 23 us) | 0.76 % (-1.209 V) | 2.04 % (-1.225 V) |
| VOUT mean from 19.5 us to 23 us | -1.204 V | -1.200 V |
| CODE reaches 12 | 17.9 us | 18.3 us |
| TAP against its resistive value during the walk (0.5 us means) | -19 mV to +10 mV, -4.5 mV overall | -8 mV to +31 mV, +3.3 mV overall |
| VOUT below the target of the present code | 0.03 V to 0.21 V, 0.11 V overall | 0.06 V to 0.35 V, 0.19 V overall |

The carry error no longer builds up during the walk, and VOUT follows the code about twice as closely. The deep window still fails because of the settled start described above. The shallow window holds only about six transfers at ff_cold, so its mean moves with the phase of the limit cycle: the two ff_cold runs read 0.11 % and 2.04 %, while their means from 19.5 us to 23 us are -1.217 V and -1.200 V. The start-up at SET 12 with the held branches peaks at 1.231 V and settles in 2.04 us (`signoff sim signoff/renvra.toml startup_12 --corner tt`), against 1.223 V and 2.16 us before.

The comparator's decisions were read from the same waves, with TAP minus VT taken 4 ns before each rise of PUMP, just ahead of the clock edge and its kick. At SET 12 these decisions sit at +2.7 mV (tt) and +2.6 mV (ff_cold) on average. At codes 20 to 38 they sit at -13 mV to -18 mV (tt) and -35 mV to -44 mV (ff_cold), and at codes 30 to 38 and tt decisions to skip were seen up to -12.5 mV and decisions to pump from -19 mV. The comparator bench puts the threshold within 1 mV at SET 25, 32 and 38 with the same divider and a static VOUT, so an in-loop offset remains at mid codes that neither block bench shows. It was not traced further. In the loop the clock edge drops TAP by about 25 mV and VT by about 12 mV at tt, so the kick with the macro's own comparator clock and the VT loads of recently switched branches are the first suspects.

### TAP dips below ground at a carry

In the same waves TAP fell below -0.1 V for about 2 ns at the carries toward a shallower code (48 to 47, 32 to 31, 24 to 23, 16 to 15). At 32 to 31 it reached -0.32 V at tt with the cell before the held branches, and -0.34 V (tt) and -0.46 V (ff_cold) with them. That forward-biases the n+ junctions of the branch switches at TAP, which the stress_tap row keeps above -0.1 V, but the stress bench runs only start-up and EN low and did not see it. The scratch deck shows the same with ideal code edges: TAP reaches -0.26 V (tt) and -0.31 V (ff_cold) 0.8 ns after the step from 32 to 31, because the far plate of bit 5, pulled through 5.04/0.15 um devices, loses its charge before the closing branches bring theirs through their rising gates. With 0.5 um pull devices in bits 4 and 5 the dip is -63 mV (tt) and -55 mV (ff_cold), and TAP instead rises for about a nanosecond to +252 mV (tt) and +188 mV (ff_cold), against +69 mV before. A length of 0.3 um gave -136 mV and -121 mV. The opposite carry, from 31 to 32, still takes TAP to -0.33 V (tt) and -0.31 V (ff_cold), because there the large branch closes while four small ones open. CODE makes that step only when it jumps deeper, which the mode step does not do. The divider and comparator benches hold their code still, so they do not exercise the pull. The divider and comparator benches at tt give the same figures as before this change (`signoff sim signoff/renvra.toml divider --corner tt`, and `comparator --corner tt`), and they were not rerun at the other corners.

With the longer pull devices `modestep` reads as follows (`signoff sim signoff/renvra.toml modestep --corner tt`, and `--corner ff_cold`).

| Figure | tt | ff_cold |
|---|---|---|
| worst_error_pct | 8.45 % | 15.51 % |
| error_shallow (22.4 us to 23 us) | 0.60 % (-1.207 V) | 0.20 % (-1.202 V) |
| VOUT mean from 19.5 us to 23 us | -1.208 V | -1.205 V |
| CODE reaches 12 | 17.75 us | 19.4 us |
| TAP against its resistive value during the walk (0.5 us means) | -19 mV to +16 mV, -4.1 mV overall | -7 mV to +25 mV, +3.4 mV overall |
| TAP below -0.1 V after the step | -120 mV at 24 to 23 | -105 mV to -144 mV at 48 to 47, 40 to 39, 32 to 31, 24 to 23 and 16 to 15 |

The dip at 32 to 31 fell from -0.46 V to -0.11 V at ff_cold. The carries at which bit 3 opens (40 to 39 and 24 to 23) are now the deepest, because the held branch of bit 3 still pulls its far plate through a 1.26/0.3 um device. The stress_tap limit of -0.1 V is therefore still exceeded in the mode step at ff_cold, by up to 44 mV, and at tt by 20 mV. The comparator still decides to pump at codes 13 to 50 with TAP 16 mV to 19 mV (tt) and 28 mV to 38 mV (ff_cold) below VT just before the clock edge, as in the runs above.

## Benches that lost their figures in the clean-clone run

### The trim window held too few cycles

In the clean-clone run of revision a9e5421 the trim bench gave a figure only at ss_cold and in one of the eight mismatch samples: the other runs found 0 to 2 whole regulation cycles where 3 are needed. Each run averaged from 0.5 us to 2 us after a start from the settled state at TRIM 16. A trimmed code moves the target by 0.4 % of 5.0 V a step, and the 200 uA load takes about 0.7 us to carry 80 mV on C_OUT while the pump skips, so at code 20 (tt) the first cycle began at 1.19 us. At mid-code the same window held 7 cycles. The runs now last 3.5 us and average from 1.5 us (`renvra/trim.py`); at tt this gives 0.80 % with code 20 on the earlier cell (`signoff sim signoff/renvra.toml trim --corner tt`).

### Cycles lost to a drifting output

The posts found regulation cycles at the falling crossings of VOUT's mean over the whole window. An output that drifts by about its own ripple crosses that mean only near the middle of the window, which is the likely reason why four of the eight mismatch samples of the trim bench gave no figure. The level crossed is now VOUT's mean over two cycles around each point, a cycle being the median time from one top of VOUT to the next, and a top counts once VOUT has fallen from it by the same hysteresis as before (`renvra/cycles.py`). The drift check on the nodes between stages is unchanged. On the waves of `signoff sim signoff/renvra.toml eff_1v2 --corner tt` the old edges give 13 whole cycles and 48.96 %, and the new ones 33 cycles and 49.00 %.

Note that the new edges sit at the local mean, so VOUT at the first and the last edge differs by its own slow wander, -10.2 mV in that run. On C_OUT and the load capacitor that is about 5 pC, or 0.7 % of the output energy of the window. The reason given under Settled states from one long run each for leaving VOUT out of the drift check therefore holds only for a steady output, and this part is not judged. With the new edges `signoff sim signoff/renvra.toml trim --corner tt --samples 8` read 0.347 %, 0.458 %, 0.301 % and 0.591 % in samples 1, 3, 4 and 5, so samples 4 and 5 now give a figure. Sample 2 still gives none: in its trimmed run VOUT swings by about 110 mV with a period near 1.5 us, while one transfer moves it by 20 mV, so the hysteresis of a quarter of the window's 122 mV span (30 mV) sees only the slow swing, and the window holds 2 whole cycles of it. Samples 6 to 8 were stopped before they finished.

### The comparator bench lost the planted fault at ff_cold

The threshold search covered +-8 mV. With the planted buffer fault the thresholds at ff_cold fell outside it, so the bench printed no figure, the row had an error instead of a miss, and signoff did not count the fault as caught. The search now covers +-16 mV in 8 halvings, the same 0.125 mV step; with the fault applied to a copy, ff_cold reads -8.19 mV at SET 12 (the row that the fault names) to -9.31 mV at SET 50 (`signoff sim signoff/renvra.toml comparator --corner ff_cold`), and the unchanged comparator at tt reads -0.19 mV to +0.69 mV at the five codes (`comparator --corner tt`).

With the 6/1 um input pair (The comparator's decision energy) the fault moved the thresholds at ff_cold to about -16 mV, past the search, and the comparator at SET 50 then pumped at 1 mV beyond its threshold, so the decision check quit the run and its thresholds went with it. The search now covers +-32 mV in 9 halvings, and the bench checks the two decisions before it measures their edges, because a failed measure voids every figure of the run. A wrong decision now leaves only the decision time unprinted. With the fault on a copy, ff_cold reads -15.44 mV at SET 12 to -16.44 mV at SET 50 and prints no decision time, and the unchanged comparator reads the same kickback figures as before the change at tt and ff_cold (`signoff sim signoff/renvra.toml comparator --corner tt,ff_cold`).

### The start-up bench restarted its logic when VOUT never crossed

In the clean-clone run of revision 35556fd the start-up at ss_cold never reached -4.9 V in its 12.5 us, so the first run ended without the crossing, and the bench's `resume` for the window after the crossing started a second run. ngspice cannot reuse the co-simulated sequencer in a second run ("This VVP simulation has already run and can not be reused"), so the logic stopped, the bypass switches opened, and the waves written at the end showed VOUT at +0.67 V, one junction above VSS. The bench printed no figure, which was right, but its waves described a run that never happened. The bench now stops after the first run when it ends without the crossing, prints the output at 12.5 us, writes the waves of that run and exits with 1. The same run also showed that at tt and TRIM 16 the output settles at a mean of -5.087 V with its lowest point at -5.130 V, outside the 2 % band: the untrimmed output at tt sits 1.75 % deep (trim bench), and the ripple adds half its height. The bench runs at mid-code; a run at the corner's own trim code is not built.

## Where the power goes at -1.2 V

The efficiency_1v2 row runs one stage at SET 12 with a 200 uA load from its settled state. Its input power was split from the runs of `signoff sim signoff/renvra.toml eff_1v2 --corner ff_cold --samples 0` (36.5 %) and `--corner tt` (49.0 %). Four analysis copies of each run's deck were also simulated, and none of them is part of the project. The first is the signoff deck with event nodes and the stage-1 pull-up drain currents saved, whose waveforms match the signoff run's exactly, so its counts belong to the row's own figure. The second puts a zero-volt source in series with the supply pin of every block, of each group inside the clock generator, and of the flying-capacitor pull-ups. It runs on Sparse, because KLU took about four times as long with the sources, and it regulates along a different path (37.3 % at ff_cold, 48.8 % at tt), so it gives energies per event rather than counts. Two short copies have no transfers (TRIM 31, no load, measured from 0.45 us to 0.98 us) or the clock stopped (leakage, from 0.2 us to 0.4 us).

| Events | ff_cold | tt |
|---|---|---|
| Whole cycles of the signoff run | 8, 1.310 us to 4.259 us | 13, 0.714 us to 4.310 us |
| Transfers | 23, 7.80 per us | 42, 11.68 per us |
| Charge per transfer | 25.8 pC | 17.2 pC |
| Supply energy per transfer beyond VDD times its charge (ammeter copy) | 12.2 pJ | 8.6 pJ |
| PUMPD pulses that start no transfer | 28, 0.22 ns to 0.70 ns | 1 |
| Comparator decisions that hang until CMPCLK falls | 52 of 118 | 0 of 144 |
| Comparator energy per decision (ammeter copy) | 0.73 pJ resolved, 6.2 pJ hung | 0.41 pJ |

| Part | ff_cold, uW | % | tt, uW | % |
|---|---|---|---|---|
| Output power to the load | 240.3 | 36.5 | 241.7 | 49.0 |
| Drop from VDD to VOUT on the load current | 155.7 | 23.6 | 118.3 | 23.9 |
| Charge delivered beside the load (R_BOT, junctions) | 2.1 | 0.3 | 2.3 | 0.5 |
| Transfers, pull-up charge beyond the delivered charge | 56.1 | 8.5 | 59.4 | 12.0 |
| Transfers, gate chains of the charge drivers | 16.2 | 2.5 | 18.5 | 3.7 |
| Transfers, boost and reset drivers | 6.8 | 1.0 | 7.7 | 1.6 |
| Transfers, state and gating of stage 1 | 3.0 | 0.5 | 3.4 | 0.7 |
| Transfers, shared timing (fire, delays, window, blank) | 12.9 | 2.0 | 10.8 | 2.2 |
| PUMPD glitches in the clock generator | 6.3 | 1.0 | 0.0 | 0.0 |
| Comparator at decisions far from threshold | 20.4 | 3.1 | 15.0 | 3.0 |
| Comparator, extra in regulation (hung decisions at ff_cold) | 106.1 | 16.1 | 1.3 | 0.3 |
| Clock generator without transfers | 15.5 | 2.3 | 10.0 | 2.0 |
| Divider and reference | 2.7 | 0.4 | 3.1 | 0.6 |
| Level shifter hold of stage 1 | 0.4 | 0.1 | 0.2 | 0.0 |
| Level shifters of the bypassed stages 2 to 4 | 0.1 | 0.0 | 0.0 | 0.0 |
| Logic output buffers | 0.1 | 0.0 | 0.0 | 0.0 |
| Bench clock buffers on VDD | 1.4 | 0.2 | 1.0 | 0.2 |
| Well junctions | 0.0 | 0.0 | 0.0 | 0.0 |
| Leakage with the clock stopped | 1.7 | 0.3 | 0.3 | 0.1 |
| Sum of the parts | 647.8 | 98.4 | 493.2 | 99.9 |
| Input power of the signoff run (VDD and VREF) | 658.6 | 100 | 493.8 | 100 |

The rows for transfers, glitches and the comparator multiply the signoff run's counts by the per-event energies of the ammeter copy, so the sum misses the measured input by 10.8 uW (1.6 %) at ff_cold and by 0.6 uW (0.1 %) at tt. The pull-up drain currents saved in the signoff run read 11.4 pJ (ff_cold) and 7.2 pJ (tt) of pull-up energy per transfer beyond VDD times the charge, against 7.2 pJ and 5.1 pJ from the ammeter copy. With those figures the sums would be 3.3 % and 4.8 % high, and this difference was not resolved. The level shifters of the bypassed stages draw almost nothing at -1.2 V, because their clamps do not conduct with VL at 0 V.

At ff_cold the largest loss after the inherent drop is the comparator. In 44 % of its decisions it stays balanced through the whole evaluation of about 22 ns, drawing about 150 uA, and the hung decisions that tip towards PUMP as CMPCLK falls are the short PUMPD pulses of finding 26 (25 of the 28 start 0.28 ns to 0.49 ns before CMPCLK crosses half supply). At tt no decision hangs, and 90 % resolve within 1.6 ns. A designer would first make the StrongARM regenerate, or cut its current, when its inputs are balanced at ff_cold. By this table's arithmetic, with the counts unchanged, that alone would raise ff_cold from 36.5 % to about 43.5 %. Reaching 45 % also needs about 2.4 pJ less per transfer, whose 12.2 pJ (8.6 pJ at tt) is the main loss at tt and is mostly the pull-up charge that the plate and node parasitics take beyond the delivered charge. The fixed part, 36 uW for the clock generator and the comparator far from threshold at ff_cold, is within its 40 uW budget.
## Decisions registered at the clock edge

A clock generator was built in which the comparator decides late in each half period and its held decision (PUMP) is registered at the next clock edge, so that every decision starts a whole transfer or none. It was not kept (The decision timing that was kept, below), and this section records how it was run. The comparator resets for about 2 ns starting about 15 ns after each edge, and its decision must arrive in the 8.45 ns that remain at tt (decide_left_ns, `signoff sim signoff/renvra.toml clockgen --corner tt`). A transfer starts about 0.6 ns after slot rises, 2.6 ns after the edge, and ends at the next edge. At tt a transfer has delivered its charge to VOUT about 12 ns after it starts, before the comparator decides (read from the waves of `eff_5v0`). The sequencer reads PUMP at both clock edges, and PUMP at an edge is the decision that the edge registers. The `comparator_loop` bench runs the comparator with the real clock generator, divider and loads, ramps VOUT through 100 Ohm over 1.2 us up and 1.2 us down at SET 12, 32 and 50, and reads the trip points against the divider's static balance.

### Decisions at a coarse time step followed numerical error

The first runs of `comparator_loop` used a 1 ns step at the configuration's truncation tolerance (trtol 7). They read trip points 19 mV to 39 mV apart and decision times up to 22.8 ns for the previous clock generator, and a sequence of decisions that did not follow the input for the new one. A 0.1 ns step gave clean trips, and so did a 1 ns step with trtol 1, in 5,600 time points against 11,400, so the bench sets trtol 1. The whole-macro decks run at trtol 7 with steps up to 5 ns, so their comparator decisions can carry the same error.

### The previous timing showed no offset on a slow ramp

With trtol 1 the previous clock generator (the same bench with PUMPD into the clock generator, a span of +-24 mV and 1 mV between decisions) read the figures below. The loop's offset of about -16 mV at tt, SET 50 (design review, finding 26) does not appear on a slow ramp, so the slow ramp alone does not explain it.

| Corner | offset_12 | offset_32 | offset_50 | hysteresis_12 | hysteresis_32 | hysteresis_50 | tdec_max |
|---|---|---|---|---|---|---|---|
| tt | +2.04 mV | +0.08 mV | -0.41 mV | 1.04 mV | 0.96 mV | 0.04 mV | 1.68 ns |
| ff_cold | +2.03 mV | -1.43 mV | -1.42 mV | 1.07 mV | 0.07 mV | 0.07 mV | 1.15 ns |

The hysteresis figures are within one step of the ramp. That clock generator started a transfer whenever PUMPD rose while CMPCLK was high, so a decision late in the half period made a transfer shorter than the transfer window.

### A long reset moved the kickback balance

The first cut kept the comparator in reset from each clock edge until about 12.5 ns later. On the same bench this read +0.05 mV, -2.92 mV and -2.91 mV at SET 12, 32 and 50 (tt), and +0.54 mV, -3.93 mV and -4.92 mV (ff_cold). The VT loads are sized for a clock that resets for 2 ns in 25 ns, and a reset of half the period changes the kick that each input carries at the decision. The reset is now 2 ns long again and starts about 15 ns after the edge, so the comparator's clock keeps its old duty.

### The long delay was uneven between the two edges

The first long delay compared the clock with a copy delayed through 400 um of res_high_po, as the 2 ns delay does. The comparator then reset for 8.5 ns after a rising edge and 18 ns after a falling one at tt, because the slow node does not settle within a half period. The delay now starts from slot and is cleared at each edge, so both edges give the same timing.

### The register fired a glitch at the end of a transfer

The first cut took PUMP on the rise of compare_n at the clock edge, while the transfer start (slot_late) was still high for a few tenths of a ns. A new decision to pump then raised the transfer start for 0.02 ns to 0.1 ns at the edge, 23 of them in 4.5 us of `eff_5v0` at tt. No stage toggled on them, but the short-pulse count saw them. The register now takes PUMP as slot_late falls.

### The whole macro decided on numerical ringing

With the new timing, `eff_5v0` at tt ran from -5.08 V to -5.42 V in 4.5 us (vout_mean -5.234 V) and `eff_1v2` at ff_cold settled near -1.59 V, both with the decks' usual settings (`signoff sim signoff/renvra.toml eff_5v0 --corner tt`, and `eff_1v2 --corner ff_cold`). A 0.12 us deck of `eff_1v2` at ff_cold that wrote the comparator's inner nodes showed it deciding to pump with TAP 70 mV below VT, while the comparator's reset nodes XA and XB rang by +-50 mV from one time step to the next. The d_cosim logic lets the decks run at trtol 7 (`xtrtol`), and the longer steps that the quiet middle of the half period allows turn the latch's reset into ringing, which then outweighs the input at the decision. The previous timing decided 2 ns after each clock edge, where the edge's breakpoint keeps the steps small, so the error was smaller there, but the in-loop offset of the design review (finding 26) was measured on runs with the same settings. The same circuit and clock generator on the `comparator_loop` bench at trtol 1 trip within 1 mV of the divider's balance. The three settled decks (`eff_5v0`, `eff_1v2`, `ripple`) now set xtrtol to 1, which took `eff_5v0` at tt from 7.9 to 13.6 CPU minutes. The other whole-macro decks (start-up, mode step, sweep, idle, trim, stress, the ratio bench) still run at trtol 7.

### Results and what is still open

With the 2 ns reset starting about 15 ns after the edge, the register taking PUMP as slot_late falls, and the decks at xtrtol 1, the runs read as follows.

| Run | Corner | Figures |
|---|---|---|
| `signoff sim signoff/renvra.toml comparator_loop --corner tt` | tt | offset +1.50 mV, +0.08 mV, -0.54 mV and hysteresis 0.48 mV, 0.07 mV, 0.48 mV at SET 12, 32, 50, tdec_max 2.19 ns, 0.42 mV between decisions |
| `signoff sim signoff/renvra.toml ripple --corner tt` | tt | vpp_mv 48.6, vout_mean_v -5.003, 14 cycles, short_pulses 0 |
| `eff_5v0` deck with xtrtol 1, as committed | tt | vout_mean -5.0056 V, efficiency 51.47 %, 16 cycles, short_pulses 4 |
| `signoff sim signoff/renvra.toml eff_1v2 --corner ff_cold` | ff_cold | vout_mean -1.2313 V, efficiency 43.18 %, 10 cycles, short_pulses 17 of 36 |
| `signoff sim signoff/renvra.toml clockgen --corner ff_cold` | ff_cold | pclock_uw 51.8, edge 1.35 ns, non-overlap 1.90 ns, decide_left_ns 5.48 |
| `signoff sim signoff/renvra.toml clockgen --corner tt` | tt | pclock_uw 32.7, decide_left_ns 8.45 (before the register change, which does not touch the comparator clock) |

The settled states in `benches/states` were taken with the previous clock generator, so the new nodes of the clock generator start at 0 V, and `tests/test_states.py` fails until `make states` is run again.

Three failures remain. The short transfers start 12 ns to 13 ns after a clock edge at tt and 14 ns to 16 ns after it at ff_cold, which is where the comparator's reset starts and its decision follows, so the registered decision or the transfer start changes in the middle of the half period; the cause is not traced. At ff_cold the comparator on `comparator_loop` at SET 12 trips at +8.86 mV up and -8.80 mV down, with 25 decisions in which both outputs crossed half supply; the previous timing read 1.07 mV there. The fixed power at ff_cold is 51.8 uW against 40 uW. The cut with an 11 ns reset, which drove CMPCLK from the long delay through one inverter, read 39.49 uW there, so the 2 ns reset-end delay, the NAND and the minimum inverter behind the long delay's slow output are the suspects; this is not traced.

## The decision timing that was kept

The clock generator with the registered decision regulated at tt but hung its comparator at ff_cold, missed the fixed-power row there and still made short transfers, and its runs needed xtrtol 1, which cost 158 CPU seconds per simulated microsecond on the 3 us `eff_5v0` deck at tt, against 68 at xtrtol 7. The clock generator that starts a transfer when the decision arrives, 2 ns to 4 ns after each clock edge, is therefore kept. Its decisions were then checked at tolerances between those two, on scratch copies of the `eff_5v0` deck at tt (3 us, from the settled state at TRIM 16, `signoff sim` on a scratch configuration).

| Clock generator and setting | vout_mean | Efficiency | Whole cycles | Short transfers | CPU s per us |
|---|---|---|---|---|---|
| registered, xtrtol 1 | -5.005 V | 51.8 % | 30 | 2 | 158 |
| registered, xtrtol 7 | runs deep to -5.43 V | none | 0 | | 68 |
| registered, xtrtol 7, xmu 0.4 | runs deep to -5.41 V | none | 0 | | 71 |
| registered, xtrtol 7, 1 ns step cap | runs deep to -5.37 V | none | 1 | | 70 |
| registered, xtrtol 7, Gear | -5.022 V | 52.0 % | 14 | 23 | 86 |
| registered, xtrtol 3 | -5.009 V | 50.7 % | 10 | 11 | 84 |
| decision starts the transfer, xtrtol 3 | -5.006 V | 52.1 % | 32 | 0 (shortest 18.4 ns) | 51, with fewer runs sharing the machine |

The earlier clock generator at xtrtol 3 regulates 0.12 % deep at mid-code, where the same cell at xtrtol 7 read 1.75 % deep in the clean-clone run of revision 35556fd. The in-loop offset of about -16 mV (design review, finding 26) was therefore the time-step ringing of the comparator's latch nodes at trtol 7, not a property of the circuit, and the slow-ramp bench at trtol 1 reads no offset beyond about 2 mV for this timing (Decisions registered at the clock edge, The previous timing showed no offset on a slow ramp). Every whole-macro run now uses xtrtol 3 from the configuration's init lines, and `comparator_loop` sets trtol 1 itself. A transfer still starts when the decision arrives and ends at the next clock edge, so a late decision would give a short transfer. The efficiency and ripple posts count transfer starts shorter than 15 ns, and their rows allow none.

## Cost of a sign-off run

The clean-clone run of revision c6d0a65 took 436 CPU minutes. Four changes cut it.

- The extracted stage is simulated with its parallel devices merged. `layout/merge_devices.py` turns Magic's 76 fingers and 141 MIM units into 45 instances with m, the same devices that LVS compares, and keeps every wiring capacitor. The 4.5 us `eff_1v2` deck at tt went from 212 s to 158 s of one thread, and its efficiency from 48.96 % to 48.69 % (`signoff sim signoff/renvra.toml eff_1v2 --corner tt`, before and after).
- The efficiency and stage-selection runs were cut to 3 us, averaging from 0.5 us, and the trim runs to 2.5 us, averaging from 1 us (shorter since, Shorter settled windows). Each still needs three whole cycles and no drift. The trim reuses a run where two would simulate the same thing (the mid-code run at the test condition is the untrimmed run at tt, and a computed code of 16 makes the trimmed run the untrimmed one).
- The mode step ran until READY returned, with CODE at 12 and one stage, and 2 us beyond, in place of a fixed 23 us (it now waits for the first skip, The mode step at ss_hot, and its window is shorter, Shorter settled windows). At tt READY returned 17.7 us into the run, at ff_cold 18.2 us, because the 200 uA load lifts about 0.8 nF of output and node capacitance by only 0.25 V/us. Its post now takes both settled means over whole cycles and fails when READY never returns.
- The stage bench runs once, in `signoff/stage.toml`, which now holds the stage's own budget rows as well.

xtrtol 3 costs about a quarter more time than 7 (table above). The bench table in the README gives the cost of the clean-clone run.


## The mode step at ss_hot

In the clean-clone CI run of revision 11b6115 the mode step at ss_hot printed no figure: its post found no whole cycle after READY. The waves of that run show why. The last stage change bypasses stage 2 at 15.6 us, so the input of stage 1 (VL2) steps from -0.92 V to 0 V, and READY returns at 15.75 us with VOUT at -1.19 V. From then on every decision pumps, yet VOUT rises to -0.93 V at 16.7 us and is back only at -1.13 V when the run stopped, 2 us after READY. At tt the same change lifts VOUT from -1.26 V to -1.17 V for about 0.4 us. So for about a microsecond at ss_hot the one running stage delivers less than the 200 uA load just after its input steps up by 0.9 V. This reading comes from the waves of VOUT, VL2, PUMP, CODE and the stage count. The stage's inner nodes were not saved, and the cause inside the stage is not traced.

The mode step now runs from 0.5 us after READY until the comparator first skips a transfer, and then 2 us more (1.3 us since, Shorter settled windows). Its post starts the settled window 0.5 us after that skip and prints the skip's time as `regulating_us`. A skip that never comes leaves the run at its end (22.5 us now) and the post without a figure. The post, run on the waves of that CI run, reads 0.42 % at tt and 1.11 % at ff_cold, and it finds no skip at ss_hot, because that run ended before one. The changed bench at ss_hot (`signoff sim signoff/renvra.toml modestep --corner ss_hot`) finds the first skip at 18.18 us, 2.43 us after READY, and a worst settled error of 0.151 % over 29 whole cycles. No row judges the dip itself, to -0.93 V (22 % shallow) at ss_hot. It is recorded here for the rework of the input switch.

## The short transfers are slow decisions

The short_transfers rows count transfer starts under 15 ns. A copy of the `eff_1v2` deck at tt (1.75 us, revision 581aacd) that also wrote CLK, CMPCLK, PUMPD, SKIPD, TAP, VT and the comparator's latch nodes XA and XB shows where they come from. Of its 21 transfer starts, 19 begin 3.5 ns to 4.0 ns after a clock edge and last 21.4 ns to 22.1 ns; TAP minus VT, read 2.5 ns after the edge as the comparator leaves reset, lies between -0.9 mV and +4.9 mV for them. One begins 17.65 ns after its edge and lasts 7.88 ns: this is the short transfer that the bench counts at tt. In that half period XA and XB rise together to about 0.8 V and stay within 0.3 V of each other for 13 ns, their difference changing sign twice while TAP minus VT wanders between +0.2 mV and +2.3 mV, before XB wins 17 ns after the edge. In the 69 evaluate phases of the run the latch nodes part by 1 V within a median of 1.21 ns; in two phases they take 16.0 ns and 22.7 ns, both with about 1.2 mV of input 0.5 ns into the phase. The second one ends at the next edge as a 0.49 ns start, before the measured window.

The same deck at xtrtol 1 in place of 3 (276 s of one thread, beside the CI run) read 48.97 % against 49.11 % and no short transfer. Its latch still hung for the whole 22.6 ns of one phase at 1152 ns, with 1.25 mV of input, and resolved only as the next reset began, so the slow decisions are not the time step's error. The cause of the short transfers is a latch that, near balance, follows the moving input through the half period instead of resolving within a few nanoseconds, together with a clock generator that starts a transfer whenever the decision arrives. The plan's rule that a decision starts a whole transfer or none asks the clock generator to drop a decision that arrives too late; the registered decision of the earlier attempt did that and failed for other reasons (Decisions registered at the clock edge). A gate that lets no transfer start later than a fixed time after the edge, or a latch that resolves faster near balance, changes the cells and so the settled states, and it goes in with the next cell rework. Neither is built.

### Transfer starts after a cut-off

The transfer-start gate now needs `admit` or its own `fire`, so a decision after the cut-off starts no transfer in that half period, and a started transfer still runs to the next edge. The first cut timed `admit` with a plain RC of res_high_po and a 4 um MIM. It read a cut-off of 6.1 ns at ss_hot and 9.9 ns at ff_cold, because the kit's resistor and capacitor corners are low at ss and high at ff, and it added 18 uW of clock power at ff_cold, most of it in the first inverter while the slow node passed mid. The kept cell discharges a 1 um MIM through 240 um of res_high_po in series with an NMOS of 8 um length whose gate is tied high. The NMOS is weak where the poly is low, so the cut-off lies between 6.7 ns and 7.5 ns after the edge at the four corners (`cutoff_ns`, `signoff sim signoff/renvra.toml clockgen --corner tt,ss_hot,ss_cold,ff_cold`). Every transfer therefore lasts at least about 17.8 ns, and the decisions of 4.5 ns to 5.0 ns seen at ss_hot all arrive before it. The clockgen bench also hands the clock generator a decision 12 ns after an edge and fails if it starts a transfer; a scratch copy with `admit` tied high failed there. On the previous stage, from the settled states of the previous clock generator, the efficiency runs at tt and ff_cold, the ripple run at tt and `eff_5v0` at ss_hot read no short transfer. The cell adds 3.2 uW at tt and 4.8 uW at ff_cold to the clock power, mostly the charge of the resistor's own body every half period. That took `eff_1v2` at ff_cold from 45.23 % to 44.88 % in those runs (`signoff sim signoff/renvra.toml eff_1v2 --corner ff_cold`, before and after). Stopping the discharge once the comparator has decided either way would save most of it, and it is not built. A decision dropped after the cut-off still reaches the sequencer as PUMP.

## The input switch in a well of its own

At the slow corners the input switch had almost no overdrive (design review, finding 30), because its body sat at PWELL, about VDD below its source, while its gate rose only about 1.5 V above VIN. Each input switch and its gate-tracking switch now sit in an isolated p-well of their own, tied to their flying node. The reset-pulse pair and the output switches and well selector stay on PWELL. The runs below are copies of `benches/stage_rout.sp` on the schematic (`signoff sim signoff/stage.toml stage_rout --schematic`) that also measure the largest forward bias of PWELL over A, B and VOUT, and of A over VIN, which is the new well's junction to the input switch's drain. Each is the largest value between 0.3 us and 4 us. The start-up copy starts every node at 0 V, flying capacitors uncharged, and reads the same figures over its first 2 us.

| Cell | Corner | rout | alpha | Energy | PWELL over a node | A over VIN | Start-up: PWELL, A over VIN |
|---|---|---|---|---|---|---|---|
| body at PWELL, 40 um, 0.36 pF boost | tt | 784 Ohm | 2.37 % | 6.26 pJ | 0.139 V | 0.321 V | 0.476 V, 1.708 V |
| body at PWELL, 40 um, 0.36 pF boost | ss_cold | 891 Ohm | 6.70 % | 4.49 pJ | | | |
| body at PWELL, 40 um, 0.36 pF boost | ff_cold | 686 Ohm | 2.01 % | 8.61 pJ | 0.118 V | 0.281 V | 0.513 V, 1.806 V |
| body at the flying node, 40 um, 0.36 pF | ss_cold | 882 Ohm | 2.11 % | 4.39 pJ | | | |
| body at the flying node, 40 um, 0.36 pF | ss_hot | 913 Ohm | 2.10 % | 4.58 pJ | | | |
| body at the flying node, 28 um, 0.27 pF (kept) | tt | 788 Ohm | 1.67 % | 5.70 pJ | 0.130 V | 0.307 V | 0.400 V, 1.118 V |
| body at the flying node, 28 um, 0.27 pF (kept) | ss_cold | 910 Ohm | 2.01 % | 4.18 pJ | 0.160 V | 0.294 V | |
| body at the flying node, 28 um, 0.27 pF (kept) | ss_hot | 950 Ohm | 2.12 % | 4.34 pJ | 0.164 V | 0.347 V | |
| body at the flying node, 28 um, 0.27 pF (kept) | ff_cold | 688 Ohm | 1.52 % | 8.02 pJ | 0.111 V | 0.257 V | 0.406 V, 1.202 V |
| body at the flying node, 20 um, 0.19 pF | ss_hot | 1029 Ohm | 2.45 % | 4.16 pJ | | | |

With the body at its flying node the switch loses its body effect, so the loss at ss_cold falls from 6.70 % to 2.01 % on the schematic. The narrower switch and boost capacitor then save 0.5 pJ per transfer at ff_cold. 20 um would leave too little margin on the 1200 Ohm limit once the drawn wiring adds its share (about 90 Ohm at ss_hot in the earlier drawing).

The new well has a junction of its own that the old one did not. A flying node is not always at or below VIN. When its bottom plate rises, the node jumps above VIN by the charge that the flying capacitor gave up, and the input switch then conducts from the node back into VIN. In these runs at 300 uA that step is about 0.3 V, which is the charge per transfer (7.5 pC) over the 30 pF flying capacitor. It forward-biases the junction between the switch's well and its drain at VIN by the same amount. At 200 uA the same arithmetic gives about 0.17 V. At the first transfers after a start, with the flying capacitors uncharged, the step is far larger. On the old cell the node rose 1.7 V to 1.8 V above VIN, which no junction saw because the switch's body was at PWELL. On the new cell the junction and the forward-biased switch hold it at 1.1 V to 1.2 V in the simulation, an event that in silicon injects from the drain into the well and on into the deep n-well at VDD. A stage start that limits how much charge each transfer takes is needed to bring it under 0.3 V, and it is not built. The stress bench measures both junctions of every input switch's well (A over VIN, and A over GA, the gate-tracking switch's drain).

The drawn stage with these wells and sizes reads as follows in the clean-clone CI run of revision a0f9f1a (`signoff run signoff/stage.toml`), against the previous drawing in the clean-clone run of revision 581aacd.

| Corner | rout, previous | rout, now | alpha, previous | alpha, now | Energy, previous | Energy, now |
|---|---|---|---|---|---|---|
| tt | 766 Ohm | 771 Ohm | 3.23 % | 2.69 % | 8.95 pJ | 8.86 pJ |
| ss_hot | 1035 Ohm | 936 Ohm | 7.14 % | 3.47 % | 6.76 pJ | 6.87 pJ |
| ss_cold | 1193 Ohm | 883 Ohm | 11.7 % | 3.54 % | 6.55 pJ | 6.68 pJ |
| ff_cold | 666 Ohm | 668 Ohm | 2.60 % | 2.44 % | 12.0 pJ | 11.85 pJ |

The drawn wiring still adds about 1.4 points of alpha at the slow corners, so stage_parasitic_ratio misses its 3 % there by half a point. The three recorded attempts on it are the gate-tracking switch of 32 um (7.14 % and 11.7 %, design review finding 30), the input switch of 40 um in its own well (3.22 % and 3.29 % at ss_hot and ss_cold on the same wells with three columns of capacitors), and the cell above (3.47 % and 3.54 % in seven columns). The rest is the charge that each rising node gives its gate node through MXA and the plate straps, and a smaller MXA or shorter straps would be the next step.

Two well selectors were tried and dropped. Selectors gated by HA and HB, whose reset pulse lifts them above VIN, pulled PWELL up with the rising node: on the regulation copy PWELL stood 0.44 V over a node at tt and 0.47 V at ff_cold, and the loss rose to 7.3 % and 8.7 %. A well for each input switch driven by a cross-coupled pair towards the lower of its flying node and VIN floated while the node fell, so the node fell 0.38 V below that well at tt on the regulation copy and 0.67 V on the start-up copy.

## Attempts on the open rows

The rows below were open after the clean-clone run of revision 35556fd. Each line is a run that was recorded at the time: the change, the command or run, and the figure.

| Row | Attempt | Change | Run | Figure |
|---|---|---|---|---|
| ripple | 1 | clock generator that starts a transfer when the decision arrives, decks at xtrtol 7, TRIM 16 | clean-clone run of 35556fd | 97.4 mV at tt, 120 mV at ff_cold |
| ripple | 2 | clock generator that registers the decision at the next edge, deck at xtrtol 1 | `signoff sim signoff/renvra.toml ripple --corner tt` | 48.6 mV at tt (ff_cold not run) |
| ripple | 3 | the first clock generator again, every whole-macro deck at xtrtol 3, each corner at its production trim code | clean-clone run of 11b6115 | 56.5 mV at tt, 43.4 mV at ss_hot and 72.6 mV at ff_cold, met; no figure at ss_cold |
| startup_time at tt | 1 | TRIM 16, xtrtol 7 | clean-clone run of 35556fd | reaches the band, then regulates 1.75 % deep and leaves it |
| startup_time at tt | 2 | xtrtol 3, which takes the in-loop offset away (The decision timing that was kept) | trim bench in the clean-clone run of 11b6115 | the untrimmed output at tt is 0.139 % deep, so the production code is 16 |
| startup_time at tt | 3 | start-up at the corner's production trim code | clean-clone run of 11b6115 | 3.83 us, met (8.46 us at ss_hot, 2.73 us at ff_cold; at ss_cold -4.620 V at the end of the run) |
| efficiency_1v2 at ff_cold | 1 | clock generator that starts a transfer when the decision arrives, xtrtol 7 | clean-clone run of 35556fd | 36.5 %, with 52 of 118 comparator decisions hanging (Where the power goes at -1.2 V) |
| efficiency_1v2 at ff_cold | 2 | decision registered at the next clock edge, xtrtol 1 | `signoff sim signoff/renvra.toml eff_1v2 --corner ff_cold` | 43.18 % |
| efficiency_1v2 at ff_cold | 3 | the first clock generator at xtrtol 3, production trim code 17 | clean-clone run of 11b6115 | 44.77 %, against 45 % |
| output_after_trim_mismatch | 1 | cycles found from crossings of the window's mean | clean-clone run of 35556fd | 4 of 8 samples without a figure |
| output_after_trim_mismatch | 2 | cycles found from crossings of a running mean, with the drift check kept (Cycles lost to a drifting output) | clean-clone run of 11b6115 | all 8 samples, 0.012 % to 0.346 %, met |

Of these, only efficiency_1v2 at ff_cold misses a figure at a corner where the stages reach their setpoint. Its 0.23 points are mostly the energy per transfer, 12.0 pJ at ff_cold on the extracted stage against the 5 pJ budget, which is the main loss after the inherent drop from VDD to VOUT (Where the power goes at -1.2 V). That energy belongs to the input switch, its boost capacitor and the bottom-plate drivers, which are sized again with the input switch. At ss_cold the four stages reach only about -4.70 V at 200 uA, and one stage holds only -1.162 V at -1.2 V, so the trim, efficiency, start-up, ripple and mode-step rows have no figure or miss there. The stage's 1193 Ohm and 11.7 % loss at ss_cold (design review finding 30) set that reach, and the reach is worked with the input switch.

With the input switch in its own well and the transfer cut-off (clean-clone CI run of revision a0f9f1a), the stages reach -5.0 V at ss_cold, and the trim (0.135 %), efficiency (52.0 % and 50.2 %), start-up (6.86 us) and mode-step (0.192 %) rows are met there; efficiency_1v2 at ff_cold reads 45.7 %, and no short transfer is left at any corner. The ripple at ff_cold rose from 71.9 mV to 81.7 mV, beyond its 80 mV, in the same run. Both the stage and the clock generator changed between the two runs, and which of them moved it was not traced.

### Where the whole macro's time goes

The clean-clone run of revision 11b6115 took 667 CPU minutes (user time of `.ci/run`) and 105 minutes on 8 cores, against 436 CPU minutes for the review's run of c6d0a65: xtrtol 3 and the runs at the production codes cost more than the merged stage and the shorter windows saved. Its whole-macro benches ran 274 simulated microseconds at about 120 to 160 CPU seconds per microsecond while eight ran at once. The same `eff_5v0` deck at tt costs about 51 CPU seconds per microsecond when it runs alone (The decision timing that was kept), so a run slows down by about 2.5 times when the machine is full. The eight processors of this machine may be four cores with two threads each; this was not checked.

A 0.4 us copy of that run's `eff_5v0` deck at tt, with `rusage all` in place of its output, shows where one run spends its time. It ran beside the end of the CI run and three copies of itself, so its seconds are high, but its counts are not affected. The circuit has 5,350 equations and 879 MOSFETs: 511 in the clock generator (72 in each of the eight bottom-plate drivers' chains, 48 in each stage's state latches and register), 129 in the divider, 128 in the four extracted stages, 76 in the logic's output buffers and 31 in the comparator. The divider adds 328 resistors and 350 capacitors and the extracted stages 808 capacitors. In 3,554 time points, 1,052 (30 %) were rejected, and 15,290 iterations took 30.6 s of matrix load against 6.9 s of factoring and 2.1 s of solving in 47 s. Each MOSFET of the kit's continuous models carries its own set of binned model cards, and `rbodymod=1` gives each one its body resistor network, so the device load dominates. Raising itl4 to 25 changed nothing (the rejections come from the time-step control, not from failed iterations), and abstol 1e-10 or vntol 1e-5 changed the counts by under 2 %.

So the CPU budget needs fewer simulated microseconds or a cheaper circuit, not solver settings. The levers that remain are the clock generator's device count (the eight bottom-plate driver chains), the number of runs that share the machine at once, and the simulated time of the long benches (the four start-ups, the four mode steps, the sweep and the trim's mismatch samples). None of them is taken yet. A run that passes 120 minutes does not land, and this one took 105.

The clean-clone run of revision 64788b6, with the mode step waiting for its first skip and the trim's untrimmed runs dropped at the corners that are not the test condition, took 495 CPU minutes and 75 minutes on 8 cores (README, CI time, with its bench table). Its per-run costs are lower than in the run of 11b6115 for the same decks (for example 117 against 140 CPU seconds per simulated microsecond for `eff_5v0`), so part of the difference between the two runs is the load on the machine, which in the run of 11b6115 included the profile copies above for a few minutes. The mode step at ss_cold, whose one stage never reaches -1.2 V, now waits for a skip until its 30-minute limit.

#### The machine's load does not slow a run

The 2.5 times above does not hold for the current netlist. The 3 us `eff_5v0` deck at tt, run alone on the quiet machine (`signoff sim signoff/renvra.toml eff_5v0 --corner tt` at revision d817de9), took 358 s of one thread, 119 CPU seconds per simulated microsecond, against 117 in the clean-clone run of 64788b6 with eight runs at once. The 51 in the table of The decision timing that was kept came from an earlier netlist. So running fewer benches at once saves no CPU time. `lscpu` reports 8 cores of one thread each.

#### What a microsecond of the whole macro costs

A 0.8 us copy of that deck with `rusage all`, run alone: 4,129 time points, of which 1,147 (28 %) were rejected, and 21,288 iterations (5.2 for each point), with 79 s of matrix load in 105 s of analysis. The half periods in which no transfer starts take 55 time points each, and those with a transfer take 103. Nearly all of them fall in the first 12 ns after each clock edge, where the comparator decides and resets, the clock generator's delay lines run and the divider recovers from the kick. So about half the cost is the clocking that runs whether the pump transfers or not. This is why the mode step and the idle run, which are mostly without transfers, cost 53 to 61 CPU seconds per microsecond, and the settled benches cost about 115. An earlier measurement (The whole macro cost 93 CPU seconds per simulated microsecond) found that the load time follows the device count almost linearly.

The same 0.8 us copy was run with one solver setting changed at a time, all six runs side by side:

| Setting | Analysis time | Time points | Transfers | VOUT range after 0.2 us |
|---|---|---|---|---|
| as the configuration has it (xtrtol 3) | 105 s | 4,129 | 11 | -5.026 V to -4.986 V |
| chgtol 1e-13 | 36 s | 1,145 | 1: the clock generator stops firing | -4.931 V to -4.746 V |
| reltol 2e-3 | 73 s | 2,629 | 11 | -5.043 V to -4.993 V |
| vntol 1e-5, abstol 1e-10 | 97 s | 3,955 | 10 | -5.026 V to -4.991 V |
| Gear integration | 150 s | 6,663 | 11 | -5.021 V to -4.994 V |
| trtol 7 in `.options` | 106 s | 4,129 | 11 | the same as the first row: the XSPICE logic sets trtol from xtrtol |

None of them is taken. The two that save time change what the benches measure: chgtol 1e-13 stops the pump, and reltol 2e-3 moves the lowest output by 17 mV, which the ripple row reads.

#### Shorter settled windows

The settled benches start from states that drifted by at most 3.2 mV over their windows in the run of 64788b6 (7.5 mV at idle), and they found 10 to 62 whole cycles where three are needed, so their windows were shortened: the efficiency and stage-selection runs to 1.75 us (averaging from 0.5 us), the ripple run to 2 us, idle to 15 us (from 1 us), the trim runs to 1.5 us (averaging from 0.7 us), the mode step to a step at 1 us and a settled window of 0.8 us from 0.5 us after the first skip, the sweep's rising setpoints to 3.5 us apart, where each setpoint settles within about 2.5 us, and the start-up's run past the crossing to 1 us, with its band check on the mean of the last 0.7 us. Before the change, the posts were run on the waves of the run of 64788b6 cut to the new windows, and the changed benches were then run at tt (`signoff sim signoff/renvra.toml BENCH --corner tt`); both read the same figures, because a shorter run follows the same trajectory. Efficiency moved by up to 1.0 point (52.1 % to 51.1 % for `eff_5v0` at tt), the trimmed outputs by up to 6 mV, and in the clean-clone run below the windows that print their count held 4 whole cycles (idle), 5 to 15 (mode step) and 9 to 37 (efficiency and ripple); the trim's runs do not print theirs. The drift limit stays at 25 mV; in the 1.25 us window that is 3 pC against the 250 pC that 200 uA delivers, 1.2 %, and the largest drift seen is 11.1 mV (ripple at ff_cold). At ff_cold `eff_1v2` reads 45.23 % over the new window against 44.77 % over the old one on the same trajectory, so that corner now passes by less than the window moves it.

The clean-clone run of revision 581aacd, with these windows, simulated 206 us of the whole macro against 258 us and took 460 CPU minutes and 75.2 minutes on 8 cores (README, CI time). The comparator bench, whose deck did not change, took 29.5 CPU minutes against 21.3 in the run of 64788b6, so the cost of the same run moves by up to a third between CI runs on this machine, and the 52 us saved show as only 35 CPU minutes.

#### The falling sweep's inner nodes lagged its output

The sweep now takes each settled mean over the whole regulation cycles of the last 0.6 us of each setpoint, with the mode step's helpers. A window fails if it holds fewer than three cycles, if the comparator never skips in it, or if a node between stages moves its cycle mean by more than 25 mV. With 6 us per falling step, the first run at tt (`signoff sim signoff/renvra.toml sweep --corner tt`, revision 2873d33 with the new post) failed at SET 38 and at SET 25: VL2 moved by 140.5 mV and 325.4 mV, and VL3 by 206.8 mV at SET 38, while VOUT already read within 0.3 % of its setpoint. Only the load lifts VOUT, at about 0.24 V/us, so the sequencer bypasses a stage only as VOUT arrives, and the transfers then take about 1 us to bring the inner nodes to their new shares. SET 38 now lasts 7.5 us and SET 25 7 us, which lengthens the falling half from 19.5 us to 22 us. The same bench at tt then reads a worst error of 0.622 %, with 4 to 7 whole cycles in each window and no node moving by more than 3.9 mV.

#### Why the budget is out of reach with these cells

The locked mode step at 200 uA moves VOUT from -5.0 V to -1.2 V in about 16 us at every corner (0.25 V/us on about 0.8 nF), and no bench setting shortens that. At the 60 to 80 CPU seconds per microsecond that a run mostly without transfers costs, the four mode steps alone take 65 to 100 CPU minutes, and the four start-ups, which must run from reset to regulation, about 75. With the trim's 8 mismatch samples, the sweep, the settled benches and the block benches, the run cannot come near 200 CPU minutes without a cheaper circuit or a faster mode step. The clock generator holds 511 of the macro's 891 MOSFETs, and an earlier measurement found the load time proportional to the device count (The whole macro cost 93 CPU seconds per simulated microsecond); the p-well junctions of parked stages slow the output's rise in the mode step to about half of what C_OUT alone would give (A shallower setpoint waits for the load). Both are cell changes, which need the settled states made again.

## Efficiency at 1.98 V and 85 C

The efficiency at -1.2 V, one stage, 200 uA was first run at the crossings of 1.98 V and 85 C with a copy of `eff_1v2` that puts a zero-volt source in series with the supply of each block and, inside the clock generator, of each stage's drivers and each shared gate. The copy is not part of the project. It started from the ff_cold state and averaged the same window as the bench (`signoff sim` with a scratch configuration that adds the two corners).

| Corner | Efficiency | Clock generator | Comparator | Logic output buffers |
|---|---|---|---|---|
| ff_cold (ff, 1.98 V, 0 C) | 45.4 % | 508.5 uW | 20.7 uW | 0.1 uW |
| ff_hot_high (ff, 1.98 V, 85 C) | 36.9 % | 625.3 uW | 24.1 uW | 2.5 uW |
| tt_hot_high (tt, 1.98 V, 85 C) | 44.0 % | 521.8 uW | 22.7 uW | 0.4 uW |

### An idle charge driver leaked 10 uA at 85 C

At ff_hot_high each bypassed stage's drivers drew 23.2 uW with no transfer, and the shared gates of the clock generator 43.9 uW against 33.5 uW at ff_cold. The 232 um pull-up of a bottom-plate driver was a standard-threshold PMOS of minimum length. Off, with its drain low, it passed 10.3 uA at ff, 1.98 V and 85 C in an operating-point deck of the device alone (0.17 uA at ff_cold), and every stage holds one bottom plate low between transfers. The same device at 0.18 um passed 37 nA and the high-threshold one (pfet_01v8_hvt) at 0.15 um 1.4 nA. For the same rise at ss_cold the longer device needs 290 um and the high-threshold one 320 um, and in a deck of one driver pair into the flying-capacitor load both cost about 0.75 pJ more per transfer at ff_cold, so the high-threshold device was taken. The gates of the clock generator (inverters, NAND and XOR) now carry high-threshold PMOS as well, as the kit's standard cells do. The NOR gates that drive the boost and reset capacitors, the transfer start, the cut-off and the stage registers keep the standard device. Their stacked pull-ups leak little, and with high-threshold inverters inside the branch-state register the state missed its toggle at ss_cold (`clockgen` bench), so the register keeps its own standard-threshold inverters. The logic's output buffers take the kit buf_2's high-threshold PMOS.

The `clockgen` bench on the schematic (`signoff sim` at each corner below) gave these figures before and after the change.

| Figure | ff_cold | ff_hot_high | tt_hot_high | ss_cold |
|---|---|---|---|---|
| fixed power, before | 33.9 uW | 135.5 uW | 38.4 uW | 15.1 uW |
| fixed power, after | 29.9 uW | 37.2 uW | 27.5 uW | 15.2 uW |
| driver energy per transfer, before | 4.12 pJ | 4.47 pJ | 4.16 pJ | 2.51 pJ |
| driver energy per transfer, after | 4.68 pJ | 5.06 pJ | 4.78 pJ | 2.86 pJ |
| cut-off after the edge, before | 7.5 ns | 8.0 ns | 6.6 ns | 7.1 ns |
| cut-off after the edge, after | 8.0 ns | 8.6 ns | 7.2 ns | 7.8 ns |

With the high-threshold PMOS in the last inverter of the pull-down's gate chain, the fall into a flying capacitor at ff, 1.62 V and 85 C (ff_hot_low) took 2.04 ns in the crossings run, against the 2 ns edge row. That inverter's PMOS went to 4 um (from 2 um), and the edge there read 1.99 ns, at ss_rc_high 2.25 ns (2.31 ns before the change) and at ss_hot 1.81 ns.

Three attempts at the row are recorded. The ammeter copy with the high-threshold pull-up and driver chains alone read 45.2 % at ff_cold, 42.6 % at ff_hot_high and 43.9 % at tt_hot_high, and with the clock generator's inverters, NAND and XOR gates high-threshold as well 45.9 %, 44.3 % and 44.3 %, both without the sequencer. The cells of 98850ba, with the 4 um PMOS, read 44.55 %, 42.69 % and 42.94 % with the sequencer's estimate counted (45.72 %, 43.83 % and 44.03 % without it) in the clean-clone CI run of 98850ba.

### The sequencer's supply was not counted

The co-simulated sequencer draws no current, so the efficiency and idle figures left out its supply. `renvra.logic_supply` now simulates the sequencer, synthesised on the kit's standard cells, for 0.45 us at the bench's corner with the free clock running and the gated clock stopped, as in regulation, and the efficiency, idle and stage-selection figures count it. In that run the free clock drove the 24 registers of the reset synchroniser and the EN, ALL_STAGES and SET synchronisers, and the other 32 registers held. The estimate read 6.96 uA at ff_cold and 5.76 uA at tt (`signoff sim signoff/renvra.toml eff_1v2` at each corner), and it lowered the efficiency at -1.2 V by about 1.1 points at 1.98 V.

### What kept 1.98 V under 45 %

At 1.98 V one stage gives at most 1.2/1.98 = 60.6 % at -1.2 V, so the row needs every loss together under about a quarter of the input. On the cells of 1a0c49f, `make crossings` read 43.09 % to 43.36 % at the three 1.98 V crossings it runs (tt_cold_high, ss_cold_high, ss_hot_high) and 48.98 % to 51.01 % at the four 1.62 V ones. At tt_hot_high `signoff/renvra_hot.toml` read 563.4 uW in for 241.9 uW out, with 10 transfers in its 1.5 us window, and 45 % needed 537.6 uW, about 26 uW less. The fixed parts at tt_hot_high were the clock generator's 27.5 uW (`clockgen` bench), the comparator's 22.7 uW (ammeter copy above) and the sequencer's 13.9 uW (7.04 uA, estimate). The rest, about 100 uW above the ideal 396 uW, was mostly the active stage and its drivers, about 15 pJ per transfer at 6.7 transfers per microsecond. The levers were a smaller per-transfer loss in the stage (stage_transfer_energy read 12.37 pJ against 5 pJ at ff_cold in the clean-clone CI run of 98850ba), a comparator that draws less per decision, and synchronisers that the free clock does not run between SET and EN changes. The sections below take all three.

### Charge recycling through a tank

An ammeter copy of `eff_1v2` at tt_hot_high on the cells of 1a0c49f, with a zero-volt source in series with each block's supply and with each output device of the stage-1 drivers (window 0.5 us to 1.75 us, 11 transfers), split the 544 uW that VDD supplied. The two pull-ups of stage 1 carried 232.3 uA against the 201.2 uA that the load and R_BOT took, about 3.5 pC per transfer, which fits the plate parasitics of the extracted stage (0.52 pF from each bottom plate to VSS, the driver drains, the middle plate and the flying node) charged through a whole supply. The rest went to the drivers' gate chains (20.6 uW), the shared part of the clock generator (27.7 uW), the comparator (22.9 uW), the boost and reset drivers (6.8 uW) and the sequencer's estimate (13.9 uW).

The waveforms of that copy show both flying nodes floating while their plates move: the falling node drops 0.7 V below VOUT and the rising node rises 0.7 V above VIN before any switch conducts. The edges therefore carry only the parasitics, and half of that charge can be returned. A switch straight between the two bottom plates, as first planned, would close while the delivering node's output switch still conducts, because that switch turns off only once the falling node has dropped about 0.5 V, so part of the rising plate's charge would flow back into VOUT. Each stage got a tank capacitor instead. Every edge first connected its plate to the tank and then handed over to the output device. The falling plate filled the tank, and the rising plate, which still started only after the other had fallen, emptied it, so the order of the phases was kept.

The sizes were chosen on the same ammeter copy at tt_hot_high, started from the settled state of 1a0c49f with the tank at half supply. VDD drew 274.8 uA without the tank. With a 16/32 um switch pair and an 11 pF tank it drew 264.5 uA with delay lengths of 20 and 36 for the rising and falling steps, and 261.8 uA with 34 and 56. Wider pairs (24/48 um to 48/96 um) drew 265.3 uA to 270.2 uA with similar steps, because their gate charge outweighed the faster step, and a 3.7 pF tank drew 1.4 uA more than the 11 pF one. On the `clockgen` bench, whose flying capacitors have their top plates tied to ground, a 5.6 pF tank moved the plate past 90 % of its swing before the driver took over, and the edge at ff_cold read 2.05 ns, while 3.7 pF kept it at 1.39 ns. A shorter RC filter in the sense of the other plate (l=24 in place of 40) saved another 1.2 uW but raised the stage's parasitic ratio at ss_hot from 4.1 % to 4.9 % on `stage_rout`, so it was dropped. The cell kept a 3.7 pF tank, the 16/32 um pair and delay lengths of 24 and 40. In the crossings run of these cells the fall at ff, 1.62 V and 85 C (ff_hot_low) then read 2.05 ns against the 2 ns edge row, where it had read 1.99 ns. The tank step takes the plate 0.11 V down before the pull-down starts, so the 90 % point now falls while the pull-down's gate is still rising. Holding each output device off until the tank switch is open changed nothing (2.04 ns). The last inverter of the pull-down chain then got an 8 um PMOS (from 4 um), and the `clockgen` bench on a copy with it read 1.95 ns at ff_hot_low and 2.23 ns at ss_rc_high (2.29 ns before).

The tank steps delay the rising plate, and with it the boost, so each transfer has less time to charge its flying capacitor. On `stage_rout` (`signoff sim signoff/stage.toml stage_rout` on a copy with the tank and the 4 um PMOS) the output resistance went from 943 Ohm to 1044 Ohm at ss_hot and from 769 Ohm to 807 Ohm at tt, and the parasitic ratio from 3.54 % to 4.11 % at ss_hot and from 2.73 % to 2.69 % at tt. On the final cells the same bench read 1042 Ohm and 4.08 % at ss_hot, and 10.24 pJ per transfer at ff_cold against 12.37 pJ before the tank. With the settled states of these cells, eff_1v2 (`signoff sim` with `signoff/renvra.toml`, `signoff/renvra_hot.toml` and `crossings/renvra.toml`) read 46.27 % at ff_cold, 45.76 % at tt_hot_high, 45.35 % to 45.71 % at the other 1.98 V crossings and 51.73 % to 54.09 % at the 1.62 V ones, and 44.65 % at ff_hot_high, which still misses 45 % by about 4 uW of input. A 5.6 pF tank with delay lengths of 30 and 48 read 45.52 % at ff_hot_high on a copy started from the older states, but that tank lengthened the edge at ff_cold to 2.05 ns, as above. The energy per transfer on the `clockgen` bench counted the tank's share as a saving and read below zero, because the bench's grounded top plates take far more charge from the tank than a floating flying node does.

#### The tank is not kept

The tank added 30 MOSFETs to each of the eight bottom-plate drivers (48 against 18), so the clock generator went from about 520 to 760 of the macro's 1,130 MOSFETs. A copy of `eff_1v2` at tt took 259 s of one thread on the cells with the tank against 176 s on the cells of 1a0c49f, with 6,896 time points against 6,307, so each time point cost about a third more. In a clean-clone run of 5a5fd5c on this machine, which scratch runs shared, the mode step runs at tt and at ss_hot ended at their 30-minute limit without a figure, and the CI run of 5a5fd5c failed its spec check after 6,940 s, close to the 120 minutes past which a run does not land (the part of its log that was kept does not name the row). A tank with fewer devices was not designed. The drivers are back to the cells of 1a0c49f, with the 4 um PMOS in the last inverter of the pull-down chain, and the settled states were made again.

### The pin synchronisers on the gated clock

The free clock ran 24 registers in regulation: the reset synchroniser and the two-stage synchronisers of EN, ALL_STAGES and SET, with the SET history register. Only the reset synchroniser and one two-stage wake synchroniser run on the free clock now. The wake synchroniser samples a compare of the pins with the accepted EN, ALL_STAGES and SET, and while it is high gate_en keeps the gated clock running, on which the pin synchronisers now sit. A scratch Icarus bench (not part of the project) with a latch clock gate ran reset, SET steps, ALL_STAGES and EN toggles on both versions. A deeper SET reached CODE eight clock cycles after the pin changed, against six before, every step reached the same stage count and code, and the gated clock stayed stopped in regulation. The sequencer's supply estimate at tt_hot_high fell from 7.04 uA to 1.44 uA (`renvra.logic_supply` on the deck of that corner).

### The comparator's decision energy

An ammeter copy of `eff_1v2` at ff_hot_high on the cells of 5a5fd5c, run outside `signoff` with a zero-volt source in each block's supply (window 0.5 us to 1.75 us), put the comparator at 12.3 uA, 24.4 uW of the 540 uW that VDD supplied. At 40 million decisions a second that is 0.61 pJ a decision. Most of it recharges the tail node. The reset pulls DA and DB to ground, and the tail follows them through the input pair, so each evaluation lifts the tail, and with it the pair's gate-to-source capacitance, by about a volt again (from 1.02 V to 1.99 V in the scratch run below). A scratch run of the comparator alone at ff_hot_high, clocked as CMPCLK is (low for 2 ns in every 25 ns), drew 22.9 uW with the 12/1 um pair, 17.3 uW with 8/1, 14.5 uW with 6/1 and 11.9 uW with 4/1, and decided a 1 mV step in 0.62 ns, 0.59 ns, 0.58 ns and 0.58 ns.

The pair is now 6/1 um. Scratch mismatch runs at tt (INP ramped by 30 mV over 4 us against VT, 16 seeds) put the offset sigma at 3.6 mV, and on the six seeds that were run with both pairs it read 4.4 mV against 3.1 mV for the 12/1 pair. The production trim takes this offset out with the rest of the error at SET 50. The `comparator` and `comparator_loop` benches (`signoff sim signoff/renvra.toml comparator comparator_loop` at the four corners, on the cells without the tank) met every row except comparator_loop_offset_50 at ff_cold, which read -2.42 mV against -2.22 mV with the 12/1 pair. The decision at 1 mV overdrive took at most 2.40 ns (ss_cold), and the kickback offsets read -1.44 mV to -0.06 mV.

With the settled states of these cells (drivers without the tank, the 6/1 pair, the pin synchronisers on the gated clock), `eff_1v2` read 48.08 % at tt, 49.65 % at ss_hot, 50.19 % at ss_cold and 46.38 % at ff_cold (`signoff sim signoff/renvra.toml eff_1v2`), 44.52 % at ff_hot_high and 44.31 % at tt_hot_high (`signoff/renvra_hot.toml`), and 45.92 % at tt_cold_high, 44.50 % at ss_cold_high, 44.87 % at ss_hot_high and 51.06 % to 52.55 % at the four 1.62 V crossings (`crossings/renvra.toml`), each with the sequencer's estimate counted. At the fast corners the smaller pair saves about as much as the tank did, and at 85 C with typical transistors the tank saved more. The row still needs 5.8 uW less input at ff_hot_high, 8.4 uW at tt_hot_high, 6.1 uW at ss_cold_high and 1.5 uW at ss_hot_high. The plate parasitics and the pull-ups' gate charge are the largest losses left. A tank with far fewer devices would reach the first. The pull-up's size follows the project's 2 ns clock_edge row, while finding 15 of the design review names an edge of about 4 ns; the row is unchanged.

### Two rows lost in the clean-clone run of 1ef29fc

The sweep at tt printed no figure: its last falling step, from SET 25 to 12 at 16 us, still had the second stage running at 21.4 us, and the window from 21.4 us to 22 us held no whole regulation cycle. VOUT read -1.261 V at 21.5 us, where the run of 1a0c49f read -1.204 V, and the stage count fell to one about 0.25 us later than there. The SET change now passes the wake synchroniser before the pin synchronisers, which are the likely cause of the lag; this was not traced. The SET 12 step of the falling half now lasts 7 us (window 22.4 us to 23 us), as SET 25 does. `signoff sim signoff/renvra.toml sweep --corner tt` then read a worst settled error of 0.618 %, with 0.402 % and 6 whole cycles at the last falling step.

The start-up at ff_cold printed no time. VOUT crossed -4.9 V 2.86 us after EN, and over the next microsecond it averaged -5.081 V and reached -5.135 V at the end, beyond the 2 % band, where the run of 1a0c49f averaged -5.051 V with its lowest point at -5.071 V. The production code at ff_cold is now 16 (17 before) and the comparator's pair is 6/1 um. A scratch copy of that run's deck, run outside `signoff` with the same compatibility and truncation settings, read a lowest point of -5.102 V at code 16, and -5.090 V with a time of 2.86 us at code 17. So the one-step deeper code accounts for most of the loss, and even at code 17 the check keeps only 10 mV of margin after a start-up at ff_cold. The row is open in `signoff/pending`.

### The comparator's loop offset at ff_cold

In the clean-clone CI run of 98850ba `comparator_loop` read -2.22 mV at ff_cold, SET 50, against +-2 mV, with -0.60 mV at SET 12 and -1.39 mV at SET 32. The same bench on the clock generator before its high-threshold PMOS read -1.80 mV at SET 50, and with the comparator clock's path (the two input inverters, the long delay, the XOR and the CMPCLK buffer) back on standard-threshold PMOS it read -2.01 mV (`signoff sim signoff/renvra.toml comparator_loop --corner ff_cold` on copies of the cells). The trips step about 0.43 mV between decisions on the ramp. The offset grows with SET, which fits a kick that the divider's larger source resistance at SET 50 turns into a larger tap error (A long reset moved the kickback balance); that was not traced further. The row had 0.2 mV to spare before the change; neither the clock nor the comparator is reworked for it yet.
