"""Writes the contents images of rom16x16 and rom256x8 into tests/cases, with fixed seeds."""

import random
import tomllib
from pathlib import Path

from goarom.rom.contents import Contents, format_contents, read_back, split_of

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def random_words(seed, count, bits):
    rng = random.Random(seed)
    return ["".join(rng.choice("01") for _ in range(bits)) for _ in range(count)]


def from_matrix(geometry, bit):
    """Words whose block matrices hold bit(block, row, column)."""
    matrices = [["".join(bit(block, row, column) for column in range(geometry.columns))
                 for row in range(geometry.rows)] for block in range(geometry.blocks)]
    return list(read_back(geometry, matrices).words)


def small_images():
    geometry = split_of(32, 8, 2, 1)
    checker = from_matrix(geometry, lambda block, row, column: "01"[(row + column) % 2])
    noise = random_words(3, 32, 8)
    # columns 7 and 8 stand side by side and belong to different output bits
    columns = from_matrix(geometry, lambda block, row, column: {7: "0", 8: "1"}.get(
        column, noise[geometry.word(block, row, column % 2)][column // 2]))
    return {"rom16x16_random": random_words(1, 32, 8), "rom16x16_checker": checker, "rom16x16_columns": columns}


def default_image():
    """Random words with the hard cases of the benches set in.

    The last column of the farthest block is contacted in every row but one. The farthest
    0 is a word of all 0 on the last row at the last mux position, and the word on the row
    before it at the same position is all 1, so every output reads a 1 straight after a 0
    on the same column. Each block also holds a word of mixed bits at its first address.
    """
    table = tomllib.loads((ROOT / "rom" / "rom256x8.toml").read_text())
    geometry = split_of(256, 8, table["split"], table["blocks"])
    words = random_words(2, 256, 8)
    last = geometry.blocks - 1, geometry.split - 1
    for row in range(geometry.rows):
        word = geometry.word(last[0], row, last[1])
        words[word] = words[word][:-1] + ("1" if row == geometry.rows - 2 else "0")
    zero = geometry.word(last[0], geometry.rows - 1, last[1])
    one = geometry.word(last[0], geometry.rows - 2, last[1])
    words[zero], words[one] = "0" * 8, "1" * 8
    hard = [(zero, "farthest 0, on the full row of the critical path"),
            (one, "1 read straight after the farthest 0 on the same columns")]
    for block in range(geometry.blocks):
        word = geometry.word(block, 0, 0)
        words[word] = "10100101" if block % 2 == 0 else "01011010"
        hard.append((word, f"first word of block {block}"))
    return words, hard


def main():
    images = small_images()
    words, hard = default_image()
    images["rom256x8_default"] = words
    for name, image in images.items():
        (HERE / f"{name}.rom").write_text(format_contents(Contents(8, tuple(image))))
    lines = ["# address word case, for the read benches of rom256x8_default.rom, written by write_contents.py"]
    lines += [f"{word} {words[word]} {case}" for word, case in hard]
    (HERE / "rom256x8_hard.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
