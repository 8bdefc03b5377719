"""Metal stubs and tracks"""

from dataclasses import dataclass

from pilaster import tech
from pilaster.device import cuts


def contact_column(canvas, terminal, met1_width):
    """Put mcons along a vertical li strip and cover them with met1."""
    r = tech.rules()
    cut = r["mcon.1"]
    rows = cuts(terminal.y0, terminal.y1 - terminal.y0, cut, r["mcon.2"])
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
