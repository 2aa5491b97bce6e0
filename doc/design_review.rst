Design review
=============

One review round was held on the plan ("ishlay architecture") before any
design work. Three reviewers who had no part in the plan each hunted one kind
of failure across the whole design. They worked by hand calculation on the
kit's model cards and ran no simulation themselves. The findings were then
compared with the kit's files, and the transform fault was also checked
against one ngspice .sp noise run of 2 x npn13G2 (Nx = 10) at 2.9 mA. That run
is the only simulation that the review names for the eight findings of
"Design review of the architecture", which are tabled below with what the plan
now does about each. A second set of cases, found by reading the plan and the
specification, follows.

Sources of the figures
----------------------

Every figure in the failing cases below comes from the review, and none of
the work behind them is in the project. We hold no deck, log or calculation
of the review. Each figure therefore stays a claim of the review until a bench
or test of the project repeats the case (the one named under "Covered by" for
a finding, or in the rule for the LNA for a case of the second set), and the
finding stays pending until then. The figures that the project's own runs gave
for the LNA are in "LNA", section Results.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Source
     - What it is
     - Figures in this note
   * - Review hand calculation
     - Hand calculation on the kit's model cards and the kit's files, by the
       three reviewers for the findings and from the reading of the plan for
       the second set of cases.
     - Findings 1 and 3 to 8, and both cases of the second set.
   * - Review ngspice run
     - One ngspice .sp noise run of 2 x npn13G2 (Nx = 10) at 2.9 mA, made to
       check the transform fault.
     - Finding 2.
   * - Feasibility study
     - Schematic-level runs with the kit's models for npn13G2, rppd and
       cap_cmim at every corner and temperature, with ideal bias currents
       ("Design review of the architecture", section Feasibility at schematic
       level).
     - None. The plan takes its budgets (section Budgets) and its supply
       bypass figures (section Signal path) from these runs, and this note
       does not repeat them.

Figures of the probe point are quoted by the review, which names no run for
them. The figures in the fix, covering and rule columns are budgets and
limits of the plan and of the specification tables, or the expected values of
a hand check. They are targets, not results of a run.

Findings
--------

Every finding is covered by the tests, rows and fault entries named below.
Where a row or an entry itself is missed, its own pending row says so.

.. list-table::
   :header-rows: 1
   :widths: 3 12 7 22 10 20 18 8

   * - #
     - Finding
     - Severity
     - Failing case
     - Source of the figures
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - Supply current has no margin at the fast corner
     - blocker
     - At res bcs the rppd sheet resistance falls from 260 to 234 ohm/sq, which
       lifts a typical 5.9 mA to 6.5 to 6.6 mA. A PTAT or VBE/R reference can
       add up to 1 mA more at one end of the temperature range.
     - Review hand calculation
     - The typical sum is budgeted at 5.3 mA at most, and the reference's
       temperature coefficient is chosen in the sizing study (the plan,
       section Current).
     - The LNA dc bench on the own row idd_fast_mismatch of
       signoff/lna.toml (6 mA, the fast corner, -40, 27 and 85 C, 20 mismatch
       samples each), beside the specification's idd row, whose samples run
       at tt. Q1 is biased from a PTAT core and the sink from a nearly flat
       one, and the sizing keeps 0.8 mA, about four sigma of the mismatch,
       below the row at the fast corner and 85 C.
     - covered (5.45 mA worst on the schematic, and 5.84 mA over 300
       samples of ``make mc``)
   * - 2
     - The Ycor sign fault barely moves Fmin
     - blocker
     - Rn_CB holds no Ycor and Fmin depends only on the real part of Ycor,
       which is small for this device. In the review's ngspice run the sign
       flip moved Fmin by 0.04 to 0.43 dB, depending on how Gn is carried,
       and Gamma_opt by 0.08 to 0.47.
     - Review ngspice run
     - The primitives specification gains the gopt_delta row (0.05) and the
       fault is aimed at it. The Fmin entry stays and is listed as a miss if
       the flip moves Fmin by less than 0.3 dB (the plan, section
       Noise-parameter engine).
     - The noisepar bench on the extracted hbt_array, with its gopt_delta row
       and the faults ycor_sign and ycor_sign_fmin in signoff/primitives.toml
       (see "Noise-parameter engine", section Planted fault).
     - covered
   * - 3
     - Noise factor referred to the circuit temperature
     - blocker
     - ngspice makes the source resistor noisy at the circuit temperature
       instead of 290 K. A reading of 4.50 dB at 85 C is then really 5.11 dB,
       and a true 4.0 dB reads as 4.6 dB at -40 C.
     - Review hand calculation, which also gives the pad's expected figures
     - Every noise bench holds the source and tuner resistors at 290 K. The
       plan sets this through dtemp, because ngspice 45 does not honour an
       instance temp= for this purpose (the plan, section Noise
       contributions).
     - A matched 3 dB pad (loss of 2) as hand check, 3.09 dB at 27 C and
       3.49 dB at 85 C. In the engine it is
       test_matched_3_db_pad_reads_its_hand_value in
       tests/test_noisepar_bench.py, which runs the pad through the noisepar
       bench's own noise deck. In the LNA noise bench it is
       test_noise_figure_of_a_matched_3_db_pad in tests/test_lna_benches.py,
       which runs the pad through benches/noise.sp at 27 C and 85 C.
     - covered
   * - 4
     - The sizing rules do not reproduce the baseline
     - major
     - VT / (50 - 20 - 1.43) gives 0.92 mA at 27 C against the probe's
       1.44 mA. RL taken from the low-frequency gain comes out at 192 ohm,
       which misses S21 at 6 GHz (9.2 to 9.7 dB) and NF at 85 C.
     - Review hand calculation. The probe's current is quoted without a
       named run.
     - The match is solved with RE and the coupling capacitor included, S21
       is evaluated at 6 GHz with about 90 fF on the collector, and each row
       is sized at its own worst point (the plan, section Sizing).
     - test_model_holds_the_schematic_within_0_3_db in tests/test_sizing.py,
       which holds the sizing model (ishlay/sizing) within 0.3 dB of ngspice
       on the committed LNA netlist for S21 and NF at 3.5 GHz, tt, 27 C.
     - covered
   * - 5
     - Halving the Q1 mirror improves S11
     - major
     - The degenerated input sits near 38 ohm. Halving Ic1 moves it to 50 to
       60 ohm, so S11 improves while S21 drops by only 1.4 to 1.9 dB.
     - Review hand calculation
     - The S11 entry stays and is listed as a miss where it is not caught. A
       new entry on the vce row is added, because the patch puts Q1 near
       1.8 V VCE at 2.625 V (the plan, section Sign-off).
     - The faults mirror_half_s11, mirror_half_s21 and mirror_half_vce of
       signoff/lna.toml (tests/faults/mirror_half.patch), read by the LNA sp
       bench (s11, s21) and dc bench (vce) on the schematic.
     - covered. The vce entry catches the patch (1.90 V at tt and -40 C).
       Under it S11 improves to -17.75 dB, so the s11 entry is not caught
       and is listed as ``lna:faults:mirror_half_s11``.
   * - 6
     - lv MOS devices overstressed on the 2.625 V rail
     - major
     - The kit's sg13_lv model limits every terminal pair, body included, to
       1.6 V. A start-up that holds an off device between VDD and a core node
       one VBE up sees 1.8 to 1.9 V, and no row checked it.
     - Review hand calculation on the kit's model limits
     - Every lv device sits inside a 1.6 V window, and HBT or rppd stacks take
       the rest of the drop. The LNA specification gains the mos_v row (the
       plan, section Signal path).
     - The mos_v row in the LNA dc bench at every corner and temperature.
       benches/write_dc.py writes the bench's probes from the netlist, and
       tests/test_lna_benches.py holds them to it (a device added to the
       netlist makes the committed deck stale). The power-up gap of this row
       is the case on bias core start-up below.
     - covered at the operating point (1.497 V worst on the schematic)
   * - 7
     - Q2 VCE peaks when cold, not at high supply
     - major
     - Q2's VCE is Ic1 RL + VBE2, which does not depend on the supply and is
       highest when cold. It reaches 1.48 V at -40 C with 1.45 mA and
       400 ohm, and 1.58 V with a VBE of 1.0 V. The plan had put the highest
       VCE at 2.625 V.
     - Review hand calculation
     - Q2 at -40 C is in the headroom table, and a bypassed drop goes into
       Q2's collector if RL grows (the plan, section Headroom).
     - The own row vce_corners of signoff/lna.toml, the LNA dc bench's
       dc.vce_max_v at every corner and at -40, 27 and 85 C, beside the
       specification's vce row, whose samples run at tt.
     - covered (1.415 V worst on the schematic, the bias core's QB at fast and -40 C; Q2 reads 1.225 V there)
   * - 8
     - IIP3 margin lost to the coupling capacitor at the difference frequency
     - major
     - A 9 pF input coupling capacitor is 1.8 kohm at the 10 MHz difference
       frequency, and Q1's emitter sees about 700 ohm there. IIP3 falls by
       about 0.8 dB, which takes it below -5 dBm at -40 C.
     - Review hand calculation
     - IIP3 is judged with the drawn capacitors and the real bias network at
       -40 C and at all three tone pairs. The sizing study aims for 1 dB of
       margin (the plan, section Linearity).
     - The iip3 row in the LNA ip3 bench (benches/ip3.sp), run on the
       drawn coupling capacitors and the drawn bias at every corner and at
       -40, 27 and 85 C, at all three tone pairs. tests/test_ip3_figures.py
       holds its post script to a polynomial of known IIP3.
     - covered; the row itself misses (-6.23 dBm at slow and -40 C) and is
       pending
   * - 9
     - Supply over its row where slow transistors meet fast passives
     - minor
     - 6.53 mA at cross_slow
     - make crossings
     - sink's reference partly PTAT, rhigh in its emitter
     - idd_crossings, signoff/lna_crossings.toml
     - met (5.62 mA)

Cases from a second review of the plan
--------------------------------------

Two more cases were found by reading the plan and the specification. Their
figures come from hand calculation, and nothing was simulated for them at the
time. Each was entered as a rule for the LNA with the bench that checks it,
and both benches now run in ``signoff run signoff/lna.toml``.

.. list-table::
   :header-rows: 1
   :widths: 10 34 10 26 12 8

   * - Case
     - Failing case
     - Source of the figures
     - Rule for the LNA
     - Pending key
     - Status
   * - Bias core start-up
     - A self-biased core has a second stable state at zero current. If VDD
       rises from 0 V at -40 C at the slow corner and the start-up is too
       weak or releases too early, the core stays off and Q1 and Q2 carry no
       current. The dc, sp and noise benches solve an operating point and can
       land on the biased solution, and the transients start from it. Every
       row then passes on a dead LNA.

       The mos_v row has the same gap. A start-up gate that waits at VDD
       until the core conducts sees up to 2.6 V at each power-up, yet stays
       inside 1.6 V at the operating point.
     - Review hand calculation from the supply and the kit's lv limit
     - The startup bench, a transient power-up bench, ramps VDD from 0 V,
       fast and slow, with no node guesses, at every corner and temperature.
       It requires every branch current to settle within 5 % of its
       operating-point value and every lv terminal pair to stay within 1.6 V
       during the ramp.
     - none (the startup and startup_mos_v rows of the LNA)
     - covered by benches/startup.sp. Every branch settles (0.21 % worst).
       The lv window is missed in the 10 ns ramp (3.55 V, fast, 85 C) and
       held in the 100 us ramp (1.497 V), and startup_mos_v is pending.
   * - Supply bypass
     - RL and Q2's collector return to VDD, but the plan of that time budgeted
       no on-chip bypass and no bench gave the supply an impedance. Take a 1 nH
       supply lead (38 ohm at 6 GHz), RL = 300 ohm, 90 fF on the collector
       and a follower gain of 0.85. Q2's load current then moves VDD by about
       half the signal at Q1's collector, and RL feeds it back.

       The normalised collector load admittance rises from 1.43 to about 1.86
       and S21 drops by about 2.3 dB. The probe's 10.9 dB becomes about
       8.6 dB, while the s21 row still passes with an ideal supply.
     - Review hand calculation. The probe's S21 is quoted without a named
       run.
     - The LNA gets a damped on-chip bypass from VDD to VSS, and its area
       budget includes it. The lead is fixed at 1 nH and 0.1 ohm on each VDD
       pin, and the lead, lead_noise and lead_ip3 benches repeat the sp,
       noise and ip3 benches with it, beside the runs on an ideal supply.
     - none (the lead rows of the LNA)
     - covered by benches/lead.sp, lead_noise.sp and lead_ip3.sp, written
       from the plain benches. With the 20 pF and 3 ohm bypass S21 reads
       13.03 dB at slow and 85 C, as on an ideal supply.

Review of the active pull-down and the new rows
-----------------------------------------------

A later round ("Design review of the architecture", section Review of the
active pull-down and the new rows) ran the feasibility deck at the active
pull-down point and showed five faults. Its figures come from that deck,
which is not in the project. The covering runs are those of "LNA", section
Results, on the LNA schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 26 18

   * - #
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A lead on VSS makes the LNA unstable
     - With 1 nH and 0.1 ohm on VDD and VSS, mu fell to -0.68 at 15.9 GHz
       (fast, -40 C) and S11 read +14.6 dB.
     - The lead rows name each VDD pin. VSS is the ground plane through
       several pads, as "LNA", section Ground, states, and the largest ground
       inductance that keeps mu above 1 is measured.
     - benches/ground_lead.py on the committed netlist (``make
       ground-lead``, 2026-12-25): with 1 nH and 0.1 ohm on VSS mu_min is
       -0.46 at fast and -40 C, and mu stays at 1 or more up to 59 pH
       (fast, -40 C) to 141 pH (slow, 85 C).
       tests/test_ground_lead.py holds the bisection and one run.
   * - 2
     - The halved-mirror fault passes S21
     - The active pull-down point had 3.9 dB of S21 margin, and halving Q1's
       replica current cost only 1.4 to 1.7 dB, so only VCE caught it.
     - The mirror entries stay and are listed as misses with their figures
       where not caught. Surplus gain is spent on IIP3 margin when the sizing
       study judges it worth it, never to catch a fault.
     - covered by the mirror_half_s21 entry. Under the patch S21 reads
       11.92 dB at tt and 85 C, so the entry is not caught and is listed as
       ``lna:faults:mirror_half_s21``; the design is not moved to catch
       it.
   * - 3
     - No allowed device sources the bias currents
     - The study fed the replica and the sink's reference from ideal sources
       at VDD.
     - sg13_lv PMOS mirrors of the bias core source the replica current and
       the sink's reference, each inside its 1.6 V window, with rppd drop
       resistors taking the rest ("LNA", section Bias).
     - Every bench of signoff/lna.toml runs the drawn bias (cells/lna.spice
       holds no ideal element), and the mos_v row holds the windows
       (1.497 V worst).
   * - 4
     - A constant-gm core fails the current row
     - PTAT over rppd drew 7.43 mA at fast and 85 C at the study's point,
       and the study's points drew 5.69 mA typical.
     - The real reference law is in the loop from the first attempt. The
       sizing reads the drawn core's current at every corner and
       temperature and sizes the sink from what the current row leaves at
       the fast corner and 85 C, less about four sigma of its mismatch. The
       typical sum is 4.19 mA.
     - The idd row and the own row idd_fast_mismatch (5.45 mA worst at fast
       and 85 C with 20 samples). The ip3 bench judges its cost in IIP3,
       and the LNA sizing notes record the laws tried.
   * - 5
     - The mirror primitive cannot be the follower's sink
     - The sink needs its base line for the pull-down coupling and a drawn
       ratio without trim, and its collector sits at 0.61 V at slow and
       -40 C, where 10 VT of degeneration leaves about 0.33 V of VCE.
     - The hbt_mirror has a BASE port, its ratio is what is drawn, and its
       degeneration is chosen from mismatch and headroom together
       ("Primitives", section hbt_mirror).
     - The mirror bench at 0.6 V, every corner and temperature, in
       ``signoff run signoff/primitives.toml`` (rows mirror_ratio and
       mirror_mismatch), with BASE as a port of the drawn cell.

Cases against the own layout checks
-----------------------------------

A read-through of the own checks, and seeded probe layouts compared with a
brute-force geometric reference and the kit's DRC deck, found cases in which
the ring, latch-up and wide-line checks passed a layout that breaks their
rule, and places where the documents claimed more than was run. The probe
layouts and the reference are not in the project. Each case is now a drawn
layout in tests/cases with its test. We ran the new tests on a copy of the
earlier code, and every case except 8 and 10 has a test instance that failed
there and passes now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - Repair
     - Test
   * - 1
     - The inside of a ring was taken from the hole of the Metal1 over the
       ptap, so an emitter 0.5 um into a 2 um ptap with Metal1 over its outer
       0.5 um passed, and so did the emitter 20 nm into the ring's diffusion
       in the old passing case.
     - The inside of a ring is the ptap's own hole.
     - test_ring_check.py, test_emitter_on_a_wide_ptap_outside_its_metal and
       test_device_at_the_ptap_inner_edge (the old case at 9950 nm now fails)
   * - 2
     - Resistors were looked for on RES (24/0) only, so an rppd 20 um outside
       the ring passed.
     - The markers are those that the kit's PCells draw for the devices the
       project uses (EmWind, TRANS, GatPoly on Activ, PolyRes, RES, MIM).
     - test_each_device_marker_outside_the_ring_fails, and
       test_kit_device_outside_the_ring_fails on PCells drawn by the kit
       (npn13G2, rppd, rhigh, rsil, cmim, nmos, pmos)
   * - 3
     - The latch-up distance was taken as 20000 database units of 1 nm.
     - The distance is read in nm from the technology file and converted
       through the layout's database unit.
     - test_latchup.py, test_distance_follows_the_database_unit (0.002 um
       and 0.0005 um)
   * - 4
     - A check with nothing to check passed (an empty layout, and the ring
       check on the guard ring alone).
     - Each check fails when it finds nothing to judge, unless the call says
       so (--no-n-plus, --no-devices). make checks runs the ring check on the
       guard ring with the hbt_array placed inside it.
     - test_ring_alone_fails_unless_told, test_empty_layout_fails,
       test_layout_without_n_plus_fails_unless_told,
       test_layout_without_any_metal_of_the_table_fails,
       test_make_checks_runs_every_check_on_every_cell
   * - 5
     - Only the first closed Metal1 loop over a ptap was kept, so a ptap with
       two loops and contacts under the outer one failed.
     - Every loop is tried. Between rings, one that encloses every device
       and carries the label passes, whatever the drawing order.
     - test_one_ptap_with_two_metal1_loops and the four nested-ring tests,
       each in both drawing orders
   * - 6
     - The technology generator bound vias in the order of the map and
       skipped entries of the layer properties that it could not parse.
     - The routing stack must alternate exactly from Metal1 to TopMetal2,
       and a garbled entry stops the generator.
     - test_tech.py, test_swapped_via_order_fails,
       test_routing_line_with_too_few_fields_fails and
       test_garbled_layer_properties_entry_fails
   * - 7
     - The wide-line table, the tie distance and the ring's pSD enclosure
       were typed by hand.
     - They are read from the kit's DRC rule values into the technology
       file, and the checks and the ring generator read them there.
     - test_committed_rule_values_equal_the_kits, test_table_is_the_kits and
       test_ring_psd_encloses_its_activ_by_the_technology_value
   * - 8
     - No test went just past the TopMetal2 width or run, none sat at the
       10 um width, the run limit was tested on Metal1 only, and one kit test
       accepted either message.
     - Cases at and just past each limit on each layer that it concerns.
     - test_wide_space.py, the TopMetal2, very-wide and run tests (these
       pass on the old check too, which was right on them), and
       test_generator_stops_with_the_kit_message
   * - 9
     - ISHLAY_KIT=nokit was not caught by the ring generator or the netlist
       writer.
     - Every entry point, the checks included, stops on it.
     - test_every_entry_point_stops_on_an_unknown_kit and
       test_unknown_kit_stops_the_check
   * - 10
     - The documents described a built LNA and contradicted themselves about
       the review's simulation.
     - README.md and this note say what exists, and the source of each
       figure is named above.
     - none (a document)
   * - 11
     - A contact that only touched a ptap made it a tie, and so did a tie
       without Metal1.
     - A tie needs a contact wholly inside its ptap with Metal1 over it.
     - test_contact_on_field_oxide_at_the_tie_edge_does_not_count,
       test_contact_on_butted_n_plus_does_not_count,
       test_contact_across_the_psd_edge_does_not_count,
       test_tie_whose_contact_has_no_metal1_does_not_count
   * - 12
     - Vertices of the reach polygon were rounded up to 0.5 nm outside the
       circle, so an N+ corner 20000.5 nm away passed, and legal corners up
       to 24 nm inside were flagged.
     - 256 vertices, each truncated towards the centre.
     - test_corner_half_a_nanometre_past_20_um_fails,
       test_corner_3_nm_inside_20_um_passes, and the listed miss
       test_corner_half_a_nanometre_inside_20_um_passes
   * - 13
     - Labels on Metal1 8/1 and 8/2 counted, a label was looked for only on
       the Metal1 over the ptap, and with two nested rings the outer one was
       judged although the labelled inner one enclosed every device.
     - Only the Metal1 text purpose (8/25) counts, on any Metal1 connected
       to the ring, and the ring choice of case 5.
     - test_label_only_on_the_text_purpose_counts,
       test_label_on_the_rings_metal1_beyond_its_activ,
       test_nested_rings_label_on_the_inner_one_only
   * - 14
     - A 45-degree line less than 1.4 nm wider than its limit was lost when
       shrunk and regrown on the grid (the kit's deck misses it too).
     - The wide parts are found on an eightfold grid, and the wide edges are
       matched with two units to spare.
     - test_slanted_line_just_past_the_width_fails on all seven limits, and
       the listed miss test_line_a_twentieth_of_a_unit_past_the_width_fails

Three cases stay open as listed misses, each a strict xfail test and a row
under ishlay:miss in signoff/pending. The ring check still passes a ring
contacted on one side only, the latch-up check flags a legal corner 0.5 nm
inside its circle, and the wide-line check loses a line 0.06 nm wider than
its limit at a slope of 5 in 1.

Review of the LNA layout plan
-----------------------------

A later round ("Design review of the architecture", section Review of the LNA
layout plan) read the requirements, the plan with its sections LNA layout and
CI time, and the committed LNA with its figures. It showed five faults by hand
calculation on the committed point and the extracted primitives, and the plan
was fixed for each. No limit was eased. The figures of the failing cases are
the review's, except those it takes from the project. These are the 55 pH of
benches/ground_lead.py ("LNA", section Ground), MPR's width of 46 um in the
committed netlist, the VCE figures of findings 5 and 7 under Findings
above and S11's
-10.87 dB ("LNA", section Results). The CI times are the plan's own (section
CI time). The LNA has no layout yet, so every finding below is open until the
Release 2 step named under "Covered by" is done.

.. list-table::
   :header-rows: 1
   :widths: 3 13 7 24 19 24 10

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - S11 fails once the input capacitor is extracted
     - blocker
     - The extracted cmim_array holds about 8.5 fF per unit from the bottom
       plate to VSS and 2.3 fF from the top plate, and the kit's cap_cmim
       model holds neither. Cin's 16 units therefore add about 0.14 to
       0.17 pF at RFIN. At the fast corner, -40 C and 6 GHz, Zin moves from
       28.6 - j7.1 ohm (-10.87 dB) to about 25.4 - j11.2 ohm, and S11 to
       about -9.0 dB.
     - The sizing model and the schematic carry every array's plate
       capacitance per unit, and the match is re-centred before the layout
       is drawn. The extracted capacitance of the input node is printed
       beside the model's value (the plan, section LNA layout).
     - Release 2, step 4: the sizing carries each array's plate capacitance
       per unit from the extracted cmim_array (cells/cmim_plates.toml, held
       to the primitives run's extraction by ``make plates-check`` in CI),
       re-centres the match with it and prints S11 with it from a deck of
       its own at every corner and temperature (tests/test_plates.py). On
       the earlier point that deck read -8.89 dB at the fast corner and
       -40 C, close to the review's hand figure, and on the committed point
       threshold_knee2 it reads -10.35 dB (LNA sizing notes, section Plate
       capacitance of the MIM arrays). Release 2, step 6: ``make
       node-caps`` prints the extracted input node (both plates of Cin and
       lna_q1's X1) beside the model's plate capacitance, 154.5 fF against
       138.6 fF, and CI runs it after the LNA's sign-off (LNA notes, section
       Block layouts).
     - fixed in the sizing; the input node's extraction is printed, and the
       top cell's wiring to Cin comes with the next step
   * - 2
     - Stability rests on a ground inductance that nothing extracts
     - major
     - mu falls below 1 above 55 pH between VSS and ground (fast, -40 C). A
       TopMetal2 return 10 um wide and 100 um long has about 65 pH, and
       Magic extracts R and C only, so the stability rows pass whatever the
       drawn ground path is.
     - Cb's return and Q1's ring are drawn straight to the VSS pins. An own
       script estimates that path's inductance from the GDS, and the
       ground-lead bench is run with it. The tolerated ground inductance is
       printed for every corner and stated in the datasheet.
     - On the schematic, benches/ground_lead.py prints the largest ground
       inductance that keeps mu at 1 or more at five corner and temperature
       points (59 pH at fast and -40 C to 141 pH at slow and 85 C on the
       committed netlist, ``make ground-lead`` on 2026-12-25), and
       tests/test_ground_lead.py holds its bisection and one run. Release 2,
       step 8: the ground return estimated from the drawn path, and the
       ground-lead bench run with it.
     - open. Only the schematic's tolerance is printed so far.
   * - 3
     - The mirror fault never reaches the layout
     - major
     - MPR's width is computed in the netlist writer. A layout generator that
       reads cells/lna.toml would still draw 46 um, the fault's build makes
       no GDS, and spec:vce, the only entry that catches the fault (1.90 V on
       the schematic), would then read the unchanged 1.415 V.
     - One function computes every device size for both views, the patch is
       planted there, and the fault's build remakes the netlist, the benches
       and the GDS.
     - Release 2, step 5 built the one sizing function (blocks in
       ishlay/lna_devices.py): the netlist writer types its blocks out, a
       test holds the committed netlist's sizes against it, and the faults
       mirror_half_s11, mirror_half_s21 and mirror_half_vce now plant
       tests/faults/mirror_half.patch there and rebuild the netlist and the
       benches (``make update-lna``). Release 2, step 6: every block's
       layout generator calls the same function, and a test of each changes
       one value of a copy of cells/lna.toml and finds the drawn device
       changed. Release 2, step 8: the layout faults, among them the mirror
       fault rebuilt with its GDS.
     - open for the layout. On the schematic the vce entry catches the
       patch (finding 5 under Findings above).
   * - 4
     - The ring check cannot see a deleted inner ring
     - major
     - The check passes when any one closed, labelled ring encloses every
       device. With the block's outer ring in place, deleting Q1's, the
       sink's or the bias block's ring still passes.
       test_nested_rings_label_on_the_outer_one_only in
       tests/test_ring_check.py shows the same on a drawn case, where a
       device outside the inner ring passes inside the labelled outer one.
     - The check on lna names each required ring and the devices it must
       enclose (Q1's, the sink's and the bias block's), and a fault deletes
       Q1's ring.
     - ishlay/checks/ring.py judges one ring per cell (case 5 of the cases
       against the own layout checks above), and the fault ring_removed of
       signoff/primitives.toml removes the guard_ring primitive's only ring.
       Release 2, step 6: the check takes ``--require NAME=CELL``, the
       innermost ring that encloses every device of CELL's placements and
       no other device, and ``make checks`` requires Q1's ring in lna_q1 and
       the sink's in lna_follower. A test cuts Q1's ring out of a drawn
       lna_q1: the plain check passes on the block's ring and the check with
       the requirement fails. Release 2, step 8: the fault q1_ring_removed
       against the check on the top cell lna.
     - fixed on the blocks; the fault on lna is open
   * - 5
     - The CI-time budget is broken on its own numbers
     - major
     - The plan's steps summed to 49 min against a stated 45. The lna run
       takes 2,280 CPU-s on the schematic, 92 % of it in transients, which is
       at least 19 min on 2 cores before extraction, and before the layout's
       eight fault entries each rebuild, extract and simulate.
     - A CPU-time budget for each step, one extracted run of every bench
       timed as soon as the first GDS exists, and CI timed on 2 cores. The
       levers that come first keep the lock's rows, corners and samples,
       such as the IM3 slope check at one tone pair, shorter settling and
       fault entries that run only their row's bench (the plan, section CI
       time).
     - Release 2, step 6 timed one run of every bench at tt and 27 C on
       the schematic's top cell over the blocks' extractions (LNA notes,
       section On the blocks' extraction). The transients took five to
       thirteen times their schematic time (p1db 1121 CPU-s against 126,
       ip3 1340 against 134, startup 103 against 8.4), and two to four times
       with the bias block extracted without resistance. At that pace the
       lna configuration's p1db, ip3 and lead_ip3 runs alone come to about
       three CPU hours with the bias's capacitance only, and more than
       twice that with its resistance. Release 2, step 7 spends the levers on the whole
       LNA's extraction.
     - open, and larger than the review's numbers

The review also raised four lesser points, and the plan was fixed for each.

.. list-table::
   :header-rows: 1
   :widths: 30 30 28 12

   * - Point
     - Fix
     - Covered by
     - Status
   * - Each ohm of Q1's wiring costs about 0.06 dB of NF against a margin of
       0.12 dB.
     - The strap resistances measured from the GDS go into the noise bench's
       netlist in a run outside CI, and the NF with them is printed.
     - Release 2, step 6: the strap script (``make straps``) extended to
       Q1's paths. Release 2, step 8: the wiring's noise.
     - open
   * - signoff flattens both views for LVS, so a hierarchical schematic does
       not make LVS errors point at a block.
     - The plan says that an LVS error still names flat nets, and the
       benches' device probes follow the hierarchy.
     - none (a statement of the plan). The hierarchical schematic is part of
       Release 2, step 5.
     - fixed in the plan
   * - The feasibility study's first area estimate of 15,000 to 19,000 um2
       left out the supply bypass and the sizing study's larger Cin.
     - The plan's Area section now gives about 41,000 um2 of MIM for the
       committed point, twice the area stretch row.
     - none (a figure of the plan). "LNA", section Open items, gives about
       40,700 um2 for the committed capacitors.
     - fixed in the plan
   * - Start-up resistors drawn in rhigh need rhigh in the schematic as well,
       because LVS compares device models.
     - The schematic then uses rhigh too, and the power-up rows are run
       again.
     - Release 2, step 5: the bias block ready for layout, with its power-up
       window. Release 2, step 6: the bias block clean in LVS.
     - open

A second simulation of the committed point's worst figures, with benches
written apart from the project's (S11, S21, NF, IIP3 at three tone pairs,
supply current and VCE), agreed within 0.01 dB, 0.0 % and 0 mV on every
figure except IIP3. It read IIP3 0.14 to 0.21 dB lower than the ip3 bench.
The review traces the difference to the bench's default reltol of 1e-3 and
to its tone level. A cubic of known IIP3 read 0.07 dB high at that tolerance
and exactly at 1e-5. The second simulation's benches are not in the project.
The IIP3 figures of this note up to that point came from the ip3 bench at
ngspice's default tolerance. In Release 2, step 4 signoff/lna.toml sets
reltol 1e-5 for every simulation of the LNA, and tests/test_ip3_deck.py
runs the ip3 deck itself on a memoryless cubic and holds it within 0.005 dB
of the hand value at that tolerance (0.026 dB high at 1e-3). At 1e-5 the
earlier point read 0.15 dB lower at tt and 27 C than at 1e-3, inside the
second simulation's 0.14 to 0.21 dB. The tone level's share was not looked
at apart. This is fixed for the tolerance.
