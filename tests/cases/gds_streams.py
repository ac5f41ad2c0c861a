"""Small GDSII streams, well formed and broken, for the record walker's tests."""

import struct


def record(kind, data_type, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload


def text(kind, value):
    raw = value.encode()
    return record(kind, 6, raw + b"\0" * (len(raw) % 2))


def points(*xy):
    return b"".join(struct.pack(">ii", x, y) for x, y in xy)


SQUARE = points((0, 0), (100, 0), (100, 100), (0, 100), (0, 0))
TRIANGLE = points((0, 0), (100, 0), (0, 100), (0, 0))
UNITS = bytes.fromhex("3E4189374BC6A7EF3944B82FA09B5A51")


def stream(*, name="top", xy=SQUARE, tail=b"", elements=None):
    """A library with one cell holding one BOUNDARY, or the given element records."""
    if elements is None:
        elements = (record(0x08, 0) + record(0x0D, 2, b"\0\x01") + record(0x0E, 2, b"\0\0")
                    + record(0x10, 3, xy) + record(0x11, 0))
    return (record(0x00, 2, b"\x02\x58") + record(0x01, 2, bytes(24)) + text(0x02, "lib")
            + record(0x03, 5, UNITS) + record(0x05, 2, bytes(24)) + text(0x06, name)
            + elements + record(0x07, 0) + record(0x04, 0) + tail)


def boundary_with(xy):
    return stream(xy=xy)


def odd_name_without_pad(name="eph_tap"):
    """STRNAME of odd length written without its pad byte."""
    good = text(0x06, name)
    bad = record(0x06, 6, name.encode())
    return stream(name=name).replace(good, bad)
