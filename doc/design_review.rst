Design review
=============

One review round was held on the plan before any design work. Three reviewers
who had no part in the plan each hunted one kind of failure across the whole
design. They worked by hand calculation on the kit's model cards and ran no
simulation. The findings were then checked against the kit's files and, for
the transform fault, against an ngspice .sp noise run of 2 x npn13G2
(Nx = 10) at 2.9 mA. The eight findings of "Design review of the architecture" are
tabled below with what the plan now does about each. A second set of cases,
found by reading the plan and the specification, follows. The project has not
simulated anything in this note yet.

Findings
--------

Every covering test belongs to a later part of the project, so all eight
findings are open. Each finding stays in the pending list of sign-off under its
key until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 26 24 18 8

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - Supply current has no margin at the fast corner
     - blocker
     - At res bcs the rppd sheet resistance falls from 260 to 234 ohm/sq, which
       lifts a typical 5.9 mA to 6.5 to 6.6 mA. A PTAT or VBE/R reference can
       add up to 1 mA more at one end of the temperature range.
     - The typical sum is budgeted at 5.3 mA at most, and the reference's
       temperature coefficient is chosen in the sizing study (the plan,
       section Current).
     - The idd row of the LNA specification at the fast corner, at -40 C and
       85 C, with 20 mismatch samples. It belongs to the LNA of Release 2.
     - open, pending as ``ishlay:review:idd_fast_corner`` until its test
       exists
   * - 2
     - The Ycor sign fault barely moves Fmin
     - blocker
     - Rn_CB holds no Ycor and Fmin depends only on the real part of Ycor,
       which is small for this device. The review puts the Fmin shift of the
       sign flip at 0.04 to 0.43 dB, depending on how Gn is carried, and the
       Gamma_opt shift at 0.08 to 0.47.
     - The primitives specification gains the gopt_delta row (0.05) and the
       fault is aimed at it. The Fmin entry stays and is listed as a miss if
       the flip moves Fmin by less than 0.3 dB (the plan, section
       Noise-parameter engine).
     - The gopt_delta row in the noisepar bench and the faults ycor_sign and
       ycor_sign_fmin. They belong to the noise-parameter extraction of
       Release 1.
     - open, pending as ``ishlay:review:ycor_fault_gopt`` until its test
       exists
   * - 3
     - Noise factor referred to the circuit temperature
     - blocker
     - ngspice makes the source resistor noisy at the circuit temperature
       instead of 290 K. A reading of 4.50 dB at 85 C is then really 5.11 dB,
       and a true 4.0 dB reads as 4.6 dB at -40 C.
     - Every noise bench holds the source and tuner resistors at 290 K through
       their instance temperature (the plan, section Noise contributions).
     - A matched 3 dB pad (loss of 2) as hand check, 3.09 dB at 27 C and
       3.49 dB at 85 C. The check in the engine belongs to the
       noise-parameter extraction of Release 1, and the check in the noise
       bench belongs to the LNA of Release 2.
     - open, pending as ``ishlay:review:noise_290k`` until its test exists
   * - 4
     - The sizing rules do not reproduce the baseline
     - major
     - VT / (50 - 20 - 1.43) gives 0.92 mA at 27 C against the probe's
       1.44 mA. RL taken from the low-frequency gain comes out at 192 ohm,
       which misses S21 at 6 GHz (9.2 to 9.7 dB) and NF at 85 C.
     - The match is solved with RE and the coupling capacitor included, S21
       is evaluated at 6 GHz with about 90 fF on the collector, and each row
       is sized at its own worst point (the plan, section Sizing).
     - The sizing test, which holds the sizing model within 0.3 dB of a
       schematic simulation on S21 and NF. It belongs to the sizing study of
       the LNA of Release 2.
     - open, pending as ``ishlay:review:sizing_model`` until its test exists
   * - 5
     - Halving the Q1 mirror improves S11
     - major
     - The degenerated input sits near 38 ohm. Halving Ic1 moves it to 50 to
       60 ohm, so S11 improves while S21 drops by only 1.4 to 1.9 dB.
     - The S11 entry stays and is listed as a miss where it is not caught. A
       new entry on the vce row is added, because the patch puts Q1 near
       1.8 V VCE at 2.625 V (the plan, section Sign-off).
     - The faults mirror_half_s11, mirror_half_s21 and mirror_half_vce. They
       belong to the mirror faults of the LNA of Release 2.
     - open, pending as ``ishlay:review:mirror_fault_s11`` until its test
       exists
   * - 6
     - lv MOS devices overstressed on the 2.625 V rail
     - major
     - The kit's sg13_lv model limits every terminal pair, body included, to
       1.6 V. A start-up that holds an off device between VDD and a core node
       one VBE up sees 1.8 to 1.9 V, and no row checked it.
     - Every lv device sits inside a 1.6 V window, and HBT or rppd stacks take
       the rest of the drop. The LNA specification gains the mos_v row (the
       plan, section Signal path).
     - The mos_v row at every corner and temperature, with the mos_v dc check
       and its tests. It belongs to the LNA of Release 2. The power-up gap of
       this row is the case on bias core start-up below.
     - open, pending as ``ishlay:review:lv_window`` until its test exists
   * - 7
     - Q2 VCE peaks when cold, not at high supply
     - major
     - Q2's VCE is Ic1 RL + VBE2, which does not depend on the supply and is
       highest when cold. It reaches 1.48 V at -40 C with 1.45 mA and
       400 ohm, and 1.58 V with a VBE of 1.0 V. The plan had put the highest
       VCE at 2.625 V.
     - Q2 at -40 C is in the headroom table, and a bypassed drop goes into
       Q2's collector if RL grows (the plan, section Headroom).
     - The vce row at -40 C at every corner, in the dc bench. It belongs to
       the LNA of Release 2.
     - open, pending as ``ishlay:review:q2_vce_cold`` until its test exists
   * - 8
     - IIP3 margin lost to the coupling capacitor at the difference frequency
     - major
     - A 9 pF input coupling capacitor is 1.8 kohm at the 10 MHz difference
       frequency, and Q1's emitter sees about 700 ohm there. IIP3 falls by
       about 0.8 dB, which takes it below -5 dBm at -40 C.
     - IIP3 is judged with the drawn capacitors and the real bias network at
       -40 C and at all three tone pairs. The sizing study aims for 1 dB of
       margin (the plan, section Linearity).
     - The iip3 row in the ip3 bench. It belongs to the LNA of Release 2.
     - open, pending as ``ishlay:review:iip3_diff_freq`` until its test
       exists

Cases from a second review of the plan
--------------------------------------

Two more cases were found by reading the plan and the specification, and
nothing was simulated for them. Both concern the LNA, which is not built yet,
so no block exists on which a simulation could show them. Each is entered as a rule for the LNA and kept on
the pending list of sign-off under its key.

.. list-table::
   :header-rows: 1
   :widths: 10 38 30 14 8

   * - Case
     - Failing case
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
     - A transient power-up bench ramps VDD from 0 V, fast and slow, with no
       node guesses, at every corner and temperature. It requires every
       branch current to settle at its operating-point value and every lv
       terminal pair to stay within 1.6 V during the ramp.
     - ``ishlay:review:startup_bench``
     - not built yet
   * - Supply bypass
     - RL and Q2's collector return to VDD, but no on-chip bypass is budgeted
       and no bench gives the supply an impedance. Take a 1 nH supply lead
       (38 ohm at 6 GHz), RL = 300 ohm, 90 fF on the collector and a follower
       gain of 0.85. Q2's load current then moves VDD by about half the
       signal at Q1's collector, and RL feeds it back.

       The normalised collector load admittance rises from 1.43 to about 1.86
       and S21 drops by about 2.3 dB. The probe's 10.9 dB becomes about
       8.6 dB, while the s21 row still passes with an ideal supply.
     - The LNA gets a damped on-chip bypass from VDD to VSS, and its area
       budget includes it. The largest supply-lead inductance is stated, and
       the sp, noise and ip3 benches run with that inductance as well as with
       an ideal supply.
     - ``ishlay:review:supply_bypass``
     - not built yet
