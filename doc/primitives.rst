Primitives
==========

The primitives are drawn with laygo2 on our own SG13G2 technology. The
technology file and layer map in tech/ are generated from the kit's KLayout
layer properties, its routing layer map and the rule values that the kit's
PCell library carries, so a width, space or via enclosure is never typed in
by hand. Placement uses a 5 nm grid. Each pair of adjacent metals from Metal1
to TopMetal2 has a routing grid whose pitch is the metal's width plus its
space, with odd metals running horizontally.

Devices come from the kit's own PCells (library SG13_dev). A PCell is drawn
by ``klayout -zz`` into build/pcells, wrapped in a cell whose lower-left
corner is the origin, and imported into laygo2 as a native template with the
pins that the PCell labels. A PCell that raises, draws an empty cell or draws
another emitter count than asked for stops the build.

hbt_array
---------

The array is a row of npn13G2 devices side by side, with the count and the
emitter count Nx as parameters (cells/primitives.toml). The built size is the
LNA's Q1, two devices with Nx = 10.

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
     - strap along the bottom edge
   * - E
     - Metal2
     - strap over the emitter row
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

Besides the built size, the sizes 1 x Nx = 1, 3 x Nx = 4 and 4 x Nx = 10
passed signoff's drc and lvs on 2026-12-23, each built in place of the
default and run with ``signoff run signoff/primitives.toml --only drc,lvs``.
CI builds and signs off the default size only.

The schematic writes one subcircuit instance for each device, because
ngspice can drop an m= on a subcircuit. The substrate node bn of every
device is VSS.

guard_ring
----------

The ring is a closed ptap ring (Activ in pSD, contacts on its centre line,
Metal1 over the whole ring) around a clear box inside the ring's pSD. Its
size follows the cell that it encloses with a margin of 1 um, and the Activ
width is 0.5 um. The built ring encloses the hbt_array.

Own checks
----------

Three checks of our own run on the built layouts (``make checks``).

- The ring check finds a ptap ring whose diffusion and Metal1 both close on
  themselves and carry contacts, requires every device marker of the cell
  inside it and a VSS label on its Metal1.
- The latch-up check requires every part of an N+ area outside a well to lie
  within 20 um of a contacted substrate tie. The kit's deck accepts an N+
  area that reaches the 20 um zone anywhere, so this check is the stricter
  one. The reach is a 64-sided polygon inside the 20 um circle, which errs by
  at most 0.05 um on the safe side.
- The wide-line check asks for 0.22 um beside Metal1 wider than 0.3 um and
  0.24 um beside Metal2 to Metal5 wider than 0.39 um, each over a parallel
  run above 1 um, 0.6 um on Metal1 to Metal5 where width and run both pass
  10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um.
  A run is the length over which the wide part of one edge faces the other
  edge.

On the built cells no wide line comes within these spaces of a neighbour
over a long run, so the wide-line check passes there without coming near its
limits. Its limits are exercised by the drawn cases of its tests.

Results
-------

From ``signoff run signoff/primitives.toml`` in .ci/run on a clean clone on
2026-12-23.

.. list-table::
   :header-rows: 1

   * - cell
     - drc
     - lvs
     - pex
     - area
     - wiring capacitance
   * - hbt_array
     - pass
     - pass, 2 devices and 4 ports
     - pass
     - 332.04 um2 (46.70 x 7.11 um)
     - 15.57 fF
   * - guard_ring
     - pass
     - open (tool row in signoff/pending)
     - pass
     - 526.55 um2
     - 0 fF

signoff's lvs refuses a schematic without a device, and the guard ring has
none. The ring check stands in for the ring's wiring until the tool serves
such a cell. The extraction gives capacitance only. A trial run of the
hbt_array with ``parasitics = "rc"`` gave no resistor either (signoff notes
that an npn13G2's wires get no resistance), so the straps' series resistance
is not in the extracted netlist yet.
