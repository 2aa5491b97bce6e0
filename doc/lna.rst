LNA
===

The LNA is a common-base input stage Q1 with an emitter follower Q2 whose
sink is an active pull-down. The sink is biased from a core whose current is
an lv NMOS's Vgs over rppd, which holds its value over the process corners,
and Q1 from a PTAT core with 0.4 of its current from that threshold core,
each core with a MOS start-up. It covers 1 to 6 GHz from 2.5 V. This note describes the schematic
(cells/lna.spice), which ishlay/sizing sizes and cells/write_netlists.py
writes. The sizing study that chose its values is in the LNA sizing notes. Its layout does not exist yet, so signoff
judges it on the schematic and every row stays pending until the layout is
extracted.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - DC level
     - note
   * - RFIN
     - input
     - 0 V outside CIN
     - 50 ohm source
   * - RFOUT
     - output
     - 0 V outside COUT
     - 50 ohm load
   * - VDD
     - supply
     - 2.5 V +-5 %
     - feeds RL, Q2's collector and the bias core
   * - VSS
     - ground
     - 0 V
     - also the substrate, see Ground below

Every device is a kit device (npn13G2, rppd, rsil, cap_cmim, sg13_lv_nmos
and sg13_lv_pmos) or one of the primitives built from them. Q1 is the hbt_array
(2 x npn13G2, Nx = 10) and the follower's sink is the hbt_mirror (1:14, with
its BASE port). The netlist holds no ideal element and no m=, so a capacitor
is written as equal cap_cmim units of at most 29 um a side, the cmim_array's
unit.

Signal path
-----------

The source drives Q1's emitter through CIN (14 pF) and Rdeg (12 ohm,
bypassed by 0.5 pF). RE (800 ohm) returns the emitter to VSS. Q1's base sits
on the base bypass CB (12 pF), fed from the replica through RBB (1 kohm). RL
(490 ohm) is Q1's load. CIN and CDEG are smaller than the earlier points'
20 pF and 1 pF, because the MIM arrays' plate capacitance at the input and
CDEG's reactance at 6 GHz together took S11 past its row (LNA sizing notes,
section Plate capacitance of the MIM arrays).

Q2 (Nx = 8) follows Q1's collector through a 20 ohm emitter resistor and
drives RFOUT through COUT (4 pF). RC2 (140 ohm) in Q2's collector gives an
anti-phase copy of Q2's current, which CPD (2 pF) couples into the sink's
BASE line. The sink therefore lets go of current when the output rises, as
in the plan's active pull-down. RISO (2 kohm) feeds the BASE line from the
mirror's reference diode, and CREF (2 pF) holds the reference's collector at
AC ground, so the reference does not short the coupled signal.

A damped supply bypass (20 pF in series with 3 ohm) sits from VDD to VSS. Its
size is the plan's first choice, and the supply-lead benches judge it.

Bias
----

Two cores give the currents (cells/write_netlists.py, bias_core). Q1's is a
delta-VBE core. In it, QA (one device of 2 emitters) and QB (three devices of 8) run at
equal currents set by a PMOS mirror (MP1, MP2), so their VBE difference of
VT ln 12 lies across RP, and the current is VT ln 12 over RP. The emitter
ratio of 12 and the size of QA were chosen after a trial with a ratio of 8
and single 1x and 8x devices gave a supply-current spread of 6.7 % one sigma
over the 20 samples at tt and 27 C.

- Q1's core has RP of 2.5 kohm rppd, so its current is proportional to
  absolute temperature over the rppd sheet resistance (26.6 uA at tt and
  27 C). Q1's 1/gm, and with it the match, then holds over temperature.
- The sink's core (devices and nodes named with a trailing S) is the
  threshold core (threshold_core). MNS (sg13_lv_nmos, 4/1) holds the top of
  RPS (15.5 kohm of rppd, 1 um wide) at its own Vgs, and QFS, driven from
  MNS's drain, feeds RPS from the PMOS diode MP1S through RD1S (12 kohm),
  so the current is Vgs over RPS (27.3 uA at tt and 27 C). The NMOS
  threshold rises at the ss corner about as much as rppd rises at wcs, so
  the current moves between 0.946 (fast, 85 C) and 1.047 (slow, -40 C) of
  its typical value, where Q1's PTAT core moves between 0.71 and 1.32.
  MP2S feeds MNS through RD2S. The start-up is the delta-VBE core's, with
  QSS beside QFS on RD1S's lower end. The LNA sizing notes give the laws
  at the corners.
- MPR, a PMOS of Q1's core, and MPRT, a PMOS of the threshold core, feed
  the replica QR (one emitter) with Q1's current over 20, 0.6 of it from
  MPR and 0.4 from MPRT. Q1's current therefore reads 0.842 of its typical
  value at the slow corner and -40 C against 0.932 at the fast corner and
  -40 C, where the PTAT core alone gives 0.706 against 0.861, and IIP3 at
  the slow corner gains more than the noise figure loses. QR's emitter
  resistor is 20 RE, so Q1 runs at 20 times the replica's current at the
  same current density.
- MPS, a PMOS of the threshold core, feeds the sink's reference through
  RSD (2 kohm), and the hbt_mirror multiplies it by 14.
- The PMOS devices are 16 um by 4 um for a core's unit. The mirror outputs'
  widths follow from the current ratios. Drop resistors (RD1, RD2, RSD and the
  sense resistors) keep every PMOS inside its 1.6 V window at 2.625 V and
  keep the cores' HBTs below 1.5 V of VCE.

The sizing's bias closure simulates the written netlist at tt and 27 C and
scales MPR, MPRT and MPS so that Q1 and Q2 carry the planned currents. The mirror
outputs need 3.0 % and 2.1 % more width than the ratio alone gives, because
their drains sit at other voltages than the core's diode and their finger
counts differ.

Start-up
--------

A self-biased core also rests at zero current, so each core has its own
start-up, drawn alike. RU (250 kohm) pulls the base of QS up, and QS then draws the mirror line down into QA, which starts the
core. MP3, a quarter of the core's PMOS, sends the core's current through
the sense resistors RS1 and RS2 (130 and 120 kohm), and once the core runs,
the tap drives MNK (sg13_lv_nmos) on, which pulls QS's base down and turns it
off. Each start-up then draws RU's 10 uA through MNK and MP3's 7 uA through
the sense resistors. Trial cores of this step that sensed on QA's diode node
or on MP2's drain let MNK turn on before the core had started, and their
operating points settled half started (runs not kept).

The startup bench ramps VDD from 0 V to the corner's supply in 10 ns and in
100 us, with no initial conditions or node guesses, so each transient starts
from the all-off state. It reads five branch currents (each core's own
device, QA of the delta-VBE core and QFS of the threshold core, Q1, Q2 and
the sink's fourteen outputs) 20 us after the end of each
ramp and compares them with an op of the same deck at full supply, which is
the dc bench's analysis on the same netlist and corner. Every branch settles
within 0.009 % at every corner and temperature (worst at slow and -40 C, the
threshold core's QFS after the fast ramp).

The lv devices do not hold their 1.6 V window during the fast ramp.

- With a 10 ns ramp every PMOS of the cores and mirrors sees more than
  1.6 V, because its source rises with VDD while the load on its drain holds
  the drain near 0 V. The worst is MP3, the start-up's sense PMOS of Q1's
  core, at 3.76 V (fast, 85 C, at reltol 1e-5; 3.55 V at the earlier point
  and ngspice's default tolerance). Its drain sits on 250 kohm alone, and when QS pulls the
  mirror line down, the drain swings 0.7 V below VSS, which we take to be
  coupling through MP3's gate-drain capacitance (tt and 27 C, a transient of
  the bench's deck with its nodes written out, not kept).
- With a 100 us ramp the largest spread is 1.494 V (fast, -40 C), the
  operating point's own.
- The startup_mos_v row therefore stays pending. Each drain would need to
  follow VDD during a fast ramp without upsetting the start-up's sense, or
  the current sources would need devices rated for the whole supply. No
  such change is drawn yet.

Without its start-up (the fault startup_removed), the delta-VBE core of the
earlier points still started in ngspice at every corner and temperature.
The threshold core does not: with both start-ups removed, the settle error
reads 99.9994 % at the fast corner and 85 C and misses the row at three of
the nine points, so the entry now catches the fault.

Ground
------

The datasheet states that VSS must reach the ground plane through several
low-inductance pads. VSS is also the substrate, Q1's base return (through CB)
and the return shared by input and output, so an inductance there feeds the
output back into the input. benches/ground_lead.py runs the sp bench with an
inductance and 0.1 ohm between the cell's VSS pin and ground and finds the
largest inductance that keeps mu at 1 or more from 0.1 to 20 GHz.

.. list-table:: ``.venv/bin/python benches/ground_lead.py`` on the committed netlist (threshold_knee2, reltol 1e-5)
   :header-rows: 1

   * - corner
     - mu_min with 1 nH
     - largest inductance with mu >= 1
   * - fast, -40 C
     - -0.39
     - 70 pH
   * - fast, 85 C
     - -0.32
     - 98 pH
   * - tt, 27 C
     - -0.29
     - 109 pH
   * - slow, -40 C
     - -0.28
     - 121 pH
   * - slow, 85 C
     - -0.17
     - 168 pH

The ground of the LNA must therefore stay below 70 pH (55 pH at the earlier
point sink_supply), which several down-bonds or bumps in parallel can give
and a single bond wire cannot. The bisection stops at 1 nH / 2^8, about
4 pH. Without a lead mu is at least 1.0059 (fast, -40 C), where both
coupling capacitors make the ports nearly reflective.

Sizing
------

ishlay/sizing sizes the LNA from an attempt's choices (``sizing/*.toml``),
the LNA specification table, the kit's device data and the MIM arrays' plate
capacitance (cells/cmim_plates.toml), and writes cells/lna.toml (``make
sizing``, which ``make build`` runs, and signoff's rebuilt check compares
with the committed file). The committed point is
sizing/threshold_knee2.toml, chosen from twenty-eight attempts in the LNA
sizing notes.

- Device data come from ngspice's own VBIC. An operating point of one
  npn13G2 gives gm, g_pi, the capacitances and the intrinsic base
  resistance, and the kit's model card gives the overlap capacitances
  (cbco, cbeo), rbx and the emitter resistance. Q1's three-port Y parameters
  (emitter, collector, base) are taken at its own bias and base voltage,
  because the collector's capacitance to the substrate depends on the base
  voltage.
- The model solves the emitter and collector nodes of Q1 with the base on
  CB, the follower with its active pull-down (the sink lets go of
  gm_sink Rc2 of Q2's current), Q2's input admittance as the collector's
  load, and the plate capacitance at RFIN, behind CIN, at Q1's emitter, at
  the follower's output and at RFOUT. The noise terms are Q1's collector and
  base shot noise, its base and emitter resistances, Rdeg, RE, RL, the
  follower's sink, and Q2's base and emitter resistance, base shot noise and
  R2E at the follower's input, each carried to RFOUT through the same nodes.
- Each core's current is read from the drawn core at every corner and
  temperature. The sink follows the threshold core's law, and Q1 and its
  replica a mix of 0.6 of the PTAT core's law and 0.4 of the threshold
  core's.
- Q1's current is the largest that keeps S11 with the plate capacitance
  0.3 dB inside its row at tt and 27 C and at the fast corner at -40 C and
  85 C. More current lowers the input impedance below 50 ohm and raises gm,
  so it buys noise figure until S11 stops it.
- RL is the largest that leaves Q1 0.55 V of VCE and each of the sink's
  output devices 0.51 V at every corner and temperature (490 ohm). The
  sink's devices bind, at the slow corner and -40 C, and 0.04 V more for
  them (threshold_knee) raised IIP3 at the slow corner and 85 C by 0.5 dB
  and took the noise figure within 0.004 dB of its row. S21 at 6 GHz, slow
  and 85 C asks for 430 ohm or more to stay 2 dB above its row.
- The sink takes what the supply row leaves at the fast corner and 85 C,
  less 0.8 mA (LNA sizing notes, section Supply margin from the Monte
  Carlo), 3.46 mA at tt and 27 C.
- RC2 keeps Q2 0.1 V below the VCE row at the fast corner and 85 C, and at
  least the attempt's 140 ohm of pull-down drive, which the two-tone runs of
  the sizing study found near the best for the larger sink.
- The sizing then reads the written netlist back. Where the drawn devices
  fall short of their VCE, or S11 with the plates misses its target, the
  model's rule moves by the difference and the attempt is sized again. It
  prints S11 with and without the plate capacitance at every corner and
  temperature from a deck of its own (ishlay/sizing/plates.py), because the
  schematic holds kit devices only. For the committed point S11 with the
  plates is -10.35 dB at worst (fast, -40 C, 6 GHz), against -10.98 dB
  without them.

tests/test_sizing.py holds the model within 0.3 dB of ngspice on the
committed netlist at 3.5 GHz, tt and 27 C. The run of the committed point
read S21 16.17 dB and NF 3.51 dB, against the model's 16.32 dB and 3.47 dB.
The model leaves out the bias network's noise (the cores, the PMOS mirrors
and RISO).

The sizing prints the trade. For the committed point (``python -m
ishlay.sizing sizing/threshold_knee2.toml``) it gave the following, with the
plate capacitance counted.

.. list-table:: Noise factor terms at slow, 85 C, 6 GHz (NF 4.56 dB by the model)
   :header-rows: 1

   * - source
     - share of F - 1
   * - Q1 collector shot noise
     - 0.538
   * - RL
     - 0.434
   * - Rdeg
     - 0.303
   * - Q1 base and emitter resistance
     - 0.244
   * - Q2's input (base and emitter resistance, base shot noise, R2E)
     - 0.165
   * - RE
     - 0.121
   * - follower's sink and Q2's shot noise at the output
     - 0.048
   * - Q1 base shot noise
     - 0.004

The model's 4.56 dB holds the plates, which the schematic's noise bench
does not see. The bench read 4.46 dB there without them, and the model puts
the plates' own cost near 0.15 dB (LNA sizing notes, section Chosen point),
so the noise figure after extraction is expected to land near its row or
above it.

Its estimates of each stage's IIP3 alone are -3.4 dBm for Q1 and -3.1 dBm
for the follower at tt, 27 C and 3.5 GHz, from a degenerated junction's
2 sqrt(2) VT (1 + gm R)^1.5. They leave out the pull-down and the headroom,
so they only rank the stages. The ip3 bench read -4.01 dBm for the block at
tt and 27 C (the whole signoff run below).

Benches
-------

The LNA's benches are in benches/ (benches/README.md). The dc
bench prints the supply current, the largest VCE of every HBT and the largest
terminal spread of every lv MOS, with probes that benches/write_dc.py writes
from the netlist. The sp bench prints S11, S21, S12 and S22 over 1 to 6 GHz
and mu from 0.1 to 20 GHz through its post script sp_figures.py. The noise
bench holds the source resistor at 290 K and prints the worst NF from 1 to
6 GHz, and it reads the matched 3 dB pad's 3.09 dB at 27 C and 3.49 dB at
85 C in tests/test_lna_benches.py.

The ip3 bench (benches/ip3.sp with its post script ip3_figures.py) drives
two tones 10 MHz apart at 1.0, 3.5 and 6.0 GHz from the 50 ohm source at
-40 and -35 dBm a tone. Each transient settles for 30 ns and holds a window
of 100 ns, one period of the spacing, so the tones and their products lie on
bins. The post script resamples the last 100 ns onto 2^14 uniform points
with a cubic spline, reads the fundamentals and both third-order products,
and gives IIP3 from the lower level. It fails when the IM3 slope between the
two levels lies more than 0.3 from 3, when the spectrum far from the tones
rises above -60 dBc (tones off their bins), and on a missing, short or
garbled run. tests/test_ip3_figures.py holds it within 0.05 dB of a
polynomial of known IIP3 sampled at uneven steps.

- The levels came from a run at tt, 27 C and 3.5 GHz, where -30 and -25 dBm
  gave a slope of 3.74 (IIP3 -6.3 dBm from the lower level), and -45, -40 and
  -35 dBm gave slopes of 3.06 and 3.11 (IIP3 -5.35, -5.49 and -5.79 dBm).
- The time step is held below an eightieth of the upper tone's period. At a
  fortieth the same point read IIP3 0.14 to 0.22 dB higher at the three
  pairs. Halving the step again would move it by about a third of that, as
  the trapezoidal rule's error falls with the square of the step (not run).
- Every simulation of the LNA runs at reltol 1e-5 (signoff/lna.toml,
  [spice] options). On the committed netlist of the earlier point at tt and
  27 C one ip3 run read -4.21 dBm at ngspice's default of 1e-3, -4.22 dBm at
  1e-4, -4.35 dBm at 1e-5 and -4.38 dBm at 1e-6, so 1e-5 takes away the
  0.15 dB that a second simulation with independent benches had found, and
  the last 0.03 dB to 1e-6 stays unresolved (at 1e-7 the IM3 slopes drifted
  to 3.1 and the reading rose again). tests/test_ip3_deck.py runs the ip3
  deck itself at the configuration's tolerance on a stand-in whose output is
  a memoryless cubic of its input and holds each pair within 0.005 dB of the
  hand value, near -5 and near -15 dBm. At 1e-3 the same deck reads 0.026 dB
  high, which the test also shows. The dc, sp and noise figures do not move
  with the tolerance.

The startup bench (benches/startup.sp) is written by write_startup.py from
the netlist, like the dc bench, so it reads every lv MOS and every branch that
the netlist holds, and signoff's rebuilt check holds the committed deck to
the netlist. Its figures are the largest settle error of the five branches
over both ramps and the largest terminal spread of every lv MOS over both
whole transients. tests/test_lna_benches.py runs it on a stand-in whose Q2
cannot settle (its base behind about 600 us) and whose PMOS holds the whole
supply, and reads an error near 100 % and 2.5 V.

The lead benches (lead.sp, lead_noise.sp and lead_ip3.sp) are the sp, noise
and ip3 benches with 1 nH and 0.1 ohm between the supply and the VDD pin.
write_lead.py writes them from the plain decks, changing the supply line
alone, and the rebuilt check holds them to the plain decks, so the two cannot
drift. A cell whose RFIN meets VDD through 50 ohm reads S11 within 0.15 dB of
the hand value ``|0.1 + j w L| / |100.1 + j w L|`` (-9.06 dB at 6 GHz) on the
lead bench, in tests/test_lna_benches.py.

The p1db bench drives one tone at 1.0, 3.5 and 6.0 GHz at -40 and -35 dBm,
for the small-signal gain, and from -24 to -12 dBm in steps of 1.5 dB. Each
transient settles for 30 ns and holds 20 periods of the tone. Its post script
p1db_figures.py gives the input power where the gain has fallen by 1 dB,
interpolating the loss linearly in power between the two levels around it,
which is exact for a cubic. It fails when the two lowest levels differ by
more than 0.05 dB, when the gain rises by more than 0.5 dB before it
compresses, when the sweep never compresses or brackets the point more than
2 dB wide, and on a missing or garbled run. tests/test_p1db_figures.py holds
it within 0.05 dB of the closed form of y = a1 x - a3 x^3.

One run of each bench on the LNA at tt and 27 C, repeated with ngspice in
its folder of an earlier signoff run, took 0.28 s (dc), 0.29 s and 0.16 s
for the post script (sp) and 0.18 s (noise). At reltol 1e-5 single runs at
tt and 27 C with ``signoff sim ... -j 1`` on the earlier point took 136 to
178 s of CPU for ip3 (104 to 136 s at 1e-3, the spread from other
simulations on the machine), 159 to 169 s for p1db (108 to 121 s),
149 s for lead_ip3 (139 s) and 10 s for startup. The transients keep their
time points and pay in Newton iterations, 1.31 times as many for ip3 and
1.25 for lead_ip3, while p1db also has steps rejected (1.75). ``signoff run signoff/lna.toml`` makes 129
dc, 69 sp, 69 noise, 9 ip3, 9 startup, 9 lead, 3 lead_noise, 3 lead_ip3 and
9 p1db runs.

Results
-------

From ``signoff run signoff/lna.toml -j 7`` on the working tree on
2026-12-24 at the committed point threshold_knee2, on the schematic, at
reltol 1e-5. It took 10 min 20 s of wall time and 64 min of CPU on seven
cores. Every row waits for the layout, and the run ended in SIGNOFF FAIL
only because signoff/pending still held the earlier point's rows, three of
which no longer had anything failing under them (iip3/schematic,
iip3_lead/schematic and the fault startup_removed), and so had to go. The
specification's rows with mismatch run their 20 samples at tt at -40, 27
and 85 C, so signoff/lna.toml adds two rows of our own, idd_fast_mismatch
(the supply current with 20 samples at the fast corner) and vce_corners
(VCE at every corner and temperature).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - where
     - margin
   * - s11
     - -10 dB
     - -11.93 dB
     - tt, -40 C, sample 15
     - 1.93 dB
   * - s21
     - 10 dB
     - 12.56 dB
     - tt, 85 C, sample 17
     - 2.56 dB
   * - nf
     - 4.5 dB
     - 4.25 dB
     - tt, 85 C, sample 2
     - 0.25 dB
   * - idd
     - 6 mA
     - 5.34 mA
     - tt, -40 C, sample 4
     - 0.66 mA
   * - vce
     - 1.5 V
     - 1.319 V
     - tt, -40 C, sample 17
     - 0.181 V
   * - mos_v
     - 1.6 V
     - 1.494 V
     - fast, -40 C
     - 0.106 V
   * - stability
     - 1
     - 1.0059
     - fast, -40 C
     - 0.0059
   * - iip3
     - -5 dBm
     - -4.82 dBm
     - slow, -40 C
     - 0.18 dB
   * - startup
     - 5 %
     - 0.009 %
     - slow, -40 C, 10 ns ramp
     - 4.99 %
   * - startup_mos_v
     - 1.6 V
     - 3.76 V
     - fast, 85 C, 10 ns ramp (MP3)
     - missed by 2.16 V
   * - s11_lead
     - -10 dB
     - -10.96 dB
     - fast, -40 C
     - 0.96 dB
   * - s21_lead
     - 10 dB
     - 11.99 dB
     - slow, 85 C
     - 1.99 dB
   * - stability_lead
     - 1
     - 1.0060
     - fast, -40 C
     - 0.0060
   * - nf_lead
     - 4.5 dB
     - 4.46 dB
     - slow, 85 C
     - 0.04 dB
   * - iip3_lead
     - -5 dBm
     - -4.80 dBm
     - slow, -40 C
     - 0.20 dB
   * - idd_fast_mismatch (own)
     - 6 mA
     - 5.47 mA
     - fast, -40 C, sample 4
     - 0.53 mA
   * - vce_corners (own)
     - 1.5 V
     - 1.415 V
     - fast, -40 C (QB)
     - 0.085 V

Every binding row but startup_mos_v is met on the schematic. The rows of
the power-up and supply-lead benches run at every corner without mismatch.
With the supply lead every row reads as on an ideal supply to within
0.02 dB, so the damped bypass (20 pF and 3 ohm) holds the supply. The
sizing's S11 with the MIM plates' capacitance, which the schematic does not
hold, is -10.35 dB at the fast corner and -40 C (LNA sizing notes, section
Chosen point).

The corners without mismatch, from the sizing study's run of the same
netlist (``make attempt ATTEMPT=sizing/threshold_knee2.toml``, which runs
``signoff sim`` for each bench and corner), gave the following.

.. list-table::
   :header-rows: 1

   * - corner
     - S11 worst
     - S21 least
     - NF worst
     - supply
     - VCE largest
   * - tt, -40 / 27 / 85 C
     - -12.27 / -13.47 / -14.43 dB
     - 14.23 / 13.62 / 13.07 dB
     - 2.89 / 3.60 / 4.19 dB
     - 5.20 / 5.17 / 5.12 mA
     - 1.256 / 1.030 / 1.038 V
   * - slow, -40 / 27 / 85 C
     - -13.62 / -15.12 / -16.33 dB
     - 13.34 / 12.64 / 11.98 dB
     - 3.07 / 3.83 / 4.46 dB
     - 5.09 / 5.04 / 4.96 mA
     - 1.099 / 0.945 / 0.966 V
   * - fast, -40 / 27 / 85 C
     - -10.98 / -11.95 / -12.71 dB
     - 14.96 / 14.43 / 13.97 dB
     - 2.74 / 3.42 / 3.98 dB
     - 5.32 / 5.31 / 5.27 mA
     - 1.415 / 1.263 / 1.295 V

The stretch rows read S12 -60.1 dB worst (met), S22 -2.42 dB worst at fast
and -40 C (missed, the follower's output is far from 50 ohm), nf_stretch
4.46 dB at slow and 85 C (missed) and P1dB -17.81 dBm at slow and -40 C
(missed, table below).

.. list-table:: Input P1dB, least of the three tones, in dBm
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - -15.92
     - -15.54
     - -15.33
   * - slow
     - -17.81
     - -17.43
     - -17.14
   * - fast
     - -14.88
     - -14.47
     - -14.42

P1dB lies 11.5 to 13.0 dB below IIP3, not the 9.6 dB of a pure cubic, so
the output compresses on something harder than the devices' third-order
term. The follower's class-A sink is the likely limit, because it can pull
RFOUT down by no more than its current into the load (not checked by a run).

Faults
~~~~~~

The fault entries of signoff/lna.toml patch the netlist writer and rebuild
the netlist with ``make update-lna``. signoff can catch a fault on a row
only when the row passes without it, and every row of the LNA waits for its
layout, so it judges them on each row's schematic item. The figures come
from the faults check of the same run, and for the two entries that signoff
does not simulate, from ``signoff sim signoff/lna.toml sp --samples 20`` on
the patched netlist.

.. list-table::
   :header-rows: 1

   * - entry
     - patch
     - figure under the patch
     - caught
   * - mirror_half_vce
     - the PMOS devices that feed Q1's replica (MPR, MPRT) at half their
       width
     - VCE 1.79 V (tt, -40 C, sample 17)
     - yes
   * - mirror_half_s11
     - the same
     - S11 -16.60 dB worst, better than without the patch
     - no, listed
   * - mirror_half_s21
     - the same
     - S21 10.61 dB least (tt, 85 C, sample 17)
     - no, listed
   * - startup_removed
     - both cores without their start-up
     - settle error 99.9994 % (fast, 85 C), three of nine points missed
     - yes

Monte Carlo
~~~~~~~~~~~

The rows with samples were run over 300 fixed seeds outside CI, at the points
where the specification takes its 20 (tt at -40, 27 and 85 C, and the fast
corner for the own supply row). A sample passes a row when it meets it at
every temperature. The run of the committed point (``make mc JOBS=7``) took
4 min 46 s on seven cores. At the fast corner and 85 C the supply current
has a mean of 5.26 mA and a sigma of 0.080 mA over the 300 samples, worst
5.54 mA, against 0.19 mA and 5.84 mA at the earlier point sink_supply.

.. mc table start, written by benches/mc_table.py; do not edit between the marks

.. list-table:: 300 mismatch samples of each sampled row (``make mc MC_SAMPLES=300``)
   :header-rows: 1

   * - row
     - limit
     - yield
     - worst sample
     - where
   * - s11
     - at most -10 dB
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - -11.76 dB
     - tt, -40 C, sample 197
   * - s21
     - at least 10 dB
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 12.21 dB
     - tt, 85 C, sample 187
   * - nf
     - at most 4.5 dB
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 4.339 dB
     - tt, 85 C, sample 263
   * - idd
     - at most 6 mA
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 5.393 mA
     - tt, 27 C, sample 292
   * - vce
     - at most 1.5 V
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 1.367 V
     - tt, -40 C, sample 279
   * - idd_fast_mismatch
     - at most 6 mA
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 5.547 mA
     - fast, 27 C, sample 292

.. mc table end

Two-tone results
~~~~~~~~~~~~~~~~

IIP3 meets its row at all nine points. It is lowest at the slow corner and
-40 C (-4.82 dBm), where Q1's current is 0.84 times its typical value, and
reads -3.45 dBm at best (fast, 85 C). At the slow corner it is also low at
85 C (-4.74 dBm), where the sink's output devices sit nearest their knee.
The LNA sizing notes give the attempts behind it.

.. list-table:: IIP3, least of the three tone pairs, in dBm, at reltol 1e-5
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - -4.45
     - -4.01
     - -3.88
   * - slow
     - -4.82
     - -4.57
     - -4.74
   * - fast
     - -4.00
     - -3.57
     - -3.45

Open items
----------

- The layout, so that signoff can judge the rows after extraction, and the
  area. The committed capacitors hold 47 cap_cmim units of 36,300 um2 of
  MIM, about 1.8 times the area stretch row, and the bias cores' resistors
  add to it.
- The noise figure after extraction. It is 0.036 dB inside its row at the
  slow corner and 85 C on the schematic, and the model puts the MIM plates'
  own cost near 0.15 dB, so the layout must find margin (shorter Q1 wiring,
  a smaller CIN plate, or less Rdeg paid from IIP3's 0.18 dB).
- The lv window during a 10 ns power-up (startup_mos_v), missed by 2.16 V.
- Two fault entries that the schematic does not catch (mirror_half_s11 and
  mirror_half_s21).
- The thin margins. Beside the noise figure, IIP3 is within 0.18 dB of its
  row at the slow corner and -40 C, S11 with the plate capacitance within
  0.35 dB, and mu within 0.006 of 1 at the fast corner and -40 C.
