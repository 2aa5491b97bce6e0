Primitives
==========

The primitives are drawn with laygo2 on our own SG13G2 technology. The
technology file and layer map in tech/ are generated from the kit's KLayout
layer properties, its routing layer map, the rule values that the kit's
PCell library carries and those of the kit's DRC deck, so a width, space or
via enclosure is never typed in by hand. The DRC deck's values give the
latch-up tie distance (LU.b), the pSD enclosure of a substrate tie's Activ
(pSD.c1) and the larger spaces beside wide metal lines (M1.e, Mn.e, M1.f,
Mn.f and TM2.bR), which the own checks read from the technology file. The
generator stops when the routing layers of the map do not alternate exactly
from Metal1, Via1 and Metal2 up to TopVia2 and TopMetal2, and on an entry of
the layer properties that is neither a layer nor a group or label without a
layer of its own. Placement uses a 5 nm grid. Each pair of adjacent metals
from Metal1 to TopMetal2 has a routing grid whose pitch is the metal's width
plus its space, with odd metals running horizontally.

Devices come from the kit's own PCells (library SG13_dev). A PCell is drawn
by ``klayout -zz`` into build/pcells, wrapped in a cell whose lower-left
corner is the origin, and imported into laygo2 as a native template with the
pins that the PCell labels. A PCell that raises, draws an empty cell, or draws
another emitter count or rppd body size than asked for stops the build.

hbt_array
---------

The array is a row of npn13G2 devices side by side, with the count and the
emitter count Nx as parameters (cells/primitives.toml). The built size is the
planned LNA's Q1, two devices with Nx = 10. Its base and emitter straps are
stacked up to strap_top (Metal4), a third parameter.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - C
     - Metal1
     - strap along the top edge of the emitters
   * - B
     - Metal1
     - strap along the bottom edge, stacked up to strap_top
   * - E
     - Metal2
     - strap over the emitter row, stacked up to strap_top
   * - VSS
     - Metal1
     - bottom substrate tie

The collector, base and emitter pins of the PCell are collinear from one
device to the next, so each strap is the PCell's own pin shape extended
across the gap between devices. The npn13G2 cell carries a closed ptap ring
without contacts. The generator reads that ring from the drawn PCell,
contacts its top and bottom sides with Metal1 ties and joins the two ties
through Metal2 over the ring's left and right sides at both ends of the row,
on the Metal1 and Metal2 routing grid. The tie rows sit on Metal1 tracks,
which sets the row's vertical offset of 240 nm.

The schematic writes one subcircuit instance for each device, because
ngspice can drop an m= on a subcircuit. The substrate node bn of every
device is VSS.

Stacked straps
~~~~~~~~~~~~~~

The base and emitter straps carry the LNA's signal current. Each ohm in the
base or emitter path of its common-base stage adds about 0.02 to the noise
factor from 50 ohm, and the plan allows 1 ohm on each path. Q1 has its base
on an AC ground through a bypass capacitor and its emitter fed from the
input. We judge both straps fed from one end, the worse of the two feeding
cases and the one of a strap reached from one side of the row. The straps
are stacked to stay well below the limit.

- The base's Metal1 grows from the PCell's 0.24 um pin down to the
  wide-line space (M1.e) above the lower substrate tie, 1.52 um in all.
- On every metal from Metal2 up to strap_top the base has a band from the
  row's bottom edge up to the wide-line space (Mn.e) below the emitter's
  Metal2, 2.305 um wide.
- On Metal3 up to strap_top the emitter has a band over its Metal2 strap,
  1.555 um wide. It stays off the collector strap, so the stack adds little
  collector-emitter capacitance.
- Vias on the routing grid of each level join the levels, with both pads
  inside both bands. No level has more than three rows, because the kit asks
  0.29 um between cuts in arrays of more than three rows and three columns
  (V1.b1, Vn.b1). The base has two rows of Via1 (the Metal1 tracks lie
  0.34 um apart) and three of Via2 and Via3, and the emitter three of Via2
  and Via3. The cuts stand every 0.41 um along the strap.

The bands follow the placed pins, the lower tie and the kit's rules, so they
stretch with the count, Nx and strap_top. They stay inside the devices'
outline, so the array keeps its area. The collector strap is not part of the
base or emitter path and is left as it was. Metal4 is the top of the stack
because Metal5 would lower the two one-end ceilings together by only
0.08 ohm (0.48 to 0.40 ohm), while Metal5 and the top metals stay free for
the LNA's wiring.

Strap resistance
~~~~~~~~~~~~~~~~

ishlay/measure/straps.py measures the straps of a drawn cell from its GDS
and the sheet and via resistances of the kit's typical ITF file
(libs.tech/parasitics/itf/sg13g2_typ.itf). ``make straps`` runs it on the
built array with the 1 ohm limit on B and E, and ``make checks`` runs
``make straps``. The check fails when the one-end ceiling of the base or the
emitter is 1 ohm or more.

- A strap is the shape under the net's label and the shapes on other metals
  joined to it through via cuts. A metal counts where it runs without a
  break. A metal whose shapes leave gaps along the strap (the emitter's
  Metal1 fingers) is left out, and so is every metal beyond it.
- The strap is cut into slices at every vertex between the ends of the
  labelled shape, and in each slice the metals that count are taken in
  parallel. Uniform taps on the labelled metal draw the current, fed from
  one end or from both ends at one potential. The figure is the mean drop
  over the taps per unit current, R/3 fed from one end and R/12 fed from
  both ends for a uniform strap.
- Joining the metals at every point can only lower that figure, so it is a
  floor. A ceiling adds what the cuts dissipate in one current pattern that
  the real network allows (each metal carries its share of the current and
  each via level passes the share of the metals beyond it), or takes the
  labelled metal alone where that is lower. The same via term applies to
  both feeding cases.

The method leaves out the contacts and the PCell's own wiring (the base
contacts, the emitter fingers and their Via1), and the device's internal
base and emitter resistance is the model's. The taps are spread along the
whole strap, also over the 4.7 um between two devices, where the real strap
has none. The sheet resistances are the typical DC values. At 6 GHz the skin
depth of the aluminium metals (above 1 um) is larger than the thickness of
Metal1 to Metal4 (0.42 to 0.49 um). The ceiling leaves out the spreading of the
current in the metals between cuts. tests/test_straps.py solves a ladder of
two metals joined by 2 to 200 cuts and finds it between floor and ceiling.

.. list-table:: Strap resistance of the built array (2 x Nx = 10), in ohm
   :header-rows: 1

   * - net
     - straps
     - metals
     - end to end
     - one end, floor / ceiling
     - both ends, floor / ceiling
   * - B
     - before
     - Metal1
     - 19.23
     - 6.41
     - 1.60
   * - B
     - stacked
     - Metal1 to Metal4
     - 0.454
     - 0.151 / 0.196
     - 0.038 / 0.082
   * - E
     - before
     - Metal2
     - 2.37
     - 0.79
     - 0.197
   * - E
     - stacked
     - Metal2 to Metal4
     - 0.803
     - 0.270 / 0.286
     - 0.069 / 0.086
   * - C
     - both
     - Metal1
     - 10.46
     - 3.49
     - 0.87

The stacked figures are from ``make straps`` on the array built by
``make build``. The earlier ones are from ``.venv/bin/python -m
ishlay.measure.straps build/gds/hbt_array.gds`` on the array built by
layout/hbt_array.py of commit 5a6698a, where a single metal makes floor and
ceiling equal. Fed from one end, the base and emitter ceilings add up to
0.48 ohm, about 0.01 on the noise factor, against 7.2 ohm before.

Signoff
~~~~~~~

``signoff run signoff/primitives.toml`` on the stacked array gave drc pass,
lvs pass (2 devices and 4 ports) and pex pass, with the area unchanged at
332.04 um2 (46.70 x 7.11 um). Magic extracts no wire resistance to an
npn13G2, so the extracted netlist and the noisepar bench see the stack's
capacitance only. The noisepar rows still pass (doc/noise_engine.rst), and
Gamma_opt turns by 1 to 7 degrees from 1 to 6 GHz (doc/noisepar.rst). The
wiring capacitance grew from 15.57 fF to 50.57 fF.

.. list-table:: Extracted wiring capacitance, in fF
   :header-rows: 1

   * - nodes
     - before
     - stacked
   * - B, E
     - 3.00
     - 27.23
   * - B, VSS
     - 2.32
     - 12.34
   * - E, VSS
     - 4.04
     - 4.49
   * - C, E
     - 3.08
     - 3.38
   * - C, VSS
     - 2.73
     - 2.73
   * - B, C
     - 0.41
     - 0.41

The earlier values are from ``signoff extract signoff/primitives.toml
hbt_array`` on the array of commit 5a6698a. At Q1 the base is an AC ground,
so the base-emitter capacitance loads the input. 27 fF is about 1 mS at
6 GHz, against the 20 mS of a 50 ohm input.

Besides the built size, the sizes 1 x Nx = 1, 3 x Nx = 4 and 4 x Nx = 10
with strap_top = Metal4, and 2 x Nx = 10 with Metal2 and with Metal5, passed
signoff's drc and lvs on 2026-12-24, each built in place of the default and
run with ``signoff run signoff/primitives.toml --only drc,lvs``. CI builds
and signs off the default size only.

guard_ring
----------

The ring is a closed ptap ring (Activ in pSD, contacts on its centre line,
Metal1 over the whole ring) around a clear box inside the ring's pSD. Its
size follows the cell that it encloses with a margin of 1 um, and the Activ
width is 0.5 um. The pSD encloses the ring's Activ by the kit's pSD.c1 on
both edges. The built ring encloses the hbt_array.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - VSS
     - Metal1
     - the whole ring

The ring holds no device, so signoff's lvs refuses its schematic and the own
ring check stands in (section Own checks). Its drc and pex results are in
section Results.

rppd_pair
---------

The pair is two matched rppd resistors, A and B, each made of equal segments
in series. The segments stand in one row with a dummy segment at each end,
and every segment, dummies included, is the kit's rppd PCell (SG13_dev) of
the same size. The built size is two segments of 3 x 13 um for each resistor,
the size of the hbt_mirror's emitter resistors. Segment width, length and
count, the tracks of each link and port and the height of the substrate tie
are parameters (cells/primitives.toml).

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - A1, A2
     - Metal1
     - ends of resistor A, on the outermost of the port's tracks below the row
   * - B1, B2
     - Metal1
     - ends of resistor B, beside A's ports
   * - VSS
     - Metal1
     - ptap1 substrate tie above the row, both ends of each dummy

With an odd segment count the second port of each resistor (A2, B2) lies on
tracks above the row instead, below the tie.

Placement
~~~~~~~~~

From left to right the row holds a dummy, A, B, B, A and a dummy. For more
segments the pattern A B B A repeats and is cut at twice the count, so three
segments give dummy, A, B, B, A, A, B, dummy. With an even count the
centroids of A and B coincide. With an odd count no order of one row can do
that, and this one leaves them 1/segments of a segment pitch apart, the least
possible. The generator and the schematic writer take the order from the
same function (ishlay.params.pair_order).

The segments are placed side by side on the placement grid with 0.42 um
between their outlines. That is the largest of the kit's SalBlock, EXTBlock
and pSD spaces (Sal.b, EXTB.b, pSD.b), which the technology file carries.
Abutted cells fail drc, because the PCell draws pSD and the heads of its
EXTBlock 20 nm inside its outline and so leaves 40 nm notches between
neighbours.

Routing
~~~~~~~

The rppd PCell labels no pins. ishlay/layout/rppd.py finds the two ends of a
segment as the Metal1 rectangles below and above its PolyRes body in the
drawn cell, checks that the body is exactly w x l, and gives the ends to
laygo2 as the pins bottom and top of a native template. Each end is
contacted by the same number of Via1 (three at the built size) on every
other Metal2 track of the Metal1 and Metal2 routing grid, because vias on
neighbouring tracks come closer than the Metal1 and Metal2 spaces. The row
sits with the centres of the lower ends on a Metal1 track. Where a track
misses the centre of an upper end, a Metal1 rectangle covers the end and its
via pads.

Every series link and every port has its own group of Metal1 tracks (three,
every other track) on its side of the row, joined to its ends by the Metal2
columns. Nets whose spans overlap are stacked outwards with the shortest
nearest the row, so A's link lies outside B's. A's and B's links pass the
same vias, and A's Metal1 is longer by two segment pitches. The dummies'
columns run from their lower ends through their upper ends to the tie.

The substrate tie is the kit's ptap1, as wide as the row, placed above the
outermost top track with its Metal1 centred on a track. The rppd body has no
N+, so the latch-up check runs with ``--no-n-plus`` on this cell (NO_N_PLUS in
the Makefile).

Schematic
~~~~~~~~~

cells/write_netlists.py writes one kit rppd instance for each segment, left
to right, with the dummies' both ends on VSS and no m=
(``XRA0 A1 A_1 VSS rppd w=3u l=9u b=0``). Magic's extraction names the
device the same way (``X1 net A1 VSS rppd l=9u w=3u b=0``). signoff's lvs
merges each resistor's series segments and drops the shorted dummies.

Segment size
~~~~~~~~~~~~

The width follows from the kit's mismatch model. The r3_cmc card of rppd
gives smm_rsh = 1.5 (in % um), smm_w = 0.01 and smm_l = 0.01 (in um^1.5),
and the model's Verilog-A source (libs.tech/verilog-a/r3_cmc/r3_cmc.va)
scales them with the body's area. The relative spreads of one segment are
smm_rsh / sqrt(W L) for the sheet resistance, smm_w / (W sqrt(L)) for the
width and smm_l / (L sqrt(W)) for the length, with W and L in um. For 3 x
13 um these are 0.24 %, 0.09 % and 0.04 %, and the sheet term dominates. At a
given resistance the length grows with the width, so all three terms fall as
the width grows, at the cost of area that grows with its square. A width of
3 um brings one 1150 ohm segment to about 0.26 % and keeps the head resistance
(2 rzspec / w) at 23 ohm, 2 % of the segment.

A Monte Carlo run with the kit's mismatch library confirms this:
``.venv/bin/python benches/rppd_mismatch.py --l-um 13`` (2,000 segments of
3 x 13 um, seed 1) gives 0.258 % one sigma, and the same run with
``--l-um 9`` gives 0.309 %. A resistor of two segments then spreads by about
0.18 %, and the difference of A and B by about 0.26 %. Note that the kit's mismatch library
draws its number of deviations as gauss(1, 1, 1), which is centred on 1, so
its samples centre about 0.2 % above the typical value (1147.6 against
1145.5 ohm at 3 x 13 um). Only their spread is used here.

Typical value
~~~~~~~~~~~~~

The hand value of one resistor is

   R = segments (rsh l / weff + 2 rzspec / w)

at b = 0, where the effective length is the drawn l. rsh is the parameter
rsh_rppd of section res_typ in the kit's cornerRES.lib (260 ohm). weff = w +
0.006 um, rzspec = 35e-6 ohm m and the effective length
leff = (b + 1) l + (2 / kappa weff + ps) b are read from the rppd subcircuit
of resistors_mod.lib. The built size gives 1147.75 ohm a segment and
2295.50 ohm a resistor (at 3 x 9 um the PCell's label prints the same
formula's 801.78 ohm).

tests/test_rppd_pair.py reads these values from the kit's files, runs the
pair bench on the committed schematic in ngspice with the typical resistor
models and holds each resistor within 1 % of the hand value. ngspice gives
2291.0 ohm, 0.20 % lower, because r3_cmc adds the card's width offset
xw = 0.006 um once more to the width that the subcircuit passes it. With
w + 0.012 um as the width the hand value matches to better than 2e-5, and
the test holds that too.

Besides the built size, three segments of 3 x 9 um for each resistor passed
signoff's drc, lvs (8 devices and 5 ports) and pex, before the segment length
became 13 um, built with ``layout/rppd_pair.py
--segments 3`` into a separate folder and run with a configuration that
names only that cell. tests/test_rppd_pair.py checks for two and three
segments that the layout and the schematic agree on segment count, w, l and
order, reading the layout's order from its wiring.

The configuration extracts capacitance only, so the wiring's resistance is
not in the bench's values. A trial with ``parasitics = "rc"`` for this cell
with 3 x 9 um segments, in a configuration outside the repository, gave R_A = 1626.3 ohm and
R_B = 1624.2 ohm in the pair bench. The wiring adds about 24 ohm to each
resistor, and B reads 0.13 % below A, because A's link is longer. Six tracks
for each link in place of three moved that only to -0.12 %.

hbt_mirror
----------

The mirror is a 1:N current mirror of npn13G2 devices of one unit size with
emitter degeneration. A reference device and N output devices stand in one
row, each with its own emitter resistor of one rppd segment, and a dummy
device with a dummy resistor stands at each end of the row. The built size
is N = 14 with Nx = 1 (le = 0.9 um, we = 0.07 um, the hbt_array's emitter)
and resistors of 3 x 13 um, the segment of the rppd_pair. Every active
device is designed for 0.25 mA. The ratio, Nx, the resistor size, the design
current and the current margin are parameters (cells/primitives.toml,
section hbt_mirror). The ratio must be even, so that the reference sits in
the middle.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - IREF
     - Metal3
     - collector of the reference, on its own line above the IOUT bus
   * - IOUT
     - Metal3
     - one line above the row, joining the output collectors
   * - BASE
     - Metal1
     - strap through the base pins of the reference and the outputs
   * - VSS
     - Metal3
     - strap over the lower ends of the resistors, where the return current
       leaves

The closed ptap guard ring around the devices and resistors is on VSS too,
and a VSS label on its Metal1 serves the ring check. The level above must
take VSS from the strap, because the ring's Metal1 is not sized for the
return current.

Placement
~~~~~~~~~

From left to right the row holds a dummy, N/2 outputs, the reference, N/2
outputs and a dummy. The generator and the schematic writer take this order
from the same function (ishlay.params.mirror_order). The devices abut at
their own width (6.7 um for Nx = 1), as in the hbt_array. The row's vertical
offset puts the collector vias on a Metal1 track.

The resistors form a second row below the devices at the same pitch, one
centred under each device, drawn with ishlay/layout/rppd.py as in the
rppd_pair. Their outlines keep at least the rppd_pair's row gap of 0.42 um
from the devices, and the centres of their lower ends lie on a Metal1 track.
The generator stops when a resistor cell and that gap do not fit into the
device pitch.

The guard ring is the ring of the guard_ring cell (ishlay/layout/ring.py),
with the Activ width of that cell's parameters. Its pSD keeps at least the
same 0.42 um from the devices and the resistors, and its top and bottom
sides are centred on Metal1 tracks for the vias that land on them.
The devices' own Activ rings are left without contacts. The collector N+ of
every device lies 7.5 um below the ring's top side, well inside the kit's
latch-up distance of 20 um, so the own latch-up check passes on the ring
alone. The ring check runs on the cell by itself (an entry without a second
part in RING_CHECKS of the Makefile).

Routing
~~~~~~~

Every device and its resistor are joined by vertical Metal2 columns on the
Metal1 and Metal2 routing grid. The columns are every other Metal2 track
whose line lies on the emitter's Metal2 and whose via lies on the collector
pin, the base pin and both resistor ends, and each device takes the same
number of them nearest its emitter's centre (two at the built size).

- Emitters go down. The columns start inside the emitter's Metal2 of the
  PCell and end with a Via1 on the resistor's upper end.
- Resistors return their current through the VSS strap. Each column of an
  active device takes a Via1 on the resistor's lower end and runs up over
  the resistor to the top of the strap, with a Via2 on every other track
  that the strap covers (five at the built size). The strap's lowest via
  keeps the Metal2 space from the pads of the Via1 below it.
- Only the reference's columns go on down to the ring's bottom side, with a
  Via1 on it. The strap and the ring therefore meet at one place and form
  no loop, so none of the return current flows through the ring's Metal1.
- Collectors go up. The collector vias sit on the lowest Metal1 track at
  which the lower end of their Metal2 column keeps the Metal2 space to the
  emitter's Metal2. A Metal1 cover joins the collector pin and the via pads,
  because the pads are taller than the collector pin at Nx = 1. The output
  columns end on the IOUT bus, one Metal3 line with a Via2 on every other
  track that it covers (three at the built size). The reference's columns
  cross the IOUT bus without a via and end with a Via2 on the IREF line.
- The base pins are collinear, so the BASE strap is the pin extended from
  the first output to the last, through the reference. It ends before the
  dummies.
- A dummy's columns run from the ring's bottom side through both ends of its
  resistor, through a Via1 on its base pin and up into its emitter, and its
  collector columns go up to the ring's top side. Every terminal of a dummy
  is on VSS in this way, wherever it stands in the row.

Where a via's pad stands out of a resistor end or the base pin, a Metal1
rectangle covers both, as in the rppd_pair.

The Metal3 lines are drawn on copies of the Metal2 and Metal3 routing grid
whose horizontal lines have the width that the current needs
(ishlay.layout.tech.widened), so they lie on the grid's tracks. The IOUT bus
and the strap are wider than the 0.39 um of the kit's Mn.e, so the IREF line
keeps the wide-line space of 0.24 um from the bus, measured from its via
pads. At the built size it stands 0.57 um away.

Current paths
~~~~~~~~~~~~~

Every path is sized for the current that it carries at the design current
times a margin of 2, so that it carries at most half of the kit's
electromigration limit. The base current (about 0.4 uA a device at the kit's
typical beta of 650) is left out, and the emitter current is taken equal to
the collector current. The dummies carry no current. The mirror bench drives
0.25 mA into IREF, and tests/test_hbt_mirror.py holds the bench's current at
or below the design current.

The limits are those of the kit's process specification
(SG13G2_os_process_spec.pdf in libs.doc/doc of the kit, section 2.15
Maximum Current Densities and section 2.8 Rppd) for 11 years at 105 C.
The kit's rule decks do not carry them, so ishlay/electromigration.py holds
them once, under their names in the specification.

.. list-table::
   :header-rows: 1

   * - limit
     - value
   * - IMAXM1, JMAXM1 (Metal1)
     - 0.36 mA up to 0.36 um wide, 1 mA/um above
   * - IMAXM2 to IMAXM5, JMAXM2 to JMAXM5 (Metal2 to Metal5)
     - 0.6 mA from 0.2 to 0.3 um wide, 2 mA/um above
   * - JMAXVIA1, JMAXVIA2
     - 0.4 mA a via
   * - JMAXCNT
     - 0.3 mA a contact
   * - IMRPPD
     - 1.2 mA for each um of the rppd's width

The generator computes the width of each Metal3 line from its current and
the limit, rounded up to 10 nm, so the bus and the strap grow with the
ratio. It computes the Via1 and Via2 needed by each device from the device
current and stops when its columns cannot carry that current through their
Metal2, Via1 and Via2, or when its resistor is too narrow. At the built size
the paths are these.

.. list-table::
   :header-rows: 1

   * - path
     - current
     - drawn
     - limit
     - margin
   * - IOUT bus, Metal3
     - 3.5 mA (N x 0.25 mA)
     - 3.5 um
     - 7.0 mA
     - 2.0
   * - VSS strap, Metal3
     - 3.75 mA ((N + 1) x 0.25 mA)
     - 3.75 um
     - 7.5 mA
     - 2.0
   * - IREF line, Metal3
     - 0.25 mA
     - 0.2 um
     - 0.6 mA
     - 2.4
   * - Metal2 columns of a device (emitter, collector, resistor foot)
     - 0.25 mA
     - two of 0.2 um
     - 1.2 mA
     - 4.8
   * - Via1 on the collector, on the resistor's upper end and on its lower
       end
     - 0.25 mA
     - two at each
     - 0.8 mA
     - 3.2
   * - Via2 of an output on the IOUT bus
     - 0.25 mA
     - six
     - 2.4 mA
     - 9.6
   * - Via2 of the reference on the IREF line
     - 0.25 mA
     - two
     - 0.8 mA
     - 3.2
   * - Via2 of an active device on the VSS strap
     - 0.25 mA
     - ten
     - 4.0 mA
     - 16
   * - rppd body, metal to body
     - 0.25 mA
     - 3 um wide
     - 3.6 mA
     - 14.4
   * - ring's Metal1
     - none of the return current
     - 0.46 um
     - 0.46 mA
     -

A ratio of 6 gives an IOUT bus of 1.5 um and a strap of 1.75 um. The
generator draws a ratio of 40 with 10 um and 10.25 um, a size that has not
been through drc.

The PCells' own stacks are the kit's and are not resized. The npn13G2 joins
its emitter to its Metal2 through eight Via1 at Nx = 1 (3.2 mA), and its
NPN13G2_ICMAX is 3.5 mA for one emitter of 0.07 x 0.9 um. Its collector and
the rppd's heads are each contacted by one bar contact, for which the
specification gives no limit of its own (JMAXCNT is given for a square
contact). Inside a Metal1 cover the current flows sideways from the contact
bar to the two vias, less than 0.1 mA at any point, well under the 0.36 mA
of a narrow Metal1 line.

tests/test_hbt_mirror.py reads the built layout at the committed size, at a
ratio of 6 and at a ratio of 2 with Nx = 4. It checks that the IOUT bus and
the strap carry their currents with the margin, that every active device
has enough Via1 and Via2 on each path, and that the strap meets the ring
below the reference only.

Wire resistance
~~~~~~~~~~~~~~~

signoff extracts this cell with wire resistance (``parasitics = "rc"`` in
its [[cell]] entry of signoff/primitives.toml), because the resistance of
the return path shifts the ratio. Magic gives the wires to an npn13G2 no
resistance, so the collector wiring and the IOUT bus are extracted with
capacitance only. The emitter columns, the resistor feet, the strap and the
ring are extracted with their resistance. In the run ``signoff run
signoff/primitives.toml --only drc,lvs,pex -v --out build/signoff-mirror-em``
the extracted netlist holds 146 wire resistors, and each emitter column
comes to 8.3 ohm, alike for every device. The vias weigh most in each
foot's path to VSS, at the specification's 9 ohm a via (RVIA1, RVIA2).

The strap carries the return current along the row to the VSS label above
the reference, so the outputs' feet stand slightly higher than the
reference's and the outputs run a little below the ratio. The mirror bench
``signoff sim signoff/primitives.toml mirror --corner tt --out
build/signoff-mirror-em-sim`` gave a ratio deviation of -0.43 % at 27 C on
the rc netlist. On a capacitance-only netlist (the same command with a copy
of the configuration without the [[cell]] entry, run
build/signoff-mirror-em-sim-c) it gives -0.19 %, and with the former return
through the ring's Metal1 the rc netlist gave -0.78 % (run
build/signoff-mirror-em-before-rc). A wider strap would lower the difference
further at no cost in area, because the strap lies over the resistors.

Degeneration and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's npn13G2 mismatch scales the device area of every instance by a
gauss of 10 % one sigma, whatever its Nx, so larger devices do not match
better and the emitter resistors must carry the matching. The ratio's spread
is set mostly by the single reference device, because the fourteen outputs
average theirs. Against that stands the sink's headroom. In the LNA the
sink's collector sits at 0.61 V at slow and -40 C.

We chose a drop of about 0.29 V at 0.25 mA (3 x 13 um of rppd, 1146 ohm
typical). ``.venv/bin/python benches/mirror_study.py`` on the schematic
(seed 1) gave the following. The saturation edge is the lowest output
voltage above which the ratio error stays within 0.5 % of its straight line
through 0.88 V and 1.3 V.

.. list-table::
   :header-rows: 1

   * - corner
     - emitter drop
     - VCE at 0.6 V
     - saturation edge
     - margin at 0.6 V
   * - slow, -40 C
     - 0.312 V
     - 0.288 V
     - 0.41 V
     - 0.19 V
   * - tt, 27 C
     - 0.287 V
     - 0.313 V
     - 0.41 V
     - 0.19 V
   * - fast, 85 C
     - 0.261 V
     - 0.339 V
     - 0.40 V
     - 0.20 V

The same run gave 1.157 % one sigma for the ratio over 1,000 mismatch
samples at tt and 27 C, and signoff's 20 samples read 1.289 % (Results). A
drop of 0.2 V (3 x 9 um) read 1.57 % over 200 samples in a trial of the same
deck that is not kept, too close to the 2 % row for a 20-sample estimate.
tests/test_mirror_study.py holds the emitter drop to the unit current times
the hand value of the resistor within 2 %.

Mirror bench
~~~~~~~~~~~~

benches/mirror.sp feeds an ideal 0.25 mA into IREF, holds IOUT at 0.6 V,
0.88 V and 1.3 V, and prints mirror.ratio_error_pct (the larger magnitude of
Iout / (N Iref) - 1 at 0.6 V and 1.3 V) and mirror.ratio_deviation_pct (the
signed error at 0.88 V, one value a mismatch sample). N, the current and the
voltages come from cells/primitives.toml through cells/mirror_params.spice,
which the schematic writer generates. The bases are fed by an ideal unity
buffer from IREF, so that the rows judge the drawn ratio.

- A direct diode connection would draw the base currents of fifteen devices
  from the reference. tests/test_mirror_hand.py runs the bench that way at tt
  and 27 C on the schematic and holds its error at 0.6 V within 0.3 % of the
  hand value (1 + Vout / VAF) / (1 + VB / VAF) / (1 + (N + 1) / beta) - 1,
  with beta and VAF from op runs of one unit at the same base voltage. Both
  read about -2.3 % (beta 782, VAF 120 V).
- The LNA's bias must therefore supply the sink's base current from
  elsewhere. A trial with an npn13G2 beta helper from a 2.5 V supply in
  place of the ideal buffer (a deck not kept in the project) read -1.3 to
  -1.6 %, because the helper lifts the reference's collector by one VBE and
  self-heating then warms the reference more than the outputs.
- tests/test_mirror_bench.py runs the deck on an ideal stand-in with known
  errors, in both orders at the two voltages and just past 2 %.

One extracted mirror run takes about 0.2 s. ``signoff sim
signoff/primitives.toml mirror --corner tt`` (3 temperatures and 20 samples)
took 7.2 s on one core, extraction included.

Schematic
~~~~~~~~~

cells/write_netlists.py writes each device with its resistor, left to right
(``XQ0 IOUT BASE E0 VSS npn13G2 Nx=1 le=0.9u we=0.07u`` and
``XR0 E0 VSS VSS rppd w=3u l=13u b=0``). The reference is XQR with XRR on its
emitter node ER, and the dummies XQD and XRD have every terminal on VSS.
The substrate node of every device is VSS.

tests/test_hbt_mirror.py builds the cell at the committed size, at a ratio
of 6 with Nx = 1 and at a ratio of 2 with Nx = 4. For each it reads the
layout's wiring (which net each collector, base, emitter and resistor end
lies on) and checks that the layout and the schematic agree on the order,
the device count, Nx and the resistor size.

The planted fault tests/faults/mirror_half_ratio.patch puts the collector
of every second output device on VSS, in the generator and in the schematic
writer alike. Layout and schematic then still agree, while only seven of the
fourteen outputs feed IOUT.

cmim_array
----------

The array is a capacitor of equal cap_cmim units in parallel, in rows and
columns. Every unit is the kit's cmim PCell (SG13_dev), whose bottom plate is
on Metal5 and whose top plate is on TopMetal1 with Vmim cuts. The bottom
plates are joined on Metal5 and the top plates on TopMetal1. The built size
is the planned LNA's base bypass, 3 x 3 units of 29 x 29 um, 11.40 pF
typical by hand. Rows, columns, the unit's w and l, the strap width and the
height of the substrate tie are parameters (cells/primitives.toml), read
through ishlay.params.cmim_array.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - TOP
     - TopMetal1
     - bus above the array, joined to every top plate
   * - BOT
     - Metal5
     - bus below the array, joined to every bottom plate
   * - VSS
     - Metal1
     - ptap1 substrate tie below the BOT bus

VSS is a port of its own and not joined to BOT inside the cell. The plates,
straps and buses couple to the substrate (77 fF from BOT and 21 fF from TOP
in the capacitance-only extraction below), and the extraction needs a named
node for that coupling. The base bypass has BOT on ground, where the level
above joins BOT and VSS, while the LNA's output coupling capacitor has
neither plate there. The cell has no N+ and no ring, so the
latch-up check runs with ``--no-n-plus`` (NO_N_PLUS in the Makefile) and the
ring check does not apply.

Size
~~~~

The hand value of the array is

   C = rows columns (CJ w l + 2 CJSW (w + l))

with w and l in um. Both coefficients belong to the model cmim_core of the
kit's capacitors_mod.lib. CJSW = 40e-18 F/um is given on its ``.model``
line, and CJ is the parameter cap_carea, which cornerCAP.lib sets to
1.5e-15 F/um2 in section cap_typ, 1.1 times that in cap_wcs (slow corner)
and 0.9 times that in cap_bcs (fast corner). The subcircuit cap_cmim passes
``l=l/sf w=w/sf`` with sf = 1e-6 and ``scale=1`` to cmim_core, so the
coefficients apply per um2 and per um. It adds a series resistor R1 of
55 mohm for each unit.

We size the array for at least 10 pF at every corner, so the typical value
must be at least 11.1 pF. The perimeter term is 0.37 % of a 29 um unit, so
the MIM area sets the value and the unit size mostly sets how much area the
gaps take. The unit is kept within these limits.

- The kit's MIM.a (1.14 um, also the PCell's cmim_minLW) and MIM.f and MIM.g
  (1.3 to 5625 um2 of MIM for one device), which ishlay.params.cmim_array
  enforces. The kit states a model range of 7 to 75 um for cap_rfcmim of
  the same dielectric and none for cap_cmim, and 29 um lies inside it.
- The Metal5 plate (w + 1.2 um) stays below 35 x 35 um, above which the
  kit's Slt.i asks a metal plate for slits.
- The array's 7569 um2 of MIM is 4.3 % of the MIM area that MIM.gR
  recommends for a whole chip. ishlay.params.cmim_array refuses an array
  above MIM.gR.

With nine equal square units, 29 um is the smallest size that holds 10 pF at
the fast corner (10.26 pF by hand, against 9.57 pF for 28 um). A 3 x 3 array
is square and has fewer gaps than a 3 x 4 array of 25 um units, which also
holds 10 pF at the fast corner.

Placement
~~~~~~~~~

The units are placed on the placement grid, each at the lower-right corner
of its left neighbour plus the gap, and each row at the upper-left corner of
the row below plus the gap. The gap of 0.6 um between the bottom plates is
the kit's Mn.f space beside Metal5 wider than 10 um, which the generator
takes from the technology file. The top plates then stand 1.82 um apart
(TM1.b asks for 1.64 um) and the MIM areas 1.8 um apart (MIM.b asks for
0.6 um). The centre of the first unit lies on a TopMetal1 track both ways.

Routing
~~~~~~~

Both nets are routed on copies of the routing grid routing_Metal5_TopMetal1
that draw one of its layers in both directions, Metal5 on its own 0.41 um
tracks and TopMetal1 on its own 3.28 um tracks (ishlay.layout.cmim.plane).
Each net has a strap of 10 um along every row and every column, through the
centres of the units on the tracks nearest them, and lies on its own plates
wherever it crosses a unit. The TopMetal1 column straps run up to the TOP
bus and the Metal5 column straps down to the BOT bus. The buses are as wide
as the straps.

- The TOP bus lies on the first TopMetal1 track whose line keeps the
  TopMetal1 space of 1.64 um from the top plates (4.19 um at the built size,
  because of the coarse track pitch).
- The BOT bus lies on the first Metal5 track whose line keeps the 0.6 um of
  Mn.f from the bottom plates (0.81 um at the built size).
- The substrate tie is the kit's ptap1, as wide as the array, with its
  Metal1 centred on a Metal1 track and its outline below the BOT bus.

The generator stops when a strap on its track would leave its plates. At
the built size the plates face each other across the gaps exactly at the
Mn.f space, so the own wide-line check passes this cell at its limit.

The strap width sets the quality factor, because the plates and straps of
Metal5 (88 mohm a square in the kit's process specification) weigh most in
the series resistance. Trial builds with other strap widths, run with the
cap bench at tt on the extraction with wire resistance (runs not kept), gave
a Q at 6 GHz of 43 for 5 um, 95 for 20 um and 106 for 29 um, against 65 for
10 um. We chose 10 um, which keeps the buses low.

Schematic
~~~~~~~~~

cells/write_netlists.py writes one kit cap_cmim instance for each unit, row
by row from the lowest, top plate first and no m=
(``XC0_0 TOP BOT cap_cmim w=29u l=29u``). Magic's extraction names the
device the same way (``X0 TOP BOT cap_cmim l=29u w=29u``). signoff's lvs
merges the parallel units and compares their total MIM area (7569 um2), so
tests/test_cmim_array.py holds the unit count and size. It builds the cell
at the committed size and at 2 x 4 units of 20 x 15 um, reads the MIM of
every unit and the nets of both its plates from the layout's straps and
labels, and checks that layout and schematic agree.

The planted fault tests/faults/cmim_unit_open.patch leaves the unit in the
lowest row and the first column out of the TopMetal1 straps, so its top
plate is joined to nothing.

Cap bench
~~~~~~~~~

benches/cap.sp drives TOP from an ac source with BOT and VSS on ground and
takes the admittance Y = I / V that the source sees into TOP. It prints
cap.c_pf = Im(Y) / (2 pi f) at 1 GHz and cap.q_6ghz = Im(Y) / Re(Y) at
6 GHz. The figures therefore include the wiring capacitance from TOP to
VSS, and BOT's coupling to the substrate is shorted. The specification has
no row for the capacitor, so signoff/primitives.toml adds two rows of our
own on the extracted cell at every corner. bypass_c holds cap.c_pf at
10 pF or more, the plan's least base bypass, and bypass_q prints
cap.q_6ghz as a stretch row that gates nothing.

tests/test_cmim_array.py reads the two coefficients from the kit's files,
runs the bench on the committed schematic with the kit's typical capacitor
models and holds the capacitance within 2 % of the hand value. ngspice gives
11.3953 pF against 11.3953 pF by hand (4e-6 apart), and a Q of
381 from the units' series resistors alone.

Sign-off results
~~~~~~~~~~~~~~~~

The primitives run of section Results gave drc pass, lvs pass (9 devices and 3 ports), pex pass with wire resistance
(132.2 fF and 46 resistors of wiring) and an area of 10768 um2
(91.8 x 117.3 um). It caught the fault cmim_unit_open in lvs:cmim_array,
which found the open unit's top plate as a net of its own. Its rows
bypass_c and bypass_q gave the following.

.. list-table::
   :header-rows: 1

   * - corner
     - hand value
     - cap.c_pf
     - cap.q_6ghz
   * - tt
     - 11.395 pF
     - 11.450 pF
     - 65.1
   * - slow (cap_wcs)
     - 12.531 pF
     - 12.586 pF
     - 59.2
   * - fast (cap_bcs)
     - 10.260 pF
     - 10.315 pF
     - 72.3

The 55 fF above the hand value are the extracted wiring from TOP to BOT
(35 fF) and from TOP to VSS (21 fF). At 6 GHz a Q of 65 is a series
resistance of 36 mohm, of which the units' own resistors give 6 mohm. The
same bench at tt on a capacitance-only extraction (a copy of the
configuration without the cell's [[cell]] entry, run
build/signoff-cap-c) gave 11.451 pF and a Q of 383.

shielded_strip
--------------

The strip is a signal line on TopMetal2 over a Metal1 shield, with a
TopMetal2 side line on each side of it at the gap. Via stacks from Metal1 up
to TopMetal2 under both side lines tie the shield and the side lines into one
VSS net, so the line sees ground below it and beside it. The built size is a
line of 200 um, 8 um wide, with gaps of 6.5 um, side lines of 3 um and a
shield that reaches 1 um beyond the outer edges of the side lines (29 um in
all). Length, widths, gap and overlap are parameters (cells/primitives.toml,
section shielded_strip).

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - SIG
     - TopMetal2
     - a square pin at each end of the line (x = 0 and x = length), as wide
       as the line
   * - VSS
     - TopMetal2
     - the whole of each side line, joined to the shield below

The two ends of the line are one net to LVS and to the extraction, so they
are one port SIG with a pin at each end, as in the plan's table of
primitives (architecture, section Primitives). The level above joins each
end to its own neighbour, for example the RFIN pad at one end and the input
coupling capacitor at the other, and both lie on its net RFIN. The cell
holds no device. A first version named the two ends SIG_A and SIG_B, and
signoff's pex refused it with 'the ports SIG_A and SIG_B are shorted',
because a subcircuit's ports are distinct unless an ideal element joins them.

Layout
~~~~~~

layout/shielded_strip.py works on the TopMetal1 and TopMetal2 routing grid,
where TopMetal2 runs horizontally, and on the Metal1 and Metal2 grid for the
shield.

- Placement. The via stacks (ishlay/layout/stack.py) hold 2 x 2 cuts of Via1
  to Via4 and single TopVia1 and TopVia2 cuts, with a square pad on every
  metal. They stand on the tracks of the side lines, in TopMetal1 columns
  that keep the TopMetal1 space between neighbouring pads, centred between
  the line's ends. The built cell has 30 stacks a side at a pitch of 6.56 um.
- Routing. The signal line lies on track 0 of the TopMetal2 grid, widened to
  the signal width and cut to run from x = 0 to the length exactly. Each side
  line is centred on the first track that leaves it its least width beyond
  the gap, and it is drawn wider where that track lies further out (exactly
  3 um at the built size, centred 12 um from the line). The shield lies on
  track 0 of the Metal1 grid.
- Pins and export as in the other cells, with the labels on the TopMetal2
  text purpose.

The generator stops when the signal line is narrower than TopMetal2 may be
(TM2.a), when the gap is below the space that the technology file gives
beside TopMetal2 of that width (5 um beside lines wider than 5 um, TM2.bR,
applied whatever the length), when a side line cannot hold the stack's
TopMetal2 pad, and when the shield would be wider than the kit's Slt.c
(30 um), above which Metal1 needs slits. tests/test_strip.py runs each of
these.

Sizing
~~~~~~

ishlay/strip.py reads the layer stack from the kit's ITF file
(libs.tech/parasitics/itf/sg13g2_typ.itf), which lists it from the top down.
A conductor's bottom is the bottom of the dielectric listed just above it.
The values between Metal1 and TopMetal2 are these.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - from
   * - top of Metal1 to the bottom of TopMetal2 (h)
     - 9.73 um
     - ox1 to oxTopMetal1, less Metal1's 0.42 um
   * - permittivity between them
     - 4.1
     - every layer of that range, taken in series
   * - TopMetal2 thickness (t)
     - 3.0 um
     - CONDUCTOR TopMetal2
   * - above TopMetal2
     - 3.0 um of oxide (4.1), 0.4 um of nitride (6.6), air
     - oxTopMetal2, nitTop, air

The hand formulas are these.

- The capacitance is C = eps0 eps_eff F, where F is the shape factor of a
  line over a plane between two neighbours of Sakurai and Tamaru (Simple
  formulas for two- and three-dimensional capacitances, IEEE Transactions on
  Electron Devices, 1983), the parallel plate, the fringe and the coupling to
  each side line. eps_eff is the microstrip's effective permittivity with air
  above the line (Pozar, Microwave Engineering, section 3.8, equation 3.195).
- The inductance is L = 1 / (c^2 C_air), with C_air of a conductor-backed
  coplanar waveguide in air by conformal mapping (Simons, Coplanar Waveguide
  Circuits, Components, and Systems, the conductor-backed waveguide) plus
  both slot walls as parallel plates of the line's thickness.
- Z0 = sqrt(L / C).

The second calculation is benches/strip_field.py, a finite-difference
solution of Laplace's equation over half of the cross-section. Metal1 is the
ground plane, the side lines are held at 0 V, the ITF's layers over
TopMetal2 are kept, and the domain reaches 60 um beyond the side line and
above Metal1. The same solution in vacuum gives L. ``.venv/bin/python
benches/strip_field.py --step-um 0.25`` took about 2 s.

.. list-table:: The built size, 8 um wide with gaps of 6.5 um
   :header-rows: 1

   * - method
     - C
     - L
     - Z0
     - eps_eff
   * - hand formulas
     - 0.1011 fF/um
     - 0.3100 pH/um
     - 55.4 ohm
     - 2.94
   * - field solution, 0.25 um steps
     - 0.1214 fF/um
     - 0.3048 pH/um
     - 50.1 ohm
     - 3.33
   * - Magic's extraction with the hand L (see Strip bench)
     - 0.1057 fF/um
     - 0.3100 pH/um
     - 54.2 ohm
     -

We size the line by the field solution, which gives 50.1 ohm at 8 um and
6.5 um. The hand capacitance reads 17 % below it, because Pozar's effective
permittivity assumes air over the line, while the ITF covers the line with
3 um of oxide and nitride (eps_eff 2.94 against the field's 3.33). The
inductances agree within 2 %. tests/test_strip.py holds the hand capacitance
within 20 % of the field solution and the field solution's inductance within
5 % of the hand value at the built size. It also checks the ITF reading on
the kit's file and on a small drawn file, a garbled or missing ITF, and a
hand-calculated point of each formula (the shape factor at the built size,
the parallel-plate limits of C and L, eps_eff at w = 12 h).

Strip bench
~~~~~~~~~~~

benches/strip.sp drives SIG with 1 V of ac at 1 GHz against VSS on the
extracted cell and prints strip.c_ff_per_um, the imaginary part of the
current over 2 pi f and the length. The length comes from
cells/primitives.toml through cells/strip_params.spice, which the schematic
writer generates. The specification has no row for the strip, so
signoff/primitives.toml adds the stretch row strip_c, which prints the
figure at every corner and gates nothing. The extraction holds capacitance
only, and it is the same at every corner.

benches/strip_z0.py (``make strip-z0``) runs the same deck in ngspice on the
extracted netlist of the last signoff run
(build/signoff/primitives/netlists/shielded_strip.spice) and prints the
capacitance, the hand capacitance, the hand inductance and Z0 from the
extracted capacitance and the hand inductance. With
``--hand-tolerance-pct 20``, as ``make strip-z0`` calls it, it fails when
the extracted capacitance lies more than 20 % from the hand value, which
catches a factor of 2 or a missing shield. .ci/run runs ``make strip-z0``
after the signoff run and fails when it fails. With ``--c-ff-per-um`` the
script takes a capacitance instead of a netlist. tests/test_strip.py runs it
just inside and just past 20 % on both sides, on a netlist of one known
capacitor, and on a missing and a garbled netlist.

Magic finds 20.63 fF from the line to VSS and 0.50 fF from the line to the
substrate, 0.1057 fF/um in all, which is 4.5 % above the hand value and
13 % below the field solution. The remaining 245 fF of the cell's wiring
lie between VSS and the substrate.

Own check
~~~~~~~~~

signoff's lvs refuses a schematic without a device, so the strip check
(ishlay/checks/strip.py, ``make check-strip``, run by ``make checks``) stands
in for the strip's wiring. It takes the merged pieces of every metal from
Metal1 to TopMetal2 and joins two pieces where a via cut lands on both. It
then requires the following.

- SIG and VSS labels on the text purpose of a metal, each on a drawn shape
  of that metal, and at least two SIG labels, one for each end of the line.
- Every SIG label on one net, and no VSS label on that net.
- Every piece of every metal on SIG or VSS. A line broken beyond its pins
  leaves a floating piece, so this finds an open line that the labels alone
  would miss.
- Metal1 under the signal line, all of it on VSS, covering the whole of the
  signal line's TopMetal2.
- Every VSS label on the shield's net, so each side line is joined to the
  shield.

A missing or unreadable layout, an unknown cell, an unknown kit or a layer
missing from the layer map stops the check with exit code 2, and a layout
without Metal1 or TopMetal2 fails. tests/test_strip_check.py runs the check
on the built cell and on drawn strips of 50 um with an open line, a line
broken beyond both of its pins, a single SIG pin, the shield
shorted to the line by a via stack, each label missing, one side line
without stacks, no stacks at all, a shield cut across, no shield and a label
beside its metal, and on a garbled and an empty file.

The latch-up check runs with ``--no-n-plus`` (NO_N_PLUS in the Makefile),
because the strip holds no N+. The wide-line check passes. The ring check
does not apply, because the strip has no ptap ring and no device.

The planted fault tests/faults/shield_open.patch leaves the via stacks out
of the generator, so the shield floats and neither side line reaches it. Its
[[fault]] entry builds with ``make layouts`` and runs ``make check-strip``,
which must print "is not joined to VSS".

Sign-off results
~~~~~~~~~~~~~~~~

The primitives run of section Results gave the following for this cell.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, 5800 um2 (200 x 29 um)
   * - lvs
     - open, 'the schematic holds no device' (tool row in signoff/pending)
   * - pex
     - pass, 266.6 fF of wiring, capacitance only
   * - strip_c (own stretch row)
     - 0.10567 fF/um at tt, slow and fast
   * - faults
     - shield_open caught, the command exited with 2 and printed 'is not
       joined to VSS'

``make strip-z0`` after that run gave 0.10567 fF/um, 4.5 % from the hand
value of 0.10109 fF/um, and Z0 = 54.2 ohm with the hand inductance of
0.3100 pH/um. ``make checks`` on the same build passed the strip check
(one signal net, one VSS net, one shield net), the latch-up check and the
wide-line check.

Own checks
----------

Three checks of our own run on the built layouts (``make checks``). They
take layer numbers from the layer map and rule values from the technology
file in tech/, and they read lengths through the layout's database unit. A
check that finds nothing to judge fails, unless the call says that the cell
legitimately has none (``--no-n-plus``, ``--no-devices``). ``make checks``
also runs the strap resistance check of the hbt_array (``make straps``).

- The ring check looks for a closed ptap (Activ in pSD, outside NWell) with
  a closed Metal1 loop over it that goes round the ptap's hole and has
  contacts under it. Every Metal1 loop over a ptap is tried, not just one.
  The inside of a ring is the ptap's own hole, so a device on the ptap is
  outside. Devices are the markers that the kit's PCells draw for the
  devices the project uses (EmWind and TRANS of the npn13G2, GatPoly on
  Activ of the MOS devices, PolyRes of rppd, rhigh and rsil, RES of rsil,
  MIM of cap_cmim). A ring passes when it encloses every device and a VSS
  label on the Metal1 text purpose (8/25, the only Metal1 label layer that
  the kit's LVS reads) lies on the Metal1 connected to it, also where that
  Metal1 runs beyond the Activ. The guard ring is checked with the
  hbt_array placed inside it (``--with``). A call can also name rings that
  parts of a block need of their own (``--require NAME=CELL``). For each,
  the innermost ring that encloses every device in the placements of CELL, at
  any depth, and no other device is reported, and ``*`` stands for every
  device. A CELL that is not placed is an error, so a single outer ring can
  no longer stand in for a deleted inner one.
- The latch-up check requires every part of an N+ area outside a well to lie
  within the kit's LU.b distance (20 um) of a substrate tie. A tie is a
  ptap with a contact wholly inside it and Metal1 over that contact. A
  contact only partly on a ptap is not counted, and the message names it,
  because such a contact breaks Cnt.c or crosses the edge of the pSD or an
  NWell. The kit's deck accepts an N+ area that reaches the zone anywhere, so this check
  is the stricter one. The reach is a 256-sided polygon whose vertices lie on
  or inside the circle, so the check can flag a corner up to 1.6 nm plus
  1.5 database units inside the circle, never one outside it.
- The wide-line check applies the kit's M1.e, Mn.e, M1.f, Mn.f and TM2.bR
  values (0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2
  to Metal5 wider than 0.39 um, each over a parallel run above 1 um, 0.6 um
  on Metal1 to Metal5 where width and run both pass 10 um, and 5 um beside
  TopMetal2 wider than 5 um over a run above 50 um). A run is the length
  over which the wide part of one edge faces the other edge. The wide part's
  edges are projected onto the line's edge, so a narrow arm in line with a
  wide line adds nothing to the run. The wide parts are found on an
  eightfold grid, so a slanted line is lost only when it is
  less than about 0.1 database units wider than its limit.

On the built cells other than the cmim_array no wide line comes within these
spaces of a neighbour over a long run, so the wide-line check passes there
without coming near its limits. Its limits are exercised by the drawn cases of
its tests. The bottom plates of the cmim_array stand exactly at the Mn.f space.

The checks have listed misses (a strict xfail test and a row in
signoff/pending each). The ring check passes a ring contacted on one side
only. The latch-up check flags a legal corner 0.5 nm inside the circle
between two vertices of its reach, and it refuses a tie whose contact lies
only partly on the ptap although the kit's deck passes such a case. The
wide-line check loses a slanted line 0.06 nm wider than its limit.

A seeded draw of 430 layouts near the checks' limits (seed 20261224, against
a brute-force reference and the kit's deck) left two cases, which are drawn
cases of the tests now. The wide-line check failed a run of exactly 1000 nm
beside a wide line with a narrow arm in line with it, because the wide part
was grown by two units in every direction and so reached 0.25 nm into the
arm. It now projects the wide part's edges instead, and the same cases at
1005 nm still fail. The latch-up case of a contact half on the tie is the
listed miss above.

Results
-------

From ``signoff run signoff/primitives.toml`` on the working tree on
2026-12-24, the run that completed the six primitives (2 min 18 s on two
cores, its planted faults included). It ended in SIGNOFF OPEN on the lvs
rows of the guard ring and the shielded strip only, which are tool rows in
signoff/pending, and every planted fault was caught (ring_removed,
ycor_sign, ycor_sign_fmin, pair_segment_short, mirror_half_ratio,
cmim_unit_open, shield_open).

.. list-table::
   :header-rows: 1

   * - cell
     - drc
     - lvs
     - pex
     - area
     - wiring
   * - hbt_array
     - pass
     - pass, 2 devices and 4 ports
     - pass
     - 332.04 um2 (46.70 x 7.11 um)
     - 50.57 fF
   * - guard_ring
     - pass
     - open (tool row in signoff/pending)
     - pass
     - 509.66 um2
     - 0 fF
   * - rppd_pair
     - pass
     - pass, 6 devices and 5 ports
     - pass
     - 472.95 um2
     - 39.69 fF
   * - hbt_mirror
     - pass
     - pass, 34 devices and 4 ports
     - pass, with wire resistance
     - 3334.45 um2 (115.86 x 28.78 um)
     - 137.59 fF and 146 resistors
   * - cmim_array
     - pass
     - pass, 9 devices and 3 ports
     - pass, with wire resistance
     - 10768 um2 (91.8 x 117.3 um)
     - 132.2 fF and 46 resistors
   * - shielded_strip
     - pass
     - open (tool row in signoff/pending)
     - pass
     - 5800 um2 (200 x 29 um)
     - 266.6 fF

signoff's lvs refuses a schematic without a device, and the guard ring and
the shielded strip have none. The ring check and the strip check stand in
for their wiring until the tool serves such a cell. signoff's lvs merges the rppd_pair's series segments and drops
its shorted dummies, while it keeps the hbt_mirror's dummies. The hbt_array
and the rppd_pair are extracted with capacitance only. A trial run of the
hbt_array with ``parasitics = "rc"`` gave no resistor (signoff notes that an
npn13G2's wires get no resistance), so its straps' series resistance is not
in the extracted netlist. ishlay/measure/straps.py measures it (see
hbt_array).

.. list-table:: Specification rows of the same run
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
   * - mirror_ratio
     - 2 %
     - 0.754 %
     - fast, -40 C, output at 0.6 V
   * - mirror_mismatch
     - 2 % one sigma
     - 1.289 % over 20 samples
     - tt, 27 C
   * - fmin_delta, rn_delta, gopt_delta
     - 0.3 dB, 10 %, 0.05
     - 0.00046 dB, 0.16 %, 0.00056
     - see "Noise-parameter engine"
   * - bypass_c (own row)
     - at least 10 pF
     - 10.315 pF
     - fast
   * - bypass_q (own stretch row)
     - none
     - 59.2
     - slow
   * - strip_c (own stretch row)
     - none
     - 0.10567 fF/um
     - every corner

The pair bench (benches/pair.sp) drives each resistor from 0.1 V and reads
its current. No specification row uses it yet, so ``signoff run`` leaves it
out. ``signoff sim signoff/primitives.toml pair --corner tt`` on the
extracted netlist gave 2291 ohm for each resistor and a mismatch of 0 %.
The two resistors read alike, because that netlist holds no wiring
resistance and the typical models no mismatch.
