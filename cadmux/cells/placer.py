"""Column placer: a cell is a row of diffusion contacts and gates, lined up with the routing tracks.

A cell lists its columns left to right. The placer spaces them (contacted or uncontacted pitch),
shifts the row once so that it fits the cell and, where asked, puts one column on a Metal2 track,
then draws Activ, the gate lines, the diffusion contacts and their rail straps. The cell then
wires by anchor: gate contacts, bridges and extensions in poly, Metal1 by net, and pins on track
crossings. Every Metal1 box goes through the canvas, which checks it for M1.b against all Metal1
already drawn.
"""

from dataclasses import dataclass

from cadmux.cells.draw import GRID_NM, LayoutError, um
from cadmux.cells.leaves import frame

RAILS = {"n": "VSS", "p": "VDD"}


@dataclass(frozen=True)
class Contact:
    """A diffusion contact column; a band without a net has no diffusion here.

    `n_at` and `p_at` place the contact in its band (low, middle or high), which frees Metal1
    room above or below it, or leave the band "bare": the diffusion runs on under the column
    with no contact, as the inner node of a stack whose other band needs a contact there. A
    contact on VSS (N) or VDD (P) is strapped to its rail.
    """

    name: str
    n: str | None = None
    p: str | None = None
    n_at: str = "middle"
    p_at: str = "middle"

    def contacted(self):
        """Bands with a contact."""
        return [band for band in ("n", "p") if getattr(self, band) is not None and getattr(self, f"{band}_at") != "bare"]


@dataclass(frozen=True)
class Gate:
    """A gate column: one line on `net`, or separate N and P halves, or a half alone."""

    name: str
    net: str | None = None
    n: str | None = None
    p: str | None = None

    def band_net(self, band):
        if self.net is not None:
            return self.net
        return self.n if band == "n" else self.p

    @property
    def split(self):
        return self.net is None and self.n is not None and self.p is not None


class Row:
    def __init__(self, canvas, d, sites, wn=None, wp=None, psd=True):
        self.canvas = canvas
        self.d = d
        self.sites = sites
        self.width = frame(canvas, d, sites, psd=psd)
        self.bands = {}
        if wn is not None:
            self.bands["n"] = self._band("wn", d.n_bottom, wn, d.n_top)
        if wp is not None:
            self.bands["p"] = self._band("wp", d.p_bottom, wp, d.p_top)
        self.columns = {}
        self.x = {}
        self.poly = {}
        self.contacts = {}
        self.pins = {}

    def _band(self, name, bottom, width, limit):
        if width < self.d.least_device:
            raise LayoutError(f"{name} = {um(width):.3f} um holds no diffusion contact "
                              f"(least {um(self.d.least_device):.2f} um)")
        if bottom + width > limit:
            raise LayoutError(f"{name} = {um(width):.3f} um does not fit below {um(limit):.2f} um")
        return bottom, bottom + width

    # Placement

    def place(self, columns, align="right"):
        """Space the columns, shift the row to fit and draw its devices.

        align is "left", "right" (against that side's margin) or (column, k), which puts the
        column on Metal2 track k.
        """
        d = self.d
        if not columns or not isinstance(columns[0], Contact) or not isinstance(columns[-1], Contact):
            raise LayoutError("a row starts and ends with a diffusion contact")
        offsets = {}
        position = 0
        for previous, column in zip([None] + columns[:-1], columns):
            if isinstance(column, Contact) and not column.contacted():
                raise LayoutError(f"contact {column.name} contacts neither band")
            if column.name in offsets:
                raise LayoutError(f"column {column.name} is listed twice")
            if previous is not None:
                if isinstance(previous, Contact) and isinstance(column, Contact):
                    raise LayoutError(f"contacts {previous.name} and {column.name} have no gate between them")
                position += d.gate_pitch if isinstance(previous, Gate) and isinstance(column, Gate) else d.gate_to_cont
            offsets[column.name] = position
        self._check_islands(columns)

        low_margin = d.edge_x + d.cont_end
        high_margin = self.width - d.edge_x - d.cont_end - position
        if high_margin < low_margin:
            raise LayoutError(f"{len(columns)} columns need {um(position + 2 * (d.edge_x + d.cont_end)):.3f} um, "
                              f"{self.sites} sites give {um(self.width):.3f} um")
        if align == "left":
            origin = low_margin
        elif align == "right":
            origin = high_margin
        else:
            name, track = align
            if name not in offsets:
                raise LayoutError(f"no column {name} to align")
            origin = d.metal2_x(track) - offsets[name]
            if not low_margin <= origin <= high_margin:
                past = max(low_margin - origin, origin - high_margin)
                raise LayoutError(f"column {name} on Metal2 track {track} puts the row "
                                  f"{um(past):.3f} um past its margin")
        for column in columns:
            self.columns[column.name] = column
            self.x[column.name] = origin + offsets[column.name]
        self._draw_activ(columns)
        for column in columns:
            if isinstance(column, Gate):
                self._draw_gate(column)
        for column in columns:
            if isinstance(column, Contact):
                self._draw_contact(column)

    def _check_islands(self, columns):
        """Gates between two contacts share their diffusion, so a band's gate needs it at both ends.

        Every gate of such a run must then have a half on that band too, or the diffusion would
        run under a gate with nothing on it.
        """
        for band in ("n", "p"):
            for left, run, right in self._runs(columns):
                halves = [gate for gate in run if gate.band_net(band) is not None]
                if not halves:
                    continue
                for contact in (left, right):
                    if getattr(contact, band) is None:
                        raise LayoutError(f"gate {halves[0].name} has no {band.upper()} diffusion contact "
                                          f"at {contact.name}")
                if len(halves) != len(run):
                    bare = next(gate for gate in run if gate.band_net(band) is None)
                    raise LayoutError(f"{band.upper()} diffusion runs under gate {bare.name}, which has no "
                                      f"{band.upper()} half")
            for column in columns:
                if isinstance(column, Contact) and getattr(column, band) is not None and band not in self.bands:
                    raise LayoutError(f"contact {column.name} is on the {band.upper()} band, which this cell lacks")

    @staticmethod
    def _runs(columns):
        """Each run of gates with the contacts on either side."""
        runs = []
        left = columns[0]
        run = []
        for column in columns[1:]:
            if isinstance(column, Gate):
                run.append(column)
                continue
            runs.append((left, run, column))
            left, run = column, []
        return runs

    def _draw_activ(self, columns):
        """One Activ box for each stretch of contacts joined by gates on the band."""
        d = self.d
        for band, (low, high) in self.bands.items():
            start = None
            for left, run, right in self._runs(columns):
                joined = getattr(left, band) is not None and all(gate.band_net(band) is not None for gate in run)
                if start is None and getattr(left, band) is not None:
                    start = self.x[left.name]
                if start is not None and not joined:
                    self.canvas.box("Activ", start - d.cont_end, low, self.x[left.name] + d.cont_end, high)
                    start = None
            last = columns[-1]
            if start is None and getattr(last, band) is not None:
                start = self.x[last.name]
            if start is not None:
                self.canvas.box("Activ", start - d.cont_end, low, self.x[last.name] + d.cont_end, high)

    def _draw_gate(self, gate):
        """A whole gate over both bands is one line, so extending either half extends it."""
        d = self.d
        spans = {}
        for band in ("n", "p"):
            if gate.band_net(band) is not None:
                low, high = self.bands[band]
                spans[band] = [low - d.gate_endcap, high + d.gate_endcap]
        if gate.net is not None and len(spans) == 2:
            line = [spans["n"][0], spans["p"][1]]
            spans = {"n": line, "p": line}
        for band, span in spans.items():
            self.poly[(gate.name, band)] = span
        for span in {id(span): span for span in spans.values()}.values():
            self._line(gate.name, *span)

    def _line(self, name, y_low, y_high):
        half = self.d.gate // 2
        self.canvas.box("GatPoly", self.x[name] - half, y_low, self.x[name] + half, y_high)

    def _contact_y(self, column, band):
        d = self.d
        low, high = self.bands[band]
        at = getattr(column, f"{band}_at")
        reach = d.cont // 2 + d.cont_activ_enclosure
        if at == "low":
            return low + reach
        if at == "high":
            return high - reach
        if at == "middle":
            middle = (low + high) // 2
            return middle - middle % GRID_NM
        raise LayoutError(f"contact {column.name}: {band}_at = {at!r} is not low, middle, high or bare")

    def _draw_contact(self, column):
        d = self.d
        x = self.x[column.name]
        half = d.cont // 2
        for band in ("n", "p"):
            net = getattr(column, band)
            if band not in column.contacted():
                continue
            y = self._contact_y(column, band)
            self.canvas.box("Cont", x - half, y - half, x + half, y + half)
            if net == RAILS[band]:
                # Side end caps keep the metal flush with the contact's inner edge
                wide = half + d.metal1_endcap
                box = self.canvas.metal1(net, x - wide, y - half, x + wide, y + half)
                strap = (x - d.metal1_width // 2, 0, x + d.metal1_width // 2, y - half) if band == "n" else \
                        (x - d.metal1_width // 2, y + half, x + d.metal1_width // 2, d.height)
                self.canvas.metal1(net, *strap)
            else:
                # End caps turn sideways where they would come within M1.b of the near rail
                reach = half + d.metal1_endcap
                rail_edge = d.rail // 2 if band == "n" else d.height - d.rail // 2
                upright = abs(y - rail_edge) - reach >= d.metal1_space
                if upright:
                    box = self.canvas.metal1(net, x - half, y - reach, x + half, y + reach)
                else:
                    box = self.canvas.metal1(net, x - reach, y - half, x + reach, y + half)
            self.contacts[(column.name, band)] = box

    # Anchors

    def contact_box(self, name, band):
        if (name, band) not in self.contacts:
            raise LayoutError(f"column {name} has no {band.upper()} contact")
        return self.contacts[(name, band)]

    def strap(self, name):
        """Metal1 down the column from its N contact to its P contact, which share a net."""
        n_box, p_box = self.contact_box(name, "n"), self.contact_box(name, "p")
        net = self.columns[name].n
        if self.columns[name].p != net:
            raise LayoutError(f"column {name} joins {net} to {self.columns[name].p}")
        half = self.d.metal1_width // 2
        x = self.x[name]
        return self.metal(net, x - half, n_box[1], x + half, p_box[3])

    def gate_net(self, name, band=None):
        gate = self.columns.get(name)
        if not isinstance(gate, Gate):
            raise LayoutError(f"{name} is not a gate column")
        if band is None:
            if gate.net is None and gate.split:
                raise LayoutError(f"gate {name} is split; name its half")
            return gate.net if gate.net is not None else (gate.n or gate.p)
        net = gate.band_net(band)
        if net is None:
            raise LayoutError(f"gate {name} has no {band.upper()} half")
        return net

    def _half(self, name, band):
        gate = self.columns[name]
        if band is None:
            return "n" if gate.band_net("n") is not None else "p"
        return band

    # Poly wiring

    def extend(self, name, y, band=None):
        """Run a gate line (or one half) on to reach y."""
        band = self._half(name, band)
        self.gate_net(name, band)
        span = self.poly[(name, band)]
        if y < span[0]:
            self._line(name, y, span[0])
            span[0] = y
        elif y > span[1]:
            self._line(name, span[1], y)
            span[1] = y

    def gate_contact(self, name, y, side, band=None, x=None, upright=True):
        """A poly pad with its contact and Metal1 beside a gate, flush with the gate's far edge.

        side is -1 (left) or +1 (right). x moves the contact further out along a poly strip, to
        a track for instance. Returns the Metal1 box.
        """
        d = self.d
        band = self._half(name, band)
        net = self.gate_net(name, band)
        x_gate = self.x[name]
        flush = x_gate + side * (d.poly_pad - d.gate) // 2
        x_contact = flush if x is None else x
        if (x_contact - flush) * side < 0:
            raise LayoutError(f"contact of {name} at x = {um(x_contact):.3f} um is on the gate's far side")
        half_pad = d.poly_pad // 2
        self.canvas.box("GatPoly", min(x_contact, flush) - half_pad, y - half_pad,
                        max(x_contact, flush) + half_pad, y + half_pad)
        self.extend(name, y - half_pad, band)
        self.extend(name, y + half_pad, band)
        half = d.cont // 2
        self.canvas.box("Cont", x_contact - half, y - half, x_contact + half, y + half)
        reach = half + d.metal1_endcap
        if upright:
            return self.canvas.metal1(net, x_contact - half, y - reach, x_contact + half, y + reach)
        return self.canvas.metal1(net, x_contact - reach, y - half, x_contact + reach, y + half)

    def bridge(self, first, second, y_low, first_band=None, second_band=None):
        """A horizontal poly strip joining two gate lines of one net, its lower edge at y_low."""
        first_band = self._half(first, first_band)
        second_band = self._half(second, second_band)
        net = self.gate_net(first, first_band)
        if self.gate_net(second, second_band) != net:
            raise LayoutError(f"bridge joins {first} ({net}) to {second} ({self.gate_net(second, second_band)})")
        y_high = y_low + self.d.gate
        half = self.d.gate // 2
        left, right = sorted((self.x[first], self.x[second]))
        self.canvas.box("GatPoly", left - half, y_low, right + half, y_high)
        for name, band in ((first, first_band), (second, second_band)):
            self.extend(name, y_low, band)
            self.extend(name, y_high, band)

    def above(self, band):
        """Lowest y for poly above a band's diffusion."""
        return self.bands[band][1] + self.d.gate_to_activ

    # Metal1 wiring and pins

    def metal(self, net, x1, y1, x2, y2):
        return self.canvas.metal1(net, x1, y1, x2, y2)

    def landing_box(self, k, track, upright):
        """Metal1 of a Via1 pad at the crossing of Metal2 track k and Metal1 track `track`.

        upright is the kit's Via1_YX (long side across the track), else Via1_XX. The template
        allows each on its own tracks only.
        """
        d = self.d
        allowed = d.yx_tracks if upright else d.xx_tracks
        if track not in allowed:
            raise LayoutError(f"a Via1_{'YX' if upright else 'XX'} pad may not land on track {track}")
        x, y = d.metal2_x(k), d.track_y(track)
        across, along = (d.via_short, d.via_long) if upright else (d.via_long, d.via_short)
        return x - across // 2, y - along // 2, x + across // 2, y + along // 2

    def landing(self, net, k, track, upright):
        return self.metal(net, *self.landing_box(k, track, upright))

    def pin(self, net, k, track):
        """Mark every Metal1 shape of a net as its pin, labelled at a track crossing."""
        d = self.d
        x, y = d.metal2_x(k), d.track_y(track)
        if not any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in self.canvas.net_boxes(net)):
            raise LayoutError(f"pin {net}: no {net} Metal1 at Metal2 track {k}, Metal1 track {track}")
        self.pins[net] = (x, y)

    def finish(self):
        for net, (x, y) in self.pins.items():
            for box in self.canvas.net_boxes(net):
                self.canvas.pin_shape(box)
            self.canvas.text(net, x, y)


def span_box(boxes):
    """Bounding box of some boxes."""
    if not boxes:
        raise LayoutError("no boxes to span")
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))
