"""Generates doc/phase_noise_tt.png, the phase noise by source, from the jitter bench's phase_noise.json."""

import json
import struct
import sys
import zlib
from pathlib import Path

import numpy as np

WIDTH, HEIGHT = 640, 420
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 20, 60
F_LOW, F_HIGH = 1e5, 1.25e8
DB_LOW, DB_HIGH = -160, -40

# 5x7 glyphs, one row a string, for the few characters the labels use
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
    ".": ["00000", "00000", "00000", "00000", "00000", "01100", "01100"],
    "/": ["00001", "00010", "00010", "00100", "01000", "01000", "10000"],
    " ": ["00000"] * 7,
    ",": ["00000", "00000", "00000", "00000", "01100", "00100", "01000"],
    ":": ["00000", "01100", "01100", "00000", "01100", "01100", "00000"],
    "J": ["00111", "00010", "00010", "00010", "00010", "10010", "01100"],
    "Q": ["01110", "10001", "10001", "10001", "10101", "10010", "01101"],
    "V": ["10001", "10001", "10001", "10001", "10001", "01010", "00100"],
    "X": ["10001", "10001", "01010", "00100", "01010", "10001", "10001"],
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
    "K": ["10001", "10010", "10100", "11000", "10100", "10010", "10001"],
    "L": ["10000", "10000", "10000", "10000", "10000", "10000", "11111"],
    "M": ["10001", "11011", "10101", "10101", "10001", "10001", "10001"],
    "N": ["10001", "11001", "10101", "10011", "10001", "10001", "10001"],
    "O": ["01110", "10001", "10001", "10001", "10001", "10001", "01110"],
    "P": ["11110", "10001", "10001", "11110", "10000", "10000", "10000"],
    "R": ["11110", "10001", "10001", "11110", "10100", "10010", "10001"],
    "S": ["01111", "10000", "10000", "01110", "00001", "00001", "11110"],
    "T": ["11111", "00100", "00100", "00100", "00100", "00100", "00100"],
    "U": ["10001", "10001", "10001", "10001", "10001", "10001", "01110"],
    "W": ["10001", "10001", "10001", "10101", "10101", "10101", "01010"],
    "Y": ["10001", "10001", "01010", "00100", "00100", "00100", "00100"],
    "Z": ["11111", "00001", "00010", "00100", "01000", "10000", "11111"],
}

SERIES = [
    ("open_loop", "dco_thermal_dbc_hz", "DCO THERMAL OPEN LOOP", (200, 60, 40)),
    ("open_loop", "dco_flicker_dbc_hz", "DCO FLICKER OPEN LOOP", (230, 150, 30)),
    ("open_loop", "ldo_dbc_hz", "LDO OPEN LOOP", (40, 140, 60)),
    ("open_loop", "reference_dbc_hz", "REFERENCE PATH", (120, 60, 170)),
    ("closed_loop", "limit_cycle", "MODEL LIMIT CYCLE", (140, 140, 140)),
    ("closed_loop", "all", "MODEL ALL SOURCES", (20, 20, 20)),
]


def text(image, x, y, words, colour=(0, 0, 0), scale=1):
    for character in words.upper():
        glyph = GLYPHS.get(character)
        if glyph is None:
            raise ValueError(f"no glyph for {character!r}")
        for row, bits in enumerate(glyph):
            for column, bit in enumerate(bits):
                if bit == "1":
                    image[y + row * scale:y + (row + 1) * scale, x + column * scale:x + (column + 1) * scale] = colour
        x += 6 * scale


def line(image, x0, y0, x1, y1, colour, width=2):
    steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
    for x, y in zip(np.linspace(x0, x1, steps), np.linspace(y0, y1, steps)):
        xi, yi = int(round(x)), int(round(y))
        image[max(yi - width // 2, 0):yi + (width + 1) // 2, max(xi - width // 2, 0):xi + (width + 1) // 2] = colour


def to_pixel(offset, level):
    x = LEFT + (np.log10(offset) - np.log10(F_LOW)) / (np.log10(F_HIGH) - np.log10(F_LOW)) * (WIDTH - LEFT - RIGHT)
    y = TOP + (DB_HIGH - level) / (DB_HIGH - DB_LOW) * (HEIGHT - TOP - BOTTOM)
    return x, np.clip(y, TOP, HEIGHT - BOTTOM)


def write_png(path, image):
    rows = b"".join(b"\x00" + row.tobytes() for row in image)

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    head = struct.pack(">IIBBBBB", image.shape[1], image.shape[0], 8, 2, 0, 0, 0)
    Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", head) + chunk(b"IDAT", zlib.compress(rows, 9))
                           + chunk(b"IEND", b""))


def plot(record, path, run):
    image = np.full((HEIGHT, WIDTH, 3), 255, dtype=np.uint8)
    text(image, LEFT + 10, HEIGHT - 10, f"ESTIMATE AT {record['corner']}, SCHEMATIC AND MODEL, RUN {run}")

    # grid and axes
    for decade in range(5, 9):
        for digit in range(1, 10):
            offset = digit * 10.0 ** decade
            if F_LOW <= offset <= F_HIGH:
                x, _ = to_pixel(offset, 0)
                line(image, x, TOP, x, HEIGHT - BOTTOM, (225, 225, 225) if digit > 1 else (190, 190, 190), 1)
    for level in range(DB_LOW, DB_HIGH + 1, 20):
        _, y = to_pixel(F_LOW, level)
        line(image, LEFT, y, WIDTH - RIGHT, y, (210, 210, 210), 1)
        text(image, LEFT - 30, int(y) - 3, str(level))
    line(image, LEFT, HEIGHT - BOTTOM, WIDTH - RIGHT, HEIGHT - BOTTOM, (0, 0, 0), 1)
    line(image, LEFT, TOP, LEFT, HEIGHT - BOTTOM, (0, 0, 0), 1)
    for offset, label in ((1e5, "100K"), (1e6, "1M"), (1e7, "10M"), (1e8, "100M")):
        x, _ = to_pixel(offset, 0)
        text(image, int(x) - 3 * len(label), HEIGHT - BOTTOM + 8, label)
    text(image, WIDTH // 2 - 60, HEIGHT - 34, "OFFSET FROM 3.0 GHZ, HZ")
    text(image, 6, TOP, "DBC/HZ")

    # sources
    for row, (part, key, label, colour) in enumerate(SERIES):
        block = record[part]
        if part == "open_loop":
            offsets, levels = np.array(block["offset_hz"]), np.array(block[key])
        else:
            offsets, levels = np.array(block[key]["offset_hz"]), np.array(block[key]["dbc_hz"])
        if offsets.size < 2:
            raise ValueError(f"{key}: no spectrum")
        x, y = to_pixel(offsets, levels)
        for k in range(offsets.size - 1):
            line(image, x[k], y[k], x[k + 1], y[k + 1], colour)
        legend_y = TOP + 8 + row * 12
        line(image, WIDTH - 210, legend_y + 3, WIDTH - 192, legend_y + 3, colour)
        text(image, WIDTH - 186, legend_y, label)
    write_png(path, image)


def main(argv):
    if len(argv) != 4:
        print("usage: phase_noise_plot.py RUN_FOLDER/phase_noise.json doc/phase_noise_tt.png RUN_NAME", file=sys.stderr)
        return 2
    plot(json.loads(Path(argv[1]).read_text()), argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
