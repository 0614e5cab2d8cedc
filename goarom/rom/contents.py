"""ROM contents: the plain text reader, the column split and block partition, and the read-back."""

import argparse
import dataclasses
import sys
from pathlib import Path


class ContentsError(Exception):
    pass


def _fail(path, line, reason):
    raise ContentsError(f"{path}:{line}: {reason}")


@dataclasses.dataclass(frozen=True)
class Contents:
    """Words as strings of 0 and 1, most significant bit first, word 0 first."""

    bits: int
    words: tuple
    path: str = "<contents>"

    def bit(self, word, column):
        """Bit j of a word, counted from the most significant bit."""
        return self.words[word][column]


def parse(text, path="<contents>"):
    """Reads the header of columns and rows, then one line per word.

    CRLF line ends and trailing blanks on a line are accepted, and so are blank lines
    after the last word. A blank line among the words is refused, because it would shift
    every word after it.
    """
    lines = [line.rstrip(" \t\r") for line in text.split("\n")]
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        _fail(path, 1, "empty file, expected a header of columns and rows")
    fields = lines[0].split()
    if len(fields) != 2 or not all(field.isascii() and field.isdigit() for field in fields):
        _fail(path, 1, f"header {lines[0]!r} is not two positive integers (columns and rows)")
    bits, count = (int(field) for field in fields)
    if bits == 0 or count == 0:
        _fail(path, 1, f"header {lines[0]!r} is not two positive integers (columns and rows)")

    words = []
    for number, line in enumerate(lines[1:], start=2):
        if len(words) == count:
            _fail(path, number, f"more than the {count} words of the header")
        if not line:
            _fail(path, number, "blank line among the words")
        wrong = [char for char in line if char not in "01"]
        if wrong:
            _fail(path, number, f"character {wrong[0]!r} is neither 0 nor 1")
        if len(line) != bits:
            _fail(path, number, f"word of {len(line)} bits, the header says {bits}")
        words.append(line)
    if len(words) < count:
        _fail(path, len(lines) + 1, f"{len(words)} words, the header says {count}")
    return Contents(bits, tuple(words), str(path))


def read(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        _fail(path, 1, f"cannot read: {error.strerror if isinstance(error, OSError) else error}")
    return parse(text, path)


def format_contents(contents):
    return "\n".join([f"{contents.bits} {len(contents.words)}", *contents.words]) + "\n"


def log2(value):
    """The exponent of a power of two, or None."""
    if value < 1 or value & (value - 1):
        return None
    return value.bit_length() - 1


@dataclasses.dataclass(frozen=True)
class Split:
    """Column split M and block count B of a word count, with the address fields they give."""

    words: int
    bits: int
    split: int
    blocks: int

    @property
    def rows(self):
        return self.words // (self.split * self.blocks)

    @property
    def columns(self):
        return self.bits * self.split

    @property
    def row_bits(self):
        return log2(self.rows)

    @property
    def mux_bits(self):
        return log2(self.split)

    @property
    def block_bits(self):
        return log2(self.blocks)

    @property
    def address_bits(self):
        return log2(self.words)

    def place(self, word):
        """Block, row and mux position of a word."""
        r, k = self.row_bits, self.mux_bits
        return word >> (r + k), word % self.rows, (word >> r) % self.split

    def column(self, bit, mux):
        """Column of output bit j (from the most significant) at mux position m."""
        return bit * self.split + mux

    def word(self, block, row, mux):
        return (block << (self.row_bits + self.mux_bits)) | (mux << self.row_bits) | row


def split_of(words, bits, split, blocks, path="<contents>"):
    """Checks that M and B are powers of two that leave at least one row; the error names the header line."""
    for value, what in ((split, "split"), (blocks, "block count")):
        if log2(value) is None:
            _fail(path, 1, f"{what} {value} is not a power of two")
    if log2(words) is None:
        _fail(path, 1, f"{words} words is not a power of two, so no split fits it")
    if split * blocks > words:
        _fail(path, 1, f"split {split} by {blocks} blocks needs at least {split * blocks} words, the header says {words}")
    return Split(words, bits, split, blocks)


def partition(contents, split, blocks):
    """Block matrices: blocks of R rows, each row a string of bits * M columns."""
    geometry = split_of(len(contents.words), contents.bits, split, blocks, contents.path)
    matrices = [[[None] * geometry.columns for _ in range(geometry.rows)] for _ in range(blocks)]
    for word, value in enumerate(contents.words):
        block, row, mux = geometry.place(word)
        for bit, char in enumerate(value):
            matrices[block][row][geometry.column(bit, mux)] = char
    return geometry, [["".join(row) for row in matrix] for matrix in matrices]


def read_back(geometry, matrices):
    """Words from the block matrices, by the same address map."""
    if len(matrices) != geometry.blocks or any(len(matrix) != geometry.rows for matrix in matrices):
        raise ContentsError(f"expected {geometry.blocks} blocks of {geometry.rows} rows")
    words = []
    for word in range(geometry.words):
        block, row, mux = geometry.place(word)
        line = matrices[block][row]
        if len(line) != geometry.columns:
            raise ContentsError(f"block {block} row {row} has {len(line)} columns, expected {geometry.columns}")
        words.append("".join(line[geometry.column(bit, mux)] for bit in range(geometry.bits)))
    return Contents(geometry.bits, tuple(words))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the block matrices of a contents file.")
    parser.add_argument("file")
    parser.add_argument("--split", type=int, default=1, help="column split M (default 1)")
    parser.add_argument("--blocks", type=int, default=1, help="block count B (default 1)")
    args = parser.parse_args(argv)
    try:
        contents = read(args.file)
        geometry, matrices = partition(contents, args.split, args.blocks)
    except ContentsError as error:
        print(error, file=sys.stderr)
        return 1
    out = []
    for block, matrix in enumerate(matrices):
        out.append(f"block {block}: {geometry.rows} rows of {geometry.columns} columns")
        out.extend(matrix)
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
