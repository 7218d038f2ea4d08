# Inputs of tests/test_fingers.py, written by hand

Small schematics and Magic-style merged extractions (the format of `ext2spice merge aggressive`, as
`layout/extract.tcl` writes build/layout/bmx_core.merged.spice) for `layout/fingers.py`.

- `core.spice` and its leaves `leaf_gm.spice`, `leaf_sw.spice`, `leaf_load.spice`: a core of three leaves,
  as `netlist/bmx_core.spice` is.
- `ok.merged.spice`: its layout, in Magic's order and names: a switch with drain and source swapped, each
  load as two rppd segments (one written end to end the other way), the bodies on the substrate VSS, two
  dummies, a capacitor to a floating piece and one of 0 fF.
- `missing.merged.spice`: `ok` without C_X. `ambiguous.merged.spice`: `ok` with M_SWP as two unequal parts,
  which Magic does not merge. `extra.merged.spice`: `ok` with a dummy resistor wired from VDD to G.
- `long_load.merged.spice`: `ok` with R_LP's two segments drawn 38.4 um long, not 3.84 um (right nets, wrong size).
- `follower.spice`, `follower.merged.spice`: a follower in an isolated p-well (an isolbox, which Magic does not
  extract) with its gate on an unlabelled net.
- `twice.spice`: the core with C_X as two capacitors side by side in the schematic, against `ok`'s one.
- `pmos.spice`, `pmos.merged.spice`: the core with a PMOS bleeder from VDD into TAIL, a leaf of its own whose
  gate is an inner net (unlabelled in the layout, with a wiring capacitor on it), and a PMOS dummy.
