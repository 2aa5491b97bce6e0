# ishlay

ishlay is a set of layout primitives for the npn13G2 HBT of the IHP SG13G2 process. All six of Release 1 exist today, hbt_array, guard_ring, rppd_pair, hbt_mirror, cmim_array and shielded_strip. They are drawn with laygo2 on our own SG13G2 grid from the kit's own device PCells, own layout checks (guard ring, latch-up distance, wide-line spacing, the strip's connectivity, the hbt_array's strap resistance) run on them, and their sign-off state is given in the cells table below.

The noise-parameter engine (ishlay/noise) has its symbolic derivation, its two-port conversions, its common-emitter to common-base transformation and its noise-parameter extraction. The derivation recomputes every numbered equation of the reference paper and writes doc/noise_transform.rst, which `make` rebuilds and signoff compares with the committed copy. The noisepar bench measures the extracted hbt_array in ngspice and is signed off against the primitives rows fmin_delta, rn_delta and gopt_delta (doc/noise_engine.rst).

The LNA of Release 2, a broadband inductor-free common-base LNA for 1 to 6 GHz on a 2.5 V supply built from these primitives as the front end of later receiver blocks, exists as a schematic (cells/lna.spice, doc/lna.rst). ishlay/sizing sizes it from an attempt's choices (sizing/), the LNA specification, the kit's device data and the MIM arrays' plate capacitance (cells/cmim_plates.toml, taken from the extracted cmim_array by `make plates`) and writes cells/lna.toml, from which one function (ishlay/lna_devices.py) works out every device size, block by block, and cells/write_netlists.py writes the hierarchical netlist from it. Each of its seven blocks (lna_bias, lna_q1, lna_follower, lna_cin, lna_cb, lna_cout, lna_bypass) is drawn by a generator of its own in layout/ that calls the same function, and each is a cell of signoff/lna.toml judged in drc, lvs and pex; the top cell that places them is not drawn yet. The sizing prints S11 with that plate capacitance at every corner and temperature from a deck of its own, because the schematic holds kit devices only. signoff judges it on the schematic with its benches until its layout exists. The sizing study's attempts and the choice of the committed point are in doc/lna_sizing.rst, and `make attempt ATTEMPT=sizing/NAME.toml` judges one attempt at every corner and temperature. The rest of the plan is not built yet. Every part that is still missing, the benches and the LNA included, is listed in signoff/pending, and signoff runs fourteen benches so far, noisepar on the hbt_array, mirror on the hbt_mirror, cap on the cmim_array, strip on the shielded_strip, and dc, sp, noise, ip3, startup (power-up), latch (starts from forced states), lead, lead_noise, lead_ip3 (the same with a supply lead) and p1db on the LNA. `make mc` runs the LNA's Monte Carlo over 300 seeds outside CI. The pair bench of the rppd_pair runs with `signoff sim`.

## Set-up on a fresh machine

```
make          # the main job: builds every technology file, netlist and layout, runs the own checks, then signoff
make test     # the tests
```

`make` creates a Python virtual environment in .venv from requirements.txt on its first run. `make build` builds without signing off (the sizing of the LNA included, `make sizing`), `make checks` runs the own layout checks (guard ring, latch-up distance, wide-line spacing, the strip's connectivity with `make check-strip`) on the built cells and the LNA's blocks, the ring check naming the rings that Q1 and the sink need of their own, and the strap resistance check of the hbt_array and of Q1's paths in lna_q1 (`make straps`), `make node-caps` prints the extracted capacitance of the LNA's input and collector nodes beside the sizing model's after a signoff run, `make on-blocks` writes the LNA's top cell over the blocks' extracted netlists of that run for `signoff sim`, `make crossings` runs the LNA's dc bench at the crossings of the transistor and passive corners (signoff/lna_crossings.toml) and fails on a missed row, `make strip-z0` gives the strip's Z0 and holds its extracted capacitance to the hand value after a signoff run, `make plates-check` holds cells/cmim_plates.toml to the same run's extracted cmim_array, and `make update` copies freshly generated technology files and schematics over the committed ones.

## What the project needs on the machine

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, specification, faults) |
| KLayout (`klayout`) | drawing the kit's PCells with `klayout -zz` |
| the IHP SG13G2 kit under `$PDK_ROOT` (folder ihp-sg13g2) | PCells, layer map, rule values, models |
| Python 3.11 or newer, GNU make | the generators and the tests |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/NAME.toml` means that a configuration is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in signoff/pending, which holds every row, cell and fault of the plan not built or not met yet. No configuration is signed off in that sense yet. The primitives configuration still carries pending entries (the lvs of guard_ring and shielded_strip, which signoff can't serve for a cell without a device), and every row of the LNA configuration waits for the LNA's layout or for a bench of a later step.

The kit is found through `PDK_ROOT`. A missing `PDK_ROOT` or a kit other than ihp-sg13g2 (set through `ISHLAY_KIT`) stops the build with a message.

## Python packages

Every package of requirements.txt is served by the package index as named. scikit-rf is used by the tests only, as the peer of our own two-port conversions. laygo2 0.6.9 imports matplotlib without declaring it, so matplotlib is pinned beside it. laygo2's own GDS export needs gdspy and does not place native instances, so designs are written to GDS through klayout.db instead (ishlay/layout/export.py).

## Cells

| cell | contents | ports | state |
|---|---|---|---|
| hbt_array | a row of npn13G2 devices with shared C, B and E straps and a substrate tie on their own ptap rings, the B and E straps stacked for RF current, count, Nx and the stack's top metal as parameters (built: 2 x Nx = 10, up to Metal4) | C B E VSS | drc, lvs, pex, noisepar rows, strap resistance (`make straps`) |
| guard_ring | closed ptap ring on Metal1 around the hbt_array, size as a parameter | VSS | drc, pex; lvs pending (see signoff/pending) |
| rppd_pair | two matched rppd resistors of series segments in the order dummy, A, B, B, A, dummy, with a ptap1 substrate tie, segment size and count as parameters (built: two segments of 3 x 13 um each) | A1 B1 A2 B2 VSS | drc, lvs, pex, pair bench |
| hbt_mirror | 1:N mirror of npn13G2 devices with an rppd emitter resistor each, in the order dummy, N/2 outputs, reference, N/2 outputs, dummy, inside its own ptap guard ring, ratio, Nx and resistor size as parameters (built: 1:14, Nx = 1, 3 x 13 um) | IREF IOUT BASE VSS | drc, lvs, pex with wire resistance, mirror_ratio and mirror_mismatch rows |
| cmim_array | rows and columns of equal cap_cmim units in parallel, bottom plates joined on Metal5 and top plates on TopMetal1, with a ptap1 substrate tie, rows, columns and unit size as parameters (built: 3 x 3 units of 29 x 29 um, 11.40 pF typical) | TOP BOT VSS | drc, lvs, pex with wire resistance, cap bench (own rows bypass_c and bypass_q) |
| shielded_strip | TopMetal2 signal line over a Metal1 shield, with a TopMetal2 side line on each side tied to the shield by via stacks, length, widths and gap as parameters (built: 200 um, an 8 um line with gaps of 6.5 um, 50.1 ohm by the field solution) | SIG VSS | drc, pex, strip bench (own stretch row strip_c), Z0 against the hand value (`make strip-z0`), own strip check (`make check-strip`); lvs pending (see signoff/pending) |

The parameters live in cells/primitives.toml, which both the schematic writer (cells/write_netlists.py) and the layout generators (layout/) read. doc/primitives.rst describes the cells.

## Repository

| folder | contents |
|---|---|
| ishlay/ | Python package: kit lookup, parameters, laygo2 technology, PCell import, GDS export, own checks, strap resistance, noise-parameter derivation, transformation and extraction, the LNA's sizing and its device sizes (lna_devices.py) |
| sizing/ | the LNA sizing attempts' choices, which ishlay/sizing turns into cells/lna.toml |
| tech/ | the laygo2 layer map and technology file, generated by tech/make_tech.py from the kit's KLayout files |
| cells/ | parameters and the SPICE subcircuits written from them |
| layout/ | one generator script for each cell, the PCell script for KLayout, and FALLBACK.md |
| benches/ | ngspice decks and bench scripts (benches/README.md) |
| signoff/ | the sign-off configuration, the locked specification tables and pending |
| tests/ | pytest; tests/cases holds own inputs, tests/faults the planted faults |
| doc/ | design notes, the design review table, and the generated derivation and noisepar reports |

## CI

`.ci/run` installs the Python packages into .venv, builds from source, runs `make checks` and `make test`, runs `signoff run signoff/primitives.toml` whole and then `make strip-z0` and `make plates-check` on its extraction, runs `signoff run signoff/lna.toml` whole and then `make node-caps` on its extraction and `make crossings`, prints signoff/pending and fails when the sign-off run ends in FAIL or ERROR, a row at the crossings is missed, the strip's capacitance misses its hand value or the plate data differ from the extraction.
