# Cells drawn without laygo2

none

Every cell so far, the primitives and the LNA's blocks, is placed and routed in a laygo2 design and written to GDS by ishlay/layout/export.py through klayout.db. laygo2's own GDS export needs gdspy and does not place instances of native templates, so the export is our own, but the design database, templates, placement and routing grids are laygo2's. laygo2 takes a native cell's outline to start at the cell's origin, so a placed cell of our own whose outline does not (the hbt_array, the cmim_array variants, the hbt_mirror) gets a template moved by its outline's corner (ishlay/layout/lna_block.py) and is moved back by the export.
