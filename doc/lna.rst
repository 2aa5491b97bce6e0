LNA
===

The LNA is a common-base input stage Q1 with an emitter follower Q2 whose
sink is an active pull-down. Two cores set the currents, a PTAT core and a
core whose current is an lv NMOS's Vgs over rppd, each with a MOS start-up
and a power-up network that keeps every lv device inside its window while
VDD rises. Q1 takes 0.6 of its current from the PTAT core and 0.4 from the
threshold core. The sink takes the same mix the other way round, and its
own reference has rhigh in its emitter, so that its current follows
neither the transistor nor the resistor corner. It covers 1 to 6 GHz from
2.5 V.
This note describes the schematic (cells/lna.spice), which ishlay/sizing
sizes, ishlay/lna_devices.py turns into devices and cells/write_netlists.py
writes. The sizing study that chose its values is in the LNA sizing notes.
Its blocks are drawn and clean in DRC and LVS (section Block layouts), but
the top cell that places them is not, so signoff judges the rows on the
schematic and every row stays pending until the whole LNA is extracted.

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

Every device is a kit device (npn13G2, rppd, rhigh, cap_cmim, sg13_lv_nmos
and sg13_lv_pmos) or one of the primitives built from them. Q1 is the hbt_array
(2 x npn13G2, Nx = 10) and the follower's sink is the hbt_mirror (1:14, with
its BASE port), whose own reference joins its outputs behind a reference
device of the sink's own (section Bias). The netlist holds no ideal element
and no m=, so a capacitor
is written as equal cap_cmim units of at most 29 um a side, the cmim_array's
unit.

Blocks
------

The schematic is hierarchical, with the blocks that the layout draws.
One function, ``blocks`` in ishlay/lna_devices.py, works out every device
and its size from cells/lna.toml; cells/write_netlists.py only types its
blocks out, and every block's layout generator calls the same function, so the
two views cannot disagree and a fault planted there reaches both. The top
cell lna places each block once (XBIAS, XSTAGE, XFOLLOWER, XCIN, XCB, XCOUT
and XBYPASS), and the benches name a device by its path, such as
xdut.xbias.xmp3. A test reads the committed netlist back and holds every
device's nodes and sizes against the function, and the dc and startup
decks' device lists against the blocks.

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - contents
     - nets of the top cell on its ports
   * - lna_bias
     - BASE SREF VDD VSS
     - both cores with their start-ups (MP1, RD1, QB0 to QB5, RP, MP2, RD2,
       QA and QA1, MP3, RS1, RS2, RU, MNK, QS; the threshold core's MP1S,
       RD1S, QFS, RPS, MNS, MP2S, RD2S and its start-up with the trailing
       S), Q1's replica leg (MPR, MPRT, QR, RER, RBB), the sink's reference
       PMOS devices MPSP and MPS, and the power-up network (CPG0 and CPG1,
       CPGS0 to CPGS2, CVSD0, CVD2S0, CVSDS0, RPB1, RPB2, QPB); 50 devices
     - b1 (Q1's base line, RBB's far end and QPB's emitter), sr (the drains
       of MPSP and MPS), VDD, VSS
   * - lna_q1
     - BASE X1 C1 VDD VSS
     - Q1 (the hbt_array), RE, RDEG with CDEG0 (one unit of 18.255 um), RL
     - b1, x1 (Rdeg's outer end), c1 (Q1's collector), VDD, VSS
   * - lna_follower
     - C1 SREF OUT VDD VSS
     - Q2 (Nx = 8), R2E, RC2, CPD0 and CPD1, RSD, RISO, the sink (the
       hbt_mirror, SINK, its own reference on its outputs), the sink's
       reference QRS with RRS (rppd, a mirror unit's size) and RHS (rhigh,
       2.2 kohm), CREF0 and CREF1 (units of 25.82 um)
     - c1, sr, e2 (the follower's output), VDD, VSS
   * - lna_cin
     - TOP BOT VSS
     - Cin, 12 cap_cmim units of 27.89 um in 3 rows of 4
     - x1, RFIN, VSS
   * - lna_cb
     - TOP BOT VSS
     - Cb, 10 units of 28.285 um in 2 rows of 5
     - b1, VSS, VSS
   * - lna_cout
     - TOP BOT VSS
     - Cout, 4 units of 25.82 um in 2 rows of 2
     - e2, RFOUT, VSS
   * - lna_bypass
     - VDD VSS
     - CBYP0 to CBYP15, 16 units of 28.87 um in 4 rows of 4, and RBYP
     - VDD, VSS

A capacitor array's TOP is the cap_cmim units' top plate (Metal5 is the
bottom plate), and its VSS is the substrate tie alone, as in the primitive
cmim_array. The small MIM of lna_bias, lna_q1 and lna_follower are units of
those blocks.

Block layouts
-------------

Each block of the hierarchical netlist is drawn by a generator of its own
and judged in drc, lvs and pex as a cell of signoff/lna.toml, so that the
top cell only has to place and wire them. Every generator calls ``blocks``
in ishlay/lna_devices.py through ishlay/layout/lna_block.py, so every device
is drawn at the size that the netlist holds, and a test of each generator
changes one value of a copy of cells/lna.toml and finds the drawn device
changed with it. Devices are the kit's PCells (npn13G2, rppd, rhigh,
sg13_lv_pmos, sg13_lv_nmos, cmim, ptap1, ntap1) and the primitives hbt_array and
hbt_mirror, placed whole. Each group of equal MIM units is a cmim_array
variant with the block's rows and columns, named after its block
(lna_q1_cdeg, lna_bias_cpgs and so on); the strap narrows to half a unit on
a small one. Everything is drawn with laygo2 (layout/FALLBACK.md).

.. list-table::
   :header-rows: 1

   * - block
     - generator
     - ports (layer, edge)
     - substrate
   * - lna_bias
     - layout/lna_bias.py
     - VDD (Metal3 rail, top), VSS (Metal3 rail over the ring, bottom),
       both along the whole block, BASE (a 3 um Metal3 bar) and SREF
       (Metal3), both on the right edge
     - one ptap ring around the block, the arrays' ties inside it, the PMOS
       in one NWell tied to VDD by an ntap strip
   * - lna_q1
     - layout/lna_q1.py
     - X1 (TopMetal1, bottom, under Rdeg), BASE (TopMetal1, bottom, under
       Q1), C1 (Metal2, right), VDD (Metal3 rail, top), VSS (the block
       ring's Metal1, bottom)
     - Q1 in a ring of its own inside the block's ring
   * - lna_follower
     - layout/lna_follower.py
     - C1 (Metal2, left, beside Q2's base), OUT (TopMetal2, right), SREF
       (Metal2, top), VDD (Metal3 rail, top), VSS (Metal3 rail, bottom)
     - the sink in the hbt_mirror's own ring inside the block's ring
   * - lna_cin, lna_cb, lna_cout
     - layout/lna_arrays.py
     - TOP (TopMetal1 bus, top), BOT (Metal5 bus, bottom), VSS (the ptap
       tie, Metal1, bottom)
     - the array's tie; the LNA's outer ring encloses them
   * - lna_bypass
     - layout/lna_bypass.py
     - VDD (the array's TopMetal1 bus, top), VSS (Metal1 rail, bottom)
     - the array's tie and the rail

Q1's stage follows the signal axis. Rdeg (20 um wide) lies left of Q1's
ring with its upper end at the height of Q1's emitter strap, and one bar on
Metal2 to Metal5 joins it and RE's upper end to that strap, with a TopMetal1
plate over the bar and Q1 that feeds the strap along its length. Rdeg's
lower end runs straight down, as wide as Rdeg, to the X1 port, where Cin
lands. Cdeg stands left of RE with its bottom-plate bus across the X1 bar
and its top-plate bus brought down on TopMetal1 to the emitter bar. The
base band leaves Q1 downwards as eight Metal2 to Metal4 fingers, each 4 um
wide so that none is a wide line, to the BASE port, under which Cb will
sit; the block's VSS port is its ring's lower side just above that port,
so that Cb's return runs straight to it. The collector strap leaves Q1 on Metal1 and one Metal2 bar 1 um wide
runs from there over Q1's ring, through RL's lower end beside the ring, to
the C1 port on the right edge, where the follower's C1 faces it. A first
drawing took the collector up on Metal2 columns to a Metal3 bus above the
ring, which put 28 fF on this node (17 fF of it to VSS) and cost 1.1 dB of
S21 at the slow corner, 85 C and 6 GHz, with the other blocks on their
schematics. The collector's own resistance is in series with a current
source, so the strap alone carries it.

In the follower the sink's own reference stands in the band above the
hbt_mirror, right of the iref column that rises between CPD and CREF: QRS,
then RRS and RHS upright. QRS's collector reaches the iref column on
Metal2, its emitter (the PCell's Metal2 pad) RRS's lower end, RRS's upper
end RHS's, and RHS's lower end drops on Metal1 onto the hbt_mirror's ring.
QRS's base runs on Metal3 over the iref column and RISO into the sb
column. The hbt_mirror's IREF bus is bridged on Metal3 onto its IOUT bus,
and the iref column starts above the mirror, apart from the reference
column inside it.

In the bias block the current-setting resistors (RP, RPS and RER, one
segment each) stand in the device row beside the transistor whose emitter
they take, joined by a short Metal1 and Metal2 lane, and RBB stands beside
QR. In a first drawing they stood in the resistor field and reached their
transistors through minimum-width lines, and the extraction put 144 ohm in
series with RP's 2.5 kohm (6 % of the PTAT core's current) and about
130 ohm on RER and RPS. Now the extraction reads 4.6 ohm on pe, 8.2 on er
and peS, and 8.8 ohm on BASE, most of it in the resistors' own heads.
Magic joins an npn13G2's wires at one point without resistance, so the rb
net reads 141 ohm from an MPR drain at the far end to QR, which is drawn
5 um from RBB; it carries no current of its own.

The long resistors of the bias block are straight rppd segments of at most
62 um, side by side and joined on Metal1, because LVS merges series
resistors and the kit's deck reports a bent body as longer than drawn. RU
and RUS take eight segments each, RS1 and RS1S six, RS2, RS2S and RPB2 five,
and RP, RPS and RER one each, so that the resistors that set a current have
no joints; each joint adds two contact heads. rppd is kept throughout, so the power-up rows stand as they were.

Own checks
~~~~~~~~~~

``make checks`` runs the latch-up and wide-line checks on every block and
the ring check on lna_bias, lna_q1 (``--require q1=hbt_array``) and
lna_follower (``--require sink=hbt_mirror``). The capacitor blocks hold no
N+ (``--no-n-plus``) and no ring, because the LNA's outer ring encloses
them. A test cuts Q1's ring out of a drawn lna_q1: the plain ring check
still passes on the block's ring, and the check with the requirement
fails, naming q1.

Q1's paths
~~~~~~~~~~

signoff's extraction gives the wires to an npn13G2 no resistance, so
ishlay/measure/paths.py measures Q1's paths from the drawn GDS by a
resistor-grid solve (200 nm cells on every metal of the path, the kit's
typical sheet and via resistance). lna_q1's generator writes the paths into
its report: each runs from a port, held at one potential, or from the via
row on a resistor's end, to Q1's Via1 taps, which draw equal shares. The
figure is the power-equivalent resistance, R/3 for a uniform strap fed from
one end. The tests hold it to hand values of straight, bent, stacked and
tapped bars, and within 1 % of the strap script's one-end figure on a plain
strap. ``make straps`` fails when a group reaches 1 ohm. The figures below
are from ``make straps`` on 2026-12-25, as CI printed them for the
commit that drew the blocks.

.. list-table::
   :header-rows: 1

   * - group
     - paths
     - ohm
   * - emitter
     - X1 port to Rdeg's lower end (0.079), Rdeg's upper end to Q1's
       emitters (0.327)
     - 0.406
   * - base
     - Q1's base band to the BASE port
     - 0.065

Rdeg's own body is the schematic's, so the emitter path stops at its ends.
Before the TopMetal1 plate, the part from Rdeg to the emitters read
0.56 ohm. The hbt_array's own straps are measured apart (``make straps``,
section hbt_array of the primitives notes). Magic's resistance extraction
of lna_q1 reads 1.2 ohm from Q1's emitter node to Rdeg, because it joins
all of an npn13G2's emitter current at one point (section On the blocks'
extraction); the grid solve spreads the current over the twenty emitter
fingers as the device does.

Node capacitance
~~~~~~~~~~~~~~~~

``benches/node_caps.py`` sums the extracted capacitance of the blocks'
ports that make up the input node and Q1's collector node and prints it
beside the sizing model's value. Capacitance between two ports of one node
(Cin's plates) is left out.

.. list-table::
   :header-rows: 1

   * - node
     - extracted
     - sizing model
     - parts
   * - input (RFIN and x1)
     - 154.5 fF
     - 138.6 fF (plates of Cin and Cdeg)
     - lna_cin BOT 95.1, TOP 25.0, lna_q1 X1 19.6 to VSS and 14.8 to e1
   * - collector (c1)
     - 11.2 fF
     - 0 fF of wiring
     - lna_q1 C1 4.1 to VSS and 4.3 to other nets (mostly e1), lna_follower
       C1 0.9 and 1.9

The model holds the MIM plates at the input and no wiring at the collector,
beside the devices' own capacitance (about 90 fF there). The figures are
from the blocks' extraction of ``signoff run signoff/lna.toml`` on
2026-12-25 (section Results).

On the blocks' extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

The top cell is drawn in the next step, so the benches are run on the
schematic's top cell over the blocks' extracted netlists: ``make
on-blocks`` writes build/onblocks/lna.spice from the blocks' extraction of
the last signoff run (benches/on_blocks.py) with a dc deck of the supply
alone, and ``signoff sim signoff/lna_crossings.toml BENCH -D
cells=build/onblocks -D dc=build/onblocks/dc.sp`` runs a bench on it. No
row is judged on it, and the top cell adds the wiring between the blocks,
so these figures leave that out. Without mismatch, against the schematic
at the same point, from such runs on 2026-12-25 on the committed point's
blocks (the signoff run of section Results):

.. list-table::
   :header-rows: 1

   * - point
     - S21 schematic
     - S21 blocks
     - NF schematic
     - NF blocks
     - S11 schematic
     - S11 blocks
   * - slow, 85 C
     - 12.15 dB
     - 11.12 dB
     - 4.45 dB
     - 4.90 dB
     - -16.3 dB
     - -12.4 dB
   * - slow, -40 C
     - 13.50 dB
     - 12.56 dB
     - 3.06 dB
     - 3.40 dB
     - -13.6 dB
     - -11.5 dB
   * - tt, 85 C
     - 13.27 dB
     - 12.32 dB
     - 4.17 dB
     - 4.59 dB
     - -14.4 dB
     - -12.3 dB
   * - fast, -40 C
     - 15.11 dB
     - 14.30 dB
     - 2.73 dB
     - 3.01 dB
     - -11.0 dB
     - -10.7 dB

The same runs on power_up's blocks, drawn and extracted from the commit
before the sink's own reference, read S21 0.14 to 0.19 dB lower at these
points, the noise figure 0.01 dB higher, and S11 the same to 0.01 dB.
At the nine points of the specification's corners the committed blocks
meet every row of the sp and noise benches that power_up's met. The
noise figure misses its row on
both at the slow corner and 85 C and at tt and 85 C (4.60 dB on
power_up's), and mu stays above 1.006 on both. The supply on the blocks
reads 5.60 mA at most at cross_slow (2.625 V, 85 C) and 4.82 mA at
cross_fast, where power_up's blocks drew 6.52 mA.

The study of power_up's blocks that first made this assembly (its
assembly script was not kept) found the supply moved by 0.2 % (5.177 mA
against 5.186 mA at tt and 27 C). Taking one block's extraction at a time
into power_up's schematic, at the slow corner and 85 C, lna_q1 costs
0.50 dB of S21 and 0.18 dB of NF, lna_follower 0.38 dB and 0.04 dB, and
lna_cin 0.12 dB and 0.15 dB, the plate capacitance that the sizing model
holds and the schematic does not; the bias, Cb, Cout and the bypass move
neither by 0.03 dB. Of lna_q1's share of NF, 0.09 dB goes with its
extracted wire resistance and 0.06 dB with the 33 fF between the emitter
plate and the base fingers. On the committed blocks the noise row, within
0.05 dB at this point on the schematic, misses by 0.40 dB, S21 keeps
1.12 dB and S11 0.67 dB at the fast corner and -40 C (section Open items).

Magic joins all of an npn13G2's emitter current to its net at one point,
which a label on the net sets. Without one, Q1's emitter read 3.6 ohm from
Rdeg and Q2's 2.2 ohm from R2E, and the blocks read 5.10 dB of NF and
10.64 dB of S21 at the slow corner and 85 C. lna_q1 therefore labels e1 on
its TopMetal1 plate a third of the way along Q1's strap from Rdeg, where a
point stands for current drawn evenly along the strap (R / 3), and
lna_follower labels e2a at the centre of Q2's emitter strap, which its
columns feed along its length; the extraction then reads 1.2 and 0.8 ohm.
The grid solve of Q1's emitter path, with the current spread over the
twenty fingers, reads 0.33 ohm, so the extraction still reads high.

One run of each bench, at tt and 27 C with one thread, took the CPU
seconds below, on the schematic, on the blocks with lna_bias extracted
with resistance (as signoff/lna.toml extracts it) and with capacitance
only. The assembly of these runs was made before the bias block's last
change, which took 100 resistors out of its extraction, and before the
emitter labels of the section above.

.. list-table::
   :header-rows: 1

   * - bench
     - schematic
     - blocks, bias rc
     - blocks, bias c
   * - dc
     - 0.9
     - 1.6
     -
   * - sp
     - 1.3
     - 4.0
     -
   * - noise
     - 0.8
     - 2.6
     -
   * - startup
     - 8.4
     - 103
     - 26
   * - latch
     - 8.7
     - 117
     - 21
   * - lead
     - 1.0
     - 3.7
     -
   * - lead_noise
     - 1.2
     - 2.0
     -
   * - p1db
     - 126
     - 1121
     - 459
   * - ip3
     - 134
     - 1340
     - 549
   * - lead_ip3
     - 294
     - 1514
     - 485

The transients take two to four times as long on the blocks as on the
schematic with the bias block's capacitance only, and five to thirteen
times with its resistance mesh. On the
schematic the lna configuration's runs (section Benches) cost 2,280 CPU
seconds; at the blocks' pace its 9 p1db, 9 ip3 and 3 lead_ip3 runs alone
come to about three CPU hours with the bias's capacitance only and more
than twice that with its resistance, against the plan's 55 CPU minutes for
the lna configuration (the plan, section CI time). The next step, which
extracts the whole LNA, has to spend the plan's levers first, and
resistance on the bias block is the largest single one.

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

Two cores give the currents (ishlay/lna_devices.py, bias_core). Q1's is a
delta-VBE core. In it, QA (two devices of 2 emitters) and QB (six devices
of 8) run at equal currents set by a PMOS mirror (MP1, MP2), so their VBE
difference of VT ln 12 lies across RP, and the current is VT ln 12 over RP.
The emitter ratio of 12 and the size of QA were chosen after a trial with a
ratio of 8 and single 1x and 8x devices gave a supply-current spread of
6.7 % one sigma over the 20 samples at tt and 27 C. The pair is drawn twice
(pair_units = 2) since the sink takes 0.6 of its reference from this core:
with one pair its VBE mismatch gave the supply a sigma of 0.19 mA at the
fast corner and 85 C, with two 0.13 mA (LNA sizing notes, section
Crossings of the corners).

- Q1's core has RP of 2.5 kohm rppd, so its current is proportional to
  absolute temperature over the rppd sheet resistance (26.6 uA at tt and
  27 C). Q1's 1/gm, and with it the match, then holds over temperature.
- The sink's core (devices and nodes named with a trailing S) is the
  threshold core (threshold_core). MNS (sg13_lv_nmos, 4/1) holds the top of
  RPS (15.5 kohm of rppd, 1 um wide) at its own Vgs, and QFS, driven from
  MNS's drain, feeds RPS from the PMOS diode MP1S through RD1S (12 kohm),
  so the current is Vgs over RPS (27.3 uA at tt and 27 C). The NMOS
  threshold rises at the ss corner about as much as rppd rises at wcs, so
  over the specification's corners the current moves between 0.946 (fast,
  85 C) and 1.047 (slow, -40 C) of its typical value, where Q1's PTAT core
  moves between 0.71 and 1.32. With a slow NMOS over fast rppd both terms
  move the same way, and the current rises by about 30 % (section
  Crossings). MP2S feeds MNS through RD2S. The start-up is the delta-VBE
  core's, with QSS beside QFS on RD1S's lower end. The LNA sizing notes
  give the laws at the corners.
- MPR, a PMOS of Q1's core, and MPRT, a PMOS of the threshold core, feed
  the replica QR (one emitter) with Q1's current over 20, 0.6 of it from
  MPR and 0.4 from MPRT. Q1's current therefore reads 0.842 of its typical
  value at the slow corner and -40 C against 0.932 at the fast corner and
  -40 C, where the PTAT core alone gives 0.706 against 0.861, and IIP3 at
  the slow corner gains more than the noise figure loses. QR's emitter
  resistor is 20 RE, so Q1 runs at 20 times the replica's current at the
  same current density.
- MPSP, a PMOS of Q1's core, and MPS, a PMOS of the threshold core, feed
  the sink's reference through RSD (2 kohm), 0.6 of it from MPSP and 0.4
  from MPS. The reference is QRS, a device of the hbt_mirror's size beside
  it, whose emitter returns through a mirror unit's rppd (RRS) and 2.2 kohm
  of rhigh (RHS), and the hbt_mirror's own reference joins its fourteen
  outputs. The gain from QRS's current to the sink's is about fifteen times
  (R_unit + RHS) / R_unit, 38.9 at tt and 27 C. rhigh moves 25 % with the
  resistor corner where rppd moves 10 %, so the gain rises with the sheet
  resistance that divides both cores' voltages, and the sink's current
  follows the resistor corner no more. The PTAT share rises with
  temperature where the threshold core and rhigh fall. On the netlist the
  sink then reads between 0.940 (slow, 85 C) and 1.025 (slow, -40 C) of its
  value at tt and 27 C over the specification's corners, and 1.02 to 1.07
  times its value at the slow corner at the crossing cross_slow, where the
  threshold core alone gave 1.28 to 1.31 (operating points of the committed
  netlist and of power_up's from a study script of ngspice runs on
  2026-12-25, not kept; LNA sizing notes, section Crossings of the
  corners).
- The PMOS devices are 16 um by 4 um for a core's unit. The mirror outputs'
  widths follow from the current ratios, with each finger (at most 4 um)
  on the 5 nm grid. Drop resistors (RD1, RD2, RSD and the
  sense resistors) keep every PMOS inside its 1.6 V window at 2.625 V and
  keep the cores' HBTs below 1.5 V of VCE.

The sizing's bias closure simulates the written netlist at tt and 27 C and
scales MPR and MPRT, and MPSP and MPS, so that Q1 and Q2 carry the planned
currents. The mirror outputs need 3.0 % and 2.7 % more width than the
ratio alone gives, because their drains sit at other voltages than the
core's diode and their finger counts differ.

Start-up
--------

A self-biased core also rests at zero current, so each core has its own
start-up, drawn alike. RU (250 kohm) pulls the base of QS up, and QS then draws the mirror line down into QA, which starts the
core. MP3, a quarter of the core's PMOS, sends the core's current through
the sense resistors RS1 and RS2 (130 and 120 kohm), and once the core runs,
the tap drives MNK (sg13_lv_nmos) on, which pulls QS's base down and turns it
off. Each start-up then draws RU's 10 uA through MNK and MP3's 7 uA through
the sense resistors. Trial cores of an earlier step that sensed on QA's diode node
or on MP2's drain let MNK turn on before the core had started, and their
operating points settled half started (runs not kept).

Power-up network
~~~~~~~~~~~~~~~~

At threshold_knee2 every PMOS of the cores and mirrors passed its 1.6 V
window during the 10 ns ramp, MP3 worst at 3.76 V (fast, 85 C). A
transient of that netlist at the fast corner and 85 C with its nodes
written out (a study deck, not kept) showed why. While VDD rises, each
PMOS gate line follows VDD about 0.3 V below it through the devices' gate
capacitance, so every PMOS stays off and every drain sits on its load near
0 V. When the ramp ends, QS's collector pulls the gate line down by about
1.5 V in 3 ns, MP1's gate-source voltage overshoots to 1.8 V, and the
channels' charge drags the lightly loaded drains below VSS (MP3's drain to
about -0.8 V). Q1's base line lags longest: MPR and MPRT charge the 12 pF
of Cb through RBB, so their drain rb stays near 0 V for tens of ns.

The power-up network ([power_up] of cells/lna.toml, written by
``power_up`` in ishlay/lna_devices.py) makes the mirrors conduct while the
supply rises, so that their drains follow it:

- CPG (2.5 pF, two cap_cmim units) from Q1's core's gate line pg to VSS
  and CPGS (3.6 pF, three units) from the threshold core's pgS to VSS. With
  the devices' gate capacitance to VDD they divide the ramp, so each line
  lags VDD by about half of it, every PMOS conducts during the ramp, and
  MP1's diode then pulls its line back. With larger MIM the lines lag
  further: 4 pF on pg took MP1, MP2 and MP3 to 1.66 V at tt and 85 C, and
  8 pF on pgS raised the settle error to 0.7 % (study runs, not kept).
  power_up had 6 pF on pgS, where MPS's gate was six times what the
  committed MPS has. On a copy of the netlist with the sink's reference
  split between the cores, 6 pF took the threshold core's PMOS devices to
  1.72 V during the 10 ns ramp, and 3.6 pF to 1.49 V (study runs, not
  kept).
- QPB, an npn13G2 from VDD with its base on a tap at 0.8 of VDD (RPB1 and
  RPB2, 150 kohm of rppd in all, about 17 uA), charges Cb while VDD rises.
  At the operating point its base sits only 0.08 V (slow, 85 C) to 0.41 V
  (fast, -40 C) above its emitter on Q1's base line, and it carries at most
  0.3 nA (fast, 85 C), so it is off and adds no noise (op runs of the
  committed netlist at five of the nine points, 2026-12-24).
- CVSD, CVD2S and CVSDS (0.25 pF each) from VDD to each core's sense drain
  and to the threshold core's MN feed d2S. They lift those drains against
  the charge that the PMOS channels draw as they turn on, which otherwise
  pulled d2S to about -0.65 V at the slow corner and -40 C with VDD near
  0.9 V (a study transient of power_up_precharge's netlist, not kept).

These steps were first tried on copies of the netlist in study runs (not
kept); the three attempts below are their records, each sized by
``make attempt ATTEMPT=sizing/NAME.toml BENCHES="startup latch"`` (which
writes its netlist and decks and runs ``signoff sim`` at every corner and
temperature, 2026-12-24) on the finished benches, at reltol 1e-5 before
rshunt was added to the simulator options (section Monte Carlo); the
committed point's own figures with it are in section Results. The figures are each lv
device's largest voltage between two terminals over both ramps and nine
points, with the worst settle error of the ramps and of the forced starts.

.. list-table:: Largest lv voltage during the ramps, V
   :header-rows: 1

   * - device
     - threshold_knee2 (before)
     - power_up_gate (gate MIM)
     - power_up_precharge (+ QPB)
     - power_up (+ drain MIM, committed)
   * - MP3
     - 3.760 (fast, 85 C)
     - 1.462
     - 1.462
     - 1.442 (slow, 85 C)
   * - MP2
     - 2.841 (fast, 85 C)
     - 1.494
     - 1.494
     - 1.494 (fast, -40 C, its operating point)
   * - MPR, MPRT
     - 2.721 (fast, -40 C)
     - 2.291 (fast, 85 C)
     - 1.446
     - 1.447 (slow, 85 C)
   * - MP2S
     - 2.648 (fast, -40 C)
     - 1.554 (slow, -40 C)
     - 1.554 (slow, -40 C)
     - 1.289 (slow, 85 C)
   * - MP3S
     - 2.638 (fast, -40 C)
     - 1.503
     - 1.503
     - 1.289
   * - MNKS
     - 2.181 (fast, -40 C)
     - 1.186
     - 1.186
     - 1.186 (fast, -40 C)
   * - MNK
     - 2.100 (fast, -40 C)
     - 1.185
     - 1.185
     - 1.188 (fast, -40 C)
   * - MPS
     - 2.065 (fast, 85 C)
     - 1.288
     - 1.288
     - 1.289
   * - MP1
     - 1.827 (fast, 85 C)
     - 1.445
     - 1.444
     - 1.442 (slow, 85 C)
   * - MNS
     - 1.312 (slow, -40 C)
     - 1.373
     - 1.373
     - 1.372 (slow, -40 C)
   * - MP1S
     - 0.801 (slow, 27 C, slow ramp)
     - 1.288
     - 1.288
     - 1.289
   * - largest
     - 3.760, missed by 2.16
     - 2.291, missed by 0.69
     - 1.554, met by 0.046
     - 1.494, met by 0.106
   * - settle, ramps
     - 0.018 %
     - 0.0035 %
     - 0.0028 %
     - 0.0026 %
   * - settle, forced starts
     - 0.42 %
     - 0.015 %
     - 0.015 %
     - 0.55 %

power_up_precharge already meets the row, by 0.046 V at MP2S, whose
drain the turn-on charge pulls below VSS early in the ramp; the drain MIM
take that margin to 0.106 V, where the largest voltage during the ramps is
MP2's own operating point at the fast corner and -40 C (the mos_v row's
figure), and no device passes 1.45 V beyond its operating point.

Returning half of Cb to VDD, which an earlier study found to fix Q1's base
line, was not drawn: QPB does the same without coupling Q1's base to the
supply, and the supply-lead rows read within 0.14 dB and 0.0001 of mu of
threshold_knee2's.

Startup and latch benches
~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench ramps VDD from 0 V to the corner's supply in 10 ns and in
100 us, with no initial conditions or node guesses, so each transient starts
from the all-off state. It reads five branch currents (each core's own
device, QA of the delta-VBE core and QFS of the threshold core, Q1, Q2 and
the sink's fourteen outputs) 20 us after the end of each
ramp and compares them with an op of the same deck at full supply, which is
the dc bench's analysis on the same netlist and corner. It integrates with
the trapezoidal rule, written out in the deck (``.option method=trap``),
because the backward differences of gear would damp a real oscillation as
well as the integrator's own. At the slow corner and -40 C, where an earlier
study saw trapezoidal ringing of 5.11 % on the Cb loop, the committed deck
read a settle error of 0.000255 % with trap and 0.000207 % with gear, and
the largest lv voltage 1.41223 V against 1.41222 V (the signoff run's deck
for that point, run once each way with ngspice, 2026-12-24), so the figure
does not come from the integrator. One startup run at that point took 8.2 s
of CPU.

The latch bench (benches/latch.sp, written with the startup bench) starts
each core from forced states: with VDD at its full value, a switch holds
every PMOS gate line at VDD (every mirror off, the start-up must bring the
cores up) or at VDD - 1.5 V (every mirror over-driven) for 1 us, and opens.
Each branch must end within 5 % of its operating point 20 us later, the
project's own row latch. Each gate line is read halfway through the hold,
and a line more than 50 mV from its level makes the figure 100 %, since
that run did not start from the state. The switches live in a deck of their
own because an open switch is still part of the circuit: in the ramps, open
switches of 1 Gohm to a level held at 1.0 V while VDD rose below it raised
MP2's largest voltage from 1.49 to 1.67 V at tt and -40 C, while 1 Gohm from
each gate line to VDD alone kept every lv device at or below 1.43 V there
and at the slow corner and 27 C (study runs, not kept). A 1e12 ohm open
switch in the startup deck had instead sent the ramps' first operating
point to ngspice's transient fallback at the slow corner and -40 C. One
latch run takes about 7 s of CPU.

The committed point settles within 0.0024 % after the ramps (fast, 85 C,
the sink after the 10 ns ramp) and within 0.55 % after the forced starts
(slow, 85 C, the threshold core's QFS after the over-driven start, still
creeping back at 20 us).

Without its start-up (the fault startup_removed) each core still starts in
both ramps, because the gate MIM make the mirrors conduct while VDD rises,
so the startup row no longer judges the start-up: the entry is not caught
and stays listed. The forced all-off start does judge it: without the
start-ups the cores stay off, and the latch row reads 99.999 % at six of the
nine points (startup_removed_latch). The fault latch_added plants a latch
in the delta-VBE core, a PMOS on the mirror line feeding the base of an HBT
that pulls the line down. Its operating point lands on the normal state at
seven of the nine points (at 85 C at the fast and the typical corner it
lands in the latch itself), and from the over-driven start the core ends at
up to 375 % of its current (fast, -40 C), so the latch row catches it at
those seven points.

Ground
------

The datasheet states that VSS must reach the ground plane through several
low-inductance pads. VSS is also the substrate, Q1's base return (through CB)
and the return shared by input and output, so an inductance there feeds the
output back into the input. benches/ground_lead.py runs the sp bench with an
inductance and 0.1 ohm between the cell's VSS pin and ground and finds the
largest inductance that keeps mu at 1 or more from 0.1 to 20 GHz.

.. list-table:: ``make ground-lead`` on the committed netlist (sink_reference5), 2026-12-25
   :header-rows: 1

   * - corner
     - mu_min with 1 nH
     - largest inductance with mu >= 1
   * - fast, -40 C
     - -0.46
     - 59 pH
   * - fast, 85 C
     - -0.40
     - 78 pH
   * - tt, 27 C
     - -0.37
     - 90 pH
   * - slow, -40 C
     - -0.36
     - 98 pH
   * - slow, 85 C
     - -0.26
     - 141 pH

The ground of the LNA must therefore stay below 59 pH, which several
down-bonds or bumps in parallel can give and a single bond wire cannot. The
bisection stops at 1 nH / 2^8, about 4 pH. Without a lead mu is at least
1.0061 (fast, -40 C), where both coupling capacitors make the ports nearly
reflective.

Crossings
---------

The specification's corners tie the MOS corner to the passives' corner
(ss with wcs, ff with bcs). signoff/lna_crossings.toml adds two crossings,
cross_slow (lv MOS ss and npn13G2 wcs against rppd and cap_cmim bcs) and
cross_fast (the opposite), and judges the supply and the two voltage rows
there at both supplies and both temperature ends. ``make crossings`` runs
the dc bench at both with ``signoff sim`` and fails on a missed row, and CI
runs it after the LNA's sign-off. A corner of signoff/lna.toml would run
every row at it, which the CI time does not allow, so the other benches are
run at the crossings by hand.

With the sink's reference of power_up, a threshold core alone, the supply
read 6.53 mA at cross_slow (2.625 V, -40 C), over its row, because a slow
NMOS over fast rppd raises that core's current by about 30 %. The
committed point takes 0.6 of the sink's reference from the PTAT core and
gives the sink a reference of its own with rhigh in its emitter (section
Bias). The table gives its figures at the crossings on the schematic, from
``make crossings`` and ``signoff sim signoff/lna_crossings.toml BENCH
--corner CROSSING`` for sp, noise and ip3 on 2026-12-25, without mismatch.

.. list-table::
   :header-rows: 1

   * - figure
     - cross_slow
     - cross_fast
   * - supply, most of 2.375 and 2.625 V, -40 and 85 C
     - 5.61 mA (2.625 V, 85 C)
     - 4.84 mA (2.625 V, 85 C)
   * - VCE, largest
     - 1.320 V (2.625 V, -40 C)
     - 1.447 V (2.625 V, -40 C)
   * - lv device's largest voltage
     - 1.500 V (2.625 V, -40 C)
     - 1.512 V (2.625 V, -40 C)
   * - S11, worst
     - -10.85 dB (-40 C)
     - -13.97 dB (-40 C)
   * - S21, least
     - 12.67 dB (85 C)
     - 13.74 dB (85 C)
   * - mu, least
     - 1.0067 (-40 C)
     - 1.0098 (-40 C)
   * - NF, worst
     - 4.32 dB (85 C)
     - 4.10 dB (85 C)
   * - IIP3, least
     - -3.56 dBm (85 C)
     - -5.70 dBm (-40 C)

Every row but IIP3 holds at both crossings. IIP3 misses its row at
cross_fast (-5.70 dBm at -40 C, -5.08 dBm at 27 C), where Q1 runs at its
least current (fast NMOS and slow rppd lower both cores' currents) and RL
at its largest, so the follower sees the most swing. power_up's netlist
read -6.07 dBm there (``signoff sim`` on 2026-12-25). The specification
names no such corner, and the miss is listed in signoff/pending. On the
blocks' extraction the supply reads 5.60 mA at most at cross_slow and
4.82 mA at cross_fast (section On the blocks' extraction).

Sizing
------

ishlay/sizing sizes the LNA from an attempt's choices (``sizing/*.toml``),
the LNA specification table, the kit's device data and the MIM arrays' plate
capacitance (cells/cmim_plates.toml), and writes cells/lna.toml (``make
sizing``, which ``make build`` runs, and signoff's rebuilt check compares
with the committed file). The committed point is
sizing/sink_reference5.toml, threshold_knee2's sizing (chosen from
twenty-eight attempts in the LNA sizing notes) with the power-up network
and the sink's reference that the crossings asked for (LNA sizing notes,
section Crossings of the corners).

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
  temperature, and at the crossing cross_slow. Q1 and its replica follow a
  mix of 0.6 of the PTAT core's law and 0.4 of the threshold core's, and the
  sink the same mix the other way round times the law of its gain, which a
  deck of the sink's own reference and one output unit gives at each
  corner.
- Q1's current is the largest that keeps S11 with the plate capacitance
  0.3 dB inside its row at tt and 27 C and at the fast corner at -40 C and
  85 C. More current lowers the input impedance below 50 ohm and raises gm,
  so it buys noise figure until S11 stops it.
- RL is the largest that leaves Q1 0.55 V of VCE and each of the sink's
  output devices 0.51 V at every corner and temperature (500 ohm). The
  sink's devices bind, at the slow corner and -40 C, and 0.04 V more for
  them (threshold_knee) raised IIP3 at the slow corner and 85 C by 0.5 dB
  and took the noise figure within 0.004 dB of its row. S21 at 6 GHz, slow
  and 85 C asks for 410 ohm or more to stay 2 dB above its row.
- The sink takes what the supply row leaves at the fast corner and 85 C,
  less 0.8 mA (LNA sizing notes, section Supply margin from the Monte
  Carlo), and at cross_slow, less 0.2 mA, 3.62 mA at tt and 27 C. The
  fast corner binds it.
- RC2 keeps Q2 0.1 V below the VCE row at the fast corner and 85 C, and at
  least the attempt's 140 ohm of pull-down drive, which the two-tone runs of
  the sizing study found near the best for the larger sink.
- The sizing then reads the written netlist back. Where the drawn devices
  fall short of their VCE, or S11 with the plates misses its target, the
  model's rule moves by the difference and the attempt is sized again. It
  prints S11 with and without the plate capacitance at every corner and
  temperature from a deck of its own (ishlay/sizing/plates.py), because the
  schematic holds kit devices only. For the committed point S11 with the
  plates is -10.35 dB at worst (fast, -40 C, 6 GHz), against -10.99 dB
  without them. The supply at cross_slow must also stay 0.2 mA below the
  row on the drawn netlist (5.61 mA).

tests/test_sizing.py holds the model within 0.3 dB of ngspice on the
committed netlist at 3.5 GHz, tt and 27 C. Its functions, run on the
committed point on 2026-12-25, read S21 16.38 dB and NF 3.50 dB from
ngspice, against the model's 16.52 dB and 3.46 dB.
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

From ``signoff run signoff/lna.toml -j 5`` on the working tree on
2026-12-25 at the committed point sink_reference5, on the schematic, at
reltol 1e-5 with rshunt=1e12 (section Monte Carlo). It took 18 min 41 s of
wall time on five cores beside other runs (an earlier run of the same
netlist with ``-j 6``, 12 min 31 s, read every row the same) and ended in
SIGNOFF OPEN, with every block passing drc, lvs and pex and every row of
the LNA open, because the top cell is not drawn. The specification's rows with mismatch run their 20
samples at tt at -40, 27 and 85 C, so signoff/lna.toml adds rows of our
own: idd_fast_mismatch (the supply current with 20 samples at the fast
corner), vce_corners (VCE at every corner and temperature) and latch (the
forced starts).

.. list-table::
   :header-rows: 1

   * - block
     - drc
     - lvs
     - pex
     - area
     - wiring
   * - lna_bias
     - pass
     - pass, 50 devices and 4 ports
     - pass, rc, 698 wire resistors
     - 23,535 um2
     - 1032 fF
   * - lna_q1
     - pass
     - pass, 6 devices and 5 ports
     - pass, rc, 49 wire resistors
     - 5,372 um2
     - 150.2 fF
   * - lna_follower
     - pass
     - pass, 46 devices and 5 ports
     - pass, rc, 242 wire resistors
     - 11,526 um2
     - 294 fF
   * - lna_cin
     - pass
     - pass, 12 devices and 3 ports
     - pass
     - 13,392 um2
     - 164.2 fF
   * - lna_cb
     - pass
     - pass, 10 devices and 3 ports
     - pass
     - 12,558 um2
     - 150.2 fF
   * - lna_cout
     - pass
     - pass, 4 devices and 3 ports
     - pass
     - 4,345 um2
     - 54.9 fF
   * - lna_bypass
     - pass
     - pass, 17 devices and 2 ports
     - pass
     - 18,619 um2
     - 278.5 fF

The wiring column is signoff's sum of extracted capacitance, most of it the
MIM plates' capacitance to VSS, which the kit's cap_cmim model leaves out.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - where
     - margin
   * - s11
     - -10 dB
     - -12.11 dB
     - tt, -40 C, sample 16
     - 2.11 dB
   * - s21
     - 10 dB
     - 12.59 dB
     - tt, 85 C, sample 18
     - 2.59 dB
   * - nf
     - 4.5 dB
     - 4.24 dB
     - tt, 85 C, sample 8
     - 0.26 dB
   * - idd
     - 6 mA
     - 5.43 mA
     - tt, 85 C, sample 16
     - 0.57 mA
   * - vce
     - 1.5 V
     - 1.301 V
     - tt, -40 C, sample 10
     - 0.199 V
   * - mos_v
     - 1.6 V
     - 1.509 V
     - fast, -40 C
     - 0.091 V
   * - stability
     - 1
     - 1.0061
     - fast, -40 C
     - 0.0061
   * - iip3
     - -5 dBm
     - -4.80 dBm
     - slow, -40 C
     - 0.20 dB
   * - startup
     - 5 %
     - 1.47 %
     - slow, -40 C
     - 3.53 %
   * - startup_mos_v
     - 1.6 V
     - 1.518 V
     - slow, 85 C
     - 0.082 V
   * - s11_lead
     - -10 dB
     - -11.08 dB
     - fast, -40 C
     - 1.08 dB
   * - s21_lead
     - 10 dB
     - 12.16 dB
     - slow, 85 C
     - 2.16 dB
   * - stability_lead
     - 1
     - 1.0062
     - fast, -40 C
     - 0.0062
   * - nf_lead
     - 4.5 dB
     - 4.45 dB
     - slow, 85 C
     - 0.05 dB
   * - iip3_lead
     - -5 dBm
     - -4.79 dBm
     - slow, -40 C
     - 0.21 dB
   * - idd_fast_mismatch (own)
     - 6 mA
     - 5.57 mA
     - fast, 85 C, sample 16
     - 0.43 mA
   * - vce_corners (own)
     - 1.5 V
     - 1.416 V
     - fast, -40 C (QB)
     - 0.084 V
   * - latch (own)
     - 5 %
     - 0.75 %
     - slow, -40 C
     - 4.25 %

Every binding row is met on the schematic. The rows of the power-up,
latch and supply-lead benches run at every corner without mismatch.
With the supply lead every row reads as on an ideal supply to within
0.02 dB, so the damped bypass (20 pF and 3 ohm) holds the supply. The
sizing's S11 with the MIM plates' capacitance, which the schematic does not
hold, is -10.35 dB at the fast corner and -40 C (``make sizing``).

The corners without mismatch, from ``make attempt
ATTEMPT=sizing/sink_reference5.toml`` on 2026-12-25, whose netlist is the
committed one:

.. list-table::
   :header-rows: 1

   * - corner
     - S11 worst
     - S21 least
     - NF worst
     - supply
     - VCE largest
   * - tt, -40 / 27 / 85 C
     - -12.28 / -13.48 / -14.45 dB
     - 14.39 / 13.80 / 13.27 dB
     - 2.87 / 3.59 / 4.17 dB
     - 5.07 / 5.18 / 5.24 mA
     - 1.258 / 1.041 / 1.062 V
   * - slow, -40 / 27 / 85 C
     - -13.63 / -15.13 / -16.34 dB
     - 13.50 / 12.81 / 12.15 dB
     - 3.06 / 3.82 / 4.45 dB
     - 5.03 / 5.01 / 4.97 mA
     - 1.102 / 0.941 / 0.961 V
   * - fast, -40 / 27 / 85 C
     - -10.99 / -11.96 / -12.72 dB
     - 15.11 / 14.60 / 14.17 dB
     - 2.73 / 3.41 / 3.96 dB
     - 5.01 / 5.23 / 5.38 mA
     - 1.416 / 1.263 / 1.295 V

The stretch rows read S12 -60.3 dB worst (met), S22 -2.36 dB worst at fast
and -40 C (missed, the follower's output is far from 50 ohm), nf_stretch
4.45 dB at slow and 85 C (missed) and P1dB -17.82 dBm at slow and -40 C
(missed, table below, from the same run).

.. list-table:: Input P1dB, least of the three tones, in dBm
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - -15.97
     - -15.62
     - -15.40
   * - slow
     - -17.82
     - -17.51
     - -17.27
   * - fast
     - -15.02
     - -14.39
     - -14.06

P1dB lies 11.5 to 13.0 dB below IIP3, not the 9.6 dB of a pure cubic, so
the output compresses on something harder than the devices' third-order
term. The follower's class-A sink is the likely limit, because it can pull
RFOUT down by no more than its current into the load (not checked by a run).

Faults
~~~~~~

The fault entries of signoff/lna.toml patch the one sizing function of both
views (ishlay/lna_devices.py) and rebuild the netlist and the benches
written from it with ``make update-lna``. signoff can catch a fault on a row
only when the row passes without it, and every row of the LNA waits for its
layout, so it judges them on each row's schematic item. The figures come
from the faults check of ``signoff run signoff/lna.toml -j 5`` on the
working tree on 2026-12-25 (section Results).

.. list-table::
   :header-rows: 1

   * - entry
     - patch
     - figure under the patch
     - caught
   * - mirror_half_vce
     - the PMOS devices that feed Q1's replica (MPR, MPRT) at half their
       width
     - VCE 1.77 V (tt, -40 C, sample 8)
     - yes
   * - mirror_half_s11
     - the same
     - S11 -17.91 dB worst, better than without the patch
     - no, listed
   * - mirror_half_s21
     - the same
     - S21 11.23 dB least (tt, 85 C, sample 17)
     - no, listed
   * - startup_removed
     - both cores without their start-up (and the MIM on their sense
       drains)
     - settle error 2.09 % (slow, -40 C): the cores start in both ramps
     - no, listed
   * - startup_removed_latch
     - the same, against the latch row
     - 99.999 % (slow, -40 C), six of nine points missed
     - yes
   * - latch_added
     - a latch on Q1's core's mirror line (MPL, RLB, QL)
     - 379.0 % (fast, -40 C), seven of nine points missed
     - yes

Monte Carlo
~~~~~~~~~~~

The rows with samples were run over 300 fixed seeds outside CI, at the points
where the specification takes its 20 (tt at -40, 27 and 85 C, and the fast
corner for the own supply row). A sample passes a row when it meets it at
every temperature. The run of the committed point sink_reference5 (``make
mc JOBS=2``, 2026-12-25) took 19 min 18 s on two cores beside other runs.
At the fast corner and 85 C the supply current has a mean of 5.37 mA and a
sigma of 0.129 mA over the 300 samples, worst 5.70 mA, against 0.083 mA
and 5.50 mA at power_up, whose sink took nothing from the PTAT core, and
0.19 mA and 5.84 mA at the earlier point sink_supply (LNA sizing notes,
section Crossings of the corners).

The first run of power_up at reltol 1e-5 alone found no operating point for
sample 170 at the fast corner and 27 C: ngspice's gmin and source stepping
and its transient fallback all failed. The same sample converges to 5.40 mA
with QPB's base tied to its emitter, with reltol 1e-4, or with 1e12 ohm
from every node to ground (rshunt), so the netlist is not at fault but
QPB, which conducts while the solver's guess has Q1's base line low, makes
the solve harder. signoff/lna.toml therefore adds rshunt=1e12 to every
simulation of the LNA (2.6 pA at most a node), and the table below comes
from the run with it, where all 300 samples converged. With mismatch at the
fast corner and -40 C, a point that the sampled VCE row does not take (it
samples at tt), the largest VCE reached 1.498 V in the run of the committed
point, where power_up's reached 1.526 V.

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
     - -11.96 dB
     - tt, -40 C, sample 95
   * - s21
     - at least 10 dB
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 12.22 dB
     - tt, 85 C, sample 241
   * - nf
     - at most 4.5 dB
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 4.272 dB
     - tt, 85 C, sample 105
   * - idd
     - at most 6 mA
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 5.54 mA
     - tt, 85 C, sample 261
   * - vce
     - at most 1.5 V
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 1.339 V
     - tt, -40 C, sample 279
   * - idd_fast_mismatch
     - at most 6 mA
     - 100.0 % (300 of 300, at -40, 27, 85 C)
     - 5.698 mA
     - fast, 85 C, sample 41

.. mc table end

Two-tone results
~~~~~~~~~~~~~~~~

On the schematic IIP3 meets its row at all nine points. On the blocks'
extraction it misses it at the slow corner at -40 and 85 C. On the
schematic it is lowest at the slow corner and -40 C (-4.80 dBm), where
Q1's current is 0.84 times its typical value, and reads -3.20 dBm at best
(fast, 85 C). At the slow corner it is also low at
85 C (-4.77 dBm), where the sink's output devices sit nearest their knee.
The figures are those of the signoff run of section Results, and the LNA
sizing notes give the attempts behind them. On the blocks' extraction
(section On the blocks' extraction) the ip3 bench as committed read
-5.02 dBm at the slow corner and -40 C, -4.78 dBm at 27 C and -5.04 dBm at
85 C, and the lead_ip3 bench -5.03 dBm at -40 C (``signoff sim
signoff/lna_crossings.toml ip3 --corner slow`` and ``lead_ip3`` on the
assembly of ``make on-blocks``, 2026-12-25). The extraction costs IIP3
about 0.25 dB there, as it costs S21 and the noise figure. On power_up's
blocks the same runs read -5.04 dBm at -40 C, -4.98 dBm at 85 C (run with
signoff's time-outs tripled, patience = 3, because it ran past 30 minutes)
and, with the supply lead, -5.03 dBm. At the slow corner and 85 C power_up's blocks
therefore met the row by 0.02 dB on the bench as committed, and the
committed blocks miss it by 0.04 dB: the sink's reference costs 0.06 dB of
IIP3 there on the blocks, 0.03 dB on the schematic.

.. list-table:: IIP3, least of the three tone pairs, in dBm, at reltol 1e-5
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - -4.42
     - -3.90
     - -3.70
   * - slow
     - -4.80
     - -4.54
     - -4.77
   * - fast
     - -4.05
     - -3.50
     - -3.20

Open items
----------

- The top cell, so that signoff can judge the rows after extraction, and
  the area. The seven blocks alone take 89,347 um2 (section Results),
  4.5 times the stretch row of 0.02 mm2, before the wiring between them.
- The noise figure after extraction. It is 0.049 dB inside its row at the
  slow corner and 85 C on the schematic and misses it by 0.40 dB on the
  blocks' extraction (4.90 dB, section On the blocks' extraction): 0.15 dB
  with Cin's plates, which the sizing model holds and the schematic does
  not, 0.18 dB with lna_q1's wiring and the rest with the follower's and
  the other blocks'. Magic still reads Q1's emitter at 1.2 ohm, where the
  own grid solve reads 0.33 ohm. The next step mends it in the layout first
  and then in the sizing (less Rdeg, a smaller Cin plate), and decides
  whether the emitter's extraction needs a 'tool:' row with the grid solve
  standing in.
- S21 keeps 1.12 dB at the slow corner and 85 C and S11 0.67 dB at the fast
  corner and -40 C on the blocks' extraction, before the top cell's
  wiring.
- The run time after extraction. On the blocks the transient benches take
  up to thirteen times as long as on the schematic (section On the blocks'
  extraction), far past the plan's CI budget for the lna configuration.
- The power-up rows after extraction, because the wiring's capacitance on
  the gate lines and drains moves the divide of the ramp that the gate MIM
  set.
- Three fault entries that the schematic does not catch (mirror_half_s11,
  mirror_half_s21, and startup_removed against the startup row, which
  startup_removed_latch catches from the forced start).
- The thin margins. Beside the noise figure, IIP3 meets its row by 0.20 dB
  on the schematic at the slow corner and -40 C and misses it on the
  blocks' extraction, S11 with the plate capacitance is within 0.35 dB, and
  mu within 0.006 of 1 at the fast corner and -40 C.
- IIP3 at the crossing cross_fast, fast transistors against slow passives,
  misses its row on the schematic (section Crossings). The specification
  names no such corner, and power_up missed it there by more.
- With mismatch at the fast corner and -40 C the largest VCE reached
  1.498 V in the Monte Carlo run (section Monte Carlo), 2 mV inside the
  1.5 V of the VCE row, which samples at tt only; no row takes that point.
