# Cells drawn without laygo2

none

Every cell so far is placed and routed in a laygo2 design and written to GDS by ishlay/layout/export.py through klayout.db. laygo2's own GDS export needs gdspy and does not place instances of native templates, so the export is our own, but the design database, templates, placement and routing grids are laygo2's.
