# rimtune

rimtune sizes, draws and signs off a capacitor-less LDO for the SkyWater SKY130 process. The regulator takes VIN from 1.8 V to 3.3 V and gives 1.2 V at up to 200 uA from a 0.6 V reference, with no external capacitor. It feeds the always-on 32.768 kHz Pierce oscillator of a sensor node, so its quiescent current is held to 6 uA.

## 1. Design

The block `ldo` is a single-stage error amplifier with a native NMOS input pair (nfet_05v0_nvt), a PMOS mirror and a beta-multiplier bias, driving a 5 V PMOS pass device. A resistor Rc (res_xhigh_po) in series with a MiM capacitor Cc from the pass gate to VOUT sets the loop's compensation, with Rc carrying the phase margin. A dynamic tail (MiM capacitors from VOUT into the OTA tail, which raise both pair currents while VOUT falls) takes the load step in common mode, outside the small-signal loop, and a 6 pF MiM output capacitor holds VOUT during the first nanoseconds of a step. The feedback divider is drawn 1.41 um wide for matching. EN, a VIN-domain power-on reset and a bias-ready signal hold the pass gate at VIN and keep the OTA tail off until the bias has started, and a start-up clamp (a comparator on the feedback node, cut off in regulation) pulls the gate up through the Cc node and shunts VOUT once VOUT rises some 70 mV to 130 mV above 1.2 V, on an EN edge at high VIN or a VIN step. The layout keeps the pass gate's tracks short and two free tracks away from other nets, because their wiring capacitance sets the worst undershoot of a load step (Transient Path Study, Section 11). The input pair (common centroid with a dummy at each row end) and the mirror sit inside one p+ guard ring tied to VSS and strapped in metal1.

The ports are listed in the table below.

| port | direction | function |
|---|---|---|
| VIN  | supply | input supply, 1.8 V to 3.3 V |
| VOUT | output | regulated 1.2 V |
| VSNS | input  | sense input of the divider, tied to VOUT at the load |
| VREF | input  | 0.6 V reference |
| EN   | input  | enable, VIN domain, active high |
| VSS  | ground | ground |

The cell is sized by `bin/rimtune size`, the Tcl package in rimtune/, from the specification dict specs/sensor_node.tcl, the template templates/ldo.spice and gm/ID tables that `bin/rimtune gmid` sweeps from the kit (LDO Hand Sizing, Section 9). Every size that carries current follows a rule from the specification's quiescent budget, VIN and load range, load capacitance and undershoot row (LDO Hand Sizing, Section 13). The pass device must hold its load regulation at the transistor crossings too (ss at 125 C, sf and fs at -40 C and 125 C), and the OTA's tail grows with it, so the default specification draws a 100 um pass device and a 12 um tail where the hand sizing drew 50 um and 6 um (LDO Hand Sizing, Section 14). The layout is drawn whole by a Magic script from the sizes in the sized netlist. `make cell` copies a new sizing over the committed cells/ldo.spice, which the sign-off holds equal to the rebuilt one.

The sizing also takes other specifications: VOUT from 1.0 V to 1.8 V with VREF at half of it (the template draws the divider as two equal halves), VIN up to 3.6 V, other load and capacitor ranges and quiescent budgets. The benches take VOUT, VREF and the step's two loads as parameters (`vout`, `vref`, `ilight`, `iheavy`), whose defaults are the sensor node's. `make family` sizes the six specifications of tests/cases/family_*.tcl and the default, runs the dc, loop and step benches on each schematic at tt, ss_cold and ff_hot over its own VIN and load range, and writes Specification Family (doc/family.rst).

## 2. Setting up

The project needs the tools below on PATH and the sky130A kit in the folder that the environment variable PDK_ROOT names; `make`, `make test` and `.ci/run` stop when it is not set.

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, LEF and the specification benches |
| magic   | layout, GDS and LEF |
| netgen  | LVS, called by signoff |
| ngspice | simulation (ngspice-45) |
| tclsh, tcllib | tests and study scripts |
| iverilog, vvp | the sequencer's testbench (Icarus Verilog 13) |
| verilator | lint of the sequencer |
| yosys | synthesis of the sequencer, which must infer no latch |
| openvaf | compiles the Verilog-A model of the LDO to OSDI (OpenVAF-reloaded); `.ci/run` stops when it is not on PATH |
| gnuplot | the plots of `make prediction`, `make cc-trend`, `make datasheet` and `cosim/plot.tcl` |
| Python with klayout | the guard-ring check and its tests; the environment variable PYTHON_EXE names it, and `.ci/run` stops when it is not set or lacks the module |

Two commands build and test the project:

    make          # gm/ID tables, sizing of specs/sensor_node.tcl into build/cells/ldo.spice, the LDO's views (build/ldo/ldo.mag, ldo.gds, ldo.lef) and the Pierce amplifier's sizing into build/cells/pierce.spice
    make test     # tcltest cases; the last line reads "N passed, N failed"

The sequencer of the oscillator (rtl/sequencer.v, Sequencer) is tested in `make test` by tests/sequencer.test, which runs its self-checking Icarus testbench verif/sequencer_tb.v (18 cases, under 0.1 s of vvp), `verilator --lint-only -Wall` and a Yosys `synth`, which must infer no latch and gives 212 cells at the default parameters, and which applies the two planted RTL faults of tests/faults/ to copies, each of which the testbench must fail. Its parameters default to OSC_COUNT = 4096 oscillator cycles (125 ms of growth after the squarer starts to toggle, 1.5 to 2.7 growth time constants at the slowest corner of the Pierce amplifier), DEGLITCH = 8 clk_ref cycles (80 us at the fastest assumed clk_ref of 100 kHz, ten times the LDO's longest load-step settling) and TIMEOUT = 200000 clk_ref cycles (2.0 s at 100 kHz, above the 1.29 s of the worst start-up on the time-scaled transient and the count), with clk_ref assumed between 10 kHz and 100 kHz (Sequencer, Section 4).

The system co-simulation (cosim/system.sp, System) runs the extracted LDO, the Pierce amplifier with its time-scaled crystal and the sequencer through d_cosim from a VIN ramp to clk_ok, as the system bench of signoff/ldo.toml at tt, ss_cold and ff_hot; `make cosim-lib` builds the sequencer's d_cosim library with vlnggen (Verilator), and `tclsh cosim/run.tcl` runs its cases on the schematic outside the sign-off. `make va-model` writes the parameter sets of the Verilog-A model of the LDO (veriloga/ldo.va, LDO Model) from the stored prediction runs and compiles it with OpenVAF, and `make check-model` holds it against the extracted netlist at tt, VIN 1.8 V and 3.3 V. `make datasheet` writes the Datasheet of both blocks (doc/datasheet.rst and its plots) from their last sign-off runs.

`make bench-size` times the tables and the sizing from nothing. `bin/rimtune size SPEC -jobs N` runs N ngspice processes at once (2 by default). `make family` (with `FAMILY_JOBS`, 2 by default) sizes and simulates the family, and fails when a row that a member misses is not listed on signoff/pending or a listed one is met. `make signoff` runs `signoff run signoff/ldo.toml` on the built views, and `make study` runs the transient-path study of the LDO (Transient Path Study) the loop-isolation and clamp studies of LDO Hand Sizing, Section 12.3, and the pass-width study of Transient Path Study, Section 11.1. `make crossings` (with `CROSSINGS_JOBS`, 2 by default) runs the dc bench with its 40 mismatch samples and the loop and step benches on the extracted cell at the eight corner crossings of signoff/crossings.toml, one `signoff sim` each, writes LDO Corner Crossings (doc/crossings.rst), and fails when a row missed at a crossing is not listed on signoff/pending as `rimtune:crossings:CORNER/ROW` or a listed one is met. sf_cold is also a corner of signoff/ldo.toml, so the sign-off runs every bench there. `make check-prediction` holds the model of rimtune/model.tcl against ngspice at every point of the phase_margin row, on the schematic and on the extracted netlist, and fails when a figure outside its target is not on signoff/pending or a listed one is inside; `make prediction` also writes LDO Prediction Report (doc/prediction.rst) and its Bode plot. Both store their runs in build/prediction and run them again only when the cell, the layout or the bench changes. `make check-layout` runs the guard-ring check (layout/check_guard.py) on the built GDS: for each device group that layout/guarded.txt names (the input pair and its dummies), it finds the closed p+ tap ring around every device of the group, its net through the metals to the port labels (VSS), its li and metal1 straps and the largest stretch of the ring without a licon or an mcon (at most 1.5 um), and fails on a missing, open or misplaced ring, a ring on another net, an open strap, a longer stretch, or a file it cannot read (Design Review, Section 6). `make pierce` sizes the Pierce amplifier from the crystal dict specs/crystal_7pf.tcl into build/cells/pierce.spice and its crystal parameters (Pierce Amplifier, Section 2), `make signoff-pierce` runs `signoff run signoff/pierce.toml` on the committed cell, and `make pierce-table` writes the corner table of the Pierce Amplifier document from that run. `tclsh benches/study/pierce_transient.tcl`, `pierce_resistor_tc.tcl` and `pierce_bias_startup.tcl` run the amplifier's time-scaled transient, its figures with the resistors' temperature drift and the start-up of its bias; CI runs none of them. `make cc-trend` (with `CC_TREND_JOBS`, 2 by default) repeats the Cc sweep of the R-C compensation paper on copies of the cell's schematic with Rc at 0.5 kOhm and Cc at 1, 10 and 100 pF, at tt, ss_cold and ff_hot, writes LDO Cc Trend Study (doc/cc_trend.rst) and its plot, and fails when a point that breaks the paper's trend (margin not falling, settling time not shrinking as Cc rises) or a model figure outside its target is not listed on signoff/pending as `rimtune:cc_trend:...`, or a listed one is met. `make check-cc-trend` runs the same check on tt, VIN 1.8 V and 200 uA alone, without the report. `.ci/run` runs the tests, builds the views from a clean tree, runs the prediction check, writes and compiles the Verilog-A model, runs the tests (after the build, because the model's tests read the prediction runs), the model's comparison, the reduced Cc trend check, the guard-ring check and both sign-offs whole, and prints signoff/pending. It does not run the studies, the family, the crossings or the whole Cc trend study, or write the reports.

## 3. Sign-off

The LDO's sign-off is `signoff run signoff/ldo.toml`. Only a last line of SIGNOFF PASS means the block is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, which lists each unmet figure of the specification and each part not built yet, so no release is cut while it holds a row. `.ci/run` of commit 37d61c4 on a clean clone with an empty HOME took 2592 s on two cores and ended SIGNOFF PASS for the LDO, with its five planted faults caught (Rc shorted, pass device at half width, swapped poles, guard ring deleted and the sequencer's dropped osc_en) and the co-simulation's rows met at tt, ss_cold and ff_hot, and SIGNOFF OPEN for the Pierce amplifier (Sign-off Budget, Section 6). The sign-off run of commit c37876c (`signoff run signoff/ldo.toml -j 2` on cores 6 and 7, 928 s in the spec check and 708 s in the faults) ends SIGNOFF PASS for the LDO block at the nine locked corners and at sf_cold, with its three planted faults caught (worst phase margin 56.38 deg, worst undershoot 135.36 mV, quiescent current at most 3.283 uA, VOUT at least 1.19851 V, after extraction). signoff/pending still holds the loop-isolation criterion, the two stretch rows that are missed, the 47 misses of the prediction report, two misses of the corner crossings and one of the family, each a point that the operating-point guard cannot settle, and the parts of the specification not built yet, such as the datasheet, the bandgap and the oscillator's layout. The Pierce amplifier's sign-off is `signoff run signoff/pierce.toml`. Its run of commit 28ccf84 (8 s in the spec check) ends SIGNOFF OPEN, because the cell has no layout yet and its binding row (a gain margin above 1) holds the schematic, which stands on signoff/pending. Every stretch row is met on the schematic, the gain margin at 5.148 at worst (ff_hot_rchigh, 1.164 V), the supply at 412.8 nA at most (ff_hot, 1.236 V) and the start-up at 668.3 ms at most, and signoff/pending notes that a time-scaled transient takes 1.74 times the bench's start-up (Pierce Amplifier, Section 5.2). The tests of `.ci/run` also size the family's low-power member and run the dc bench on its schematic (tests/family.test, about 70 s on two cores). The specification tables under signoff/*.limits.toml are locked copies and are never edited here.

`make bench-ci` runs the sign-off on two cores and prints the cost of each bench. The run of the commit that brought the table below (signoff/ldo.toml with the dc, loop, step, startup, enable and vinstep benches, after the layout was built) took 278 s on cores 0 and 1 of this machine, 277 s of it in the spec check. The bench settings are in Sign-off Budget. The ring bench (a small load step at the points of the phase margin row) came later and is not in the table.

| bench | runs | seconds | per run |
|---|---|---|---|
| dc      | 214 | 218 | 1.0 |
| loop    | 108 | 119 | 1.1 |
| step    |  36 |  45 | 1.2 |
| startup |  18 |  22 | 1.2 |
| enable  |  18 |  40 | 2.2 |
| vinstep |  36 |  83 | 2.3 |
| total   | 430 | 528 | |

The whole `.ci/run` of that commit, on a clean clone with an empty HOME and restricted to cores 0 and 1 (`taskset -c 0,1`), took 355 s, of which 228 s were the spec check. Other simulations, not pinned to any core, ran on the machine at the same time.

## 4. Documents

| document | contents |
|---|---|
| doc/ldo_hand_sizing.rst  | LDO Hand Sizing: the hand calculation behind cells/ldo.spice and its phase-margin prediction |
| doc/transient_path.rst   | Transient Path Study: the load-step candidates and the four attempts at the undershoot row |
| doc/regulation_table.rst | Per-corner Regulation: line and load regulation, undershoot and overshoot with their settling times, generated by `make regulation-table` |
| doc/signoff_budget.rst   | Sign-off Budget: the bench settings that set the sign-off's cost, and their accuracy |
| doc/prediction.rst       | LDO Prediction Report: each pole, zero, crossover and margin of the model beside ngspice, generated by `make prediction` |
| doc/design_review.rst    | the project's table of the design-review findings and the cases of the second review |
| doc/family.rst           | Specification Family: each member's sizes and rows against its own limits, generated by `make family` |
| doc/crossings.rst        | LDO Corner Crossings: each row's worst figure at the eight corner crossings, generated by `make crossings` |
| doc/cc_trend.rst         | LDO Cc Trend Study: margin and settling time against Cc beside the paper and the model, generated by `make cc-trend` |
| doc/crystal_assumptions.rst | Crystal Assumptions: the BVD model of the 32.768 kHz crystal and where each value comes from |
| doc/system.rst           | System: the chain from VIN to clk_ok and its co-simulation |
| doc/ldo_model.rst        | LDO Model: the Verilog-A model's equations, parameters and its comparison with the extracted netlist |
| doc/datasheet.rst        | Datasheet: electrical characteristics of both blocks and their curves, generated by `make datasheet` |
| doc/sequencer.rst        | Sequencer: ports, states, parameters, clock crossings and the testbench's cases |
| doc/pierce.rst           | Pierce Amplifier: the design, its sizing from gm_crit, the sign-off figures and the second calculations; its corner table doc/pierce_corners.rst is generated by `make pierce-table` |
