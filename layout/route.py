"""Rows, channels and spines of a drawn block"""

import klayout.db as db

from shapes import PAD, Element, stack

TRACK = 300
TRACK_PITCH = 700
STUB = 300
COLUMN = 800
RISER = 160
RISER_COLUMN = 600
MARGIN = 700
SPINE_PITCH = 800


class RouteError(Exception):
    pass


class Row:
    """Elements placed in x with their own transforms; the stack sets the y."""

    def __init__(self, name, gap=0):
        self.name = name
        self.gap = gap
        self.items = []

    def place(self, element, trans=None):
        self.items.append(element.transformed(trans or db.Trans(), element.name))

    def bbox(self):
        result = db.Box()
        for element in self.items:
            result += element.bbox()
        return result


class Channel:
    def __init__(self, name, extra=()):
        self.name = name
        self.extra = list(extra)
        self.nets = []
        self.tracks = {}
        self.spans = {}
        self.bottom = 0
        self.top = 0


class Block:
    """The bands from bottom to top, wired when stacked.

    Every net gets one Metal3 track in each channel that it enters, and each
    access drops a Metal4 stub (a Metal1 riser for the resistor array) to the
    nearest channel on its side, through any rows between. A net that enters
    more than one channel also gets a Metal4 spine beside the rows, on the
    side where most of its accesses lie, which joins its tracks. The
    floorplan chooses the rows and the order of the elements.
    """

    def __init__(self, bands, ports, spines=None, single=()):
        self.bands = bands
        self.ports = set(ports)
        self.spine_side = spines or {}
        self.single = set(single)
        self.wiring = Element("wiring")
        self.stubs = []
        self.spines = {}

    def channel_of(self, index, side):
        """The nearest channel above or below a row; stubs pass through the rows between."""
        step = 1 if side == "up" else -1
        neighbour = index + step
        while 0 <= neighbour < len(self.bands):
            if isinstance(self.bands[neighbour], Channel):
                return self.bands[neighbour]
            neighbour += step
        row = self.bands[index]
        raise RouteError(f"row {row.name}: an access goes {side} where there is no channel")

    def stack_bands(self):
        """Assigns tracks and the y of every band, bottom up."""
        accesses = []
        for index, band in enumerate(self.bands):
            if isinstance(band, Row):
                for element in band.items:
                    for access in element.accesses:
                        accesses.append((index, element, access))
        per_channel = {}
        for index, element, access in accesses:
            if access.net in self.single:
                continue
            channel = self.channel_of(index, access.side)
            per_channel.setdefault(id(channel), set()).add(access.net)
        for band in self.bands:
            if isinstance(band, Channel):
                nets = per_channel.get(id(band), set()) | set(band.extra)
                band.nets = sorted(nets)

        y = 0
        shifted = []
        for band in self.bands:
            if isinstance(band, Row):
                box = band.bbox()
                shift = db.Trans(0, y + band.gap - box.bottom)
                band.items = [element.transformed(shift) for element in band.items]
                y = y + band.gap + box.height() + band.gap
                shifted.append(band)
            else:
                band.bottom = y
                for number, net in enumerate(band.nets):
                    band.tracks[net] = y + MARGIN + number * TRACK_PITCH
                band.top = y + 2 * MARGIN + max(0, len(band.nets) - 1) * TRACK_PITCH
                y = band.top
        self.height = y

    def wire(self):
        self.stack_bands()
        rows = [band for band in self.bands if isinstance(band, Row)]
        left = min(row.bbox().left for row in rows if not row.bbox().empty())
        right = max(row.bbox().right for row in rows if not row.bbox().empty())

        # Nets with tracks in two or more channels get a spine
        channels = [band for band in self.bands if isinstance(band, Channel)]
        seen = {}
        for channel in channels:
            for net in channel.nets:
                seen.setdefault(net, []).append(channel)
        sides = {"left": left - COLUMN, "right": right + COLUMN}
        places = {}
        for band in rows:
            for element in band.items:
                for access in element.accesses:
                    places.setdefault(access.net, []).append(access.x)
        middle = (left + right) / 2
        for net in sorted(seen, key=lambda name: min(channel.tracks[name] for channel in seen[name])):
            if len(seen[net]) < 2 and net not in self.spine_side:
                continue
            mean = sum(places[net]) / len(places[net])
            side = self.spine_side.get(net, "left" if mean < middle else "right")
            self.spines[net] = sides[side]
            sides[side] += -SPINE_PITCH if side == "left" else SPINE_PITCH

        # Stubs from every access to its track
        spans = {}
        columns = {}
        for index, band in enumerate(self.bands):
            if not isinstance(band, Row):
                continue
            for element in band.items:
                for access in element.accesses:
                    if access.net in self.single:
                        self.finish_single(access)
                        continue
                    channel = self.channel_of(index, access.side)
                    track = channel.tracks[access.net]
                    self.stub(access, track)
                    columns.setdefault(id(channel), []).append((access, element.name))
                    span = spans.setdefault((id(channel), access.net), [access.x, access.x])
                    span[0] = min(span[0], access.x)
                    span[1] = max(span[1], access.x)
        check_stubs(self.stubs)

        # Tracks and spines
        half = TRACK // 2
        for channel in channels:
            for net in channel.nets:
                low, high = spans.get((id(channel), net), [None, None])
                xs = [x for x in (low, high) if x is not None]
                if net in self.spines:
                    xs.append(self.spines[net])
                if not xs:
                    raise RouteError(f"channel {channel.name}: net {net} has neither stubs nor a spine")
                y = channel.tracks[net]
                self.wiring.box("metal3", min(xs) - PAD // 2, y - half, max(xs) + PAD // 2, y + half, net)
                channel.spans[net] = (min(xs), max(xs))
                if net in self.spines:
                    stack(self.wiring, self.spines[net], y, 3, 4, net)
        for net, x in self.spines.items():
            ys = [channel.tracks[net] for channel in seen[net]]
            self.wiring.box("metal4", x - STUB // 2, min(ys), x + STUB // 2, max(ys), net)
        return self.wiring

    def stub(self, access, track):
        net = access.net
        if access.riser:
            x = access.x
            self.wiring.box("metal1", x - RISER // 2, min(access.y, track), x + RISER // 2, max(access.y, track), net)
            self.wiring.box("metal1", x - 105, track - 145, x + 105, track + 145, net)
            stack(self.wiring, x, track, 1, 3, net, base=False)
            return
        if access.metal < 4:
            stack(self.wiring, access.x, access.y, access.metal, 4, net, base=False)
        self.stubs.append((access.x, min(access.y, track), max(access.y, track), net))
        self.wiring.box("metal4", access.x - STUB // 2, min(access.y, track), access.x + STUB // 2,
                        max(access.y, track), net)
        stack(self.wiring, access.x, track, 3, 4, net)

    def finish_single(self, access):
        """A port with one access ends in a Metal4 pad, labelled later."""
        if access.metal < 4:
            stack(self.wiring, access.x, access.y, access.metal, 4, access.net, base=False)
        self.stubs.append((access.x, access.y, access.y, access.net))


def check_stubs(stubs):
    """Metal4 stubs whose heights overlap must keep their columns apart."""
    ordered = sorted(stubs)
    for index, (x, low, high, net) in enumerate(ordered):
        for other_x, other_low, other_high, other_net in ordered[index + 1:]:
            if other_x - x >= COLUMN:
                break
            overlap = low - PAD <= other_high and other_low - PAD <= high
            if overlap and (other_x != x or other_net != net):
                raise RouteError(f"stubs of {net} at x {x} and {other_net} at x {other_x} come closer than a column "
                                 f"between y {max(low, other_low)} and {min(high, other_high)}")
