"""The cell class every library cell derives from: a declarative description and create_layout()."""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass

from ..layout import cache as route_cache
from ..layout.geometry import Rect, box
from ..layout.magfile import Label, MagCell
from ..layout.router import CellRouter, RouteError
from ..layout.stack import Stack, place
from ..tech import RULES as R, row as hd_row, to_um

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")   # kit order between inputs and outputs


@dataclass(frozen=True)
class InverterRef:
    """The reference inverter a stack is sized against (lecture 4, gate sizing): a series stack of
    depth k gets k times its width so the worst-case pull equals this inverter's."""
    wn: float
    wp: float

    def n(self, depth: int = 1) -> float:
        return round(self.wn * depth, 3)

    def p(self, depth: int = 1) -> float:
        return round(self.wp * depth, 3)


# The library's reference inverter for internal nodes: half the kit's inv_1 (0.325/0.50 um), so a
# two-deep stack is 0.65/1.00 um, the widest devices the hd row's implant bands allow
# (Row.wn_max, Row.wp_max).  Deeper stacks cannot be doubled again; the cells say where.
REF = InverterRef(wn=0.325, wp=0.5)
# Output stage of a _1 cell: the kit's sky130_fd_sc_hd__inv_1 widths.
OUT1 = InverterRef(wn=0.65, wp=1.0)
# Reference inverter for the internal node x of a _1 cell, whose only load is OUT1's gate
# (1.65 um): 0.21/0.32 um (inv_1's p/n ratio) gives x a fanout of 1.65 / 0.53 = 3.1, near lecture
# 4's logical-effort optimum of about 4 (REF's 0.825 um gives 2: a twice larger, slower-to-drive
# input and x node for no gain at the output).  Its two-deep stacks are 0.42/0.64 um.
REF1 = InverterRef(wn=0.21, wp=0.32)
# Hold branches (devices that only keep a node that the switching stack has already driven, never
# fighting it) need no drive: minimum width, the least load on the inputs, x and Y.
HOLD = InverterRef(wn=to_um(R.nfet_wmin), wp=to_um(R.pfet_wmin))


def c_element(ins: list[int], prev: int | None) -> int:
    """Muller C: the inputs' common value when they agree, else hold."""
    if all(ins):
        return 1
    if not any(ins):
        return 0
    if prev is None:
        raise ValueError("C-element state undefined: inputs disagree at power-up")
    return prev


class Cell:
    """A library cell. Subclasses set name, inputs, outputs, stack (and the function docs)."""

    name: str = ""
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    stack: Stack | None = None
    function: str = ""
    target_sites: int = 0     # the area target
    width_note: str = ""      # why the target is missed, when it is

    def behaviour(self, inputs: dict[str, int], prev: dict[str, int] | None) -> dict[str, int]:
        """Next outputs for these inputs given the previous outputs (None at power-up, when the
        start inputs must determine them). The one model of the cell's function: the SPICE
        function bench, the Verilog UDP and the Liberty function are all derived from it."""
        raise NotImplementedError(f"{self.name} has no behaviour model")

    def start_inputs(self) -> dict[str, int]:
        """Inputs that put the cell in a known state at power-up."""
        return {p: 0 for p in self.inputs}

    @property
    def pins(self) -> list[str]:
        return list(self.inputs) + list(SUPPLY_PINS) + list(self.outputs)

    def create_layout(self) -> MagCell:
        row = hd_row()
        signal = set(self.inputs) | set(self.outputs)
        cached = route_cache.load(self)
        if cached is None:
            pl, added = self._place_and_route(row, signal)
            route_cache.store(self, (pl, added, self.pad, self._pin_rects))
        else:
            pl, added, self.pad, self._pin_rects = cached
        mag = MagCell(self.name)
        self._draw_devices(mag, pl)
        self._draw_rails(mag, pl.width, row)
        self._draw_wells(mag, pl.width, row)
        for layer, r, net in added:
            mag.add(layer, r)
        # which net each drawn shape belongs to (for fault seeding and pin checks)
        self.nets = [(l, r, n) for l, r, n in pl.shapes + added if n is not None]
        self.placement = pl
        self._label(mag, pl, row)
        mag.properties.update({
            "FIXED_BBOX": f"0 0 {pl.width} {row.height}",
            "LEFclass": "CORE",
            "LEFsite": "unithd",
            "LEFsymmetry": "X Y",
            # full-width implant and hvt bands, as the kit's cells are drawn, so that nsdm/psdm/hvtp
            # abut the neighbour's instead of stopping short (TOOLCHAIN.md, implants)
            "MASKHINTS_NSDM": f"0 {-row.band_ovh} {pl.width} {row.nsdm_top}",
            "MASKHINTS_PSDM": f"0 {row.psdm_bot} {pl.width} {row.height + row.band_ovh}",
            "MASKHINTS_HVTP": f"0 {row.hvtp_bot} {pl.width} {row.height}",
        })
        self.sites = pl.width // row.site_w
        return mag

    # ---------------------------------------------------------------- steps of create_layout
    def _terminals(self, pl):
        nets: dict[str, tuple[list, list]] = {}
        for s in pl.straps:
            if s.net in ("VGND", "VPWR"):
                continue
            nets.setdefault(s.net, ([], []))[0].append(s)
        for st in pl.stripes:
            nets.setdefault(st.net, ([], []))[1].append(st)
        for p in self.inputs + self.outputs:
            if p not in nets:
                raise ValueError(f"{self.name}: pin {p} touches no device")
        return nets

    def _place_and_route(self, row, signal):
        """Place; while some gate cannot get a poly contact, open one gap beside it by 10 nm (the
        side that helps) and place again, so space is spent only where a contact needs it."""
        ncol = len(self.stack.wn)
        pad = [0] * ncol
        for _ in range(80 * ncol):
            pl = self._place(row, signal, pad)
            blocker = self._contact_blocker(pl, row)
            if blocker is None:
                self.pad = tuple(pad)
                return pl, self._route(pl, row, self._terminals(pl))
            col, depth = blocker
            best = None
            for sides in ((col - 1,), (col,), (col - 1, col)):
                trial = list(pad)
                for g in sides:
                    if 0 <= g < ncol - 1:
                        trial[g] += 2
                if trial == pad:
                    continue
                b = self._contact_blocker(self._place(row, signal, trial), row)
                score = (b is None, b[1] if b else 0, -sum(trial))
                if best is None or score > best[0]:
                    best = (score, trial)
            pad = best[1]
        raise RouteError(f"{self.name}: gate contacts do not fit after widening by {sum(pad)} units")

    def _place(self, row, signal, pad):
        return place(dataclasses.replace(self.stack, pad=tuple(pad)), row, signal)

    @staticmethod
    def _contact_blocker(pl, row):
        """None when every gate stripe can have its poly contact at once, else (column, depth)."""
        probe = CellRouter(pl, row)
        for s in pl.stripes:
            if not probe._gate_sites(s, s.net):
                return s.col, -1
        try:
            probe.reserve_gates(pl.stripes, tries=4000)
        except RouteError as e:
            return e.col, probe.depth
        return None

    def _route(self, pl, row, nets):
        """Route nets, most terminals first; on failure retry with the failing net moved up."""
        order = sorted(nets, key=lambda n: -(len(nets[n][0]) + len(nets[n][1])))
        errors = []
        for _ in range(2 * len(order) + 1):
            router = CellRouter(pl, row)
            try:
                added = router.route(nets, order)
                self._pin_rects = router.pins
                for s in pl.straps:
                    self._pin_rects.setdefault(s.net, s.li)
                return added
            except RouteError as err:
                e = err
                errors.append(str(e))
                bad = str(e).split(":")[0]
                if order[0] == bad:
                    break
                order.remove(bad)
                order.insert(0, bad)
        raise RouteError(f"{self.name}: cannot route: " + "; ".join(errors),
                         getattr(e, "net", None), getattr(e, "col", None))

    def _draw_devices(self, mag, pl):
        for layer, r, net in pl.shapes:
            mag.add(layer, r)

    def _draw_rails(self, mag, width, row):
        hm, hl = row.rail_w // 2, row.li_rail_w // 2
        for y in (0, row.height):
            mag.add("metal1", Rect(0, y - hm, width, y + hm))
            mag.add("locali", Rect(0, y - hl, width, y + hl))
            # one mcon per site, centred on the site as the kit's rails are
            for k in range(width // row.site_w):
                mag.add("viali", box(k * row.site_w + row.site_w // 2, y, R.mcon, R.mcon))

    def _draw_wells(self, mag, width, row):
        o = R.nwell_ovh
        mag.add("nwell", Rect(-o, row.nwell_bot, width + o, row.height + o))
        mag.add("pwell", Rect(0, 0, width, row.nwell_bot - 2 * o))

    def _label(self, mag, pl, row):
        port = {p: i + 1 for i, p in enumerate(self.pins)}
        hm = row.rail_w // 2
        for p in self.inputs:
            mag.labels.append(Label("locali", self._pin_rects[p], p, port[p], "signal", "input"))
        for p in self.outputs:
            mag.labels.append(Label("locali", self._pin_rects[p], p, port[p], "signal", "output"))
        w = pl.width
        mag.labels.append(Label("metal1", Rect(0, -hm, w, hm), "VGND", port["VGND"], "ground", "bidirectional"))
        mag.labels.append(Label("metal1", Rect(0, row.height - hm, w, row.height + hm), "VPWR",
                                port["VPWR"], "power", "bidirectional"))
        mag.labels.append(Label("pwell", Rect(0, 0, w, row.nwell_bot - 2 * R.nwell_ovh), "VNB",
                                port["VNB"], "ground", "bidirectional"))
        mag.labels.append(Label("nwell", Rect(0, row.nwell_bot, w, row.height), "VPB", port["VPB"],
                                "power", "bidirectional"))
