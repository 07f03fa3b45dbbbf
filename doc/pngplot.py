"""Line plots written as PNG with NumPy and zlib alone, for the generators under doc/."""

import os
import struct
import zlib
from pathlib import Path

import numpy as np

WHITE, BLACK, GRID, GRID_MAJOR = (255, 255, 255), (0, 0, 0), (225, 225, 225), (195, 195, 195)


class PlotError(ValueError):
    pass


# 5x7 glyphs, one row a string; labels are drawn in capitals
GLYPHS = {
    "0": ["01110", "10001", "10011", "10101", "11001", "10001", "01110"],
    "1": ["00100", "01100", "00100", "00100", "00100", "00100", "01110"],
    "2": ["01110", "10001", "00001", "00010", "00100", "01000", "11111"],
    "3": ["11110", "00001", "00001", "01110", "00001", "00001", "11110"],
    "4": ["00010", "00110", "01010", "10010", "11111", "00010", "00010"],
    "5": ["11111", "10000", "11110", "00001", "00001", "10001", "01110"],
    "6": ["00110", "01000", "10000", "11110", "10001", "10001", "01110"],
    "7": ["11111", "00001", "00010", "00100", "01000", "01000", "01000"],
    "8": ["01110", "10001", "10001", "01110", "10001", "10001", "01110"],
    "9": ["01110", "10001", "10001", "01111", "00001", "00010", "01100"],
    "-": ["00000", "00000", "00000", "11111", "00000", "00000", "00000"],
    "+": ["00000", "00100", "00100", "11111", "00100", "00100", "00000"],
    "=": ["00000", "00000", "11111", "00000", "11111", "00000", "00000"],
    ".": ["00000", "00000", "00000", "00000", "00000", "01100", "01100"],
    "/": ["00001", "00010", "00010", "00100", "01000", "01000", "10000"],
    " ": ["00000"] * 7,
    ",": ["00000", "00000", "00000", "00000", "01100", "00100", "01000"],
    ":": ["00000", "01100", "01100", "00000", "01100", "01100", "00000"],
    "(": ["00010", "00100", "01000", "01000", "01000", "00100", "00010"],
    ")": ["01000", "00100", "00010", "00010", "00010", "00100", "01000"],
    "%": ["11001", "11010", "00010", "00100", "01000", "01011", "10011"],
    "_": ["00000", "00000", "00000", "00000", "00000", "00000", "11111"],
    "A": ["01110", "10001", "10001", "11111", "10001", "10001", "10001"],
    "B": ["11110", "10001", "10001", "11110", "10001", "10001", "11110"],
    "C": ["01110", "10001", "10000", "10000", "10000", "10001", "01110"],
    "D": ["11110", "10001", "10001", "10001", "10001", "10001", "11110"],
    "E": ["11111", "10000", "10000", "11110", "10000", "10000", "11111"],
    "F": ["11111", "10000", "10000", "11110", "10000", "10000", "10000"],
    "G": ["01110", "10001", "10000", "10111", "10001", "10001", "01111"],
    "H": ["10001", "10001", "10001", "11111", "10001", "10001", "10001"],
    "I": ["01110", "00100", "00100", "00100", "00100", "00100", "01110"],
    "J": ["00111", "00010", "00010", "00010", "00010", "10010", "01100"],
    "K": ["10001", "10010", "10100", "11000", "10100", "10010", "10001"],
    "L": ["10000", "10000", "10000", "10000", "10000", "10000", "11111"],
    "M": ["10001", "11011", "10101", "10101", "10001", "10001", "10001"],
    "N": ["10001", "11001", "10101", "10011", "10001", "10001", "10001"],
    "O": ["01110", "10001", "10001", "10001", "10001", "10001", "01110"],
    "P": ["11110", "10001", "10001", "11110", "10000", "10000", "10000"],
    "Q": ["01110", "10001", "10001", "10001", "10101", "10010", "01101"],
    "R": ["11110", "10001", "10001", "11110", "10100", "10010", "10001"],
    "S": ["01111", "10000", "10000", "01110", "00001", "00001", "11110"],
    "T": ["11111", "00100", "00100", "00100", "00100", "00100", "00100"],
    "U": ["10001", "10001", "10001", "10001", "10001", "10001", "01110"],
    "V": ["10001", "10001", "10001", "10001", "10001", "01010", "00100"],
    "W": ["10001", "10001", "10001", "10101", "10101", "10101", "01010"],
    "X": ["10001", "10001", "01010", "00100", "01010", "10001", "10001"],
    "Y": ["10001", "10001", "01010", "00100", "00100", "00100", "00100"],
    "Z": ["11111", "00001", "00010", "00100", "01000", "10000", "11111"],
}


def canvas(width, height):
    return np.full((height, width, 3), 255, dtype=np.uint8)


def text_width(words, scale=1):
    return 6 * scale * len(words)


def text(image, x, y, words, colour=BLACK, scale=1):
    """Words with their top left corner at (x, y); a character with no glyph is an error."""
    x, y = int(round(x)), int(round(y))
    for character in words.upper():
        glyph = GLYPHS.get(character)
        if glyph is None:
            raise PlotError(f"no glyph for {character!r}")
        for row, bits in enumerate(glyph):
            for column, bit in enumerate(bits):
                if bit == "1":
                    top, left = y + row * scale, x + column * scale
                    if 0 <= top and 0 <= left:
                        image[top:top + scale, left:left + scale] = colour
        x += 6 * scale


def line(image, x0, y0, x1, y1, colour, width=2):
    steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
    for x, y in zip(np.linspace(x0, x1, steps), np.linspace(y0, y1, steps)):
        xi, yi = int(round(x)), int(round(y))
        image[max(yi - width // 2, 0):yi + (width + 1) // 2, max(xi - width // 2, 0):xi + (width + 1) // 2] = colour


def dot(image, x, y, colour, size=4):
    xi, yi = int(round(x)), int(round(y))
    image[max(yi - size // 2, 0):yi + (size + 1) // 2, max(xi - size // 2, 0):xi + (size + 1) // 2] = colour


class Axes:
    """A plotting box in pixels with linear or logarithmic data ranges."""

    def __init__(self, image, box, x_range, y_range, x_log=False, y_log=False):
        self.image = image
        self.left, self.top, self.right, self.bottom = box
        self.x_range, self.y_range = x_range, y_range
        self.x_log, self.y_log = x_log, y_log
        for low, high, log in ((*x_range, x_log), (*y_range, y_log)):
            if not high > low or (log and low <= 0):
                raise PlotError(f"axis range {low} to {high} is empty or not positive on a log scale")

    @staticmethod
    def _share(value, low, high, log):
        value = np.asarray(value, dtype=float)
        if log:
            return (np.log10(value) - np.log10(low)) / (np.log10(high) - np.log10(low))
        return (value - low) / (high - low)

    def x(self, value):
        return self.left + self._share(value, *self.x_range, self.x_log) * (self.right - self.left)

    def y(self, value):
        share = self._share(value, *self.y_range, self.y_log)
        return np.clip(self.bottom - share * (self.bottom - self.top), self.top, self.bottom)

    def grid(self, x_ticks, y_ticks, x_format="{:g}", y_format="{:g}"):
        for tick in x_ticks:
            x = float(self.x(tick))
            line(self.image, x, self.top, x, self.bottom, GRID, 1)
            label = x_format(tick) if callable(x_format) else x_format.format(tick)
            text(self.image, x - text_width(label) / 2, self.bottom + 6, label)
        for tick in y_ticks:
            y = float(self.y(tick))
            line(self.image, self.left, y, self.right, y, GRID, 1)
            label = y_format(tick) if callable(y_format) else y_format.format(tick)
            text(self.image, self.left - text_width(label) - 4, y - 3, label)
        line(self.image, self.left, self.bottom, self.right, self.bottom, BLACK, 1)
        line(self.image, self.left, self.top, self.left, self.bottom, BLACK, 1)

    def labels(self, x_label, y_label):
        text(self.image, (self.left + self.right - text_width(x_label)) / 2, self.bottom + 18, x_label)
        text(self.image, self.left - 4, self.top - 12, y_label)

    def plot(self, xs, ys, colour, width=2, markers=False):
        """One series; fewer than two finite points is an error, so no plot is ever drawn empty."""
        xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
        keep = np.isfinite(xs) & np.isfinite(ys)
        if xs.shape != ys.shape or keep.sum() < 2:
            raise PlotError(f"a series needs two finite points of equal count, got {keep.sum()} of {xs.size}/{ys.size}")
        px, py = self.x(xs[keep]), self.y(ys[keep])
        for k in range(px.size - 1):
            line(self.image, px[k], py[k], px[k + 1], py[k + 1], colour, width)
        if markers:
            for x, y in zip(px, py):
                dot(self.image, x, y, colour)

    def steps(self, xs, ys, colour, width=2):
        """A held value: horizontal from each point to the next x."""
        xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
        if xs.size < 2 or xs.shape != ys.shape:
            raise PlotError("a step series needs two points of equal count")
        self.plot(np.repeat(xs, 2)[1:], np.repeat(ys, 2)[:-1], colour, width)

    def legend(self, entries, x=None, y=None):
        x = self.right - 150 if x is None else x
        y = self.top + 6 if y is None else y
        for row, (label, colour) in enumerate(entries):
            line(self.image, x, y + row * 12 + 3, x + 16, y + row * 12 + 3, colour)
            text(self.image, x + 22, y + row * 12, label)


def _chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)


def encode_png(image):
    """PNG bytes of an RGB image, with a palette when it has at most 256 colours."""
    if image.ndim != 3 or image.shape[2] != 3 or image.dtype != np.uint8 or min(image.shape[:2]) < 1:
        raise PlotError(f"not an RGB image: {image.shape} {image.dtype}")
    height, width = image.shape[:2]
    flat = image.reshape(-1, 3)
    colours, index = np.unique(flat, axis=0, return_inverse=True)
    if len(colours) <= 256:
        pixels = index.reshape(height, width).astype(np.uint8)
        head = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
        extra = _chunk(b"PLTE", colours.astype(np.uint8).tobytes())
    else:
        pixels = image.reshape(height, width * 3)
        head = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
        extra = b""
    rows = b"".join(b"\x00" + row.tobytes() for row in pixels)
    return (b"\x89PNG\r\n\x1a\n" + _chunk(b"IHDR", head) + extra + _chunk(b"IDAT", zlib.compress(rows, 9))
            + _chunk(b"IEND", b""))


def write_png(path, image):
    """Write through a temporary name, so that a failed run never leaves a partial file behind."""
    if np.all(image == image.reshape(-1, 3)[0]):
        raise PlotError(f"{path}: the image is a single colour")
    path = Path(path)
    temporary = path.with_name(path.name + ".part")
    temporary.write_bytes(encode_png(image))
    os.replace(temporary, path)


def read_png(path):
    """RGB array of a PNG that encode_png wrote (8-bit, palette or RGB, filter 0 only)."""
    blob = Path(path).read_bytes()
    if blob[:8] != b"\x89PNG\r\n\x1a\n":
        raise PlotError(f"{path}: not a PNG")
    offset, chunks, data = 8, {}, b""
    while offset < len(blob):
        length, kind = struct.unpack(">I4s", blob[offset:offset + 8])
        body = blob[offset + 8:offset + 8 + length]
        if kind == b"IDAT":
            data += body
        else:
            chunks[kind] = body
        offset += 12 + length
    width, height, depth, kind = struct.unpack(">IIBB", chunks[b"IHDR"][:10])
    channels = 1 if kind == 3 else 3
    rows = np.frombuffer(zlib.decompress(data), dtype=np.uint8).reshape(height, 1 + width * channels)
    if depth != 8 or np.any(rows[:, 0] != 0):
        raise PlotError(f"{path}: only 8-bit, unfiltered rows are read here")
    pixels = rows[:, 1:]
    if kind == 3:
        palette = np.frombuffer(chunks[b"PLTE"], dtype=np.uint8).reshape(-1, 3)
        return palette[pixels]
    return pixels.reshape(height, width, 3).copy()
