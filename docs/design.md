# Generator design

## Flow

`Cell.create_layout()` (idleringbench/cells/base.py):
1. **place** (`layout/stack.py`): the cell's `Stack` gives the n and p rows as text, alternating
   diffusion nodes and gates. Gate centres come from spacing constraints (poly.2, licon.11a over a
   contact, poly.7 + poly.4 where widths change, diff spacing at breaks, pad allowances). Contacts sit
   at the rail side of each diffusion so the channel between the rows stays free for poly contacts.
2. **reserve gate contacts** (`layout/router.py`): the channel of an hd row between 0.65/1.00 um
   devices holds exactly one row of poly contacts (licon.14 0.19 um to ndiff, licon.9+psdm.5a
   0.235 um to pdiff). Every stripe gets a contact before any wire is laid, by depth-first search
   over its sites (on the stripe, or shifted 0.06 um on a jog, so uncontacted neighbours at poly
   pitch can both be contacted). If none fits, the placer opens the gap beside the blocked stripe
   by 10 nm at a time, on the side that helps.
3. **route**: li1 and met1 on a grid of gate/contact columns and half-li-pitch rows. Device
   geometry, straps, pads and rails are hard obstacles; other nets' wires are soft, priced up each
   round (PathFinder) until no two nets conflict. Every shape is checked with the rules of
   `tech.py` (Chebyshev gap, stricter than KLayout's euclidean), same-net gaps below spacing are
   filled.
   **Pin access** (for a block's router, OpenROAD): a pin drawn only in li1 keeps a met1 access
   point (an mcon pad and a way out, `layout/pinaccess.py`) that the router negotiates like a wire;
   then each li1-only input pin is lengthened up and down by up to one met1 track (li.3 permitting)
   so that it offers access points on more tracks, as the kit's tall pin strips do. OpenROAD's own
   `pin_access`, with the platform's routing layers and every orientation, is the check
   (tests/test_flow.py).
4. **draw**: rails (met1 0.48 um + li1 + one mcon per site), nwell overhanging the edges as the kit
   does, pwell, full-width NSDM/PSDM/HVTP mask hints (so implants abut kit taps), labels and ports in
   the kit's pin order (inputs, VGND, VNB, VPB, VPWR, outputs), FIXED_BBOX and LEF properties.

A node written `x!` is a li1 feed-through: its n and p straps are one li1 strap across the channel,
and the gates beside it keep their contacts clear of it.

## Row bounds found on the way

- nfet width at most 0.655 um, pfet at most 1.005 um: wider devices push nsdm/psdm out of the kit's
  implant bands and come within nsdm.2 of a tap's n-tap implant (KLayout flags it beside a tap).
- Magic's `scnmos` below 0.42 um extracts as `sky130_fd_pr__special_nfet_01v8`; that model only has
  L = 0.15 um bins, so any long-channel nfet is at least 0.42 um wide.

## Sizing (lecture 4 and 5)

- Reference inverter for the internal node x of a _1 C-element (`REF1`): 0.21/0.32 um, inv_1's
  p/n ratio, giving x (whose only load is the inv_1 output stage, 1.65 um of gate) a fanout of
  3.1 (logical effort, near the optimum of about 4). Two-deep stacks are 0.42/0.64 um, three-deep
  0.63/0.96 um (inside the row's bands). The _2/_4 cells, whose x drives two or four output
  fingers, and the keeper cells, whose p stack must overwrite a keeper, keep `REF` = 0.325/0.50 um
  (two-deep 0.65/1.00 um, the widest the row allows).
- Hold branches (the mirror's Y-gated and kn/kp devices, which only keep a level the switching
  stack has already set) and reset/set devices (initialisation only) are minimum width (`HOLD`,
  0.36/0.42 um). Their columns leave a channel tall enough for two rows of poly contacts, which is
  what lets c2_1, c2r_1 and c2d_1 route without an li1 feed-through of x.
- Output stage of a _1 cell: the kit's inv_1 widths, 0.65/1.00 um.
- Late input B next to the output node in every stack (lecture 4, reordering).
- Keepers as ratioed overwrite paths (lecture 5, data write): see `C2K_1`'s docstring for the
  measured currents and the corner sweep that sets its L.
