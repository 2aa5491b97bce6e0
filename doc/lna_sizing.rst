LNA sizing
==========

The LNA's binding rows pull against each other inside 6 mA. Its noise
figure wants Q1's current and a large RL, its input match caps Q1's current
where gm is highest, its IIP3 wants current in both stages and headroom, and
the supply row caps the sum at the fast corner and 85 C, where a drawn
reference gives the most current. These notes record the sizing study that
chose the committed point. Each attempt is a parameter file in sizing/ that
ishlay/sizing turns into cells/lna.toml's values, and each was judged on its
own netlist with the dc, sp, noise and ip3 benches at the three corners and
at -40, 27 and 85 C, without mismatch::

    make attempt ATTEMPT=sizing/NAME.toml

The target writes build/attempts/NAME with the sizing's report (sizing.txt),
the netlist, its own dc deck and the worst figure of every row
(summary.txt, from benches/attempt_summary.py). One attempt took about
ten minutes on two cores at ngspice's default tolerance, most of it in the
ip3 bench, and about fifteen on three cores at reltol 1e-5 beside other
attempts.

What an attempt chooses and what the sizing derives
---------------------------------------------------

An attempt file fixes the topology and the values that no row sets by
itself: Rdeg, RE, the coupling and bypass capacitors, the follower's emitter
resistor R2E, the least pull-down drive Rc2, the bias cores' resistors, the
least VCE left to Q1 and to the sink at the slow corner and 85 C, and the
margins kept below the rows. The sizing then derives the rest in this order
(the LNA notes, section Sizing).

- The law of each bias core, read from the drawn core at every corner and
  temperature. Where Q1 takes a share of its current from the sink's
  threshold-referenced core, its law is the mix of the two. Where the sink
  takes a share of its reference from Q1's core (ptat_share), its law is
  that mix, and where it has a reference of its own (ref_rhigh_ohm), times
  the law of its gain (section Crossings of the corners below).
- Q1's current, the largest that keeps S11 inside its row less the margin
  at tt and 27 C and at the fast corner at -40 and 85 C. With plates = true
  the model carries the MIM arrays' plate capacitance (section Plate
  capacitance below).
- RL, the largest that leaves Q1 and the sink's output devices their least
  VCE at every corner and temperature, or the attempt's ceiling
  rl_most_ohm.
- The sink, from what the supply row leaves at the fast corner and 85 C less
  the supply margin, and, where the attempt gives idd_crossing_ma, from
  what it leaves at the crossing cross_slow at both supplies and both
  temperature ends less that margin, whichever is less.
- Rc2, the least that keeps Q2 0.1 V below the VCE row.

The sizing then writes the netlist and reads it back. Where Q1's or the
sink's output devices fall short of their VCE on the drawn netlist, S11
with the plate capacitance misses its target, or the supply at cross_slow
passes the row less its margin, the model's rule moves by the difference
and the attempt is sized again (section Closing on the drawn netlist
below).

Attempts
--------

The table gives each attempt's values as the sizing wrote them. A second
core is the sink's own (see The reference law below). Every attempt uses
Q1 as the hbt_array (2 x npn13G2, Nx = 10), RE 620 ohm, Q2 with Nx = 4 and
the 1:14 hbt_mirror as the sink.

.. list-table:: Values of each attempt (cells/lna.toml as written)
   :header-rows: 1

   * - attempt
     - follower
     - Q1's RP
     - sink's RP
     - Rdeg
     - Q1
     - RL
     - R2E
     - Rc2
     - sink
     - margin
   * - ptat_reference
     - pull-down
     - 2.5k rppd
     - same core
     - 14
     - 1.482
     - 480
     - 12
     - 130
     - 2.155
     - 0.8
   * - plain_follower
     - plain
     - 2.5k rppd
     - same core
     - 14
     - 1.481
     - 300
     - 12
     - none
     - 2.155
     - 0.8
   * - more_degeneration
     - pull-down
     - 2.5k rppd
     - same core
     - 22
     - 1.510
     - 460
     - 12
     - 120
     - 2.127
     - 0.8
   * - follower_drive
     - pull-down
     - 2.5k rppd
     - same core
     - 22
     - 1.510
     - 460
     - 20
     - 180
     - 2.127
     - 0.8
   * - sink_law
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.482
     - 480
     - 12
     - 130
     - 2.316
     - 0.8
   * - two_laws
     - pull-down
     - 1.25k rsil + 1.25k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.310
     - 700
     - 12
     - 190
     - 2.583
     - 0.8
   * - sink_drive
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.481
     - 490
     - 20
     - 180
     - 2.316
     - 0.8
   * - sink_gain
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.477
     - 400 (ceiling)
     - 20
     - 180
     - 2.320
     - 0.8
   * - sink_budget
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.482
     - 480
     - 12
     - 120
     - 2.471
     - 0.6
   * - sink_margin
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.481
     - 490
     - 20
     - 180
     - 2.472
     - 0.6
   * - sink_rl440
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.480
     - 440 (ceiling)
     - 20
     - 180
     - 2.472
     - 0.6
   * - sink_rdeg10
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 10
     - 1.330
     - 400 (ceiling)
     - 20
     - 180
     - 2.635
     - 0.6
   * - sink_headroom
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.479
     - 440
     - 20
     - 180
     - 2.474
     - 0.6
   * - sink_headroom2
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.478
     - 410
     - 20
     - 180
     - 2.475
     - 0.6
   * - sink_supply
     - pull-down
     - 2.5k rppd
     - 2.25k rsil + 250 rppd
     - 14
     - 1.479
     - 440
     - 20
     - 180
     - 2.318
     - 0.8

Resistances are in ohm, Q1's current and the sink's in mA at tt and 27 C,
and the margin is the supply current in mA kept below the row at the fast
corner and 85 C.

.. list-table:: Worst figure of each binding row and where it falls (corner, temperature)
   :header-rows: 1

   * - attempt
     - S11 (dB)
     - S21 (dB)
     - NF (dB)
     - IIP3 (dBm)
     - supply (mA)
     - VCE (V)
   * - row
     - -10 at most
     - 10 at least
     - 4.5 at most
     - -5 at least
     - 6 at most
     - 1.5 at most
   * - ptat_reference
     - -10.93 fast -40
     - 13.43 slow 85
     - 4.295 slow 85
     - -8.67 slow -40
     - 5.227 fast 85
     - 1.415 fast -40
   * - plain_follower
     - -10.77 fast -40
     - 8.71 slow 85
     - 5.502 slow 85
     - -12.07 slow -40
     - 5.251 fast 85
     - 1.533 fast -40
   * - more_degeneration
     - -11.34 fast -40
     - 13.07 slow 85
     - 4.876 slow 85
     - -8.15 slow -40
     - 5.235 fast 85
     - 1.415 fast -40
   * - follower_drive
     - -11.34 fast -40
     - 12.99 slow 85
     - 4.893 slow 85
     - -7.41 slow -40
     - 5.235 fast 85
     - 1.415 fast -40
   * - sink_law
     - -10.93 fast -40
     - 13.32 slow 85
     - 4.289 slow 85
     - -6.95 slow -40
     - 5.232 fast 85
     - 1.415 fast -40
   * - two_laws
     - -10.94 fast -40
     - 14.06 slow 85
     - 4.263 slow 85
     - -7.32 slow 27 (1)
     - 5.245 fast 85
     - 1.326 fast -40
   * - sink_drive
     - -10.88 fast -40
     - 13.20 slow 85
     - 4.300 slow 85
     - -6.72 slow 85
     - 5.248 fast 85
     - 1.415 fast -40
   * - sink_gain
     - -10.89 fast -40
     - 12.77 slow 85
     - 4.479 slow 85
     - -6.00 slow -40
     - 5.240 fast 85
     - 1.430 fast -40
   * - sink_budget
     - -10.93 fast -40
     - 13.32 slow 85
     - 4.292 slow 85
     - -6.66 slow -40
     - 5.433 fast 85
     - 1.415 fast -40
   * - sink_margin
     - -10.88 fast -40
     - 13.26 slow 85
     - 4.300 slow 85
     - -6.53 slow 85
     - 5.451 fast 85
     - 1.415 fast -40
   * - sink_rl440
     - -10.86 fast -40
     - 13.09 slow 85
     - 4.380 slow 85
     - -5.90 slow -40
     - 5.451 fast 85
     - 1.415 fast -40
   * - sink_rdeg10
     - -10.72 fast -40
     - 12.97 slow 85
     - 4.415 slow 85
     - -6.48 slow -40
     - 5.443 fast 85
     - 1.545 fast -40
   * - sink_headroom
     - -10.87 fast -40
     - 13.09 slow 85
     - 4.380 slow 85
     - -5.90 slow -40
     - 5.451 fast 85
     - 1.415 fast -40
   * - sink_headroom2
     - -10.89 fast -40
     - 12.91 slow 85
     - 4.453 slow 85
     - -5.76 slow -40
     - 5.442 fast 85
     - 1.418 fast -40
   * - sink_supply
     - -10.87 fast -40
     - 13.02 slow 85
     - 4.381 slow 85
     - -6.23 slow -40
     - 5.250 fast 85
     - 1.415 fast -40

Every attempt met the lv MOS window (1.497 V at most) and the stability row
(mu 1.0047 at least, at the fast corner and -40 C). IIP3 is the least of
the three tone pairs at each point. Of the 134 points that gave a figure,
the least pair was 3.5 GHz at 123, 6 GHz at 7 and 1 GHz at 4.

(1) two_laws gave no IIP3 at the slow corner and 85 C. Its IM3 slope at
1 GHz was 3.56 between the two levels, and the post script refuses a run
outside the small-signal region.

Plain and active pull-down follower
-----------------------------------

The plain follower (plain_follower) has Q2's collector on VDD, so Q2's VCE
is Ic1 RL + VBE2 and only a smaller RL keeps it below the VCE row. The
sizing cut RL to 300 ohm for Q2, which raised Q1's VCE to 1.533 V at the
fast corner and -40 C, and still lost S21 (8.71 dB), the noise figure
(5.50 dB) and 3.4 dB of IIP3 against the active pull-down at the same
currents. The active pull-down's Rc2 takes Q2's VCE down with its own drop,
so RL can grow to what Q1's and the sink's headroom allow. Every later
attempt keeps it.

Degeneration
------------

More Rdeg (more_degeneration, 22 ohm) bought 0.5 dB of IIP3 at the slow
corner and cost 0.58 dB of noise figure at slow and 85 C, which then missed
its row. A more degenerated follower with a stronger pull-down on top
(follower_drive, R2E 20 ohm, Rc2 180 ohm) bought another 0.74 dB. The noise
figure belongs to Q1's stage, so later attempts keep Rdeg at 14 ohm and take
the follower's change alone, and sink_rdeg10 confirms the direction from the
other side: 10 ohm of Rdeg let S11 cap Q1 at 1.33 mA, so the noise figure
still rose and VCE missed its row.

The reference law
-----------------

With one PTAT-over-rppd core every current rises about 3300 ppm/K and moves
10 % with the resistor corner. The supply row holds at the fast corner and
85 C, where the law reads 1.323 times its typical value, so at the slow
corner and -40 C the currents are 0.706 of typical and 0.534 of what the
fast corner draws at 85 C. IIP3 of ptat_reference was worst there
(-8.67 dBm) and best at the fast corner and 85 C (-3.43 dBm).

A delta-VBE core's current is VT ln 12 over RP, so RP's own temperature
coefficient sets the law. rsil rises 3100 ppm/K and rppd 170 ppm/K (the
kit's tc1), so an RP mostly of rsil gives a current that is nearly flat.
rsil's corners are wider (6.02 to 7.98 ohm per square against rppd's 234 to
286), so the flat law gives up some of the slow corner's current at 85 C to
gain it back when cold. tests/test_sizing.py holds both laws within 1.5 %
of T over RP's ratio by hand.

.. list-table:: Core current over its value at tt and 27 C (sizing's core runs)
   :header-rows: 1

   * - RP
     - slow, -40 C
     - slow, 85 C
     - fast, 85 C
     - slow -40 C over fast 85 C
     - slow 85 C over fast 85 C
   * - 2.5 kohm rppd
     - 0.706
     - 1.083
     - 1.323
     - 0.534
     - 0.819
   * - 1.25 kohm rsil and 1.25 kohm rppd
     - 0.772
     - 0.980
     - 1.250
     - 0.617
     - 0.784
   * - 2.25 kohm rsil and 250 ohm rppd
     - 0.834
     - 0.910
     - 1.198
     - 0.696
     - 0.760

Q1 and the follower want different laws. Q1's current at the fast corner
and -40 C is capped by S11, because there gm is highest, so Q1's current
when cold is the same under any law and a flatter law only lowers it at the
other points. The sink has no such cap. sink_law put the sink on a second
core with RP of 2.25 kohm rsil and 250 ohm rppd and kept Q1 on the PTAT
core, which lifted the worst IIP3 from -8.67 to -6.95 dBm with no other row
moved by more than 0.11 dB. two_laws moved Q1 to a law of about
2000 ppm/K as well. The sizing then capped Q1 at 1.31 mA by S11, and IIP3
fell at every corner and temperature that gave a figure. The second core
costs 2.25 times its 26.6 uA and its own start-up.

Supply margin
-------------

The first attempts kept 0.8 mA below the supply row at the fast corner and
85 C, which ptat_reference's 20 mismatch samples there used up to 0.46 mA
(5.69 mA against 5.23 mA without mismatch, in the signoff run of that
point, the LNA's first committed one). With two cores whose mismatch is
independent, 20 samples of sink_law spread from 4.97 to 5.43 mA against
5.23 mA (``signoff sim signoff/lna.toml dc --corner fast --at temp=85`` on
its netlist). sink_budget and the attempts after it up to sink_headroom2
keep 0.6 mA, which the sink takes. The 20 samples of sink_headroom there
have a sigma of 0.14 mA, which made 0.6 mA look like four sigma. The Monte
Carlo below showed otherwise.

Headroom at the slow corner and 85 C
------------------------------------

RL is the largest that the headroom allows, and at 490 ohm (sink_margin)
both Q1 and the sink's output devices sat at 0.485 V of VCE at the slow
corner and 85 C. IIP3 there was -6.53 dBm, and a ceiling of 440 ohm
(sink_rl440) lifted it to -5.17 dBm, 1.4 dB for 0.09 V of VCE, so both
devices were at their knee. sink_headroom asks the sizing for 0.1 V more
(Q1 0.55 V, the sink's output 0.65 V), which gives the same 440 ohm from the
headroom rule instead of a ceiling. One more step (sink_headroom2,
410 ohm) gained IIP3 when cold but took the noise figure within 0.05 dB of
its row, and 400 ohm (sink_gain) within 0.021 dB.

Supply margin from the Monte Carlo
----------------------------------

The 0.6 mA of supply margin rested on 20 samples. The Monte Carlo of
sink_headroom over 300 fixed seeds (``make mc`` on its netlist) gave a sigma
of 0.19 mA at the fast corner and 85 C, not the 0.14 mA of the 20 samples,
a mean of 5.44 mA and one sample of 300 at 6.07 mA, above the row. So 0.6 mA
is about three sigma. sink_supply keeps 0.8 mA, about four sigma of that
spread, and gives up 0.16 mA of the sink's current, which costs 0.33 dB of
IIP3 at the slow corner and -40 C and nothing in the other rows.

The threshold-referenced sink core
----------------------------------

Every current of a delta-VBE core is VT ln 12 over RP, and VBE hardly moves
with the process corner, so the current follows the resistor corner. A core
whose current is an lv NMOS's Vgs over an rppd RP does not, because the
NMOS threshold rises at the ss corner about as much as rppd rises at wcs.
In the threshold core (ishlay/lna_devices.py, threshold_core) MN
(sg13_lv_nmos, 4/1) holds RP's top at its own Vgs, and QF, driven from MN's
drain, feeds RP from the PMOS mirror's diode MP1 through RD1. More current
raises MN's gate, which pulls QF's base down, so the loop holds
I = Vgs / RP. MP2 feeds MN through RD2, and the start-up is the delta-VBE
core's, with QS beside QF. QS's collector sits on RD1's lower end, because
on the mirror line it would see 1.58 V of VCE at the fast corner and 85 C.
RP is 15.5 kohm of rppd 1 um wide, and RD1 12 kohm, which leaves QF 0.74 V
of VCE at the slow corner and -40 C where the delta-VBE core's 25 kohm left
0.34 V.

.. list-table:: Core current over its value at tt and 27 C (sizing's core runs)
   :header-rows: 1

   * - core
     - slow, -40 C
     - slow, 85 C
     - fast, 85 C
     - slow -40 C over fast 85 C
     - slow 85 C over fast 85 C
   * - delta-VBE, 2.25 kohm rsil and 250 ohm rppd
     - 0.834
     - 0.910
     - 1.198
     - 0.696
     - 0.760
   * - threshold, NMOS 4/1 and 15.5 kohm rppd
     - 1.047
     - 0.975
     - 0.946
     - 1.107
     - 1.031

tests/test_sizing.py holds the threshold core's current times RP, by hand
from the kit's sheet resistance and contacts, to the Vgs of a lone NMOS of
the same size at that current and drain voltage (a second simulation)
within 1 % at tt and 27 C, slow and -40 C and fast and 85 C.

sink_threshold keeps every choice of sink_supply and puts the sink on this
core. The supply row then leaves the sink 2.95 mA instead of 2.32 mA, and
at the slow corner and -40 C the sink keeps 1.05 times its typical current
instead of 0.83. Its run met every binding row on the schematic, IIP3 by
0.14 dB (-4.86 dBm at slow and -40 C) and the noise figure by 0.11 dB. Its
S11 without the plate capacitance is -10.87 dB at the fast corner and
-40 C, as sink_supply's, and -8.89 dB with it (next section), so it is not
a point that the layout can keep.

Plate capacitance of the MIM arrays
-----------------------------------

The kit's cap_cmim model has no capacitance from its plates to the
substrate, and the extracted cmim_array primitive shows it. The primitives'
signoff run extracts 8.54 fF per 29 um unit from the Metal5 bottom plate to
VSS, 2.30 fF from the TopMetal1 top plate and 3.85 fF between the plates
beside the kit device. ``make plates`` writes these per-unit values into
cells/cmim_plates.toml from that extraction, and CI holds the committed
file to the extraction of its own run (``make plates-check``). Each array
of the LNA is written top plate first, so CIN's bottom plates sit on RFIN
and its top plates on x1, and since CIN is a short at 6 GHz both land on
the input. A unit smaller than 29 um gets the whole unit's values, which is
an upper bound, because the fringe part does not shrink with the area.

The sizing carries these shunts in its model at RFIN, x1, e1, e2 and RFOUT
(plates = true in the attempt) and solves Q1's current with them. It also
writes the drawn netlist into a deck of its own with the plate capacitance
as ideal capacitors from each array's nodes to ground and prints S11 from 1
to 6 GHz with and without them at every corner and temperature
(ishlay/sizing/plates.py). The schematic itself keeps kit devices only, and
signoff's benches will see the plates from the extraction once the layout
exists. tests/test_plates.py holds the shunts against a hand sum and the
deck's S11 against ``|Z - 50| / |Z + 50|`` of a stand-in at 6 GHz.

On sink_threshold, the plates at the input take S11 at the fast corner
and -40 C from -10.87 dB to -8.89 dB, at 6 GHz. The model shows why. At
6 GHz Q1's emitter looks nearly resistive (16 - j0.6 ohm at 1.48 mA), while
CDEG's 1 pF makes Rdeg's branch 11.0 - j5.8 ohm, and the 0.18 pF of plates
then pull the input further from 50 ohm. Sized with the plates
(threshold_plates), Q1's current fell to 1.0 mA, and IIP3, the noise
figure and Q1's VCE at the fast corner and -40 C all missed. Less bypass
on Rdeg (0.5 pF) and a smaller CIN (14 pF, 10 units) made room for 1.4 mA
(threshold_bypass).

Closing on the drawn netlist
----------------------------

The model reads S11 and the headroom a little differently from ngspice, so
the sizing checks both on the netlist that it writes. S11 with the plates
is taken at the match's points (tt and 27 C, fast at -40 and 85 C), and it
must land no more than 0.1 dB below the row less the attempt's margin. The
least VCE of Q1's devices and of the sink's output devices is read from the
dc deck at the slow and fast corners at -40 and 85 C. Where either misses,
the model's S11 target or its headroom rule moves by the difference and the
attempt is sized again, at most six times. For the committed point the
model's S11 target moved by 0.29 dB, and its headroom rule by 0.08 V for Q1
and 0.055 V for the sink, before the drawn netlist met them (power_up's
moved by 0.30 dB, 0.10 V and 0.07 V).

Headroom as each device's own VCE
---------------------------------

The earlier attempts bounded the voltage of node e2, the sink's
collectors. Each of the sink's output devices has its own 3 x 13 um
emitter rppd, which at 0.25 mA and the wcs corner drops 0.3 V, so a bound on
e2 left the devices themselves anywhere from 0.45 to 0.5 V. The rule now
bounds each device's VCE (sink_vce_least_v, with Q1's vce_least_v), from the
sink's current per unit and the emitter rppd at the resistor corner, and
tests/test_sizing.py holds it to a hand value. RL is also found again once
the sink's current is known, because the emitter drop depends on it. The
attempts that bound e2 (sink_least_v) keep the RL that a 2.5 mA stand-in for
the sink gave, so that their records still stand.

Attempts with the threshold core
--------------------------------

From sink_threshold on, the sink's core is the threshold core and the runs
use reltol 1e-5 for the transients (signoff/lna.toml, section [spice]),
except sink_threshold's own, which ran at ngspice's default of 1e-3. From
threshold_plates on, the sizing carries the plate capacitance, closes on
the drawn netlist and bounds the sink's devices' own VCE. Every attempt
keeps R2E 20 ohm, Cb 12 pF, Cout 4 pF, the 1:14 hbt_mirror and 0.8 mA of
supply margin. Capacitances are in pF, resistances in ohm, currents in mA
at tt and 27 C, VCE in V, and the S11 margin, in dB, is the one kept with
the plates.

.. list-table:: Values of the attempts with the threshold core (cells/lna.toml as written)
   :header-rows: 1

   * - attempt
     - Q1's share
     - CIN
     - CDEG
     - Rdeg
     - RE
     - Q2 Nx
     - Rc2
     - sink VCE
     - S11 margin
     - Q1
     - RL
     - sink
     - S11 with plates
   * - sink_threshold
     - 0
     - 20
     - 1
     - 14
     - 620
     - 4
     - 180
     - e2 at 0.65
     - none
     - 1.479
     - 440
     - 2.948
     - -8.89
   * - threshold_plates
     - 0
     - 20
     - 1
     - 14
     - 620
     - 4
     - 180
     - 0.49
     - 0.5
     - 0.999
     - 560
     - 3.606
     - -10.51
   * - threshold_bypass
     - 0
     - 14
     - 0.5
     - 14
     - 620
     - 4
     - 180
     - 0.49
     - 0.5
     - 1.397
     - 450
     - 3.060
     - -10.54
   * - threshold_share
     - 0.4
     - 14
     - 0.5
     - 14
     - 620
     - 4
     - 180
     - 0.49
     - 0.5
     - 1.297
     - 470
     - 3.401
     - -10.53
   * - threshold_rdeg12
     - 0.4
     - 14
     - 0.5
     - 12
     - 620
     - 4
     - 180
     - 0.49
     - 0.5
     - 1.208
     - 490
     - 3.508
     - -10.51
   * - threshold_rdeg10
     - 0.4
     - 14
     - 0.5
     - 10
     - 620
     - 4
     - 180
     - 0.49
     - 0.5
     - 1.120
     - 510
     - 3.615
     - -10.51
   * - threshold_noise
     - 0.4
     - 14
     - 0.5
     - 12
     - 800
     - 8
     - 180
     - 0.49
     - 0.3
     - 1.244
     - 510
     - 3.465
     - -10.35
   * - threshold_drive
     - 0.4
     - 14
     - 0.5
     - 12
     - 800
     - 8
     - 220
     - 0.49
     - 0.3
     - 1.243
     - 510
     - 3.465
     - -10.35
   * - threshold_light
     - 0.4
     - 14
     - 0.5
     - 12
     - 800
     - 8
     - 140
     - 0.49
     - 0.3
     - 1.245
     - 510
     - 3.464
     - -10.35
   * - threshold_lighter
     - 0.4
     - 14
     - 0.5
     - 12
     - 800
     - 8
     - 100
     - 0.49
     - 0.3
     - 1.248
     - 510
     - 3.459
     - -10.34
   * - threshold_knee
     - 0.4
     - 14
     - 0.5
     - 12
     - 800
     - 8
     - 140
     - 0.53
     - 0.3
     - 1.245
     - 470
     - 3.464
     - -10.35
   * - threshold_knee2
     - 0.4
     - 14
     - 0.5
     - 12
     - 800
     - 8
     - 140
     - 0.51
     - 0.3
     - 1.245
     - 490
     - 3.464
     - -10.35
   * - threshold_share3
     - 0.3
     - 14
     - 0.5
     - 12
     - 800
     - 8
     - 140
     - 0.49
     - 0.3
     - 1.271
     - 490
     - 3.382
     - -10.34

.. list-table:: Worst figure of each binding row and where it falls (corner, temperature)
   :header-rows: 1

   * - attempt
     - S11 (dB)
     - S21 (dB)
     - NF (dB)
     - IIP3 (dBm)
     - supply (mA)
     - VCE (V)
   * - row
     - -10 at most
     - 10 at least
     - 4.5 at most
     - -5 at least
     - 6 at most
     - 1.5 at most
   * - sink_threshold
     - -10.87 fast -40
     - 13.28 slow 85
     - 4.392 slow 85
     - -4.863 slow -40
     - 5.26 fast 85
     - 1.415 fast -40
   * - threshold_plates
     - -14.29 fast -40
     - 13.26 slow 85
     - 4.669 slow 85
     - -8.022 slow -40
     - 5.26 fast 85
     - 1.679 fast -40
   * - threshold_bypass
     - -11.36 fast -40
     - 13.04 slow 85
     - 4.623 slow 85
     - -5.007 slow -40
     - 5.253 fast 85
     - 1.44 fast -40
   * - threshold_share
     - -11.36 fast -40
     - 13.05 slow 85
     - 4.712 slow 85
     - -4.707 slow 85
     - 5.298 fast -40
     - 1.415 fast -40
   * - threshold_rdeg12
     - -11.11 fast -40
     - 13.21 slow 85
     - 4.634 slow 85
     - -5.271 slow 85
     - 5.341 fast -40
     - 1.474 fast -40
   * - threshold_rdeg10
     - -10.94 fast -40
     - 13.34 slow 85
     - 4.561 slow 85
     - -6.018 slow -40
     - 5.369 fast -40
     - 1.539 fast -40
   * - threshold_noise
     - -11.01 fast -40
     - 12.12 slow 85
     - 4.436 slow 85
     - -5.353 slow 85
     - 5.319 fast -40
     - 1.415 fast -40
   * - threshold_drive
     - -11.01 fast -40
     - 12.12 slow 85
     - 4.439 slow 85
     - -6.161 slow 85
     - 5.318 fast -40
     - 1.415 fast -40
   * - threshold_light
     - -11 fast -40
     - 12.04 slow 85
     - 4.435 slow 85
     - -5.026 slow 85
     - 5.318 fast -40
     - 1.415 fast -40
   * - threshold_lighter
     - -10.99 fast -40
     - 11.88 slow 85
     - 4.433 slow 85
     - -5.082 slow 85
     - 5.316 fast -40
     - 1.415 fast -40
   * - threshold_knee
     - -10.96 fast -40
     - 11.91 slow 85
     - 4.496 slow 85
     - -4.761 slow -40
     - 5.318 fast -40
     - 1.415 fast -40
   * - threshold_knee2
     - -10.98 fast -40
     - 11.98 slow 85
     - 4.464 slow 85
     - -4.818 slow -40
     - 5.318 fast -40
     - 1.415 fast -40
   * - threshold_share3
     - -10.97 fast -40
     - 12 slow 85
     - 4.431 slow 85
     - -4.972 slow -40
     - 5.264 fast 27
     - 1.415 fast -40

Every attempt met the lv MOS window (1.494 V at most) and the stability
row (mu 1.005 at least, at the fast corner and -40 C). threshold_plates
through threshold_rdeg10 were sized before RL was found again with the
sink's own current (section Headroom as each device's own VCE), so sizing
them now gives other values than the table's, and threshold_lighter needed
a start for Q1's emitter in the sizing's y-parameter run at 85 C, without
which ngspice found no operating point.

- threshold_plates, sink_threshold sized with the plates: S11 capped Q1 at
  1.0 mA, and IIP3 (-8.02 dBm), the noise figure (4.67 dB) and Q1's VCE at
  the fast corner and -40 C (1.68 V) missed.
- threshold_bypass, CDEG 0.5 pF and CIN 14 pF: Q1 back at 1.4 mA, IIP3
  0.007 dB and the noise figure 0.12 dB short.
- threshold_share, 0.4 of Q1's current from the threshold core: IIP3 met by
  0.29 dB, the noise figure missed by 0.21 dB. Q1's law then reads 0.842
  at slow and -40 C against 0.932 at fast and -40 C, where the PTAT core
  alone gives 0.706 against 0.861.
- threshold_rdeg12 and threshold_rdeg10, less Rdeg: the noise figure stayed
  above its row and IIP3 fell below it, and 10 ohm took Q1's VCE to 1.54 V
  at the fast corner and -40 C.
- threshold_noise, Q2 at Nx = 8, RE at 800 ohm and 0.3 dB of S11 margin:
  the noise figure met by 0.06 dB, IIP3 0.35 dB short at slow and 85 C.
- threshold_drive, light and lighter, Rc2 at 220, 140 and 100 ohm: IIP3
  at slow and 85 C read -6.16, -5.03 and -5.08 dBm, so 140 ohm is near the
  best drive of the larger sink.
- threshold_knee and threshold_knee2, 0.53 and 0.51 V for the sink's
  devices: IIP3 at slow and 85 C rose from -5.03 to -4.52 and -4.74 dBm,
  and the noise figure came within 0.004 and 0.036 dB of its row.
- threshold_share3, 0.3 of Q1's current from the threshold core: the noise
  figure met by 0.07 dB, IIP3 by 0.03 dB at slow and -40 C.

Noise of the follower
---------------------

With the match re-centred on the plates, threshold_bypass and
threshold_share missed the noise figure by 0.12 and 0.21 dB at the slow
corner and 85 C, where the model read 0.2 to 0.3 dB less. A noise run of
threshold_bypass at that point, 6 GHz, with ngspice's contribution of each
device (a deck of its own with ``noise`` and each device's output noise over
the source's, run on build/attempts/threshold_bypass/lna.spice and not kept)
gave
the excess noise factor as RL 0.42, each of Q1's two devices 0.36, Rdeg
0.34, Q2 0.18, RE 0.15 and R2E 0.05. The model held Q1, RL, Rdeg and RE
within a few percent but gave the follower 0.04, because it carried only
the sink's resistors and Q2's shot noise at the output. Q2's base and
emitter resistance, its base shot noise into Q1's collector node and R2E
stand in series with the follower's input. The model now carries them as
its term follower_input. Q2's base shot noise there is taken from its
forward base current g_pi VT, because the device data come from a bias with
1.3 V across Q2's collector-base junction, where avalanche current makes
the net base current small or, at Nx = 8, negative. With it the model gives
Q2 and R2E 0.12 of the excess noise factor of threshold_bypass at tt, 27 C
and 6 GHz against ngspice's 0.13, and reads the noise figure 3.74 dB
against 3.81 dB from the same deck at tt and 27 C. The attempts of the tables above were
sized before the term took this form, which changes the sizing's printed noise
figure and nothing that it writes.

threshold_noise takes this noise down where it costs no row: Q2 at
Nx = 8 halves its base and emitter resistance, RE at 800 ohm spends the
VCE that Q1 had to spare at the slow corner and 85 C (0.81 V against its
0.55 V) and takes RE's share down by a fifth, and 0.3 dB of S11 margin with
the plates instead of 0.5 dB gives Q1 more current. The noise figure came
down by 0.20 dB to 4.44 dB, and IIP3 moved from -5.27 to -5.35 dBm.

Pull-down drive with the larger sink
------------------------------------

The sink now carries 3.5 mA instead of 2.3 mA, so its transconductance has
grown and the same Rc2 drives it harder. threshold_drive (Rc2 220 ohm) lost
0.8 dB of IIP3 at the slow corner and 85 C against threshold_noise
(180 ohm), and threshold_light (140 ohm) gained 0.33 dB, as the plan's
Linearity section expects of an over-driven sink.

Crossings of the corners
------------------------

The specification's corners tie the MOS corner to the passives' corner, so
power_up's threshold law was judged only where a slow NMOS meets slow
rppd. Crossed, with the lv MOS at ss and npn13G2 at wcs against rppd and
cap_cmim at bcs (cross_slow, LNA notes, section Crossings), power_up drew
6.53 mA at most (2.625 V and -40 C, ``make crossings`` on 2026-12-25),
0.53 mA over the supply row. The sink carried 1.28 to 1.31 times its
current of the slow corner there, and Q1, through its threshold share,
1.24 times (operating points at 2.375 V, -40 and 85 C, from a study
script of ngspice runs, not kept).

Every current of the LNA is a voltage of its transistors over rppd. The
slow corner and cross_slow differ in the passives alone, so such a current
at cross_slow is its value at the slow corner times the ratio of the rppd
corners, 286 over 234 ohm per square, whatever law sets the voltage. A law
built from transistors can move current between the slow and the fast
corner, never between the slow corner and cross_slow. Only a resistor of
another corner spread can, and rhigh moves 25 % with the resistor corner
where rppd moves 10 %.

- crossing_budget keeps power_up's law and sizes the sink from the supply
  at cross_slow as well, 0.2 mA below the row (idd_crossing_ma). The sink
  fell from 3.46 to 2.92 mA, RL rose from 490 to 530 ohm on the headroom
  that this freed, and IIP3 fell to -5.65 dBm at the slow corner and 85 C.
  It lost a row that power_up met on the schematic, so it was left out.
- sink_reference gives the sink a reference device of its own, QRS, whose
  emitter has 2.2 kohm of rhigh in series with a mirror unit's rppd, so
  that the sink's gain rises with the sheet resistance that divides both
  cores' voltages, and it takes half of the reference from Q1's PTAT core
  through MPSP, whose rising law flattens the sink's over temperature. The
  hbt_mirror's own reference joins its outputs. The sink's gain is 38.9
  at tt and 27 C, so the reference now draws 93 uA where it drew 247 uA.
  The sink's law read 1.093 at the slow corner and -40 C, and the headroom
  there took RL down to 470 ohm, which left the noise figure 0.002 dB
  inside its row.
- sink_reference2 takes 0.6 of the reference from the PTAT core. The
  sizing's law of the sink reads 1.050 at the slow corner and -40 C, 1.011
  at the slow corner and 85 C and 0.940 at the fast corner and 85 C (0.946
  to 1.047 for power_up's core alone), RL is 500 ohm, and every row
  without mismatch holds with more margin than power_up's. With mismatch
  the supply's sigma at the fast corner and 85 C rose from 0.083 to
  0.191 mA, and the worst of 300 samples there read 5.98 mA (``signoff sim
  signoff/lna.toml dc --corner fast --samples 300``). Over 60 samples the
  supply followed the PTAT core's voltage across RP with a correlation of
  0.97, whose sigma was 4.5 %, where the threshold core's was 0.8 % (the
  same ``signoff sim`` at 85 C on a copy of the dc deck that also printed
  the cores' voltages, not kept). The
  PTAT share brings the delta-VBE pair's mismatch into the sink.
- sink_reference3 keeps 1.0 mA of supply margin at the fast corner instead
  of 0.8 mA. The smaller sink gave its headroom to RL (520 ohm), and IIP3
  fell to -5.04 dBm at the slow corner and 85 C, so it was left out.
- sink_reference4 holds RL at 500 ohm as well (rl_most_ohm). IIP3 reads
  -4.85 dBm, 0.03 dB below power_up's, and the supply 5.17 mA at the fast
  corner and 85 C. Its spread with mismatch was not run; its PTAT share
  and pair are sink_reference2's.
- sink_reference5 keeps sink_reference2's sizing and draws the PTAT core's
  pair twice (pair_units = 2, QA two devices of 2 emitters and QB six of
  8). The sigma of the supply at the fast corner and 85 C falls to
  0.129 mA and the worst of 300 samples to 5.70 mA (``make mc``,
  2026-12-25, LNA notes, section Monte Carlo), and IIP3 stays at
  -4.80 dBm. It is the committed point. On the blocks' extraction IIP3 at
  the slow corner and 85 C reads 0.06 dB below power_up's, -5.04 against
  -4.98 dBm (LNA notes, section Two-tone results), a cost well inside the
  tenth of a listed miss that an attempt may take.

.. list-table:: The crossing attempts against power_up (make attempt and make crossings, 2026-12-25; power_up's from signoff sim of its netlist at the same points)
   :header-rows: 1

   * - attempt
     - sink, mA
     - RL, ohm
     - NF, slow 85 C
     - IIP3, least
     - S21, least
     - supply, fast 85 C
     - supply, cross_slow
   * - power_up
     - 3.464
     - 490
     - 4.464 dB
     - -4.82 dBm
     - 11.98 dB
     - 5.28 mA
     - 6.53 mA
   * - crossing_budget
     - 2.920
     - 530
     - 4.405 dB
     - -5.65 dBm
     - 11.97 dB
     - 4.74 mA
     - 5.77 mA
   * - sink_reference
     - 3.738
     - 470
     - 4.498 dB
     - -4.66 dBm
     - 12.05 dB
     - 5.37 mA
     - 5.79 mA
   * - sink_reference2
     - 3.617
     - 500
     - 4.450 dB
     - -4.79 dBm
     - 12.15 dB
     - 5.38 mA
     - 5.62 mA
   * - sink_reference3
     - 3.411
     - 520
     - 4.421 dB
     - -5.04 dBm
     - 12.17 dB
     - 5.17 mA
     - 5.41 mA
   * - sink_reference4
     - 3.414
     - 500
     - 4.449 dB
     - -4.85 dBm
     - 12.12 dB
     - 5.17 mA
     - 5.41 mA
   * - sink_reference5
     - 3.617
     - 500
     - 4.451 dB
     - -4.80 dBm
     - 12.15 dB
     - 5.38 mA
     - 5.61 mA

The sink's current is its value at tt and 27 C. Each least IIP3 fell at
the slow corner (-40 C for all but crossing_budget and sink_reference3,
85 C there), the least
S21 at the slow corner and 85 C, and the supply at cross_slow at 2.625 V.
S11 (-10.96 to -11.02 dB at the fast corner and -40 C) and VCE (1.415 to
1.416 V) hardly moved, and the lv devices' largest voltage read 1.494 V,
1.509 V with sink_reference5's larger pair.

With idd_crossing_ma the sizing reads each core's law at cross_slow at
both supplies and both temperature ends and budgets the sink there as at
the fast corner, then holds the drawn netlist's supply at cross_slow below
the row less that margin, and within 0.05 mA of it where cross_slow is the
point that sized the sink. The sink's gain comes from a deck of its own
(ishlay/sizing/solve.py, mirror_gain): the reference on its rppd and
rhigh, fed 80 uA through RISO, and one output unit at 0.8 V, times the
fifteen outputs. At tt and 27 C it reads 38.93, where a degenerated mirror
by hand, (R_unit + RHS) / R_unit less VT ln of that ratio over the unit's
drop, gives 39.23 (tests/test_sizing.py).

Chosen point
------------

sink_reference5 is the committed point (cells/lna.toml, ``make sizing``
writes it). It keeps power_up's choices but for the sink's reference
(section Crossings of the corners), the PTAT core's pair, drawn twice, and
the MIM on the sink core's gate line, 3.6 pF instead of 6 pF because MPS's
gate is a sixth of what it was, and its signoff figures are in the LNA
notes, section Results. power_up
added the power-up network to threshold_knee2 and changed no choice of the
sizing (the PMOS fingers, then each put on the 5 nm grid, moved the sink
mirror's closing scale from 1.0209 to 1.0203); its start-up attempts are
in the LNA notes, section Start-up. The rest of this section is
threshold_knee2's record, the point before the crossings.

Every binding row was met on the schematic at every corner,
temperature and mismatch sample that the locked table names, IIP3 included,
and the sizing's S11 with the plate capacitance was -10.35 dB at worst (fast,
-40 C). The table gives the worst figure of each row from the whole signoff
run of power_up's netlist (``signoff run signoff/lna.toml -j 7`` on
2026-12-24), the supply over 300 samples from ``make mc`` on the same
netlist, and S11 with the plates from its sizing.

.. list-table:: Margins of threshold_knee2 on the schematic
   :header-rows: 1

   * - row
     - worst
     - where
     - margin
   * - S11
     - -10.98 dB
     - fast, -40 C
     - 0.98 dB
   * - S11 with the plate capacitance
     - -10.35 dB
     - fast, -40 C (sizing's own deck)
     - 0.35 dB
   * - S21
     - 11.98 dB
     - slow, 85 C
     - 1.98 dB
   * - NF
     - 4.464 dB
     - slow, 85 C
     - 0.036 dB
   * - IIP3
     - -4.82 dBm
     - slow, -40 C, reltol 1e-5
     - 0.18 dB
   * - supply
     - 5.55 mA
     - fast, 27 C, worst of 300 samples
     - 0.45 mA
   * - VCE
     - 1.415 V
     - fast, -40 C (QB)
     - 0.085 V

Against sink_supply, IIP3 rose by 1.41 dB and the supply spread over 300
samples at the fast corner and 85 C fell from a sigma of 0.19 mA to
0.08 mA (worst 5.54 mA there, against 5.84 mA). The noise figure paid for
it, and so did S21, which lost about 1 dB between threshold_rdeg12 and
threshold_noise, which changed Q2's size, RE and the S11 margin together. We chose
threshold_knee2 over threshold_share3, which has 0.03 dB more noise-figure
margin but only 0.03 dB of IIP3 margin, and over threshold_knee, whose noise
figure sits 0.004 dB from its row.

The aims of 0.5 dB of margin on IIP3, the noise figure and S11 with the
plates are not reached. Each attempt that bought one of them in the table
above paid for it in another, and the noise figure, 0.036 dB inside its row
on the schematic, carries none of the plate capacitance, which the model
puts at about 0.15 dB at the slow corner and 85 C (sink_threshold, model
with and without the plates). The extracted layout will therefore most
likely miss the noise figure unless the layout or the sizing finds it
more.

IIP3 with the delta-VBE cores
-----------------------------

Up to sink_supply the IIP3 row stayed out of reach with delta-VBE cores.
The attempts that bound it, one line each:

- ptat_reference, one PTAT core for every current (sizing/ptat_reference.toml):
  -8.67 dBm at slow, -40 C.
- plain_follower, the same currents with a plain follower
  (sizing/plain_follower.toml): -12.07 dBm at slow, -40 C.
- follower_drive, more Rdeg and a stronger pull-down
  (sizing/follower_drive.toml): -7.41 dBm at slow, -40 C, and the noise
  figure missed (4.89 dB).
- sink_law, the sink on a nearly flat core (sizing/sink_law.toml):
  -6.95 dBm at slow, -40 C.
- sink_headroom, that with the stronger pull-down, 0.6 mA of supply margin
  and 0.1 V more headroom (sizing/sink_headroom.toml): -5.90 dBm at slow,
  -40 C, with one mismatch sample of 300 above the supply row.
- sink_supply, that with 0.8 mA of supply margin (sizing/sink_supply.toml),
  the point committed before the threshold core: -6.23 dBm at slow, -40 C,
  every other row met.
- sink_headroom2 and sink_gain, less RL (sizing/sink_headroom2.toml,
  sizing/sink_gain.toml): -5.76 and -6.00 dBm at slow, -40 C, with the
  noise figure within 0.05 and 0.021 dB of its row.

What bounded it with those cores:

- At the slow corner and -40 C, Q1's current is fixed by S11 at the fast
  corner and -40 C and by the resistor corner's spread, under any law.
  Only more Rdeg raises Q1's IIP3 there, and every 8 ohm of it costs about
  0.6 dB of noise figure at slow and 85 C, where the margin is 0.12 dB.
- At the slow corner and 85 C, the follower's current is what the supply
  row leaves at the fast corner, less the resistor corner's spread, and the
  headroom bounds RL and so the follower's swing.
- The feasibility study of the plan met the row with sources trimmed for
  each corner. The drawn references here cannot be trimmed, and the plan's
  Budgets section put that cost at 1.7 to 2.2 dB at the slow corner.

Reproducing the notes
---------------------

Every attempt is rebuilt with ``make attempt ATTEMPT=sizing/NAME.toml``,
and ``python -m ishlay.sizing sizing/NAME.toml --out FILE`` prints its
report alone. The core laws above come from the sizing's core runs, which
its report prints for each core (slow -40 C, slow 85 C, fast 85 C). The
figures above were read from summary.txt of each attempt and from its
ip3 logs (build/attempts/NAME/sim-ip3-CORNER.log).
