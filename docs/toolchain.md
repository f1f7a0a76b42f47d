# Tool facts learned in this project (beyond ../shared/TOOLCHAIN.md)

- A strap of a signal node must keep li.3 (0.17 um) from the li1 rail: signal contacts start
  0.33 um above the cell's bottom edge.
- The kit's implant bands bound device widths (see docs/design.md); KLayout reports it as nsdm.1 on
  the tap, not on our cell.
- `sky130_fd_pr__special_nfet_01v8` has no bins for L != 0.15 um, and `pfet_01v8_hvt` at
  W = 0.42 um, L = 0.5 um fails BSIM bin checks at ss.
- Fast model loading: expand `.lib <corner>` of `libs.tech/combined/sky130.lib.spice` into absolute
  `.include` lines (0.4 s per session instead of 4 s).
- netgen needs absolute netlist paths when run from another folder.
- Magic warns "Mask-hint property number of values is not divisible by four" while flattening a
  wrapper with several cells; the hints still reach the GDS (KLayout finds no implant error).
