Design review table
===================

This table follows the review of the plan. Each finding has its failing case,
its severity, the fix that the plan took, and the test or run that covers it
now, or the issue that will. The second part holds the cases of the second
review of the plan, the third the findings of the review of the next work,
the fourth the cases of the review runs on the extracted core, the fifth the
attempts made while designing the booster, the sixth the findings made
while the first block was simulated, the seventh the cases of the sizing
tool, the eighth the attempts on the top cell's load step, the ninth the
findings of the review of the transient path, the crossings and the next
release, the tenth the attempts that held Iq at the crossings, the
eleventh the first attempts on the transient path, the twelfth the
attempts at a 2 ns time step that built it, the thirteenth the findings of
the review of the device sizer, the variant's plan and the budgets, and the
last the attempts that compensated the sink's own loop.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Equation (15) assumes one shared zero. With the zeros of Cc1 and Cc2
       17 times apart it overstates the gain margin at 1 mA, 470 pF by about
       30 dB and the phase margin at no load, 470 pF by about 30 degrees.
     - high
     - The model solves equations (3) to (5) exactly and prints (15) beside
       it as the paper's view.
     - tests/test_model.py: ``test_equal_zeros_agree`` (equal zeros, both
       forms within 5 degrees), ``test_zeros_apart_differ_as_r1_found``
       (zeros 10 times apart: (15) overstates the gain margin by 25 dB,
       though there its phase margin is 14 degrees lower than the exact
       one), and ``test_exact_model_against_probe`` at 1 mA and 10 mA with
       470 pF on ldo_core at tt, within 1.5 times in crossover and phase
       margin. ``make report`` compares every point and corner.
   * - R2
     - omega_p below omega_o2,2 at every point still leaves 3.4 dB of gain
       margin at 1 mA, 470 pF.
     - high
     - The sizer holds the exact model's margins with a guard band at every
       grid point and at 100 pF.
     - The stability rows measure both margins at the eight grid points and
       the 1 nF points after extraction (``signoff run``).
       ``test_guard_bands`` in tests/test_sizer.py puts each margin 0.01
       inside and 0.01 past its guard band (5 degrees, 5 dB), and
       ``test_omega_p_boundary_on_model`` moves omega_p across omega_o2,2 on
       the paper's forms, accepted at 0.98 and refused at 1.02.
   * - R3
     - A table without gmb and VSB moves the crossover at 10 mA, 470 pF from
       909 kHz to 639 kHz.
     - medium
     - The tables carry gmb and a VSB axis, and gf = gm + gmb + gds.
     - ``test_cascode_source_conductance`` in tests/test_gmid.py: gf of a
       pfet_01v8 4/0.5 um at VSB = 0.3 V and 0.4 uA from the tables matches
       an ngspice operating point within 5 % (gf/gm = 1.235 there). The
       model's use of gf comes with the model issue.
   * - R4
     - A constant-gm reference scales every mirrored current by about 1.41 at
       ff_hot, which takes a 16.5 uA budget to 23.2 uA.
     - high
     - Iq is budgeted per corner, the sizer holds it at every corner, and the
       bleeder is a poly resistor.
     - The quiescent row at all five corners on the top cell ldo, fed by its
       own reference ldo_bias, whose CTAT branch narrows the spread to 1.43
       from the 1.80 of T / R alone (0.58 uA at ss_cold, 0.69 uA at tt,
       0.83 uA at ff_hot on the schematic, case C6).
       ``test_quiescent_just_past_limit`` and
       ``test_spread_follows_temperature_over_resistance`` in
       tests/test_sizer.py; ``test_reference_current_by_hand`` and
       ``test_reference_spread_narrower_than_temperature_over_resistance``
       in tests/test_reference.py.
   * - R5
     - A 0 to 10 mA step in 1 us at 100 pF needs about 3 V/us at the pass
       gate, more than the cascodes can slew Cc1 and Cc2.
     - high
     - The booster senses Vo1, and the sizer carries a charge model.
     - The undershoot row at 100 pF after extraction, from
       ``benches/load_step.sp``: the step from rest dips 90 mV to 135 mV
       with no boost of the first stage, because Cm carries the dip of VOUT
       straight to Vo1 and M9. Every first-stage boost tried made that dip
       deeper (see case B1). The charge model comes with the sizing tool.
   * - R6
     - With the pass device halved, VOUT stays regulated at ss_hot with Vo2
       crushed to 41 mV, and the probe still reads 87 degrees.
     - high
     - W lies between two bounds, and the stability bench claims margins only
       where VOUT is within 20 mV of VREF and M11 is above VDSAT.
     - The half_pass_w fault, and the bench tests
       ``test_output_error_bound`` and ``test_m11_saturation_bound`` with the
       operating point just inside and just past each bound.
   * - R7
     - Deleting the P+ ring around the pass device passes DRC and LVS.
     - medium
     - The fault deletes the N+ tap ring of the pass device's own N-well.
     - The no_guard_ring fault, which must fail drc.
   * - R8
     - A boosted first stage raises the no-load crossover while omega_p
       stays, so 62 degrees falls to about 41 degrees at threefold boost.
     - medium
     - The sizer holds the margin with the first stage fully boosted, and the
       booster's high-pass corner lies outside the crossover band.
     - The booster as built boosts no first-stage current and has no
       high-pass: its release clamp is off in the operating point of every
       grid point, so the stability rows measure the loop with it in place,
       and the sizer's model, which has no booster, holds the margins with
       the boost at its largest, none.
       While the clamp acts it only loads VOUT. The settling rows at 100 pF
       and 470 pF, and the 1 nF stretch row, cover the large-signal case.
   * - R9
     - A bench that prints i(VIN) or V(10 mA) - V(0) literally prints a
       negative figure, which fails a lone maximum.
     - low
     - Every figure is printed as a magnitude.
     - ``test_quiescent_sign``, with a macro model that draws current and one
       that feeds it back; ``test_regulation_magnitudes``, with a line and a
       load sensitivity of each sign, which must print the same magnitude.
   * - R10
     - Tian's probe at FB reads 105 degrees at 1 mA, 10 pF while the
       regulator oscillates at 1 V peak to peak through its compensation
       loop.
     - high
     - The stability bench claims a margin only where a closed-loop kick at
       the same point settles; the model computes the poles of L(s).
     - The bench's kick check, ``test_inner_loop_oscillation_fails`` (a macro
       model that reads healthy margins at FB and oscillates through an
       inner loop), and the stability rows after extraction.
       ``test_poles_against_transient`` in tests/test_model.py: at 1 mA,
       10 pF and tt the model puts a pole pair in the right half-plane at
       36.7 MHz for the first-cut design of tests/cases/first_cut.toml,
       whose kick rings on at 1.89 of its first swing while the probe reads
       94.9 degrees, and none for ldo_core, whose kick settles.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 28 30

   * - #
     - Case
     - Status
     - Covered by
   * - 1
     - A load that returns soon after a release finds the pass gate near VIN,
       and the loop needs far longer than 58 ns to turn the pass device back
       on. The load_step bench steps only from rest, so it would not see it.
     - Fixed. The load_step bench repeats the 0 to 10 mA edge 0.5 us, 1 us,
       2 us and 5 us after a release and prints the largest dip below the
       settled VOUT. The release clamp pulls VOUT down while M9 is nearly
       off, so the first stage does not wind up over the overshoot.
     - The undershoot row at every corner after extraction;
       ``test_restep_dip_reported`` and ``test_largest_dip_taken`` check the
       bench on a macro model whose dip comes only on the re-step.
   * - 2
     - The stability bench ran only at the grid points, so a band of
       oscillation between them (the first cut oscillated from 0.1 mA to
       3 mA at 10 pF) could pass every row.
     - Fixed in the stability bench. It kicks the loads between grid points
       nearest each point, and 100 pF beside 470 pF, at every corner, and a
       failure there fails that point. The sizer's share of the rule comes
       with the sizing tool.
     - ``test_oscillation_between_grid_points_fails_nearest``, with a macro
       model that oscillates only between 20 uA and 50 uA.

Findings of the review of the next work
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A stacked cascode on M7 and M8 needs Vo1 above VGS7 + VDSAT, which
       leaves 10 mV at tt and 1.65 V and none at ss_cold.
     - high
     - A wide-swing cascode (M7C, M8C) holds both mirror drains at vbn less
       their VGS, 0.15 V to 0.24 V over the corners, so Vo1 needs only about
       0.25 V. Its gate bias (MBF into the long diode MBN) draws 0.25 uA,
       counted in Iq.
     - The regulation bench at ss_cold and 1.65 V, whose operating-point
       check covers M8 and M8C (``test_regulation_saturation_bounds`` and
       ``test_mirror_saturation_bound`` put each just inside and just past
       its VDSAT). ``make study-r11`` runs the bench on the schematic at
       ss_cold with the first stage's currents tripled, printed and not a
       row (see the case L1 below for what it showed).
   * - R12
     - The sizer sees the ideal bias, which does not move with corner.
     - high
     - The sizer scales every mirrored current by the reference's current
       at each corner, from an operating point of ldo_bias, and scales the
       estimate to the top cell's schematic at tt, because the mirror
       ratios leave out channel-length modulation.
     - ``test_r12_rejects_mirrored_growth`` in tests/test_sizer.py: 19.5 uA
       under the ideal bias with 8 uA mirrored passes under the ideal bias
       and is refused at ff_hot with the spread of 1.41.
       ``test_quiescent_estimate_against_bench`` compares the sizer's raw
       estimate at tt with the quiescent bench on the top cell (17.0 uA
       against 15.4 uA), and
       ``test_calibrated_estimate_against_bench_at_ff_hot`` the scaled one
       at ff_hot (18.25 uA against 18.25 uA). Unscaled, the estimate read
       20.2 uA at ff_hot and refused the design. The quiescent row at
       ff_hot on the top cell.
   * - R13
     - Holding the 1 nF points caps the no-load crossover.
     - medium
     - The sizer constrains the binding grid and 100 pF only.
     - ``test_r13_unmet_stretch_still_writes`` in tests/test_sizer.py: a
       synthetic sizing whose 1 nF point no set meets writes its design and
       prints the point as unmet.
   * - R14
     - A booster fault that leaves the post-release clamp escapes.
     - medium
     - no_booster removes the whole booster.
     - The no_booster fault removes MR1 to MR6 from the design file and
       must fail spec:undershoot, through the steps that follow a release.
       On the top cell with the CTAT branch it dips 239 mV to 469 mV, 89 mV
       past the limit at its least. Before the CTAT branch the row failed
       without the fault (cases C1 to C4) and the fault could catch
       nothing.
   * - R15
     - A refused stability point printed as a margin drops out of the miss
       count.
     - low
     - The bench prints a refusal flag, and the report counts refusals.
     - Every bench prints a refusal flag (``pm_refused``,
       ``load_reg_refused``, ``line_reg_refused``, ``psrr_refused``,
       ``load_step_refused``, ``iq_refused``). ``test_refusals_counted`` in
       tests/test_report.py counts points printed as 44, 0 and -1 degrees
       against a prediction of 60 degrees as refusals.

Cases of the review runs on the extracted core
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - #
     - Case
     - Cause and fix
     - Covered by
   * - L1
     - The landed core moved VOUT by 5.3 mV/V to 5.4 mV/V over VIN from
       1.65 V to 1.95 V at 10 mA, at every corner, against a limit of
       5 mV/V. No bench measured it.
     - Vo1 follows VIN less M9's source-gate voltage while M7's drain stays
       at its gate voltage, so M8's output conductance turns 0.31 V of Vo1
       into about 8.7 nA, 1.5 mV of input offset. The wide-swing cascode of
       R11 gives M7 and M8 equal drain voltages whatever Vo1 does. On the
       schematic at ss_cold, tripling the tail current alone (M3 and M4
       kept) left the fold nodes near 0.31 V and every point refused, so
       the folding sources must grow with the tail; tripling the tail, M3
       and M4 together held M8 at 0.150 V against a VDSAT of 0.123 V and
       gave 0.46 mV/V (``make study-r11``).
     - The line_regulation row at every corner after extraction, from
       ``benches/regulation.sp``; ``test_regulation_known_values`` checks
       the bench on a macro model of known sensitivity.

Cases met while designing the booster
-------------------------------------

Each attempt was simulated on the schematic at the five corners with the
re-step 1 us after a release, and the kept circuit on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 46 48

   * - #
     - Case
     - Outcome
   * - B1
     - Boost of the first stage: extra current into the fold nodes from a
       comparator on a copy of M9, from a detector of the mirror's current,
       or from a capacitor on the pass gate, into both fold nodes or into
       fold1 alone.
     - None made the step from rest dip less, and most made it deeper (up
       to 198 mV at ff_hot against 137 mV without a boost).
       Boosting both fold nodes pushes Vo1 the wrong way while the slow
       M7 and M8 mirror catches up; boosting fold1 alone left a 7 mV offset
       at rest. Dropped.
   * - B2
     - A direct pull-down of the pass gate from a comparator on a copy of M9.
     - The Miller loop through Cc1 fights it and the step rang harder; the
       dip from rest grew at tt and ff_hot. Dropped.
   * - B3
     - A comparator of FB against VREF with an NMOS pair and PMOS loads,
       driving a pull-down of VOUT.
     - At 1.65 V the PMOS loads leave the input pair no headroom (its drains
       sit at the tail's voltage at ss), so the comparator never trips there.
       Dropped.
   * - B4
     - The release clamp triggered from a copy of the pass device instead
       of M9.
     - The operating point latched with the clamp on (4.6 mA from VIN at
       tt). Dropped.
   * - B5
     - The release clamp from a copy of M9, a pull-down MR5 of VOUT, and
       MR6 on the pass gate. After extraction, without MR6 and with MR5
       6 um wide, the worst re-step dipped 219 mV (ss_cold); with MR6 it
       dipped 143 mV, and 142 mV with MR5 10 um wide.
     - Kept, with MR5 10 um wide. The dips after a release vary with the
       delay by tens of millivolts, because the clamp acts in short bursts
       while M9 is off; the margin to the row is small (see the README's
       results).

Findings while simulating the first block
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - Case
     - Fix
   * - S1
     - The first cut oscillated at 0.1 mA to 3 mA with 10 pF. With its second
       stage shortened it still oscillated at 16 MHz at 0.3 mA, 10 pF,
       through the loop from VOUT through Cm to Vo1, M9, the M10 and M11
       mirror and the pass gate, and 20 fF more on the mirror's gate node
       restarted it at ss_cold.
     - M10 widened to a 1:2 mirror, Cc1 raised to 1.5 pF, Cm to 3 pF, and
       0.5 pF (Co1) added from Vo1 to VSS. The bench's kick check guards it.
   * - S2
     - With M9 at L = 0.15 um, its leakage through the 1:6 mirror pulled Vo2
       low at ff_hot and no load, and the loop latched with VOUT at 1.93 V.
     - M9, M10 and M11 at L = 0.35 um.
   * - S3
     - 300 um of pass device holds Vo2 at only 0.21 V at ss_cold and 10 mA,
       below the 0.3 V bound that the plan set at ss_hot.
     - 360 um, which holds Vo2 at 0.27 V on the schematic and 0.22 V after
       extraction at ss_cold (a spec-only sign-off run with parasitics = "rc"),
       still above M11's VDSAT.
       Half of it carries 9.4 mA at ss_hot and 9.0 mA at ss_cold at full gate
       drive, so the half_pass_w fault drops out.
   * - S4
     - The gain margin was below 10 dB at no load with 470 pF and 1 nF.
     - The input pair at 4/4 um lowers gm1 and so the crossover, and the
       cascodes carry 0.7 uA, which raises omega_major.
   * - S5
     - One mismatch sample of the res_xhigh_po bleeder converged to a false
       operating point with VOUT at 4.6 V.
     - The bleeder is a res_high_po_0p35 chain, whose model is a plain
       resistor.

Cases of the sizing tool
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 46 48

   * - #
     - Case
     - Outcome
   * - Z1
     - The first sizing, with Cm free, chose Cc1 1, Cc2 5, Cm 1 and Co1 1
       unit. Built and signed off with the ideal bias, it met every
       stability row with a faster loop, but the step from rest dipped
       155 mV at tt and the worst step after a release 261 mV at tt.
     - The model has no large-signal step. Extracted load steps with Cm at
       one unit dipped 156 mV at tt and 213 mV at ff_hot from rest, and with
       Cm at two units and Cc2 at five the steps from rest held (at most
       135 mV), so the sizer keeps Cm at two units or more.
   * - Z2
     - With Cm held at two units, the sizer chose Cc2 4 units; built and
       signed off with the ideal bias, a step after a release dipped 197 mV
       at ff_hot. Cc2 5 units, chosen once the model took the reference's
       spread, dipped 164 mV at ff_hot in a variant run.
     - designs/ldo.toml stays the default with Cc2 at 7 units;
       designs/ldo_sized.toml is kept beside it (README, Sizing).

Cases of the top cell's load step
---------------------------------

Each attempt edited device sizes in the extracted netlist of ldo and ran the
load step bench at 100 pF at the five corners. The step 0.5 us after a
release at ss_cold dipped 261 mV to 272 mV in the design before the CTAT
branch.

.. list-table::
   :header-rows: 1
   :widths: 6 46 48

   * - #
     - Case
     - Outcome
   * - C1
     - The pull-down MR5 at 2/0.15, 4/0.15, 10/0.5 and 5/0.3 um.
     - The worst step after a release dipped 212 mV to 380 mV. A weaker
       MR5 leaves the overshoot to the bleeder, a strong one pulls VOUT
       300 mV below VREF in one burst.
   * - C2
     - MR6 at 0.42 um, or removed; a diode on the clamp's gate of 1, 4 or
       10 um; 100 fF on the clamp's gate; MR2 doubled; MR4 at 1.4 times;
       MR2 and MR4 at 1.4 times. On the schematic, MR1 sensing the pass
       gate instead of Vo1 (as B4, from a copy of the pass device).
     - Worst dips 157 mV to 658 mV. Every change moved the worst dip to
       another corner or delay; the dips change by tens of millivolts with
       any size, as B5 found. MR1 on the pass gate latched the clamp on.
   * - C3
     - More current in the core at the same reference: the tail M0 and the
       folding sources M3 and M4 at 1.4 and 2 times; IBIAS at 1.41 times
       with the bleeder's resistance doubled to hold Iq.
     - 299 mV, 300 mV and 184 mV at ss_cold (Iq 18.1 uA at ff_hot for the
       last).
   * - C4
     - The extracted core alone at ss_cold with an ideal bias of 0.355 uA,
       0.42 uA and 0.5 uA.
     - 265 mV, 186 mV and 58 mV. The reference's spread (0.71 times at
       ss_cold, the T/R of finding R4) takes the core below the bias that
       the release clamp needs. A reference that holds 0.5 uA at ss_cold
       within the Iq limit at ff_hot needs a flatter temperature law (a
       CTAT part, or a resistor with a positive coefficient). Case C6
       builds the CTAT part.
   * - C5
     - The extracted top cell with an ideal current in place of MQ5, swept
       from 0.40 uA to 0.80 uA in steps of 0.05 uA at every corner, and at
       0.630, 0.641, 0.646 and 0.660 uA at ff_cold and ff_hot.
     - Steps from rest change smoothly with the bias, from 78 mV to 172 mV,
       and are deepest at ff_hot below 0.5 uA. Steps after a release do
       not: at ff_cold 0.630, 0.641 and 0.650 uA dipped 80 mV, 167 mV and
       75 mV, and at ff_hot 0.630 and 0.646 uA dipped 156 mV and 136 mV.
       The waveforms show why. After a release the clamp fires in one
       burst that takes VOUT from 1.65 V to 0.93 V at ss_cold, Cm kicks
       Vo1 up as VOUT recovers, and the first stage, slow at that corner,
       leaves M9 off so that the clamp fires again. The dip then comes
       within 70 ns of the step's start, while the pass gate is still near
       VIN. Which burst meets the step decides the dip. No bias makes the
       row hold with a wide margin; most of the sweep held it from 0.55 uA
       at ss_cold and from 0.7 uA at ff_hot.
   * - C6
     - A CTAT branch in the reference (MT0 to MT2, RT) on the extracted top
       cell, from schematic devices added to the extracted netlist. With
       MQ5 at one branch and RT from 2000 um to 2800 um of res_high_po,
       and with MQ5 at two branches and RT from 2850 um to 6300 um.
     - MQ5 at one branch left ff_hot at 143 mV to 169 mV. With two
       branches, RT at 3000 um to 3250 um and at 5700 um to 6000 um held
       every corner (at most 122 mV to 139 mV), while 2850 um, 3500 um,
       4000 um, 5000 um and 6300 um each missed at one corner by 13 mV to
       26 mV. Kept: two branches and RT of 65 segments of 46.5 um. Without
       a capacitor on MT2's gate the branch settles a 20 nA kick within
       0.5 us at every corner.
   * - C7
     - A replica clamp of the pass gate, so that the pass device stays
       slightly on after a release: a copy of the pass device and a PMOS
       diode in series set the gate of a PMOS that holds Vo2 below them.
     - No better at any corner (287 mV at ss_cold). At ss_cold the two
       PMOS need more than 1.65 V and the clamp never acts.
   * - C8
     - 0.5 pF and 1 pF more from Vo1 to VSS beside Co1, to slow the kick
       that Cm gives Vo1.
     - Deeper dips everywhere: from rest up to 171 mV at ss_hot, after a
       release 311 mV at ss_cold.
   * - C9
     - With the CTAT branch the stretch row phase_margin_1n missed by
       0.7 degrees (44.3 degrees at ff_hot, no load). One Cc2 unit, one Cm
       unit, one Cc1 unit or one Co1 unit more, each added to the extracted
       netlist.
     - 48.9, 46.3, 34.6 and 43.5 degrees at that point. With the Cc2 unit
       a step after a release at ss_hot dipped 165 mV, with the Cm unit one
       at ff_hot 152 mV. Kept as built: the binding undershoot row holds,
       the stretch row is missed.

Findings of the review of the transient path, the crossings and the next release
--------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A gate-bound replica far smaller than the pass device, fed with tens
       of nanoamperes, holds the pass device at a floor of 3 uA to 48 uA,
       above the bleeder, so that VOUT rises toward VIN at no load.
     - high
     - The replica is built from whole fingers of the pass device, fed from
       a fraction of the bleeder, its floor near a third of the bleeder at
       the worst corner and +3 sigma.
     - No gate bound is built: beside the sink it changed no dip by more
       than 1 mV (case F9), so the pass device has no floor and this case
       cannot arise. The regulation and quiescent rows at no load hold at
       every corner and crossing (README, Corner crossings), and a 30-sample
       draw at ss_hot outside CI prints VOUT - VREF at no load (README,
       Mismatch).
   * - R17
     - Only the bleeder sinks current from VOUT after a release, so an
       overshoot at 100 pF takes microseconds to go.
     - medium
     - A class-AB sink on VOUT beyond a threshold past the largest offset
       over mismatch; the bench prints the pre-step VOUT - VREF at each
       delay.
     - The sink MKT to MKS (cases F2 to F14, compensated in G1 to G8):
       off at rest (2.5 pA at tt), 31 uA 50 mV above VREF and 178 uA
       100 mV above, against a hand calculation and a second simulation in
       tests/test_sink.py. The load step bench prints the pre-step VOUT -
       VREF and the release's overshoot beside each of its 13 re-steps in
       CI, with tests on a macro model in tests/test_restep.py; the grid
       holds at every corner and crossing (README, Steps after a release).
       Over mismatch the sink's threshold lies at 29.8 mV above VREF with a
       sigma of 5.3 mV and at least 18.3 mV in 40 samples at ff_hot
       (case G7), and the output error reaches 4.4 mV over 20 samples at
       tt (README, Results).
   * - R18
     - A fast path from VOUT to the pass gate closes a local loop that the
       probe at FB leaves closed, stable only for a small gain.
     - medium
     - A fast path only if the bound and the sink leave too little margin,
       with its own probe at the pass gate, and kicks with a step of 2 ns
       or less.
     - No fast path is built: the second stage's current catches the step
       from rest (case F5), so no path but the main loop reaches the pass
       gate and no probe at the pass gate is added. The stability bench
       kicks each point again for 3 us at a 2 ns time step and refuses a
       ring over 2.8 us to 3 us after the kick of a tenth of the first
       swing (``test_fast_ring_either_side_of_a_tenth`` in
       tests/test_benches.py); the whole 6-cycle kick at 2 ns took about
       50 s a point on the extracted cell.
   * - R19
     - The sizer scales Iq at the five corners only, but the highest Iq
       lies at the crossing ss_lowrc_hot (20.47 uA at 21a0a29), where the
       sizer did not look.
     - medium
     - The sizer takes IBIAS from an operating point of ldo_bias at every
       corner and crossing and holds Iq at all of them.
     - ``test_sizer_ibias_against_top_cell`` in tests/test_sizer.py: the
       sizer's IBIAS against the current into MB0 in an operating point of
       the top cell's schematic, within 10 % at the five corners and
       ss_lowrc_hot (they agree to 1 nA). ``test_iq_corners_add_the_crossings``
       and the refusals beside it. ss_lowrc_hot is a corner of
       signoff/ldo.toml, so every row runs there in CI, and the design was
       mended there (cases D1 to D17).
   * - R20
     - CI on 2 cores took 37.5 minutes for one design, set by one long
       no_cm fault run; three designs will not fit the hour.
     - high
     - About 15 minutes a design on 2 cores; an oscillating point refused
       at its first kick that fails to decay, by a count of cycles.
     - The stability bench kicks each point for 6 cycles of fc and refuses
       one whose ringing over cycles 4 to 6 is a tenth of its first swing or
       more: ``test_oscillating_kick_refused``, ``test_settling_kick_passes``
       and ``test_ring_either_side_of_a_tenth`` in tests/test_benches.py.
       The load step bench runs each re-step from the operating point at
       10 mA, 161 us of simulated time for the grid against 377 us chained.
       A clean clone at 0c8cc1e pinned to 2 cores took 32.5 minutes (spec
       15.0 with seven corners, faults 13.3), over the 15 minutes a design;
       the undershoot's mismatch draw runs outside CI (README, Continuous
       integration and Mismatch).

Cases of the quiescent current at the crossings
-----------------------------------------------

Each attempt was built and extracted in a copy of the project from 21a0a29,
then ran the quiescent bench at ss_lowrc_hot, ff_hot, ss_lowrc_cold and
ff_lowrc_hot_low, and the load step bench at the five corners, on the
extracted top cell with ``signoff sim``. Before the mend the top cell drew
20.47 uA at ss_lowrc_hot: the bleeder 6.4 uA, M12 4.2 uA, M3 and M4 3.9 uA,
MQ3 to MQ5 of the reference 1.4 uA (IBIAS included), the CTAT branch
0.4 uA, the start-up 0.2 uA, and the bias diodes MBP, MBC and MBF 2.4 uA. The worst undershoot is at 100 pF, the
settling at 1 nF a stretch row.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 20 20

   * - #
     - Change from 21a0a29
     - Iq at ss_lowrc_hot
     - Worst undershoot
     - Settling at 1 nF
   * - D1
     - MS3 and MS4 from 8 um to 20 um long, with MB2 halved and MBC, MBF and
       MBN twice as long, so that the cascode biases carry half the current
       at the same voltages
     - 19.49 uA
     - 182.7 mV, ss_hot
     - 20.9 us, missed
   * - D2
     - MS3 and MS4 at 20 um alone
     - 20.32 uA
     - 124.3 mV, ff_hot
     - 19.6 us
   * - D3
     - D2 with the vbc branch halved (MB2, MBC)
     - 19.77 uA
     - 170.8 mV, ss_hot
     - 20.7 us, missed
   * - D4
     - D2 with the vbn branch halved (MBF, MBN)
     - 20.04 uA
     - 141.9 mV, ff_hot
     - 21.6 us, missed
   * - D5
     - The bleeder at six segments, start-up as before
     - 19.40 uA
     - 149.6 mV, ss_hot
     - 23.3 us, missed
   * - D6
     - D2 with the bleeder at six segments
     - 19.25 uA
     - 150.0 mV, ss_hot
     - 23.8 us, missed
   * - D7
     - D2 with the reference's branches halved at the same IBIAS: RQ at
       eight segments, MQ5 at four branches, MT0 at 5 um
     - 19.96 uA
     - 124.4 mV, ff_hot
     - 16.8 us
   * - D8
     - D7 with MBP's branch halved (MB1 at 1 um, MBP at 16 um)
     - 17.61 uA
     - 201.6 mV, ss_hot
     - 19.9 us
   * - D9
     - D7 with the bleeder's segments at 53 um
     - 19.73 uA
     - 125.2 mV, ff_hot
     - 17.8 us
   * - D10
     - D2 with the reference's branches at a third: RQ at twelve segments,
       MQ5 at six branches, MT0 at 7.5 um
     - 19.85 uA
     - 129.8 mV, ff_hot
     - 14.6 us
   * - D11
     - D10 with the bleeder's segments at 53 um
     - 19.62 uA
     - 125.7 mV, ff_hot
     - 16.5 us
   * - D12
     - D10 with the bleeder's segments at 55 um
     - 19.40 uA
     - 127.1 mV, ff_hot
     - 17.3 us
   * - D13
     - D10 with the vbn branch halved
     - 19.57 uA
     - 156.0 mV, ff_hot
     - 17.0 us
   * - D14
     - D12 with the vbn branch halved
     - 19.12 uA
     - 142.3 mV, tt
     - 19.8 us
   * - D15
     - D10 with the bleeder's segments at 60 um
     - 18.91 uA
     - 149.3 mV, ss_hot
     - 19.8 us
   * - D16
     - D10 with the bleeder's segments at 65 um
     - 18.49 uA
     - 167.3 mV, ss_hot
     - 20.2 us, missed
   * - D17
     - D12 with MS3 and MS4 back at 8 um (kept). D12 let VOUT overshoot on
       the 10 us start-up ramp by 424 mV at ss_lowrc_hot, 259 mV at ff_hot
       and 246 mV at ss_hot; D17 by 163 mV, 220 mV and under 1 mV.
     - 19.57 uA
     - 135.6 mV, ss_lowrc_hot
     - 18.4 us

What does not touch the core's currents leaves the steps within a few
millivolts: the start-up and the reference's branches at a third of their
current (D2, D10). The start-up's length moves the start-up overshoot,
though (D17). The bias diodes and the bleeder do. A
bias node at half its current recovers more slowly from the kicks of a
step, and the steps after a release then land on another burst of the
release clamp (D1, D3, D4, D8, D13). A smaller bleeder slows the decay of
the overshoot after a release, so the settling at 1 nF rises smoothly with
the bleeder's resistance (D11 to D16). The kept design D17 holds Iq with
0.4 uA to spare at its worst crossing; a wider margin waits for the
transient path of issue 19, which replaces the release clamp.

Cases of the transient path
---------------------------

Each attempt edited a copy of the top cell's schematic and ran the re-step
grid bench (``benches/restep_grid.sp``: a step from rest, then a step 50 ns
to 20 us after a release from 10 mA at 13 delays, 100 pF) and the quiescent
bench at the five corners and seven crossings, E1 and E2 on the schematic
of commit d2d51a3 (start-up MS3 and MS4 at 20 um, case D12), E3 to E9 on
that of 86a0206 (at 8 um, case D17). The first schematic dips
108 mV to 187 mV at worst over the grid, with neighbouring delays up to
114 mV apart. The extracted top cell at 86a0206 dips 158 mV to 370 mV
(README, Steps after a release).

.. list-table::
   :header-rows: 1
   :widths: 6 46 48

   * - #
     - Case
     - Outcome
   * - E1
     - The release clamp MR1 to MR6 removed, nothing in its place.
     - 168 mV to 573 mV at worst over the grid; from rest 76 mV to 150 mV
       as before. After a release the first stage winds up and the pass
       gate goes to VIN, so the returning load finds the pass device off.
   * - E2
     - E1 with a gate bound: MGR, one finger of the pass device, carries a
       sink copied at 1/190 (drawn) from an NMOS diode at the bleeder's
       foot, and MGD pulls the pass gate down where MGR's current falls
       below it.
     - 405 mV to 1000 mV (refused at ff_highrc_hot). The foot diode takes
       0.56 V and cuts the bleeder to 3.0 uA at tt, and the mirror gave
       1/89 rather than 1/190, so the floor reached 0.8 times the bleeder.
       The overshoot then drains at the difference, the loop winds up, and
       the returning load dips deeper than with no bound. A bound needs
       the sink of R17 beside it and a feed that leaves the bleeder whole.
   * - E3
     - E1 with a sink on VOUT: an NMOS pair compares VOUT with VREF at a
       built-in offset of about 54 mV (MKb four times MKa, 0.35 uA tail from
       IBIAS), and the excess of MKa's current over a fixed share of the
       tail feeds a diode that MK, 317 times it, copies onto VOUT.
     - 168 mV to 507 mV at worst over the grid, Iq up 0.3 uA. The sink ends
       the overshoot more slowly than the clamp and leaves VOUT tens of
       millivolts above VREF for microseconds.
   * - E4
     - E3 with a gate bound fed from IBIAS instead of the bleeder (MBS at
       0.42/20 um, about 29 nA, so the floor is near 2 uA at tt).
     - 194 mV to 521 mV; two corners failed to converge. The bound holds
       the pass gate at 1.50 V at tt (the built design lets it reach
       1.69 V), but VOUT stays 84 mV above VREF until the load returns, so
       the first stage winds up: Vo1 sits at 1.25 V against 0.88 V at rest
       and 0.89 V in the built design, whose clamp pulls VOUT back to VREF
       within a microsecond. The returning load then dips 330 mV while the
       first stage recovers. Whatever replaces the clamp must bring VOUT
       back near VREF before the first stage winds up, about 70 uA within
       50 mV above VREF at 100 pF, or keep Vo1 from winding up.
   * - E5
     - E4 with the sink's tail doubled (MKt 2/4 um, MKr 1/4 um), its offset
       halved (MKb twice MKa, both 2/1 and 4/1 um) and MK at 40/0.15 um,
       all of standard threshold.
     - Every corner and crossing at 1.95 V holds the grid within 144 mV,
       neighbouring delays within 58 mV, the overshoot within 141 mV. Every
       one at 1.65 V or 1.8 V fails (up to 518 mV): there the PMOS mirror
       MKp leaves MKa too little drain voltage, and the sink never acts.
   * - E6
     - E5 with the pair MKa, MKb as nfet_01v8_lvt and the mirror MKp, MKq
       as pfet_01v8_lvt.
     - 78 mV to 144 mV at worst over the grid at all twelve corners and
       crossings, the worst being the step from rest at ss_lowrc_hot;
       neighbouring delays within 59 mV; overshoot on the release 95 mV to
       172 mV; VOUT at rest as before (0.02 mV to 0.13 mV from VREF), so
       the sink is off there. Iq rises to 20.70 uA at ss_lowrc_hot.
   * - E7
     - E6 without the gate bound.
     - 79 mV to 149 mV at worst over the grid (ss_lowrc_hot from rest,
       148.9 mV), neighbouring delays within 69 mV, Iq 20.67 uA. The sink
       alone carries the steps after a release; the bound adds 5 mV.
   * - E8
     - E7 with the sink's tail and MKr halved and MK twice as wide.
     - 110 mV to 317 mV: the sink's strength is its tail current, not
       MK's width.
   * - E9
     - E7 with the bleeder's segments at 62 um.
     - Iq 20.00 uA at ss_lowrc_hot, still at the limit, and the step from
       rest there 151.4 mV. A transient path from E6 or E7 needs about
       1 uA of Iq saved elsewhere at that crossing, nfet_01v8_lvt in the
       design file, generator and layout, the sink's threshold checked
       against the offset over mismatch, and the probe and kick rows of
       issue 19 before it can replace the clamp.
   * - E10
     - E7 with the tail at a quarter (MKt 0.5/4 um), MKb four times MKa, and
       MKq four times MKp, so that the sink draws half as much at rest.
     - 124 mV to 582 mV, Iq 19.73 uA at ss_lowrc_hot. The small currents
       charge MK's gate too slowly; the sink's speed, not only its final
       current, needs the tail of E7.

The cases E1 to E10 ran the re-step grid with a time step of 20 ns. Case F1
below shows that this step leaves the dips up to 40 mV off, either way, so
their figures only rank the attempts that they compare.

Cases of the transient path at a 2 ns time step
-----------------------------------------------

Each attempt edited a copy of the top cell's schematic of the commit before
this work (clamp in, 86a0206's devices after case D17) and ran the re-step
grid with a time step of 2 ns, beside the quiescent bench, at the five
corners and seven crossings. F1 also ran the extracted cell with signoff.
Cases F10 to F12 ran ``signoff sim signoff/ldo.toml stability --schematic``
at ff_hot and no load.

.. list-table::
   :header-rows: 1
   :widths: 6 46 48

   * - #
     - Case
     - Outcome
   * - F1
     - The built design, clamp in, at time steps of 20 ns, 5 ns, 2 ns, 1 ns
       and 0.5 ns.
     - From 2 ns down the dips agree within 1 mV; at 5 ns within 3 mV; at
       20 ns they move by up to 43 mV either way (fs_cold from rest 140.6 mV
       at 20 ns and 97.7 mV at 2 ns; ff_highrc_hot 115.8 mV and 146.3 mV),
       and the neighbouring delays' jumps of up to 114 mV were mostly the
       coarse step. With 2 ns the extracted cell dipped 151.5 mV from rest
       at ss_lowrc_hot and 148.1 mV at ff_hot, and up to 222 mV after a
       release: the signed-off undershoot rested on the coarse step. Without
       the wiring capacitance of the extraction the step from rest at
       ff_hot came to the schematic's 136 mV; the 9 fF on M10's diode alone
       took 7 mV.
   * - F2
     - E7 (sink, no clamp) at 2 ns.
     - 84 mV to 157 mV at worst (ss_cold, 135 ns after the release). The
       sink is still fully on when the load returns and turns off over
       about 150 ns, so it adds its own pull to the load's; the overshoot
       also ends at 1.54 V with the pass gate half on.
   * - F3
     - F2 with MKR and MKQ doubled, so that the sink's gate is pulled down
       twice as hard and the threshold stays where it was.
     - 84 mV to 146 mV at worst, the worst now the step from rest at
       ff_highrc_hot; after a release every dip but ss_cold's and
       ff_highrc_cold's lies at or below the step from rest. Iq 20.93 uA at
       ss_lowrc_hot.
   * - F4
     - F3 with the sink weaker: MKS 10/0.5, 10/0.15 or 40/0.5 um, or MKD
       wider.
     - 287 mV to 405 mV: a weaker sink leaves VOUT above VREF long enough
       for the first stage to wind up.
   * - F5
     - F3 with the second stage's bias M12 1.5 times wider.
     - From rest 113 mV to 125 mV at the hot corners, 20 mV less, but Iq
       23.7 uA at ss_lowrc_hot. The step from rest is caught by the second
       stage's current.
   * - F6
     - F3 with M11 three times M10, or M10 as wide as M11, or M9 wider.
     - Worse in every case (up to 237 mV): the mirror ratio of two is kept.
   * - F7
     - F3 with M3 and M4 at half width, MB2 at half width, M12 as built.
     - Iq 18.6 uA at ss_lowrc_hot and 141.7 mV at worst (ff_highrc_hot from
       rest). Less fold current made the steps smaller, not larger.
   * - F8
     - F7 with MKS 20/0.15 um over MKD 0.42/2 um (the same ratio, so that
       the NMOS row stays 20 um tall) and MKB's drain on a diode MKN of its
       own rather than on VIN, which the layout's channels do not reach.
     - As F7 within 1 mV.
   * - F9
     - F8 with M12 at 30 um, the bleeder's segments at 65 um and the pair's
       built-in offset cut from MKB twice MKA to 1.5 times.
     - 124.9 mV at worst (ff_highrc_hot from rest), ff_hot 120.8 mV. At
       twice MKA the step 2.7 us after a release at ff_hot dipped 134.7 mV,
       49 mV past its neighbours: VOUT then lay 17 mV above VREF, below the
       old threshold, so the sink was off while the loop was still wound
       up. A gate bound fed from IBIAS beside it (MGR one finger of the
       pass device, MGD its pull-down) changed no dip by more than 1 mV and
       failed to converge at ss_hot once, so none is built.
   * - F10
     - F9 built and extracted (M12 as two fingers of 15 um, since one of
       30 um broke the latch-up rule LU.3), at every signed-off corner.
     - The undershoot row met with 137.8 mV at worst (ff_hot), but the gain
       margin at ff_hot, 470 pF and no load fell to 8.6 dB, under the 10 dB
       limit, and the phase margin there to 46.8 degrees.
   * - F11
     - F10 on the schematic with one change each: the bleeder at 55 um, M3
       and M4 back at 9 um, M12 at 20 um, MB2 back, MB1 and MBP back.
     - Gain margin 9.3, 14.0, 9.1, 8.8 and 11.1 dB. The fold current of M3
       and M4 holds the no-load margins: at 6, 7 and 9 um 10.9, 12.1 and
       14.0 dB, with Iq at ss_lowrc_hot rising by about 0.45 uA a micrometre.
   * - F12
     - Four mixes of M3 and M4 (7 to 9 um), M12 (24 to 27 um), the bleeder
       (65 or 70 um), MBF at half and the start-up's MS3 and MS4 at 20 um.
     - Kept: M3 and M4 at 7 um, M12 at 27 um, bleeder 65 um, MBF at half,
       MS3 and MS4 at 20 um (case F15 takes them back to 8 um). On the
       schematic 54.1 degrees and 12.2 dB at
       ff_hot, 470 pF and no load, Iq 19.43 uA at ss_lowrc_hot, and the
       grid within 136.2 mV (ff_highrc_hot from rest), ff_hot 123.6 mV.
       The bleeder at 70 um with M3 and M4 at 9 um held the margins better
       (14.0 dB) but dipped 133.6 mV at ff_hot.
   * - F13
     - F12 built, with Cm at three units instead of two.
     - The step from rest at ff_highrc_hot 145.8 mV on the extracted cell,
       against 151.1 mV with two units (schematic 131.7 mV and 136.2 mV);
       ff_hot 132 mV; the margins at ff_hot, 470 pF and no load rose to
       55.4 degrees and 12.2 dB. Kept.
   * - F14
     - The sink's threshold over mismatch. signoff's 30-sample draw of Iq
       at ff_hot on F13's first build found one sample with VOUT 4.7 mV
       above VREF and the sink on at rest (its gate at 0.48 V), so that
       the pass device fed it and Iq reached 34.2 uA. On the schematic,
       VOUT forced above VREF in 40 samples at ff_hot, with the threshold
       taken where MKS carries 1 uA.
     - As built (MKA 2/1, MKB 3/1, MKP 1/2, MKN and MKQ 2/2 um): 24.7 mV,
       sigma 7.9 mV, least 7.2 mV. At four times the area of the pair and
       the mirror: 27.7 mV, sigma 4.6 mV, least 17.1 mV, Iq unchanged, the
       grid within 0.1 mV. With MKT and MKR at four times as well: sigma
       3.7 mV, but Iq 0.4 uA higher at ss_lowrc_hot. Kept the pair and the
       mirror at four times; the same draw then gave 15.19 uA to 17.37 uA.
   * - F15
     - F14 with the start-up's MS3 and MS4 back at 8 um, after the sign-off
       run of F14 printed the start-up overshoot on the 10 us ramp: 504 mV
       at ss_lowrc_hot, 354 mV at ff_hot, 250 mV to 312 mV elsewhere, VOUT
       nearly at VIN. The sink takes its tail from IBIAS, so it cannot pull
       VOUT down before the reference runs.
     - On the schematic 211 mV at ss_lowrc_hot, 244 mV at ff_hot, 84 mV at
       tt and under 50 mV at ss_hot, ss_cold and ff_highrc_hot, as before
       the transient path (case D17), and the start-up time 12 us to 18 us;
       Iq at ss_lowrc_hot 19.55 uA, 0.15 uA more. On the extracted cell at
       commit 0c8cc1e 192 mV at ss_lowrc_hot, 237 mV at ff_hot and under
       100 mV elsewhere, Iq 19.52 uA there. Kept.

Findings of the review of the device sizer, the variant's plan and the budgets
------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The kit puts all of nfet_g5v0d10v5's mismatch in voff, and at the
       variant's currents the device is in weak inversion, so the copied
       4/4 um input pair has a sigma of about 46 mV against the 20 mV
       output-error row, and MKA and MKB would turn the sink on at rest.
       The mismatch model covers only the 1.8 V devices.
     - high
     - ``sneldo mismatch`` fits both 5 V devices first, and every matched
       group of the variant is sized from that fit.
     - Open. The fit and the variant's sizing are not built yet, and
       signoff/pending holds the variant (brief:next:ldo_3v3).
   * - R22
     - The fewest pass fingers that carry 10 mA at 3.0 V swing the gate
       1.93 V between full load and the bleeder's current, and only M12
       pulls it up after a release, far past the variant's 150 mV
       overshoot row.
     - high
     - The device sizer chooses the pass width and M12 together against
       the Iq budget, with the release overshoot among its schematic
       checks.
     - Open. The device sizer is not built yet, and signoff/pending holds
       the variant (brief:next:ldo_3v3).
   * - R23
     - At ss_lowrc_hot Iq is 19.52 uA with a sigma of 0.59 uA over
       mismatch, so mean + 3 sigma lies past 20 uA even at half the spread.
     - high
     - Lower the nominal draw there to 19.1 uA or less, narrow every
       matched group that sets it, and draw the Iq mismatch row where Iq
       is highest.
     - Open. The README lists the miss under Mismatch and Open items, and
       quiescent_current_mismatch still draws at ff_hot. The sink's
       compensation (cases G1 to G8) left the nominal Iq at ss_lowrc_hot
       at 19.52 uA.
   * - R24
     - At ldo's 2-core rates the variant's spec, three faults and layout
       checks take about 20 of the 21 minutes left, and one crossing more
       in CI breaks the hour.
     - medium
     - The variant is budgeted at 15 minutes on 2 cores, and a margin
       fault may name a project row that holds the same figure.
     - The closing note of each change that adds CI work gives
       ``bash .ci/run`` on 8 cores and pinned to 2. The sink loop's rows
       add 28 short runs at CI's seven corners, and its fault names the
       project row sink_phase_margin.
   * - R25
     - The sink closes a loop of its own while VOUT is above its threshold,
       which no bench measured. With 20 uA pushed into VOUT at 10 pF (tt)
       the loop crossed over at 8.6 MHz with a margin of -32 degrees, and
       after a release at 10 pF VOUT rang by 161 mV to 288 mV.
     - high
     - Compensate the sink's loop for every capacitor from 10 pF to 1 nF,
       with a bench, rows and a fault of the project's own.
     - ``benches/sink_loop.sp`` with the rows sink_phase_margin and
       sink_gain_margin at 20 uA and 100 uA, 10 pF and 1 nF, at every CI
       corner, and the study rows at 100 pF and 470 pF in
       ``make crossings``; the fault no_sink_compensation; the load step
       bench's release at 10 pF; tests/test_sink_loop.py. Cases G1 to G8.
   * - R26
     - ff, high R and C, 85 C, 1.95 V, never run: 153 mV after a release,
       and the start-up oscillating near 1 MHz.
     - medium
     - MS2 doubled; Cm four units, Co1 8 um, the pass device 60 fingers.
     - Crossing ff_highrc_hot_high of signoff/crossings.toml, outside CI.
   * - R27
     - The README claimed every corner and crossing, and the datasheet
       listed ipush beside the load's conditions.
     - low
     - The claims name the corners run; the load never feeds VOUT.
     - README and doc/datasheet.py.

Cases of the sink's own loop
----------------------------

Each attempt but G2 and G7's build ran ``benches/sink_loop.sp`` on a copy
of the top cell's schematic at CI's seven corners and the five crossings of
the study, at 10 pF, with ideal capacitors to VSS standing in for the
wiring of the sink's inner nodes (9 fF on sink_gate, 10 fF on sink_sense,
4 fF on sink_degen). On G2's extracted cell the sink's margin read
59.7 degrees at worst, and on its schematic with these capacitors
58.4 degrees. The threshold draws force VOUT above VREF on the schematic
in 40 mismatch samples at ff_hot and take the threshold where MKS carries
1 uA.

.. list-table::
   :header-rows: 1
   :widths: 6 46 48

   * - #
     - Case
     - Outcome
   * - G1
     - The landed sink: MKP 2/4 um, MKN and MKQ 4/4 um, MKD 0.42/2 um, MKS
       20/0.15 um, nothing on VOUT but the pass device and the load.
     - Unstable at 10 pF (R25). With this mirror about 200 pF more on VOUT
       gave 61 degrees at 100 uA and 10 pF. At ss_cold the sink could not
       hold 100 uA pushed, and VOUT rose about 590 mV above VREF, where
       the probe read the main loop.
   * - G2
     - MKP 1/1 um, MKN and MKQ 2/1 um, MKD 0.42/0.5 um over RK (four
       segments, about 240 kOhm), MKS 7/0.15 um, and a MIM capacitor COUT
       of 30 units (about 45 pF) from VOUT to VSS, stacked above the
       array. Built, extracted and signed off.
     - Every binding row met. The sink's rows at worst 59.7 degrees
       (ff_hot, 100 uA, 10 pF) and 12.96 dB (ss_cold, 100 uA, 10 pF), the
       undershoot 136.5 mV (ff_highrc_hot), Iq 19.48 uA (ss_lowrc_hot),
       the top cell 72,692 um2. The stretch row settling_1n missed at
       30.8 us (ff_highrc_hot). The short mirror spread the threshold to
       36.5 mV on average with a sigma of 13.6 mV and 7.8 mV at least, so
       that mean - 3 sigma lies below VREF and a sample's sink would
       conduct at rest (case F14). Rejected.
   * - G3
     - G2 with MKP 1/2 um, MKN and MKQ 2/2 um.
     - Threshold 27 mV, sigma 7.8 mV. Margins at 20 uA and 100 uA, 51 and
       35 degrees with COUT, 73 and 61 degrees (13.8 dB) with 80 pF more,
       77.5 and 68 degrees with 130 pF more.
   * - G4
     - G2 with MKP 2/3 um, MKN and MKQ 4/3 um.
     - Threshold 29.9 mV, sigma 5.9 mV, 16.7 mV at least. With COUT alone
       38.6 and 23.9 degrees (ff_hot and ff_cold) and 6.2 dB
       (ss_lowrc_cold), with 80 pF more 66 and 53 degrees, with 130 pF
       more 72.5 and 62 degrees (15.8 dB). Another 80 pF of MIM would take
       about 40,000 um2.
   * - G5
     - G2 with the threshold moved instead: MKB 12.6 um wide, or 4.5 um,
       or MKQ at 2.2/2.4 um.
     - MKB at 12.6 um raised the threshold to 65 mV (sigma 10 mV) and kept
       the margins, but the re-step grid then dipped 143 mV on the
       schematic. MKB at 4.5 um lowered it by about 10 mV, and settling_1n
       read 23 us. MKQ at 2.2/2.4 um cut the margin at 100 uA. Rejected.
   * - G6
     - MKR's current taken off before the mirror, by a PMOS on vbp into
       sink_sense, so that the mirror copies only the excess.
     - A low-threshold PMOS leaked at the hot corners and turned the sink
       on at rest, a standard one lacked headroom at 1.65 V, and its share
       of the tail spread from 0.555 to 0.67 over the corners. Abandoned.
   * - G7
     - G4 with COUT replaced by the MOS capacitor MC, nfet_01v8 of 80
       fingers at 20/10 um with its gate on VOUT (about 124 pF, 7.73 fF/um2
       at tt), drawn above the array. Then built and extracted.
     - On the schematic 54.3 and 66.5 degrees (ff_cold at 100 uA, fs_cold
       at 20 uA) and 12.9 dB, the main loop 49.9 degrees at ff_hot, 470 pF
       and no load, the undershoot 128.3 mV (ff_hot). At 110 fingers 62.1
       and 72.3 degrees, but the main loop fell to 48.3 degrees and the
       undershoot rose to 134.1 mV, so 80 fingers are kept. Threshold
       29.8 mV, sigma 5.3 mV, 18.3 mV at least. Extracted, every binding
       row met (README, Results), the top cell 63,507 um2. The stretch
       rows phase_margin_1n (37.2 degrees) and settling_1n (26.6 us,
       ff_highrc_hot) miss.
   * - G8
     - G7's MC redrawn as fewer, larger fingers of the same area, since
       each finger is a device of every extracted run: 16 fingers of
       50/20 um, then 32 fingers of 25/20 um.
     - With the 80 fingers lumped into one device, a stability point at
       tt ran in 12.3 s against 18.4 s and the load step at 100 pF in
       87 s against 135 s. At 50 um wide the fingers broke the latch-up
       rule LU.2 (diffusion more than 15 um from a tap) at 14 places. At
       25/20 um DRC and LVS pass, and the figures are those of README,
       Results. Kept.
