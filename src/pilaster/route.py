"""Metal stubs and tracks"""

from dataclasses import dataclass

from pilaster import tech
from pilaster.device import cuts


def contact_column(canvas, terminal, met1_width, count=None):
    """Put mcons along a vertical li strip and cover them with met1.

    The mcons keep the met1 end enclosure inside the strip's ends, so that
    the met1 stays within the li and clear of the gate contact's met1 above
    a short diffusion. A count keeps only that many mcons at the strip's
    lower end, for a terminal whose met1 must stay short.
    """
    r = tech.rules()
    cut = r["mcon.1"]
    rows = cuts(terminal.y0, terminal.y1 - terminal.y0, cut, r["mcon.2"], margin=r["met1.5"])
    rows = rows[:count] if count else rows
    left = terminal.center_x - cut / 2
    for y0 in rows:
        canvas.box("mcon", left, y0, left + cut, y0 + cut)
    half = met1_width / 2
    return canvas.box("met1", terminal.center_x - half, rows[0] - r["met1.5"],
                      terminal.center_x + half, rows[-1] + cut + r["met1.5"])


def contact_row(canvas, terminal):
    """Put mcons along a horizontal li pad and cover them with met1."""
    r = tech.rules()
    cut = r["mcon.1"]
    columns = cuts(terminal.x0, terminal.x1 - terminal.x0, cut, r["mcon.2"])
    bottom = (terminal.y0 + terminal.y1) / 2 - cut / 2
    for x0 in columns:
        canvas.box("mcon", x0, bottom, x0 + cut, bottom + cut)
    return canvas.box("met1", columns[0] - r["met1.5"], bottom - r["met1.4"],
                      columns[-1] + cut + r["met1.5"], bottom + cut + r["met1.4"])


@dataclass
class Track:
    """One horizontal met2 track."""

    net: str
    y0: float
    y1: float
    x0: float = None
    x1: float = None

    @property
    def center_y(self):
        return (self.y0 + self.y1) / 2


class Channel:
    """Horizontal met2 tracks stacked away from a row, one net each."""

    def __init__(self, edge, direction, space):
        self.edge = edge
        self.direction = direction
        self.space = space
        self.tracks = {}

    def add(self, net, width):
        """Stack one track after the ones already placed."""
        offset = sum(t.y1 - t.y0 + self.space for t in self.tracks.values()) + self.space
        if self.direction < 0:
            y1 = self.edge - offset
            track = Track(net, y1 - width, y1)
        else:
            y0 = self.edge + offset
            track = Track(net, y0, y0 + width)
        self.tracks[net] = track
        return track

    def far_edge(self):
        ends = [t.y0 if self.direction < 0 else t.y1 for t in self.tracks.values()]
        return min(ends) if self.direction < 0 else max(ends)

    def stub(self, canvas, net, x, y, width, narrow=False):
        """Run met1 from y to the track of a net and drop a via1 there.

        A narrow pad encloses the via by the least met1 enclosure across the
        stub and by the larger one along it, for stubs at a tight pitch.
        """
        r = tech.rules()
        track = self.tracks[net]
        cut = r["via.1a"]
        pad = cut + 2 * r["via.5a"]
        across = cut + 2 * r["via.4a"] if narrow else pad
        center = track.center_y
        far = center - pad / 2 if self.direction < 0 else center + pad / 2
        canvas.box("met1", x - width / 2, y, x + width / 2, far)
        canvas.box("met1", x - across / 2, center - pad / 2, x + across / 2, center + pad / 2)
        canvas.box("via1", x - cut / 2, center - cut / 2, x + cut / 2, center + cut / 2)
        track.x0 = x - pad / 2 if track.x0 is None else min(track.x0, x - pad / 2)
        track.x1 = x + pad / 2 if track.x1 is None else max(track.x1, x + pad / 2)

    def draw(self, canvas, span=None, ports=()):
        """Draw every track, the port tracks across the whole span."""
        for track in self.tracks.values():
            x0, x1 = track.x0, track.x1
            if x0 is None:
                raise ValueError(f"track {track.net} has no stub")
            if span and track.net in ports:
                x0, x1 = min(x0, span[0]), max(x1, span[1])
            canvas.box("met2", x0, track.y0, x1, track.y1)
            track.x0, track.x1 = x0, x1


def stub_width(unit, signal_width):
    """Return the met1 stub width for a unit's contact columns and whether its pads must be narrow.

    Short units put their contact columns closer than a stub and a via pad
    allow at met1 spacing, so their stubs narrow and their pads take the
    least enclosure across the stub.
    """
    r = tech.rules()
    column_pitch = unit.l + unit.inner_length
    space = r["m1.2"]
    width = min(signal_width, column_pitch - space)
    pad = r["via.1a"] + 2 * r["via.5a"]
    return width, pad / 2 + width / 2 + space > column_pitch


def spine(canvas, tracks, x):
    """Join tracks of one net by a vertical met3 strap at x and return its right edge.

    Each track runs on to the strap and meets it through a via2 with a met2
    and a met3 pad.
    """
    r = tech.rules()
    cut = r["via2.1a"]
    enclosure = max(r["via2.5"], r["m3.4"])
    pad = cut + 2 * enclosure
    center = x + pad / 2
    for track in tracks:
        track.x1 = center + pad / 2 if track.x1 is None else max(track.x1, center + pad / 2)
        y = track.center_y
        canvas.box("met2", center - pad / 2, y - pad / 2, center + pad / 2, y + pad / 2)
        canvas.box("via2", center - cut / 2, y - cut / 2, center + cut / 2, y + cut / 2)
    low = min(track.center_y for track in tracks) - pad / 2
    high = max(track.center_y for track in tracks) + pad / 2
    canvas.box("met3", center - pad / 2, low, center + pad / 2, high)
    return center + pad / 2
