# Sneldo

Sneldo sizes output-capacitorless LDO regulators that use indirect-direct nested Miller compensation (Limpisawas and Wattanapanitch, "A Low-Power Wide-Load-Range Output-Capacitorless Low-Dropout Voltage Regulator With Indirect-Direct Nested Miller Compensation", Sections III to V), and proves the method on a SKY130 regulator that is laid out in Magic and signed off.

The first block is `ldo_core`, a 1.4 V regulator fed from 1.65 V to 1.95 V that supplies 0 mA to 10 mA. It holds the error amplifier (a folded cascode with an NMOS input pair, a wide-swing cascoded NMOS mirror, and a common-source second stage), a 360 um pfet_01v8 pass device, the MIM capacitors Cc1, Cc2, Cm and Co1, a poly bleeder and a release clamp. Until the current reference exists, it takes its bias current from the port IBIAS.

The mirror's cascodes M7C and M8C hold the drains of M7 and M8 at the same voltage, 0.15 V to 0.24 V over the corners, however far Vo1 swings with VIN. Without them, Vo1's swing through M8's output conductance became an input offset of 5.3 mV/V. Their gate bias vbn comes from a long diode MBN fed with 0.25 uA by MBF.

The release clamp (MR1 to MR6) keeps a load that returns soon after a release from finding the loop wound up. After a release VOUT overshoots and the first stage turns M9 off. MR1, a copy of M9 on Vo1, then carries less than the sink MR2, and MR3 turns on MR5, which pulls VOUT down, while MR6 pulls the pass gate up so that the pass device stops feeding the overshoot. Once M9 conducts again, MR4 turns MR5 off. At rest and in every small-signal point the clamp is off, so it draws only MR2's 0.1 uA and leaves the margins alone. No first-stage boost is fitted: the step from rest meets the undershoot row through Cm, and every boost tried made it worse (doc/design_review.rst, cases B1 to B5).

## Commands

| Command | What it does |
|---|---|
| `make` | generates the schematic from the design file, draws the layout in Magic, extracts it, lets signoff run the stability bench at every point and corner, and prints the loop model beside it (`make report`) |
| `make test` | runs pytest, then the whole sign-off, `signoff run signoff/ldo.toml` |
| `sneldo tables` | sweeps nfet_01v8 and pfet_01v8 at every corner of the limits file into the gm/ID tables in `data/gmid/` |

`bash .ci/run` installs what both need into `.venv` and `.venv-hdl21`, runs `make test` and prints the open items.

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off. Only a run that ends in SIGNOFF PASS is signed off. OPEN means that every failure stands on the pending list, which is not a sign-off. |
| ngspice | benches, the gm/ID tables and the model's operating points |
| Magic and Netgen | layout, DRC, extraction and LVS, driven by `signoff` |
| sky130A under `$PDK_ROOT` | device models and Magic's device generators |
| Python 3.11 | the `sneldo` package, with numpy, scipy and pytest (sympy comes with the model, which imports it) |
| Hdl21 with sky130-hdl21 | the schematic generator, in its own environment `.venv-hdl21` |

## Ports of ldo_core

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.65 V to 1.95 V |
| VSS | ground | substrate and ground |
| VREF | input | 1.4 V reference, high impedance |
| FB | input | sense input, tied to VOUT at the load |
| VOUT | output | regulated output, 0 mA to 10 mA |
| IBIAS | input | 0.5 uA bias current into an NMOS diode, fed from VIN |

FB is a port of its own so that the stability bench can break the loop for Tian's probe.

## How the flow runs

1. `designs/ldo.toml` holds every size and capacitor. `sneldo check designs/ldo.toml` lists them. A missing or garbled design file stops every step with the reason and writes nothing.
2. `generators/ldo_core.py` (Hdl21 with sky130-hdl21) writes `cells/ldo_core.spice`. `sneldo bench-params` writes `cells/ldo_core.sizes.spice`, which the benches read. Both are generated files and are committed.
3. `layout/ldo_core.tcl` draws the cell in Magic from the same sizes, through `sneldo layout-params`, and writes `build/gds/ldo_core.gds`.
4. `signoff run signoff/ldo.toml` checks DRC, LVS and extraction, and simulates the benches on the extracted netlist at the five corners of `signoff/ldo.limits.toml`.

## gm/ID tables

`data/gmid/` holds one table for each device and corner, written by `sneldo tables` (sneldo/gmid.py) and committed with `manifest.toml`, which names the generator, ngspice's version, the kit and each file's checksum. Each of the 100 ngspice runs (two devices, five corners, ten lengths) has its own folder under `build/gmid` and one thread. The tables take 4.0 MB and were built in 20 s with two runs at a time on this machine.

| Axis | Values |
|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 2, 4, 8 um |
| VGS | 0 V to 1.8 V in 25 mV steps |
| VDS | 0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8 V |
| VSB | 0, 0.3, 0.6, 0.9 V |

Each table holds id, gm, gmb, gds, cgg, cgs, cgd, cdd, vth and vdsat as magnitudes, for a device 4 um wide, per um of width. For the pfet every voltage is taken from the source, so all axes are positive.

`sneldo.gmid.Table(device, corner).lookup(quantity, L, VGS, VDS, VSB)` interpolates in VGS, VDS and VSB (scipy's pchip, in the logarithm for currents, conductances and capacitances). `vgs_for` and `at_gm_id` answer the inverse questions: the VGS for a gm/ID or a current density, and the current density, gm/gds and fT there. A query outside the table, a length that is not one of the table's ten, an unreachable gm/ID, and a table that is missing or differs from its manifest each raise an error. Lengths between the table's are refused because the model's bins make L too coarse to interpolate: in a development run, an earlier lookup that interpolated with pchip over log L across the ten lengths missed an ngspice operating point of pfet_01v8 at 1.5 um by 3.9 % in id and 8.2 % in gds.

At L = 1 um, VDS = 0.6 V and gm/ID = 15, nfet_01v8 needs 1.52 uA/um with an fT of 704 MHz at tt, and 1.00 uA/um with 487 MHz at ss_hot.

## Loop model and probe report

`sneldo.model` holds the loop of Limpisawas and Wattanapanitch (Section III and the Appendix) in three forms. The paper's form gives A(s), 1/beta(s) with K_major, K_minor, omega_p and omega_z, and L(s) = A(s) || 1/beta(s) (equations 7 to 16), and names the case of Section IV. The node equations (3) to (5) are solved exactly with sympy, with g_f1/Cc1 and g_f2/Cc2 apart and Cc1's current reaching Vo1 through the M7 and M8 mirror, so inverted, and with Co1, the M10 and M11 mirror pole and the pass device's gate-drain capacitance added. The circuit form, the judge, writes the same circuit node by node (both fold nodes, the mirror's gate, Vo1, M10's diode, Vo2 and VOUT, each with its capacitance) and solves G + sC with numpy. Its poles, the roots of det(G + sC), are the poles of L(s) and so the closed-loop poles of the compensation loop; the model flags any in the right half-plane or with a Q above 4.

The parameters come from an ngspice operating point of the schematic at each load and corner (`sneldo.operating.run_op`), or from the gm/ID tables with the design file's mirror ratios and estimated node voltages (`from_tables`). At tt, 1 mA and 470 pF the two agree within a factor of 2 in every parameter and give the same crossover within 10 %.

`make report` lets signoff run the stability bench on the extracted netlist (`signoff sim signoff/ldo.toml stability`; `make report-schematic` for the schematic). The bench writes its loop-gain curve into each run folder and prints `pm_refused` beside its figures. `sneldo report` then reads each run, evaluates the model at the same point, marks every miss beyond 1.5 times in crossover or phase margin, counts refused points apart, writes a Bode plot of each point into `build/report/bode/`, and writes `doc/probe_report.txt` (generated by `make report`; it names the run that made it).

In the run of `make report` that wrote `doc/probe_report.txt`, no point of the 60 (five corners, four loads, three capacitors) missed by more than 1.5 times. The circuit form's crossover lies within 0.89 to 1.14 times the probe's, its phase margin within -2.9 to +2.7 degrees and its gain margin within -0.5 to +2.2 dB. The node equations (3) to (5) alone read about 10 degrees and 10 dB to 35 dB too much, because they leave out the fold nodes and the first stage's mirror, whose poles lie at a few MHz. Its poles of highest Q are a pair at 17 MHz to 56 MHz with a Q of 2.1 to 3.2 at 0.1 mA and 1 mA with 10 pF at tt, ss_hot and ss_cold, the inner loop through Cm, M9 and the M10 and M11 mirror that oscillated in the first cut; the bench's kicks settle there, and the bound of 4 is set above them. The model took 0.20 s for all 60 points, 2.5e-3 of the 81.8 s that signoff's probe runs took, and 2.0e-2 with its 20 operating points.

## Benches

| Bench | Prints | Rows |
|---|---|---|
| `benches/stability.sp` | pm_deg, gm_db, fc_hz, loop_gain_db | phase_margin, gain_margin, and the 1 nF stretch rows |
| `benches/regulation.sp` | load_reg_mv_per_ma, line_reg_mv_per_v, vout_error_mv | load_regulation, line_regulation, output_error, output_error_mismatch |
| `benches/psrr.sp` | psrr_10k_db at 10 pF, and without a row the same at 470 pF, the attenuation at 1 kHz and 100 kHz, and the least attenuation from 10 Hz to 10 MHz with its frequency | psrr_10k (stretch) |
| `benches/load_step.sp` | undershoot_mv, overshoot_mv, settle_us at cload, and without a row undershoot_rest_mv, undershoot_restep_mv and each re-step's dip | undershoot, settling, settling_1n (stretch) |
| `benches/quiescent.sp` | iq_ua, the current drawn from VIN at no load with the bias source fed from VIN | quiescent_current |

Each bench claims a figure only where the regulator regulates. At every point it reads, VOUT lies within 20 mV of VREF, and M11, M8 and M8C are above their VDSAT, read from replicas of each device at its terminal voltages. The quiescent bench checks VOUT alone. Where a check fails, the bench echoes the reason, prints a refusal flag (`load_reg_refused`, `line_reg_refused`, `psrr_refused`, `iq_refused`) and a figure that fails its row: 0 for a margin, 1000 for a figure with a maximum, and -1000 dB for the supply rejection.

The stability bench also kicks the load by 10 uA and checks that VOUT settles, its ringing over the last two of 20 crossover cycles below a tenth of its first swing. The kick also runs at the loads between grid points nearest the point (10 uA, 30 uA, 300 uA, 3 mA) and at 100 pF beside 470 pF, so a band of oscillation between grid points fails the nearest grid point. Where the phase never reaches -180 degrees, the gain margin is the attenuation at the top of the sweep, and the bench says so.

The load step bench steps the load from 0 to 10 mA in 1 us at 5 us and back at 45 us. It then starts four more runs at 10 mA, releases the load at 5 us, and steps it up again 0.5 us, 1 us, 2 us and 5 us after the release ends. The undershoot is the largest dip below the settled VOUT at rest over all five steps. The settling time runs from the start of each edge of the first run until VOUT stays within 14 mV of the mean of its last 5 us, and is the slower edge's. Where VOUT leaves that band in the last 5 us of either edge, the bench prints 1000. The overshoot is the rise above the settled VOUT at 10 mA after the release.

The regulation bench solves four operating points. Load regulation and output error come from 0 mA and 10 mA at the corner's supply. Line regulation comes from 10 mA at 1.65 V and 1.95 V, whatever the corner's supply. Every figure is a magnitude.

`make study-r11` runs the regulation bench on the schematic at ss_cold with the first stage's currents tripled (finding R11 of the design review), once with the tail alone and once with the tail, M3 and M4. It prints the figures and is not a row.

## Faults

Each fault of the specification is a patch in `tests/faults/`, planted by `signoff` in a copy of the project and rebuilt there.

| Fault | Patch | Must fail |
|---|---|---|
| no_cm | Cm removed from the design file | spec:gain_margin |
| half_pass_w | the pass device halved to 36 fingers | spec:phase_margin |
| no_booster | the release clamp MR1 to MR6 removed from the design file | spec:undershoot |
| no_guard_ring | the pass device's N+ tap ring deleted | drc |

## Results

The sign-off run of `bash .ci/run` on a clean clone measured these figures on the extracted netlist (capacitance only). Margins are the least over the binding grid of 0, 0.1, 1 and 10 mA at 10 pF and 470 pF. The ideal 0.5 uA IBIAS source of the bench is counted in Iq, and the current reference that will replace it is not.

| Corner | Least phase margin | Least gain margin | Iq | Line regulation | Load regulation | Output error | PSRR at 10 kHz, least |
|---|---|---|---|---|---|---|---|
| tt | 74.8 deg | 15.9 dB | 12.0 uA | 0.21 mV/V | 0.0003 mV/mA | 0.06 mV | 15.9 dB |
| ss_hot | 75.6 deg | 16.2 dB | 11.4 uA | 0.20 mV/V | 0.0004 mV/mA | 0.05 mV | 13.0 dB |
| ss_cold | 77.1 deg | 16.2 dB | 11.4 uA | 0.19 mV/V | 0.0002 mV/mA | 0.02 mV | 15.9 dB |
| ff_cold | 76.5 deg | 15.6 dB | 12.7 uA | 0.25 mV/V | 0.0002 mV/mA | 0.07 mV | 18.3 dB |
| ff_hot | 72.5 deg | 14.8 dB | 12.6 uA | 0.26 mV/V | 0.0004 mV/mA | 0.17 mV | 15.8 dB |

The least margins lie at no load with 470 pF, except the gain margin at ff_cold (no load, 10 pF). Over 20 mismatch samples at tt, the output error reaches 4.7 mV. At 1 nF, a stretch row, the least are 56.2 deg and 15.2 dB at ff_hot and no load. The cell measures 182.9 um by 110.2 um, 20,146 um2. Each of the four faults was caught; no_booster by 280 mV, its least re-step dip being 430 mV at ss_hot.

### Load steps

| Corner | Undershoot at 100 pF, from rest | After a release, worst of four delays | Overshoot on the release | Settling, slower edge, 100 pF and 470 pF | Settling at 1 nF |
|---|---|---|---|---|---|
| tt | 120 mV | 112 mV | 256 mV | 8.2 us | 11.7 us |
| ss_hot | 130 mV | 109 mV | 244 mV | 8.9 us | 16.7 us |
| ss_cold | 92 mV | 82 mV | 231 mV | 7.5 us | 11.4 us |
| ff_cold | 90 mV | 86 mV | 174 mV | 11.8 us | 15.4 us |
| ff_hot | 135 mV | 142 mV | 204 mV | 7.0 us | 14.2 us |

The undershoot row applies at 100 pF only, and holds there with 8 mV to spare at ff_hot. At 470 pF and 1 nF, where no row applies, a step after a release dips up to 368 mV (ff_cold, 470 pF, 0.5 us after the release) and a step from rest up to 153 mV (ff_hot, 1 nF). Why the larger capacitors do worse after a release was not studied.

### Supply rejection

The stretch row psrr_10k asks for 40 dB and is missed at every corner and load. At 10 kHz the rejection is the loop gain, about 20 log10(fc / 10 kHz) with the crossover fc of 48 kHz to 88 kHz. Above crossover nothing rejects VIN, and from 1 MHz to 10 MHz the pass device's gate follows VIN less than its source does, so VIN reaches VOUT amplified.

| Load at 10 pF | 1 kHz | 10 kHz | 100 kHz | Least, 10 Hz to 10 MHz |
|---|---|---|---|---|
| every load and corner | 32.8 dB to 38.3 dB | 13.0 dB to 18.4 dB | 0.7 dB to 2.3 dB | -8.7 dB (ss_hot, 0.1 mA, 10 MHz) |

With 470 pF the figures at 1 kHz and 10 kHz hardly change. The least attenuation is then -9.2 dB (ff_hot, 10 mA, 8.9 MHz), and at no load it falls to -2.7 dB to -2.8 dB near 130 kHz to 240 kHz, where the output pole sits. Feed the regulator from a switching converter only with filtering that removes its ripple above a few kHz.

## Open items

`signoff/pending` lists every row of the specification and every part of the brief that is not met or not built yet, with its reason. `.ci/run` prints it.

## Repository

| Path | Contents |
|---|---|
| sneldo/ | the Python package and its command line |
| generators/ | the Hdl21 generator, run in `.venv-hdl21` |
| designs/ | design files |
| data/gmid/ | generated gm/ID tables and their manifest |
| cells/ | generated schematic netlists |
| layout/ | Magic Tcl layout scripts |
| benches/ | ngspice benches for the sign-off |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest; `tests/cases` holds macro models, `tests/faults` the fault patches |
| doc/ | the design review table and the probe report |
