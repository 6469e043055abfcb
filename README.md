# Sneldo

Sneldo sizes output-capacitorless LDO regulators that use indirect-direct nested Miller compensation (Limpisawas and Wattanapanitch, "A Low-Power Wide-Load-Range Output-Capacitorless Low-Dropout Voltage Regulator With Indirect-Direct Nested Miller Compensation", Sections III to V), and proves the method on a SKY130 regulator that is laid out in Magic and signed off.

The regulator is the top cell `ldo`, a 1.4 V regulator fed from 1.65 V to 1.95 V that supplies 0 mA to 10 mA. It holds two cells. `ldo_core` holds the error amplifier (a folded cascode with an NMOS input pair, a wide-swing cascoded NMOS mirror, and a common-source second stage), a 300 um pfet_01v8 pass device, the MIM capacitors Cc1, Cc2, Cm and Co1, a poly bleeder, a sink on VOUT and the MOS capacitor MC on VOUT. `ldo_bias`, a self-biased current reference with a start-up circuit, feeds the core's bias current into the core's port IBIAS, which is an inner net of `ldo`. The second block, `bias_tree`, takes one reference current and delivers eight copies, so that eight regulators share one reference (Bias-distribution tree).

The mirror's cascodes M7C and M8C hold the drains of M7 and M8 at the same voltage, 0.15 V to 0.24 V over the corners, however far Vo1 swings with VIN. Without them, Vo1's swing through M8's output conductance became an input offset of 5.3 mV/V. Their gate bias vbn comes from a long diode MBN fed with 0.25 uA by MBF.

In the second stage, Vo1 drives M9 into the diode M10, which M11 copies twice onto the pass gate against M12's bias. When a load arrives, Cm carries VOUT's dip onto Vo1, and M9 then pulls the pass gate down. Two choices let that happen soon enough at the top of the supply range, where the pass device rests furthest below threshold at no load. Cm has four units and Co1 is a single 8 um plate, so that Vo1 follows nearly all of VOUT's dip. The pass device, 60 fingers of 5/0.15 um, is no wider than 10 mA at ss_cold and 1.65 V needs, since a wider gate turns on later. At ss_cold and 10 mA its gate sits at 0.18 V, four times M11's VDSAT (schematic).

The sink on VOUT (MKT to MKS) is the transient path. It keeps a load that returns soon after a release from finding the loop wound up, by pulling VOUT back to VREF after the release's overshoot. The low-threshold pair MKA and MKB compares FB with VREF on a tail MKT of one IBIAS; MKB is 1.5 times MKA. MKQ copies MKA's current twice over against MKR's one IBIAS, and the excess feeds the diode MKD, which the sink MKS, 7/0.15 um, copies onto VOUT. MKD's source sits on RK (four segments, about 240 kOhm), so the copy grows faster than MKD's current and the sink still takes 100 uA at ss_cold. At rest MKR holds MKS off, so the sink draws 2.5 pA at tt and nothing that Iq shows; 50 mV above VREF it sinks 31 uA and 100 mV above 178 uA (`tests/test_sink.py`, with a hand calculation of MKD's current and a second simulation of MKD, RK and MKS alone). The sink turns on where MKS carries 1 uA, 29.8 mV above VREF on average, with a sigma of 5.3 mV and at least 18.3 mV over 40 mismatch samples at ff_hot (schematic, case G7 of the design review table), well clear of the output's offset. It acts on VOUT alone and adds no path to the pass gate. It keeps no state beyond its own nodes' time constants: a comparator that fires in bursts, the release clamp that it replaces, made each dip depend on which part of a burst the returning load met (Design review table, cases C5, E1 to E10 and F1 to F12). Neither a gate bound nor a fast path to the pass gate is fitted: a gate bound beside the sink changed no dip by 1 mV (case F9), and the step from rest is caught by the second stage's current, M12 at 13.5 times MBP's branch (case F5). No first-stage boost is fitted either: the step from rest meets the undershoot row through Cm, and every boost tried made it worse (cases B1 to B5).

### The sink's own loop

While the sink conducts it closes a loop of its own, from VOUT through FB, the pair, the mirror MKP and MKQ, and MKD to MKS, back onto VOUT; the pass device is then off and the main loop open. VOUT's capacitance sets that loop's dominant pole: the sink's current into it integrates, since the bleeder and the sink's output conductance are small beside it. The crossover therefore lies at the loop's transconductance over 2 pi times VOUT's capacitance, and falls as the load's capacitance grows. The two other poles, at sink_sense (MKP's diode) and sink_gate (MKD's diode over RK), stay where they are, so the margin grows from 10 pF to 1 nF, and 10 pF, where the crossover is highest, binds. There the MOS capacitor MC, 32 fingers of nfet_01v8 at 25/20 um with its gate on VOUT and about 124 pF, holds the crossover below those poles. MKP and MKQ at 3 um are short enough to keep sink_sense's pole high and long enough to hold the threshold's spread near that of the 4 um mirror they replace (cases G1 to G8). A thin-oxide capacitor needs a quarter of the area of MIM for the same capacitance, and MC adds about 124 pF to every load that the main loop sees.

The reference is a beta multiplier with a CTAT branch. MQ2 is four copies of MQ1 over the res_high_po_0p35 chain RQ (twelve segments, 567 kOhm at tt), so each branch carries n UT ln 4 / RQ, and MQ5, six copies of MQ4, feeds the core six times a branch, so that the branches themselves draw little (Design review table, case D10). That part alone follows T / R over the corners, as finding R4 of the design review warned, and gave the core only 0.36 uA at ss_cold, too little for the release clamp that the sink replaced (Design review table, cases C4 and C5). The CTAT branch adds a current that falls with temperature and rises at the slow corner. MT0 biases the low-threshold PMOS MT1 with 1.5 branches, MT2 follows MT1's gate so that MT1's source-gate voltage lies across RT (65 segments, 3.1 MOhm at tt), and MT2 carries that current into IBIAS. Both are pfet_01v8_lvt, because two pfet_01v8 need more than 1.65 V at ss_cold.

| Corner | IBIAS into the core | Drawn by the reference and its start-up |
|---|---|---|
| tt | 0.69 uA | 0.46 uA |
| ss_hot | 0.68 uA | 0.41 uA |
| ss_cold | 0.57 uA | 0.22 uA |
| ff_cold | 0.70 uA | 0.51 uA |
| ff_hot | 0.83 uA | 0.83 uA |
| ss_lowrc_hot (crossing) | 0.94 uA | 0.72 uA |

`pytest tests/test_reference.py -s` prints these, from operating points of the schematic of `ldo_bias` into a copy of the core's MB0 diode. Its hand calculation takes the branch as n UT ln 4 / RQ, which the simulated branch falls 10 % to 14 % below at tt, ss_cold and ff_hot, and the CTAT part as MT1's voltage, from a second simulation of MT1 alone as a diode, over RT. The CTAT branch gives 0.19 uA at tt, 0.23 uA at ss_cold and 0.16 uA at ff_hot. The greatest current over the least is 1.44 over the five corners, against 1.80 for T / R alone, and 1.64 with the crossing ss_lowrc_hot, where low resistors meet the slow transistors' high CTAT voltage.

The reference has a second stable state with no current. The start-up leaves it: MS3 and MS4, two long PMOS in series with their gates on MQ1's gate, pull the start node up while no current flows, MS1 then pulls the PMOS gates down, and once the reference runs MS2 holds the start node low. MS2 has four fingers of 10/2 um so that it holds the start node near VSS where MS3 and MS4 pull hardest against the least reference current, at ff, high resistors, 85 °C and 1.95 V. With two fingers the start node sat at 0.36 V there, MS1 stayed half on, and the reference oscillated near 1 MHz, so that every kick of the stability bench rang on. Without it the reference stays off when VIN ramps, which the no_startup fault shows (Faults). The CTAT branch has no state of its own without current: with RT's current at zero, MT1 is off, MT0 pulls MT2's gate down and MT2 conducts.

## Commands

| Command | What it does |
|---|---|
| `make` | generates the schematics from the design file, draws the layouts in Magic, sizes the compensation (`make size`), extracts the top cell, lets signoff run the stability bench at every point and corner, and prints the loop model beside it (`make report`) |
| `make size` | runs `sneldo size designs/ldo.toml`, which writes `designs/ldo_sized.toml` and `doc/sizing_report.txt` |
| `make size-tree` | runs `sneldo size-tree designs/bias_tree.toml`, which writes `designs/bias_tree_sized.toml` and `doc/tree_sizing_report.txt` |
| `make test` | builds, sizes, runs pytest, then the whole sign-off of each design, `signoff run signoff/ldo.toml` and `signoff run signoff/bias_tree.toml`, the second even where the first fails |
| `make antenna` | runs Magic's `antennacheck` on the GDS of each cell with the antenna rules of the sky130A technology file, and fails on any violation or any line of Magic's report that it cannot read (`make test` runs it) |
| `make crossings` | runs every bench on the extracted top cell at every corner and crossing of `signoff/crossings.toml` with `signoff sim`, outside CI, and types out the study's tables with `doc/crossings.py` and the load step's re-step grid with `doc/restep.py` |
| `make mismatch` | draws 30 mismatch samples of the load step at tt and ff_hot and of Iq at ss_hot with `signoff sim signoff/mismatch.toml`, outside CI (Results, Mismatch) |
| `sneldo tables` | sweeps nfet_01v8 and pfet_01v8 at every corner of the limits file into the gm/ID tables in `data/gmid/` |
| `sneldo mismatch` | draws 500 instances of nfet_01v8 and pfet_01v8 at eight sizes and eight gate voltages each at tt, and fits the mismatch model `data/mismatch/sky130A.toml` (Bias-distribution tree) |

`bash .ci/run` installs what both need into `.venv` and `.venv-hdl21`, runs `make test` and prints the open items.

### Continuous integration

`.ci/run` passes with an empty HOME and must end within the hour on 2 cores as well as on 8, since the next release adds two more configurations. signoff uses every core it is given, so the 2-core time binds (finding R20).

Clean clones with an empty HOME, pinned to 2 cores on this machine. At commit c577fba the crossing ff_highrc_hot_high stood among the corners of `signoff/ldo.toml`, which made eight; at a61d67a it had moved to `signoff/crossings.toml` (Corner crossings):

| Part | 2 cores, a61d67a, 7 corners | 2 cores, c577fba, 8 corners | 2 cores, 58d6f75, 7 corners |
|---|---|---|---|
| installs | 0.9 min | 0.9 min | 0.7 min |
| build, both sizings, antenna check, pytest, DRC, LVS and extraction | 7.4 min | 6.7 min | 7.2 min |
| ldo: signoff spec | 20.6 min | 25.1 min | 22.7 min |
| ldo: signoff faults | 18.9 min, 6 faults | 22.0 min, 6 faults | 19.4 min, 6 faults |
| bias_tree: signoff spec and fault | 5.5 min | 5.0 min | 5.6 min |
| whole run | 53.3 min | 59.5 min | 55.6 min |

The eighth corner left 0.5 minutes of the hour, too little to rely on, so CI runs seven. Even so signoff's part for ldo takes about 40 minutes, against the 29 that left the 3.3 V variant its 15 (Open items). MC's 32 fingers are 32 devices of every extracted run, about a sixth of each run's time by the timing of case G8, and the sink's rows add 28 runs, about a minute in all on 2 cores. The undershoot's mismatch draw runs outside CI (Mismatch).

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off. Only a run that ends in SIGNOFF PASS is signed off. OPEN means that every failure stands on the pending list, which is not a sign-off. |
| ngspice | benches, the gm/ID tables and the model's operating points |
| Magic and Netgen | layout, DRC, extraction and LVS, driven by `signoff` |
| sky130A under `$PDK_ROOT` | device models and Magic's device generators |
| Python 3.11 | the `sneldo` package, with numpy, scipy, sympy and matplotlib, and pytest for the tests |
| Hdl21 with sky130-hdl21 | the schematic generator, in its own environment `.venv-hdl21` |

## Ports of ldo

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.65 V to 1.95 V |
| VSS | ground | substrate and ground |
| VREF | input | 1.4 V reference, high impedance |
| FB | input | sense input, tied to VOUT at the load |
| VOUT | output | regulated output, 0 mA to 10 mA drawn by the load. The load must never feed current into VOUT. The sink loop bench's ipush is a stimulus for the sink's own loop, not an operating condition |

FB is a port of its own so that the stability bench can break the loop for Tian's probe. `ldo_core` has these ports and IBIAS, a bias current into an NMOS diode, and `ldo_bias` has VIN, VSS and IBIAS. `doc/datasheet.md` gives the ports, conditions and figures of the last sign-off run.

## How the flow runs

1. `designs/ldo.toml` holds every size and capacitor of the core and the reference. `sneldo check designs/ldo.toml` lists them. A missing or garbled design file stops every step with the reason and writes nothing. The sink on VOUT, the reference, its start-up and its CTAT branch are each present whole or not at all. A transistor may name the low-threshold flavour of its kind, `model = "pfet_01v8_lvt"` as MT1, MT2, MKP, MKN and MKQ do, or `model = "nfet_01v8_lvt"` as MKA and MKB do; every other device takes the flavour of the file's header.
2. `generators/ldo_core.py --cell CELL` (Hdl21 with sky130-hdl21) writes `cells/ldo_core.spice`, `cells/ldo_bias.spice` and `cells/ldo.spice`. The top cell's schematic holds every device of both cells flat, under the core's net names, so that a bench probes the core's inner nets as `xdut.vo2` on the schematic and on the extracted netlist alike. `sneldo bench-params` writes `cells/ldo_core.sizes.spice`, which the benches read. All are generated files and are committed.
3. `layout/ldo_core.tcl` and `layout/ldo_bias.tcl` draw the two cells in Magic from the same sizes, through `sneldo layout-params`. `layout/ldo.tcl` places both, with the reference turned a quarter to the left of the core, joins VIN, VSS and IBIAS, and labels the top cell's ports (`layout/README.md`).
4. `signoff run signoff/ldo.toml` checks DRC, LVS and extraction of all three cells, and simulates the benches on the extracted top cell at the five corners of `signoff/ldo.limits.toml` and at the crossings ss_lowrc_hot and ff_highrc_hot, which `signoff/ldo.toml` adds because Iq and the undershoot missed there before their mends (Corner crossings).

## gm/ID tables

`data/gmid/` holds one table for each device and corner, written by `sneldo tables` (sneldo/gmid.py) and committed with `manifest.toml`, which names the generator, ngspice's version, the kit and each file's checksum. Each of the 100 ngspice runs (two devices, five corners, ten lengths) has its own folder under `build/gmid` and one thread. The tables take 4.0 MB and were built in 20 s with two runs at a time on this machine.

| Axis | Values |
|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 2, 4, 8 um |
| VGS | 0 V to 1.8 V in 25 mV steps |
| VDS | 0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8 V |
| VSB | 0, 0.3, 0.6, 0.9 V |

Each table holds id, gm, gmb, gds, cgg, cgs, cgd, cdd, vth and vdsat as magnitudes, for a device 4 um wide, per um of width. For the pfet every voltage is taken from the source, so all axes are positive.

The 3.3 V variant's 5 V devices, nfet_g5v0d10v5 and pfet_g5v0d10v5, have tables of their own at the same five corners, which share their names, processes and temperatures with the variant's. `sneldo tables --devices nfet_g5v0d10v5 pfet_g5v0d10v5` sweeps them on a grid of their own and keeps the other devices' entries in the manifest. The 70 runs took 5.5 s with six at a time.

| Axis | Values for the 5 V devices |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 2, 4, 8 um |
| VGS | 0 V to 3.6 V in 50 mV steps |
| VDS | 0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8, 2.4, 3.0, 3.6 V |
| VSB | 0, 0.5, 1.0, 1.5 V |

`sneldo.gmid.Table(device, corner).lookup(quantity, L, VGS, VDS, VSB)` interpolates in VGS, VDS and VSB (scipy's pchip, in the logarithm for currents, conductances and capacitances). `vgs_for` and `at_gm_id` answer the inverse questions: the VGS for a gm/ID or a current density, and the current density, gm/gds and fT there. A query outside the table, a length that is not one of the table's ten, an unreachable gm/ID, and a table that is missing or differs from its manifest each raise an error. Lengths between the table's are refused because the model's bins make L too coarse to interpolate: in a development run, an earlier lookup that interpolated with pchip over log L across the ten lengths missed an ngspice operating point of pfet_01v8 at 1.5 um by 3.9 % in id and 8.2 % in gds.

At L = 1 um, VDS = 0.6 V and gm/ID = 15, nfet_01v8 needs 1.52 uA/um with an fT of 704 MHz at tt, and 1.00 uA/um with 487 MHz at ss_hot.

## Loop model and probe report

`sneldo.model` holds the loop of Limpisawas and Wattanapanitch (Section III and the Appendix) in three forms. The paper's form gives A(s), 1/beta(s) with K_major, K_minor, omega_p and omega_z, and L(s) = A(s) || 1/beta(s) (equations 7 to 16), and names the case of Section IV. The node equations (3) to (5) are solved exactly with sympy, with g_f1/Cc1 and g_f2/Cc2 apart and Cc1's current reaching Vo1 through the M7 and M8 mirror, so inverted, and with Co1, the M10 and M11 mirror pole and the pass device's gate-drain capacitance added. The circuit form, the judge, writes the same circuit node by node (both fold nodes, the mirror's gate, Vo1, M10's diode, Vo2 and VOUT, each with its capacitance) and solves G + sC with numpy. Its poles, the roots of det(G + sC), are the poles of L(s) and so the closed-loop poles of the compensation loop; the model flags any in the right half-plane or with a Q above 4.

The parameters come from an ngspice operating point of the schematic at each load and corner (`sneldo.operating.run_op`), or from the gm/ID tables with the design file's mirror ratios and estimated node voltages (`from_tables`). At tt, 1 mA and 470 pF the two agree within a factor of 2 in every parameter and give the same crossover within 10 %.

`make report` lets signoff run the stability bench on the extracted netlist (`signoff sim signoff/ldo.toml stability`; `make report-schematic` for the schematic). The bench writes its loop-gain curve into each run folder and prints `pm_refused` beside its figures. `sneldo report` then reads each run, evaluates the model at the same point, marks every miss beyond 1.5 times in crossover or phase margin, counts refused points apart, writes a Bode plot of each point into `build/report/bode/`, and writes `doc/probe_report.txt` (generated by `make report`; it names the run that made it).

The tables and an operating point of the top cell agree at 1 mA, 470 pF and tt within a factor of 2 in every parameter (`test_tables_against_operating_point` in tests/test_model.py), ro1 at 0.72 times the operating point's. With M3 and M4 at 9 um, before case F12, the tables' fixed node estimates put ro1 at 0.38 times and the test stood as a listed miss.

In the run of `make report` that wrote `doc/probe_report.txt`, on the extracted top cell, no point of the 84 (the five corners and the crossings ss_lowrc_hot and ff_highrc_hot, four loads, three capacitors) missed by more than 1.5 times. The circuit form's crossover lies within 0.90 to 1.14 times the probe's, its phase margin within -3.1 to +2.6 degrees and its gain margin within -1.4 to +5.1 dB. The node equations (3) to (5) alone read 5.5 to 12.5 degrees too much, because they leave out the fold nodes and the first stage's mirror, whose poles lie at a few MHz. The report prints its times and keeps them out of the committed file; in that run the model took 0.183 s for all 84 points and 4.3 s more for their operating points, against 524.8 s for signoff's probe runs on 6 cores, which other runs shared.

## Sizing

`sneldo size designs/ldo.toml --out designs/ldo_sized.toml` (sneldo/sizer.py, run by `make size`) chooses Cc1, Cc2, Cm and Co1 as whole MIM units and keeps every device, the bias and the bleeder. It reads the corners and bounds of `signoff/ldo.limits.toml`, biases the circuit form of the loop model from the gm/ID tables at every corner, and tries every set of units: Cc1 1 to 4, Cc2 1 to 10, Cm 2 to 4 and Co1 1 to 3. The design's bias current is scaled at each corner by the reference's current there, from an operating point of `ldo_bias`, and the reference's own draw is added (findings R4 and R12). Iq is held at the crossings as well, those of `signoff/ldo.toml` and `signoff/crossings.toml` (finding R19), and the sizer's IBIAS matches the current into MB0 in an operating point of the top cell within 1 nA at the five corners and ss_lowrc_hot (`test_sizer_ibias_against_top_cell`). The mirror ratios leave out channel-length modulation, so the estimate of Iq is scaled to one operating point of the top cell's schematic at tt. Since case F12 the wide PMOS mirrors M3, M4 and M12, whose drains sit 0.2 V to 0.3 V below VIN, carry about 0.7 times their W/L ratios, so the raw estimate reads 16 % high at tt, and the scaled one 3 % high at ff_hot and 1 % low at ss_lowrc_hot (19.4 uA against 19.56 uA on the schematic); the two checks in `tests/test_sizer.py` that held it within 15 % and 3 % stand as listed misses. Both runs read the committed netlists `cells/ldo_bias.spice` and `cells/ldo.spice`, so a design file whose devices differ from the default's needs `make netlist DESIGN=...` before it is sized; the capacitors, which the sizer changes, do not enter either run.

A set must meet, at every corner and at 0, 0.1, 1 and 10 mA with 10 pF, 100 pF and 470 pF:

| Constraint | Bound |
|---|---|
| omega_p over omega_o2,2 (Section IV-B) | below 1 |
| exact model's phase margin | the specification's 45 degrees and a guard of 5 |
| exact model's gain margin | the specification's 10 dB and a guard of 5 |
| every pole of L(s) | in the left half-plane with Q at most 4 |
| Iq, every mirrored current scaled by the spread | within the specification |
| area, from the landed core's and the change of plate area | within the specification |

The guards covered what the model read above the probe after extraction until case F12 of the design review. Since then the model reads the phase margin at most 2.6 degrees above the probe from operating points (`doc/probe_report.txt`) and 1.7 degrees from the tables, within the guard, but the gain margin up to 5.1 dB above it from operating points and up to 6.5 dB from the tables at ff_hot, past the guard of 5 dB. `test_guards_cover_probe_report` checks this point by point and stands as a listed miss. The sizer's choice is therefore not guarded in its gain margin; the signed-off default meets the row by probe (Results). Cm stays at two units or more, because the model has no large-signal step and Cm at one unit made the step from rest dip 156 mV at tt after extraction (Design review table, case Z1). The sizer picks the set with the largest worst crossover over those points, a tie going to the smaller plate area and then to the larger crossover at 1 nF. The 1 nF points are printed beside the others and constrain nothing (R13). A set that no point allows stops the sizer with the constraint that bound most sets, and nothing is written.

`doc/sizing_report.txt` gives every point's case, omega_p / omega_o2,2, crossover, margins and highest Q. The sizing chose Cc1 1, Cc2 8, Cm 2 and Co1 1 unit (the default has Cc2 7 and Cm 4; the model cannot weigh Cm since it has no large-signal step), a worst crossover in the model of 58.7 kHz, and 8,232 um2 of plate against 8,975 um2. The model counts MC on VOUT at 7.73 fF/um2, its gate capacitance at tt and 1.4 V, which slows the output and moves the choice toward a larger Cc2.

In a `signoff run signoff/ldo.toml --only drc,lvs,pex,spec` of a copy of the project at commit 21a0a29, before the Iq mend and the crossing corner, built from `designs/ldo_sized.toml`, the sized top cell passed DRC, LVS and PEX, crossed over 6 % to 11 % faster at every corner and met every binding row:

| Row | Default, `designs/ldo.toml` | Sized, `designs/ldo_sized.toml` |
|---|---|---|
| least phase margin | 61.1 deg, ff_hot | 55.4 deg, ff_hot |
| least gain margin | 15.1 dB, ff_hot | 15.2 dB, ff_hot |
| undershoot | 126 mV, ff_hot | 125 mV, ff_hot |
| settling | 11.7 us, ss_cold 470 pF | 12.0 us, ss_hot 470 pF |
| area of ldo | 30,661 um2 | 28,592 um2 |
| least psrr_10k (stretch) | 15.9 dB | 16.6 dB |
| least phase margin at 1 nF (stretch) | 44.3 deg, missed | 39.6 deg, missed |

That comparison predates the transient path and is kept as it was run. `designs/ldo.toml` stays the default and the sized design is kept beside it; the sized design has not been signed off since. The model has no large-signal step to hold the undershoot or the settling.

## Benches

| Bench | Prints | Rows |
|---|---|---|
| `benches/stability.sp` | pm_deg, gm_db, fc_hz, loop_gain_db, and the kicks' ring_ratio_worst and fast_ring_worst | phase_margin, gain_margin, and the 1 nF stretch rows |
| `benches/regulation.sp` | load_reg_mv_per_ma, line_reg_mv_per_v, vout_error_mv | load_regulation, line_regulation, output_error, output_error_mismatch |
| `benches/psrr.sp` | psrr_10k_db at 10 pF, and without a row the same at 470 pF, the attenuation at 1 kHz and 100 kHz, the least attenuation from 10 Hz to 10 MHz with its frequency, and at no load VOUT's move on a step of VIN from 1.65 V to 1.95 V in 1 us and back, line_step_up_mv and line_step_down_mv | psrr_10k (stretch) |
| `benches/load_step.sp` | undershoot_mv, overshoot_mv, settle_us at cload, and without a row undershoot_rest_mv, undershoot_restep_mv, restep_jump_mv, overshoot_grid_mv, each re-step's dip, and in the run at 100 pF the release at 10 pF, release_10p_ring_mv and release_10p_below_mv | undershoot, settling, settling_1n (stretch) |
| `benches/quiescent.sp` | iq_ua, the current drawn from VIN at no load, the reference counted | quiescent_current |
| `benches/startup.sp` | t_up_us, and without a row startup_overshoot_mv, t_up_1ms_us and the DC sweep's dc_vout_error_mv | startup_time |
| `benches/sink_loop.sp` | sink_pm_deg, sink_gm_db, sink_fc_hz and sink_loop_gain_db with a current pushed into VOUT, the kick's sink_ring_ratio and sink_fast_ratio, and the currents of the sink, the pass device and the bleeder | sink_phase_margin, sink_gain_margin |

Each bench claims a figure only where the regulator regulates. At every point it reads, VOUT lies within 20 mV of VREF, and M11, M8 and M8C are above their VDSAT, read from replicas of each device at its terminal voltages. The quiescent bench checks VOUT alone. Where a check fails, the bench echoes the reason, prints a refusal flag (`load_reg_refused`, `line_reg_refused`, `psrr_refused`, `iq_refused`) and a figure that fails its row: 0 for a margin, 1000 for a figure with a maximum, and -1000 dB for the supply rejection.

The stability bench also kicks the load by 10 uA and checks that VOUT settles, its ringing over cycles 4 to 6 of fc below a tenth of its first swing over cycles 0 to 2, at a time step of a twentieth of a cycle (50 ns at most). A loop with 45 degrees of margin has decayed far below that within 2 cycles, and an oscillating point costs 6 cycles of fc (finding R20). The kick also runs at the loads between grid points nearest the point (10 uA, 30 uA, 300 uA, 3 mA) and at 100 pF beside 470 pF, so a band of oscillation between grid points fails the nearest grid point. Once one kick is refused, the bench skips the point's other kicks. Each kick that settles is run again for 3 us with a time step of 2 ns, so that ringing at 15 MHz to 25 MHz is seen (finding R18): over 200 ns from 2.8 us after the kick, VOUT less the line through that window's ends must stay under a tenth of the first swing. Six cycles of fc at 2 ns took about 50 s a point on the extracted cell, 29 minutes of the stability bench on 2 cores, so only this window runs at 2 ns. The bench prints `ring_ratio_worst` and `fast_ring_worst`. tests/test_benches.py checks both on macro models: a tank whose growth leaves a ring of 0.0998 and 0.1045 of the first swing, and a 20 MHz ring that stops before cycle 4 at 0.099 and 0.105 of it. Where the phase never reaches -180 degrees, the gain margin is the attenuation at the top of the sweep, and the bench says so.

The load step bench steps the load from 0 to 10 mA in 1 us at 5 us and back at 45 us. At 100 pF, the row's capacitor, it then steps up again after a release at each of 13 delays from 50 ns to 20 us, about 1.65 times apart. Each re-step is a run of its own from the operating point at 10 mA: the load falls in 1 us, waits the delay, returns in 1 us, and the run goes on 6 us more. Runs from an operating point are independent by construction and take 13 x 8.5 us plus the delays, 161 us in all, against 377 us for one chained transient whose 15 us holds at 10 mA made the steps independent. A re-step that has not settled within 14 mV of the VOUT at 10 mA by its run's end is refused, since its dip may lie later. The undershoot is the largest dip below the settled VOUT at rest over all 14 steps; the bench prints each delay's dip, VOUT - VREF just before the step and the release's overshoot, and the largest difference between neighbouring delays' dips (restep_jump_mv). Every transient runs with a time step of 2 ns: at 20 ns the dips came out up to 43 mV off, either way (case F1). The settling time runs from the start of each edge of the first run until VOUT stays within 14 mV of the mean of its last 5 us, and is the slower edge's. Where VOUT leaves that band in the last 5 us of either edge, the bench prints 1000. The overshoot is the rise above the settled VOUT at 10 mA after the first run's release. tests/test_load_step.py checks the bench on a first-order macro model against a hand calculation, and tests/test_restep.py the grid on a macro model with a known dip at one delay, with two unequal dips in both orders, against a hand calculation of the pre-step offset, with a step that has not settled and with a measure that fails.

The sink loop bench pushes ipush (20 uA or 100 uA) from VSS into VOUT, so that the pass device turns off and the sink holds VOUT above its threshold, and breaks the loop at FB with the stability bench's probe. It claims a margin only where the sink carries at least half the pushed current and the pass device no more than the bleeder's current, read from replicas of one MKS finger, one MP finger and the bleeder at their terminal voltages; otherwise it prints `sink_refused` and 0. It kicks the pushed current by a tenth and refuses a ring over cycles 4 to 6 above a tenth of the first swing, and runs the 2 ns window for fast ringing, as the stability bench does. The rows hold it at 10 pF and 1 nF in CI, and `make crossings` adds 100 pF and 470 pF (rows sink_phase_margin_mid and sink_gain_margin_mid of `signoff/crossings.toml`). `tests/test_sink_loop.py` checks the bench on a two-pole macro model at 45.5 and 44.5 degrees of hand margin, the two refusals just either side of their bounds, a push too small to turn the sink on, and the crossover against the kick's ringing on the cell with MC cut to 3 fingers (about 12 pF), where the ringing lies 16 % above sink_fc_hz at 20 uA.

The load step bench's run at 100 pF also releases the load from 10 mA in 1 us at 10 pF, once, and prints the ringing from 2 us to 4 us after the release, peak to peak, and the most that VOUT falls below VREF (release_10p_ring_mv and release_10p_below_mv). These have no row.

The start-up bench ramps VIN from 0 to the corner's supply in 10 us with 470 pF and no load, VREF following VIN up to 1.4 V, and times from the start of the ramp until VOUT stays within 28 mV (2 % of 1.4 V) of VREF to the end of a 300 us run. It repeats this with a 1 ms ramp. First it sweeps VIN from 0 at DC: ngspice starts each point from the last, so a reference that can rest in its zero-current state stays there, and where VOUT then ends more than 28 mV from VREF the bench prints `dc_refused` and a start-up time of 1000 us. A run that never comes up prints 1000 us as well.

The regulation bench solves four operating points. Load regulation and output error come from 0 mA and 10 mA at the corner's supply. Line regulation comes from 10 mA at 1.65 V and 1.95 V, whatever the corner's supply. Every figure is a magnitude.

`make study-r11` runs the regulation bench on the schematic at ss_cold with the first stage's currents tripled (finding R11 of the Design review table), once with the tail alone and once with the tail, M3 and M4. It prints the figures and is not a row.

## Faults

Each fault of the specification is a patch in `tests/faults/`, planted by `signoff` in a copy of the project and rebuilt there.

| Fault | Patch | Must fail |
|---|---|---|
| no_cm | Cm removed from the design file | spec:gain_margin |
| half_pass_w | the pass device halved to 30 fingers | spec:phase_margin |
| no_booster | the whole transient path, the sink on VOUT MKT to MKS and RK, removed from the design file | spec:undershoot |
| no_sink_compensation | the MOS capacitor MC, the sink loop's dominant pole, removed from the design file | spec:sink_phase_margin |
| no_startup | the start-up MS1 to MS4 removed from the design file | spec:startup_time |
| no_guard_ring | the pass device's N+ tap ring deleted | drc |
| no_cascodes (bias_tree) | both mirrors' cascodes and their bias removed from `designs/bias_tree.toml` | spec:line_sensitivity |

Every fault runs on the top cell. In the run that made `doc/datasheet.md`, no_cm failed the gain margin at all 56 binding points (each refused, 0 dB), half_pass_w failed the phase margin at 6 points (0 degrees, the bench refusing the points at 10 mA at ss_hot, ss_cold and ff_highrc_hot), no_startup left VOUT down to the end of the run at three corners (1000 us printed, limit 100 us) and brought it up only after 127 us to 269 us at the other four, and no_guard_ring failed DRC. no_booster, the sink removed, made the steps after a release dip 194 mV to 517 mV at four corners and left two unsettled 6 us after the step (refused, 1000 mV printed) (finding R14). no_sink_compensation, MC removed, failed the sink's phase margin at all 14 points at 10 pF, each refused because the kick's ringing grew (0 degrees printed), while every point at 1 nF held (finding R25). The run's times are under Continuous integration.

## Results

`doc/datasheet.md` holds the figures of the sign-off run that it names, the run of `bash .ci/run` on a clean clone, on the extracted top cell `ldo` (capacitance only), fed by its own reference. `.venv/bin/python doc/datasheet.py --run build/signoff/ldo --config signoff/ldo.toml --release` writes it: `--config` adds the project's own rows, the sink's among them, and `--release` the load step's release at 10 pF at each corner. A clean build leaves `git status` empty, since no committed file holds a time. Margins are the least over the binding grid of 0, 0.1, 1 and 10 mA at 10 pF and 470 pF.

| Corner | Least phase margin | Least gain margin | Iq | Line regulation | Load regulation | Output error | Start-up | PSRR at 10 kHz, least |
|---|---|---|---|---|---|---|---|---|
| tt | 65.5 deg | 16.5 dB | 14.6 uA | 0.22 mV/V | 0.0003 mV/mA | 0.06 mV | 14.8 us | 16.8 dB |
| ss_hot | 66.8 deg | 16.4 dB | 13.8 uA | 0.19 mV/V | 0.0004 mV/mA | 0.04 mV | 13.2 us | 13.6 dB |
| ss_cold | 71.5 deg | 17.7 dB | 12.5 uA | 0.32 mV/V | 0.0004 mV/mA | 0.04 mV | 15.8 us | 15.2 dB |
| ff_cold | 67.7 deg | 17.3 dB | 15.5 uA | 0.29 mV/V | 0.0003 mV/mA | 0.07 mV | 16.1 us | 19.3 dB |
| ff_hot | 54.3 deg | 13.0 dB | 16.9 uA | 0.22 mV/V | 0.0004 mV/mA | 0.13 mV | 17.0 us | 18.2 dB |
| ss_lowrc_hot | 61.8 deg | 16.4 dB | 19.5 uA | 0.19 mV/V | 0.0002 mV/mA | 0.09 mV | 15.1 us | 19.1 dB |
| ff_highrc_hot | 64.2 deg | 14.1 dB | 12.0 uA | 0.21 mV/V | 0.0004 mV/mA | 0.08 mV | 12.3 us | 12.8 dB |
| ff_highrc_hot_high | 58.1 deg | 12.9 dB | 12.4 uA | 0.21 mV/V | 0.0004 mV/mA | 0.14 mV | 21.8 us | 13.8 dB |

The figures above are those of the run of `make crossings` at commit dfefd98, whose tree held only document edits beside it. Its corners include CI's seven and ff_highrc_hot_high, which CI leaves out; `doc/datasheet.md` gives CI's seven from the CI run that it names. The least phase margin lies at ff_hot, no load and 470 pF, where the reference's larger current raises the first stage's gm and so the no-load crossover, and the least gain margin at ff_highrc_hot_high, at the same load. MC's 124 pF on VOUT took the phase margin there from 55.4 to 50.1 degrees (case G7), the fold current of M3 and M4, cut from 9 um to 7 um to pay for the transient path, holds it (case F11), and the changes of finding R26 raised it to 54.3 degrees. Iq is highest at the crossing ss_lowrc_hot, where the low resistors raise the bleeder and the reference (Corner crossings). Over 20 mismatch samples at tt the output error reaches 4.6 mV, and over 30 at ff_hot Iq reaches 18.0 uA. At 1 nF, a stretch row, the least are 40.8 deg (ff_hot, no load), below the row's 45 deg, and 13.2 dB. The cell `ldo` takes 69,571 um2, of which `ldo_core` takes 47,297 um2 and `ldo_bias` 11,298 um2; MC's four rows above the MIM array take about 18,000 um2 of the core, and Cm's fourth unit, the array's thirteenth, opened a seventh column, about 7,000 um2.

On the 10 us ramp VOUT rises above 1.4 V by up to 202 mV (ff_hot), 160 mV (ff_highrc_hot_high) and 152 mV (ss_lowrc_hot) before it settles, 43 mV at tt and under 112 mV at the other corners and crossings of that run. A load powered from VOUT sees that peak; the sink cannot lower it, since it takes its tail from IBIAS, which the reference only feeds once it runs (case F15). With a 1 ms ramp VOUT is within the band after 561 us to 874 us.

### The sink's own loop

Margins of the sink's loop on the extracted top cell from the same run, at 20 uA and 100 uA pushed into VOUT. The last two columns are the least over both currents at 100 pF and 470 pF, rows of the study only.

| Corner | sink PM 10 pF, 20 uA and 100 uA | sink GM 10 pF | sink PM 1 nF | sink GM 1 nF | sink PM 100 pF and 470 pF | sink GM 100 pF and 470 pF |
|---|---|---|---|---|---|---|
| tt | 68.4 and 59.5 deg | 18.4 and 16.0 dB | 87.8 and 86.9 deg | 36.7 and 34.1 dB | 71.0 deg | 20.3 dB |
| ss_hot | 67.5 and 54.6 deg | 17.8 and 13.6 dB | 87.7 and 86.0 deg | 36.2 and 31.9 dB | 67.7 deg | 18.0 dB |
| ss_cold | 69.5 and 62.9 deg | 17.7 and 12.4 dB | 88.0 and 88.1 deg | 36.0 and 30.5 dB | 74.0 deg | 16.7 dB |
| ff_cold | 70.1 and 52.6 deg | 19.1 and 13.9 dB | 88.1 and 85.6 deg | 37.3 and 32.0 dB | 65.9 deg | 18.1 dB |
| ff_hot | 66.0 and 54.9 deg | 17.3 and 14.4 dB | 87.5 and 86.2 deg | 35.7 and 32.6 dB | 67.7 deg | 18.7 dB |
| ss_lowrc_hot | 68.6 and 56.0 deg | 18.5 and 14.8 dB | 87.8 and 86.1 deg | 36.8 and 33.0 dB | 68.5 deg | 19.1 dB |
| ff_highrc_hot | 65.9 and 57.1 deg | 17.3 and 15.1 dB | 87.6 and 86.8 deg | 35.6 and 33.2 dB | 69.4 deg | 19.4 dB |
| ff_highrc_hot_high | 64.9 and 54.6 deg | 17.0 and 14.4 dB | 87.4 and 86.3 deg | 35.3 and 32.5 dB | 67.6 deg | 18.7 dB |
| ss_lowrc_cold | 72.2 and 70.3 deg | 18.7 and 13.9 dB | 88.4 and 89.4 deg | 37.0 and 32.1 dB | 78.9 deg | 18.3 dB |
| ff_highrc_cold | 68.9 and 53.8 deg | 18.7 and 14.3 dB | 87.9 and 86.0 deg | 36.9 and 32.3 dB | 66.9 deg | 18.6 dB |
| ff_lowrc_hot_low | 66.8 and 56.6 deg | 17.6 and 14.8 dB | 87.6 and 86.5 deg | 35.9 and 33.0 dB | 69.0 deg | 19.1 dB |
| sf_hot | 71.3 and 68.2 deg | 18.2 and 13.4 dB | 88.3 and 89.2 deg | 36.6 and 31.6 dB | 77.6 deg | 17.7 dB |
| fs_cold | 66.3 and 57.8 deg | 17.6 and 15.5 dB | 87.5 and 86.6 deg | 35.8 and 33.6 dB | 69.8 deg | 19.8 dB |

The rows hold at all thirteen corners and crossings of that run, with the least margins at 10 pF and 100 uA, 52.6 degrees at ff_cold and 12.4 dB at ss_cold. At 100 uA the sink's transconductance, and with it the crossover, is highest; at 1 nF the crossover lies far below sink_sense and sink_gate, and the margin approaches 90 degrees. Released from 10 mA at 10 pF, VOUT rings by 14 mV to 22 mV peak to peak from 2 us to 4 us after the release (Load steps), against 161 mV to 288 mV before the sink's loop was compensated (finding R25).

### Load steps

Figures on the extracted top cell from the run of `make crossings` at commit dfefd98, whose tree held only document edits beside it (Corner crossings), at 100 pF for the undershoot. The VIN step runs at no load and 10 pF. The release at 10 pF comes from the load step bench's run at 100 pF and has no row; it falls nowhere below VREF by 0.1 mV or more.

| Corner | Undershoot from rest | After a release, worst of 13 delays | Overshoot on the release | Settling at 100 pF and 470 pF | Settling at 1 nF | VIN step up, VOUT moves | VIN step down | Release at 10 pF, ringing 2 us to 4 us after | Release at 10 pF, below VREF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 81 mV | 81 mV | 95 mV | 5.7 us | 17.5 us | 237 mV | 202 mV | 17 mV | 0.0 mV |
| ss_hot | 98 mV | 97 mV | 127 mV | 8.0 us | 20.7 us | 241 mV | 214 mV | 17 mV | 0.0 mV |
| ss_cold | 65 mV | 65 mV | 98 mV | 5.7 us | 17.7 us | 251 mV | 202 mV | 15 mV | 0.0 mV |
| ff_cold | 59 mV | 59 mV | 71 mV | 4.1 us | 15.1 us | 235 mV | 181 mV | 21 mV | 0.0 mV |
| ff_hot | 100 mV | 114 mV | 96 mV | 6.3 us | 20.3 us | 220 mV | 179 mV | 17 mV | 0.0 mV |
| ss_lowrc_hot | 92 mV | 92 mV | 88 mV | 4.9 us | 15.6 us | 215 mV | 177 mV | 22 mV | 0.0 mV |
| ff_highrc_hot | 112 mV | 112 mV | 139 mV | 9.5 us | 26.3 us | 250 mV | 215 mV | 15 mV | 0.0 mV |
| ff_highrc_hot_high | 118 mV | 128 mV | 126 mV | 9.5 us | 28.5 us | 250 mV | 215 mV | 14 mV | 0.0 mV |
| ss_lowrc_cold | 58 mV | 58 mV | 74 mV | 4.0 us | 14.6 us | 230 mV | 168 mV | 21 mV | 0.0 mV |
| ff_highrc_cold | 70 mV | 70 mV | 92 mV | 5.9 us | 18.9 us | 260 mV | 221 mV | 15 mV | 0.0 mV |
| ff_lowrc_hot_low | 95 mV | 98 mV | 104 mV | 6.2 us | 19.3 us | 220 mV | 179 mV | 19 mV | 0.0 mV |
| sf_hot | 92 mV | 92 mV | 122 mV | 6.6 us | 20.2 us | 228 mV | 196 mV | 18 mV | 0.0 mV |
| fs_cold | 67 mV | 67 mV | 84 mV | 4.9 us | 16.5 us | 248 mV | 210 mV | 19 mV | 0.0 mV |

The undershoot row holds at the thirteen corners and crossings of that run, with 22 mV to spare at ff_highrc_hot_high, a crossing that CI leaves out (Corner crossings), 36 mV at ff_hot and 38 mV at ff_highrc_hot. At ff_highrc_hot_high and ff_hot the worst dip comes 7.3 us or 4.4 us after a release, up to 14 mV deeper than the step from rest, where VOUT has come down below the sink's threshold while the loop is still partly wound up (Steps after a release). Each of them fixes VIN at one value, so the claim covers these points, not every pairing of process, resistors and temperature at both ends of the supply range (Corner crossings). The overshoot has no row in `ldo`. The 3.3 V variant's overshoot row limits it to 150 mV, which this design meets at the same thirteen, with 139 mV at ff_highrc_hot. A step of VIN by 0.3 V in 1 us moves VOUT by 215 mV to 260 mV at no load with 10 pF, since the loop's bandwidth at no load sets it, and the sink acts only above VREF; it has no row either. The settling at 1 nF, a stretch row, misses at five of the thirteen, 28.5 us at ff_highrc_hot_high and 26.3 us at ff_highrc_hot. At ff_highrc_hot, after the release, VOUT takes about 15 us to come down from 100 mV to VREF, while the first stage stays wound up, and then falls on to 18 mV below VREF before the loop takes hold again, about 27 us after the release (a copy of the deck of the run at commit c0111fc, whose MC had 80 fingers of the same area, with VOUT written out). The stretch row held with the landed sink, 17.5 us at worst (Open items).

### Steps after a release

`doc/restep.py` types out the load step bench's dip at each delay from the run of `make crossings`. Dips in mV at 100 pF on the extracted top cell, typed out from the same run as the crossing study below, at commit dfefd98:

| Corner | from rest | 50n | 82n | 135n | 220n | 360n | 600n | 1u | 1.6u | 2.7u | 4.4u | 7.3u | 12u | 20u | neighbours apart | overshoot | VOUT - VREF before the steps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 81 | 30 | 31 | 33 | 34 | 36 | 39 | 44 | 50 | 65 | 77 | 80 | 81 | 81 | 15 | 95 | 0 to 91 |
| ss_hot | 98 | 33 | 34 | 35 | 37 | 39 | 41 | 45 | 51 | 60 | 79 | 93 | 97 | 97 | 20 | 127 | 0 to 123 |
| ss_cold | 65 | 26 | 27 | 28 | 29 | 30 | 32 | 36 | 40 | 48 | 58 | 63 | 65 | 65 | 10 | 98 | -0 to 97 |
| ff_cold | 59 | 26 | 28 | 30 | 32 | 34 | 37 | 41 | 46 | 55 | 57 | 59 | 59 | 59 | 8 | 71 | 0 to 67 |
| ff_hot | 100 | 36 | 37 | 39 | 40 | 42 | 46 | 51 | 62 | 92 | 114 | 99 | 100 | 100 | 31 | 96 | 0 to 91 |
| ss_lowrc_hot | 92 | 31 | 33 | 36 | 39 | 42 | 48 | 55 | 67 | 84 | 90 | 92 | 92 | 92 | 18 | 88 | 0 to 82 |
| ss_lowrc_cold | 58 | 28 | 31 | 34 | 35 | 36 | 40 | 45 | 52 | 56 | 57 | 58 | 58 | 58 | 7 | 74 | -0 to 73 |
| ff_highrc_hot | 112 | 31 | 34 | 33 | 35 | 37 | 39 | 43 | 48 | 64 | 89 | 112 | 111 | 112 | 25 | 139 | 0 to 135 |
| ff_highrc_hot_high | 118 | 33 | 36 | 35 | 35 | 37 | 40 | 44 | 53 | 72 | 101 | 128 | 117 | 118 | 29 | 126 | 0 to 122 |
| ff_highrc_cold | 70 | 24 | 26 | 26 | 27 | 29 | 31 | 34 | 40 | 53 | 63 | 68 | 70 | 70 | 13 | 92 | 0 to 87 |
| ff_lowrc_hot_low | 95 | 36 | 37 | 38 | 40 | 42 | 46 | 51 | 58 | 79 | 98 | 94 | 95 | 95 | 21 | 104 | 0 to 98 |
| sf_hot | 92 | 35 | 36 | 38 | 40 | 42 | 45 | 49 | 56 | 66 | 85 | 90 | 92 | 92 | 19 | 122 | 0 to 121 |
| fs_cold | 67 | 25 | 26 | 28 | 29 | 30 | 33 | 38 | 48 | 59 | 63 | 66 | 67 | 67 | 11 | 84 | 0 to 80 |

The dips rise with the delay toward the step from rest, and neighbouring delays differ by at most 31 mV (ff_hot, 2.7 us to 4.4 us). Before a step VOUT lies between VREF and 135 mV above it, never more than 0.5 mV below: the sink pulls the release's overshoot down to its threshold within a few microseconds, the bleeder the rest. At ff_highrc_hot_high, ff_hot and ff_lowrc_hot_low the dips pass the step from rest by up to 14 mV, 4.4 us or 7.3 us after a release, where VOUT has come down to about 10 mV above VREF while the first stage is still partly wound up. A deck of the same steps (the release in 1 us, the delay, the step up in 1 us, a 2 ns time step, the dip taken from the operating point at no load), run outside CI on the extracted cell of the same run at 20 delays from 2.7 us to 11.1 us, 0.44 us apart, found the hump smooth and the grid's samples within 0.4 mV of its top: 128.1 mV at 7.1 us at ff_highrc_hot_high, 113.7 mV at 4.5 us at ff_hot, 112.0 mV at 7.1 us at ff_highrc_hot and 98.3 mV at 4.5 us at ff_lowrc_hot_low. Without MC and with the landed sink, the same grid at commit 0c8cc1e dipped no deeper after a release than from rest but by 2 mV. On the extracted cell with the release clamp, at commit 86a0206 and a 20 ns time step, the same grid dipped up to 370 mV, with VOUT 313 mV below VREF to 228 mV above it before the steps (Design review table, cases E1 to E10 and F1).

### Mismatch

CI draws 20 mismatch samples of the output error at tt and 30 of Iq at ff_hot (rows output_error_mismatch and quiescent_current_mismatch). The load step's grid takes about a minute a sample on the extracted cell, so the issue's row undershoot_mismatch (20 samples at tt) would add about 10 minutes to the 2-core CI, which must hold three designs in the hour (finding R20). `make mismatch` draws it outside CI instead, with `signoff/mismatch.toml`, 30 samples at tt and ff_hot and 30 of Iq at ss_hot. The run with seed 17 at commit 0e24089, and a draw of Iq at ss_lowrc_hot with the same seed (`signoff sim signoff/ldo.toml quiescent --corner ss_lowrc_hot --samples 30 --seed 17`):

These draws predate the sink's compensation (cases G1 to G8), and those at tt, ff_hot and ss_hot have not been repeated on the present design, whose sink turns on 29.8 mV above VREF on average with a sigma of 5.3 mV (case G7).

| Draw, 30 samples | Least | Greatest | Limit |
|---|---|---|---|
| undershoot at tt, every step of the grid | 100.2 mV | 108.1 mV | 150 mV |
| undershoot at ff_hot, every step of the grid | 130.2 mV | 138.9 mV | 150 mV |
| Iq at ff_hot | 16.07 uA | 17.81 uA | 20 uA |
| Iq at ss_hot | 13.16 uA | 14.75 uA | 20 uA |
| VOUT - VREF at no load, ss_hot | -3.5 mV | 5.8 mV | none |
| Iq at ss_lowrc_hot | 18.70 uA | **20.79 uA** | 20 uA |

The worst sample at ff_hot dipped 138.9 mV 2.7 us after a release and 129.6 mV from rest: as VOUT comes down through the sink's threshold the loop is still partly wound up, and in that sample the step there dipped 9 mV below the step from rest; neighbouring delays differed by up to 43 mV in a sample. VOUT lies within 5.8 mV of VREF at no load, against the sink's threshold of 27.7 mV (sigma 4.6 mV over mismatch at ff_hot, case F14), so no sample's sink conducts at rest.

On the present design, `signoff sim` with a copy of `signoff/mismatch.toml` whose undershoot row draws at ff_highrc_hot_high and ss_lowrc_hot, and with Iq drawn at ss_lowrc_hot, gave these over 30 samples each, seed 17, on the extracted cell of commit dfefd98:

| Draw, 30 samples | Least | Greatest | Mean | Sigma | Mean + 3 sigma | Limit |
|---|---|---|---|---|---|---|
| undershoot at ff_highrc_hot_high, every step of the grid | 120.7 mV | 134.7 mV | 128.4 mV | 3.2 mV | 137.8 mV | 150 mV |
| undershoot at ss_lowrc_hot, every step of the grid | 86.8 mV | 105.9 mV | 92.9 mV | 4.0 mV | 104.9 mV | 150 mV |
| Iq at ss_lowrc_hot | 18.58 uA | **20.61 uA** | 19.57 uA | 0.53 uA | 21.17 uA | 20 uA |

Iq misses over mismatch at the crossing ss_lowrc_hot: 8 of the 30 samples draw more than 20 uA, about a nominal 19.53 uA. The row quiescent_current holds there only at the nominal point, and the row quiescent_current_mismatch draws at ff_hot, where Iq reaches 18.0 uA; moving that row to ss_lowrc_hot would fail CI. This stands as an open item (Open items).

### Supply rejection

The stretch row psrr_10k asks for 40 dB and is missed at every corner and load. At 10 kHz the rejection is the loop gain, about 20 log10(fc / 10 kHz) with the crossover fc of 43 kHz to 95 kHz at 10 pF. Above crossover nothing rejects VIN, and from 1 MHz to 10 MHz the pass device's gate follows VIN less than its source does, so VIN reaches VOUT amplified. Figures from the run of `make crossings` at commit dfefd98, at CI's seven corners and ff_highrc_hot_high:

| Load at 10 pF | 1 kHz | 10 kHz | 100 kHz | Least, 10 Hz to 10 MHz |
|---|---|---|---|---|
| every load and corner | 32.6 dB to 39.3 dB | 12.8 dB to 19.4 dB | -0.6 dB to 2.9 dB | -7.5 dB (ff_highrc_hot, 1 mA, 10 MHz, the top of the sweep) |

With 470 pF the least attenuation is -8.5 dB (ff_highrc_hot_high, 10 mA, 10 MHz), and at no load it falls to -1.6 dB to -2.3 dB near 75 kHz to 178 kHz, where the output pole sits. Feed the regulator from a switching converter only with filtering that removes its ripple above a few kHz.

### Wire resistance

CI extracts capacitance only, to stay within its hour. In a copy of the project at commit d8bac52, long before the transient path, with `parasitics = "rc"` on `ldo`, `signoff sim signoff/ldo.toml stability` and `quiescent` at ss_hot and ss_cold gave the figures below. It has not been run on the present design. The wires' resistance leaves the margins and Iq as they were and lowers the pass gate at 10 mA, where M11 still holds its VDSAT.

| Corner | Least phase margin, c and rc | Least gain margin, c and rc | Iq, c and rc | Vo2 at 10 mA, c and rc |
|---|---|---|---|---|
| ss_hot | 70.7 and 70.7 deg | 16.3 and 16.3 dB | 14.6 and 14.5 uA | 0.41 and 0.36 V |
| ss_cold | 75.0 and 75.0 deg | 16.4 and 16.3 dB | 12.9 and 12.9 uA | 0.27 and 0.23 V |

## Corner crossings

The five corners pair slow transistors with high resistors and capacitors, and fast with low. The reference, the bleeder and the CTAT branch move with the resistors, so the other pairings can draw more or slow the loop more. `signoff/crossings.toml` includes `signoff/ldo.toml` and adds five crossings. `make crossings` runs every bench on the extracted top cell at all thirteen corners and crossings with `signoff sim`, outside CI, and `doc/crossings.py` types out the tables below from the run folder `build/crossings`. Two more crossings are corners of `signoff/ldo.toml`, so CI holds every row there: ss_lowrc_hot, where Iq missed before its mend, and ff_highrc_hot, where the undershoot missed before the transient path. ff_highrc_hot_high, ff_highrc_hot at 1.95 V, where the undershoot after a release missed and the start-up oscillated before finding R26's mend, is a crossing of `signoff/crossings.toml`. CI leaves it out, since a 2-core run with it among the corners of `signoff/ldo.toml` took 59.5 of its 60 minutes (Continuous integration).

| Crossing | Process | Resistors, capacitors | Temperature | VIN |
|---|---|---|---|---|
| ss_lowrc_hot (in CI) | ss | low | 85 °C | 1.95 V |
| ss_lowrc_cold | ss | low | -40 °C | 1.65 V |
| ff_highrc_hot (in CI) | ff | high | 85 °C | 1.65 V |
| ff_highrc_hot_high | ff | high | 85 °C | 1.95 V |
| ff_highrc_cold | ff | high | -40 °C | 1.95 V |
| ff_lowrc_hot_low | ff | low | 85 °C | 1.65 V |
| sf_hot | sf | typical | 85 °C | 1.65 V |
| fs_cold | fs | typical | -40 °C | 1.95 V |

Each cell is the worst of the row's figures at that crossing. Whole run is signoff's verdict on the row over all thirteen corners and crossings, and Worst at is where its worst figure lies.

Typed out by doc/crossings.py from the run of make crossings at commit dfefd98, whose tree held only document edits beside it.

| Row | Limit | Unit | ss_lowrc_hot | ff_highrc_hot | ff_highrc_hot_high | ss_lowrc_cold | ff_highrc_cold | ff_lowrc_hot_low | sf_hot | fs_cold | Whole run | Worst at |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| quiescent_current | at most 20 | uA | 19.533 | 12.032 | 12.428 | 17.128 | 11.384 | 16.442 | 15.72 | 13.085 | met | ss_lowrc_hot |
| phase_margin | at least 45 | deg | 61.789 | 64.219 | 58.058 | 67.974 | 71.307 | 59.722 | 63.144 | 70.539 | met | ff_hot cload=470p iload=0 |
| gain_margin | at least 10 | dB | 16.415 | 14.119 | 12.912 | 17.816 | 17.179 | 14.156 | 16.243 | 17.268 | met | ff_highrc_hot_high cload=470p iload=0 |
| load_regulation | at most 0.2 | mV/mA | 0.00024527 | 0.00044418 | 0.0004174 | 0.00037863 | 0.00026856 | 0.0004435 | 0.00048295 | 0.00022949 | met | sf_hot |
| line_regulation | at most 5 | mV/V | 0.18657 | 0.21383 | 0.21383 | 0.29672 | 0.28647 | 0.21996 | 0.25014 | 0.2519 | met | ss_cold |
| undershoot | at most 150 | mV | 92.063 | 112.38 | 128.04 | 58.462 | 70.296 | 98.252 | 92.098 | 67.303 | met | ff_highrc_hot_high cload=100p |
| settling | at most 20 | us | 4.937 | 9.491 | 9.529 | 3.961 | 5.943 | 6.249 | 6.593 | 4.921 | met | ff_highrc_hot_high cload=470p |
| output_error | at most 20 | mV | 0.087752 | 0.076631 | 0.14051 | 0.046653 | 0.082057 | 0.066925 | 0.054305 | 0.067325 | met | ff_highrc_hot_high |
| startup_time | at most 100 | us | 15.146 | 12.276 | 21.804 | 14.348 | 22.049 | 10.744 | 13.378 | 17.258 | met | ff_highrc_cold |
| phase_margin_1n | at least 45 | deg | 47.666 | 49.903 | 44.016 | 54.409 | 58.286 | 45.567 | 48.962 | 57.331 | MISSED (stretch) | ff_hot cload=1n iload=0 |
| gain_margin_1n | at least 10 | dB | 15.614 | 13.824 | 13.223 | 16.644 | 15.985 | 13.96 | 15.395 | 16.088 | met (stretch) | ff_highrc_hot_high cload=1n iload=0 |
| psrr_10k | at least 40 | dB | 19.114 | 12.821 | 13.841 | 19.425 | 15.063 | 17.082 | 15.592 | 17.034 | MISSED (stretch) | ff_highrc_hot iload=10m |
| settling_1n | at most 20 | us | 15.589 | 26.319 | 28.539 | 14.569 | 18.923 | 19.323 | 20.221 | 16.525 | MISSED (stretch) | ff_highrc_hot_high cload=1n |
| sink_phase_margin | at least 45 | deg | 56.001 | 57.055 | 54.61 | 70.348 | 53.806 | 56.578 | 68.219 | 57.76 | met | ff_cold cload=10p ipush=100u |
| sink_gain_margin | at least 10 | dB | 14.768 | 15.053 | 14.379 | 13.923 | 14.293 | 14.796 | 13.391 | 15.527 | met | ss_cold cload=10p ipush=100u |
| sink_phase_margin_mid | at least 45 | deg | 68.489 | 69.415 | 67.57 | 78.905 | 66.874 | 68.985 | 77.634 | 69.759 | met | ff_cold cload=100p ipush=100u |
| sink_gain_margin_mid | at least 10 | dB | 19.131 | 19.367 | 18.691 | 18.256 | 18.565 | 19.131 | 17.74 | 19.83 | met | ss_cold cload=100p ipush=100u |

Every binding row holds at the thirteen corners and crossings of this run, the undershoot with the least margin, 22 mV at ff_highrc_hot_high, and the sink's rows, which the study also holds at 100 pF and 470 pF, with 7.6 degrees and 2.4 dB at ff_cold and ss_cold. Of the stretch rows, the 1 nF phase margin (44.0 deg at ff_highrc_hot_high, 40.8 deg at ff_hot), the supply rejection and the 1 nF settling (28.5 us at ff_highrc_hot_high, Load steps) miss. Each corner and crossing fixes VIN at one value, and of the pairings of process, resistors and temperature only ff_highrc_hot has been run at both ends of the supply range; no other pairing has been run with VIN at its other end.

### Quiescent current

Iq is highest at ss_lowrc_hot, where low resistors raise the bleeder, the beta multiplier and the CTAT branch, and slow transistors raise the CTAT branch's voltage. The transient path had to fit there. The sink draws its tail of one IBIAS and MKQ's copy at rest, about 1.7 uA at ss_lowrc_hot, and the second stage's bias grew by 35 %. These paid for it (Design review table, cases F7 to F12):

| Change | From | To |
|---|---|---|
| release clamp MR1 to MR6 | in | out |
| M3 and M4, fold current | 9 um | 7 um |
| MB1, MBP and MB2, bias branches | one IBIAS each | half |
| MBF, cascode bias | half an IBIAS | a quarter |
| bleeder RB, segment length | 55 um | 65 um |

Longer start-up devices MS3 and MS4 (20 um) would save 0.15 uA more, but the sink, fed from IBIAS, cannot act before the reference runs, and on the extracted cell VOUT then overshot the 10 us start-up ramp by up to 504 mV at ss_lowrc_hot, nearly to VIN, against 211 mV with 8 um on the schematic (case F15). They stay at 8 um.

Iq in uA at the thirteen corners and crossings of the run of `make crossings` above:

| tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_lowrc_hot | ff_highrc_hot | ff_highrc_hot_high | ss_lowrc_cold | ff_highrc_cold | ff_lowrc_hot_low | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 14.563 | 13.8 | 12.527 | 15.5 | 16.888 | 19.533 | 12.032 | 12.428 | 17.128 | 11.384 | 16.442 | 15.72 | 13.085 |

## Antenna rules

signoff's DRC leaves the antenna rules out for analog cells (its note reads "antenna rules are not run"), and the specification asks for the kit's full deck. `make antenna` (`sneldo antenna`, sneldo/antenna.py with `layout/antenna.tcl`) reads each cell's GDS, the one that signoff signs off, into Magic with the sky130A technology file, extracts it in its own folder under `build/antenna`, and runs `antennacheck`. A violation, a missing GDS, a cell that the GDS lacks, a report without Magic's start and end lines, or any line between them that it cannot read fails the check. Magic prints violations on stderr and its progress on stdout, so the check runs Magic unbuffered (`stdbuf`) to keep their order. `signoff/pending` keeps a 'tool:' row for the antenna rules, which this check stands in for.

| Cell | Violations, CI run at 86a0206 |
|---|---|
| ldo_core | 0 |
| ldo_bias | 0 |
| ldo | 0 |
| bias_tree | 0, `make antenna` at 8f0f6d5 |

`tests/test_antenna.py` draws `tests/cases/antenna_bad.tcl`, an nfet whose gate reaches 200 um of metal1 and nothing else, which fails on metal1 at a ratio of 2283 against 400. It also checks the three cells, a missing GDS, a cell that the GDS lacks, and reports with a line or a marker garbled or missing.

## Bias-distribution tree

`bias_tree` takes the current of one reference into IREF and delivers eight copies, each sourced from VIN into an NMOS diode at its consumer, as ldo_core's MB0 is (architecture, Bias-distribution tree). The copies travel as currents, so that no gate voltage crosses the domains.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.65 V to 1.95 V |
| VSS | ground | substrate and ground |
| IREF | input | reference current, 0.35 uA to 1.4 uA, into the tree's NMOS diode MR0 |
| OUT0 to OUT7 | output | copies of IREF, each into a consumer's NMOS diode at 0.3 V to 1.0 V |

### The circuit

The tree has two levels. The root mirror, nfet_01v8 4/20 um, takes IREF in its diode MR0 and makes one copy for each of two groups (MR1, MR2). Each group's PMOS diode MPg takes that copy, and its four outputs MO copy it again. MP and MO are pfet_01v8 of eight 4/8 um fingers. Every device of both mirrors sits under a cascode (MRC, nfet 4x 4/2 um, and MPC, pfet 4x 4/1 um), because without them each copy's drain moves with VIN and the output voltage. The plain tree moves by 2.9 %/V to 4.2 %/V over VIN (the no_cascodes fault). The cascodes' gates come from a bias branch that follows IREF alone. MNB copies the root at an eighth into the PMOS diode MBP, which gives VBP. MBQ copies MBP twice over into the stack of two MBN, which gives VBN. A bias taken from the tree's own group node instead would hold the tree off, since the root's cascodes need VBN before any copy flows.

`designs/bias_tree.toml` names the groups and each family's finger, and `sneldo/tree.py` fixes the topology. `generators/bias_tree.py` (Hdl21) writes `cells/bias_tree.spice` with one instance for each finger, since the kit scales a multiplied device's mismatch by `mult`, which `m` leaves at 1. `layout/bias_tree.tcl` draws the cell in Magic (`layout/README.md`). The root row is a common centroid with MR0 in the middle and dummies at both ends. Each group's rows interleave the fingers of its diode and its four outputs, shifted a place each row, with a dummy at each end.

Three traps of the kit shaped the sizes.

- A pfet_01v8 finger 7 um wide or more falls in a model bin with ten times the output conductance of a 4 um finger (3.1 %/V against 0.3 %/V at L = 8 um). Every finger of the tree is 4 um, the gm/ID tables' width.
- An nfet_01v8 of 0.42 um at L = 20 um fails BSIM4's own parameter check at ss and -40 C (Pclm negative), so the design file refuses such a device under 0.5 um wide.
- The trapezoidal rule rang point to point by 0.5 % on the consumers' currents after settling, so the bench integrates with Gear.

### Sizing

`sneldo size-tree designs/bias_tree.toml` weighs 13,440 trees: one, two, four or eight groups, each level's width and length in 4 um fingers up to L = 20 um, and each level cascoded or not. The cascodes and their bias keep the design file's sizes, and MNB follows the root's width. For each tree it predicts every row of `signoff/bias_tree.limits.toml` at the five corners from the gm/ID tables and the mismatch model. It keeps each prediction within a guard of its limit: 0.4 for the ratio error and the line sensitivity, 0.9 for the overhead and 0.8 for the rest. It weighs the trees from the least predicted area up and takes the first that meets every row. A request that no tree meets stops with the row that bound it and writes nothing.

- **Systematic error.** For a plain level, the error is the change of ID between the diode's and the copy's drain voltage. For a cascoded level, it is the bottom device's gds/ID at its drain voltage, which the bias sets, times the cascode's gds/gm of the drain's swing.
- **Mismatch.** Each output's sigma against IREF is the root's and the branch's in quadrature. The largest of 240 outputs is taken at 3.5 sigma above the systematic error.
- **Settling.** The ramp, then each gate's slew from where leakage leaves it, then 4.6 time constants.
- **Area.** Each finger's footprint times 1.4 (1.85 for one group), fitted to layouts of `layout/bias_tree.tcl`.
- **Long devices.** The tables end at L = 8 um, and longer devices in the same bin are scaled from it as a long channel.

The sizer chose the design in `designs/bias_tree.toml`, and `make size-tree` writes it again as `designs/bias_tree_sized.toml` with `doc/tree_sizing_report.txt`.

| Level | Predicted systematic error | Predicted sigma | Compliance | Area |
|---|---|---|---|---|
| root, cascoded | 0.027 % | 0.661 % | 0.001 V | 1,011 um2 |
| branch, cascoded | 0.009 % | 0.831 % | 0.163 V | 6,026 um2 |

The mismatch model is `sneldo mismatch`'s fit of 500 instances at each of eight sizes (2x0.5 um to 4x20 um) and eight gate voltages at tt. It gives AVT 5.26 mV um and Abeta 0.53 % um for nfet_01v8, and AVT 8.35 mV um and Abeta 0.82 % um for pfet_01v8. The kit draws only a threshold shift for each instance, so Abeta takes up the spread that the shift adds in strong inversion. One AVT undercuts narrow or short nfets by up to 16 %, since the kit's nfet threshold spread has terms in 1/W and 1/L besides 1/sqrt(WL). It fits large ones within 10 %. `tests/test_mismatch.py` compares the fit at 2x8 um with a fresh 100-sample draw of another seed, within 1.2 either way.

### Bench

`benches/tree.sp` drives IREF from a current source into two copies of the tree. The first tree's outputs are held by one source through eight ammeters. The bench sweeps them from 0.3 V to 1.0 V at the corner's supply, and again at four supplies from 1.65 V to 1.95 V. The second tree's outputs each feed 0.5 pF, 1 kOhm and 0.5 pF of wire into a copy of MB0. IREF steps from 0 to its value in 1 us, starting at 1 us, and the bench runs 100 us.

| Figure | What it is |
|---|---|
| ratio_error_pct | the largest error of any output against IREF over the sweep |
| line_pct_per_v | the largest spread of any output over the four supplies at any point of the sweep, in % of IREF, over the 0.3 V of the range |
| overhead_ua | current from VIN beyond the eight outputs, the largest over the sweep |
| settle_us | from the ramp's start until every consumer's current stays within 1 % of its mean over the last 10 us. It is refused, 1000 printed, where a current still moves by 0.1 % in those 10 us, delivers under half of IREF, or stood above half its final value before the step |
| output_error_1v_pct | each output's signed error at 1.0 V, no row, for the comparison with the sizer |

### Results

`signoff run signoff/bias_tree.toml` at commit 8f0f6d5 ended in SIGNOFF PASS, on the extracted cell (capacitance only) at the five corners. Its mismatch row drew 30 samples at tt.

| Row | Limit | Worst, extracted | Where | Sizer's prediction |
|---|---|---|---|---|
| output_ratio_error | 2 % | 0.067 % | ff_hot, IREF 0.35 uA | 0.035 % |
| output_mismatch | 5 % | 2.66 % | tt, sample 5 of 30 | 3.72 % |
| line_sensitivity | 1 %/V | 0.158 %/V | ss_cold | 0.081 %/V |
| overhead_current | 2 uA | 1.596 uA | ff_cold | 1.662 uA |
| settling | 20 us | 6.90 us | ss_hot | 8.39 us |
| area | 10,000 um2 | 6,918 um2 | | 7,318 um2 |

One output's sigma over that draw is 1.030 %, against the sizer's 1.062 % (`tests/test_tree_predictions.py`, from `tests/fixtures/tree_draw/outputs.csv`, which `doc/tree_draw.py` wrote from the run's folder). The ratio error and the line sensitivity read about twice the prediction, the reason for their guard of 0.4. At tt and 1.0 V both levels' errors cancel to a few thousandths of a percent. There the sizer predicts -0.0008 % and the schematic bench reads -0.0036 %, a listed miss.

## Open items

`signoff/pending` lists every row of the specification and every part of the brief that is not met or not built yet, with its reason. `.ci/run` prints it.

| Open item | Why |
|---|---|
| the 3.3 V variant | the next release's second part, started: see below |
| antenna rules (tool) | signoff's DRC leaves them out for analog cells; `make antenna` stands in (Antenna rules) |
| Iq over mismatch at ss_lowrc_hot | 8 of 30 samples above 20 uA, at most 20.61 uA (Mismatch); the row that draws Iq over mismatch runs at ff_hot, where it holds |
| ff_highrc_hot_high in CI | every row holds there in `make crossings`, and the undershoot over mismatch (Mismatch), but CI leaves the crossing out, since with it the 2-core run took 59.5 of its 60 minutes (Corner crossings) |
| CI time on 2 cores | 53.3 minutes at a61d67a, signoff's part for ldo 40 of them, which leaves the 3.3 V variant under 7 minutes of the hour against its budget of 15, and no room for the crossing ff_highrc_hot_high; the benches must become cheaper without losing a point, a figure or accuracy before the variant joins CI (Continuous integration) |
| settling at 1 nF (stretch) | 28.5 us at ff_highrc_hot_high and 26.3 us at ff_highrc_hot, missed at five of thirteen corners and crossings since MC and the present sink; it held with the landed sink (Load steps) |
| the tree sizer's systematic error at tt and 1.0 V | -0.0008 % predicted against -0.0036 % on the bench, a strict xfail in `tests/test_tree_predictions.py` (Bias-distribution tree, Results) |

Every check of `signoff run signoff/ldo.toml` passes, and the run on a clean clone ends in SIGNOFF PASS. The pending list still holds the 3.3 V variant, which no check of that run covers, so no release is cut while it holds it. The Iq draw at ss_lowrc_hot is not on the pending list, which holds the specification's rows and the brief's parts: no row of either draws Iq over mismatch there.

Not built from issue 19, each with its reason above: a gate bound on the pass gate and a fast path to it (cases F5 and F9), and so the probe bench at the pass gate with its own 45-degree row, which has no loop of its own to measure; the row undershoot_mismatch in CI, whose 20 load steps with the grid at tt would take about 10 more minutes of the 2-core hour (Mismatch). The sizer's Iq estimate and its gain-margin guard no longer fit the resized bias (three listed misses in tests/test_sizer.py, Sizing).

### The 3.3 V variant so far

`designs/ldo_3v3.toml` is a first cut of `ldo_3v3`, not yet sized. It is the 1.4 V design in nfet_g5v0d10v5 and pfet_g5v0d10v5, with vref 1.8 V and the supply range 3.0 V to 3.6 V, with every channel under 0.5 um taken to 0.5 um. Its reference feeds the core three branches, not six, through resistor segments 77.5 um and 71.5 um long, and its start-up pair is 20 um long. `make netlist` writes its schematics to `cells/ldo_3v3/` under the 1.4 V design's cell names, so that the same benches probe the same inner nets. `sneldo flavours` fails on any transistor of a netlist outside the 5 V flavours, and `tests/test_flavours.py` runs it on the three netlists. What the variant has so far:

| Part | State |
|---|---|
| design file: flavour, vref, vin_low, vin_high | read by `sneldo/design.py`, which refuses a 1.8 V device, a channel under 0.5 um or mixed flavours in a 5 V design |
| benches | read vref, vin_low and vin_high as deck parameters, with the 1.4 V design's values as defaults. The 37 figures of the 1.4 V top cell at tt are unchanged (extracted, against the CI run at 174c627) |
| gm/ID tables | both 5 V devices at the five corners (gm/ID tables) |
| generator | writes the 5 V devices |
| the regulation, stability and psrr benches' replicas of M11, M8 and M8C | drawn by the sizes file in each device's flavour, which also gives the benches their VDSAT probes. The same 37 figures are again unchanged |
| signoff/ldo_3v3.toml | lists the cells in `cells/ldo_3v3/` and the six benches, for `signoff sim` while designing; CI does not run it yet |
| layout | `make layout` draws the three cells with the same scripts into `build/gds/ldo_3v3/` (`layout/README.md`). DRC and LVS pass (`signoff run signoff/ldo_3v3.toml --only drc,lvs`), and Magic's antenna check finds no violation. The top cell takes 32,633 um2. The resistor chains fail LVS when a chain has more segments than the 1.4 V design's (20 for RQ, 100 for RT), so the variant lengthens its segments instead |
| first cut, schematic, five corners | met: Iq 10.5 uA to 17.7 uA (ff_cold), load regulation up to 0.0014 mV/mA, line regulation up to 0.86 mV/V, output error up to 0.94 mV, start-up up to 44 us. Missed: 32 of 40 stability points refused (the no-load and 100 uA points among them), every load step refused, release overshoot 239 mV and more, start-up overshoot 468 mV to 1221 mV, PSRR at 10 kHz 9.4 dB (`signoff sim signoff/ldo_3v3.toml` on all six benches, `--schematic`, at 0d60eeb) |
| `sneldo size designs/ldo_3v3.toml` | reads the variant's cells, limits and configuration, VREF and the 5 V tables. On the first cut no capacitor set holds the loop, a pole with Q above 4 binding 276 of 360 sets (`tests/test_variant_sizing.py`). `make size` gives the 1.4 V design's sizing unchanged |
| the start-up in 5 V devices | at 3.3 V the 8 um pull-up pair drew 0.95 uA and held MS1 partly on, so that the reference's branches differed, 0.23 uA against 0.093 uA at tt. At 20 um it draws 0.23 uA to 0.69 uA, still part of every corner's Iq |
| the faults in the variant, its crossings, a design that meets the rows, CI | not built; CI does not run signoff/ldo_3v3.toml yet |



| Path | Contents |
|---|---|
| sneldo/ | the Python package and its command line |
| generators/ | the Hdl21 generator, run in `.venv-hdl21` |
| designs/ | design files: `ldo.toml`, the default, and `ldo_sized.toml`, written by `make size`; `bias_tree.toml` and `bias_tree_sized.toml`, written by `make size-tree` |
| data/gmid/ | generated gm/ID tables and their manifest |
| data/mismatch/ | the generated mismatch model of nfet_01v8 and pfet_01v8 |
| cells/ | generated schematic netlists; `cells/ldo_3v3/` those of the 3.3 V variant |
| layout/ | Magic Tcl layout scripts |
| benches/ | ngspice benches for the sign-off |
| signoff/ | the sign-off configurations `ldo.toml` and `bias_tree.toml`, the study configurations `crossings.toml` and `mismatch.toml` that include it, the locked limits copies and the pending list |
| tests/ | pytest; `tests/cases` holds macro models and other own inputs, `tests/fixtures` files from signoff's runs (logs kept as `.txt`, since the checkout ignores `.log`), `tests/faults` the fault patches |
| doc/ | the design review table, the probe and sizing reports, the datasheet with its generator `doc/datasheet.py`, and the table generators of the crossing and re-step studies, `doc/crossings.py` and `doc/restep.py` |
