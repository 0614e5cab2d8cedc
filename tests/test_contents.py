import random
import subprocess
import sys
from pathlib import Path

import pytest

from goarom.rom.contents import ContentsError, format_contents, parse, partition, read, read_back

ROOT = Path(__file__).resolve().parents[1]
WORDS = ("0110", "1001", "1111", "0000", "0101", "1100", "0011", "1010")
CLEAN = "4 8\n" + "".join(word + "\n" for word in WORDS)


def write(folder, text):
    path = folder / "contents.rom"
    path.write_bytes(text.encode())
    return path


def lines(header, words):
    return "".join(line + "\n" for line in [header, *words])


def replaced(index, word):
    return lines("4 8", WORDS[:index] + (word,) + WORDS[index + 1:])


def refused_at(path, line, action=read, reason=""):
    with pytest.raises(ContentsError) as error:
        action(path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert reason in str(error.value)


def image(words, bits, seed):
    generator = random.Random(seed)
    return lines(f"{bits} {words}", [f"{generator.getrandbits(bits):0{bits}b}" for _ in range(words)])


def legal(words):
    powers = [1 << n for n in range(words.bit_length())]
    return [(split, blocks) for split in powers for blocks in powers if split * blocks <= words]


# rejections

def test_missing_file(tmp_path):
    refused_at(tmp_path / "absent.rom", 1, reason="cannot read")


@pytest.mark.parametrize("text, line, reason", [
    pytest.param("", 1, "empty file", id="empty"),
    pytest.param("\n\n", 1, "empty file", id="only-blank-lines"),
    pytest.param(lines("4", WORDS), 1, "header", id="header-one-field"),
    pytest.param(lines("4 8 1", WORDS), 1, "header", id="header-three-fields"),
    pytest.param(lines("0 8", WORDS), 1, "header", id="header-zero-columns"),
    pytest.param(lines("4 0", WORDS), 1, "header", id="header-zero-rows"),
    pytest.param(lines("4 -8", WORDS), 1, "header", id="header-negative"),
    pytest.param(lines("4 x", WORDS), 1, "header", id="header-letter"),
    pytest.param(replaced(2, "1121"), 4, "neither 0 nor 1", id="character-2"),
    pytest.param(replaced(2, "11x1"), 4, "neither 0 nor 1", id="character-x"),
    pytest.param(replaced(1, "10010"), 3, "word of 5 bits", id="one-bit-long"),
    pytest.param(replaced(1, "100"), 3, "word of 3 bits", id="one-bit-short"),
    pytest.param(lines("4 8", WORDS + ("0000",)), 10, "more than the 8 words", id="one-word-more"),
    pytest.param(lines("4 8", WORDS[:-1]), 9, "7 words", id="one-word-fewer"),
    pytest.param(lines("4 8", WORDS[:2] + ("",) + WORDS[2:]), 4, "blank line", id="blank-line-among-words"),
])
def test_bad_file(tmp_path, text, line, reason):
    refused_at(write(tmp_path, text), line, reason=reason)


@pytest.mark.parametrize("split, blocks", [(3, 1), (0, 1), (1, 3), (1, 0), (16, 1), (4, 4), (1, 16)])
def test_bad_split(tmp_path, split, blocks):
    refused_at(write(tmp_path, CLEAN), 1, lambda path: partition(read(path), split, blocks))


@pytest.mark.parametrize("split, blocks", [(8, 1), (2, 4), (1, 8)])
def test_split_to_one_row(tmp_path, split, blocks):
    geometry, matrices = partition(read(write(tmp_path, CLEAN)), split, blocks)
    assert geometry.rows == 1 and len(matrices) == blocks


# accepted variants

@pytest.mark.parametrize("text", [
    pytest.param(CLEAN.replace("\n", "\r\n"), id="crlf"),
    pytest.param(CLEAN.replace("\n", "  \n").replace("0\n", "0\t\n"), id="trailing-blanks"),
    pytest.param(CLEAN + "\n\n  \n", id="blank-lines-at-end"),
    pytest.param(CLEAN.rstrip("\n"), id="no-final-newline"),
])
def test_accepted_variant(tmp_path, text):
    contents = read(write(tmp_path, text))
    assert (contents.bits, contents.words) == (4, WORDS)
    assert format_contents(contents) == CLEAN


def test_round_trip(tmp_path):
    path = write(tmp_path, CLEAN)
    contents = read(path)
    assert format_contents(contents) == CLEAN
    assert parse(format_contents(contents), path) == contents


# command line

def run(path, *options):
    return subprocess.run([sys.executable, "-m", "goarom.rom.contents", str(path), *options], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("text, options, line", [
    (replaced(2, "1121"), [], 4),
    (CLEAN, ["--split", "3"], 1),
])
def test_command_line_refuses(tmp_path, text, options, line):
    path = write(tmp_path, text)
    done = run(path, *options)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith(f"{path}:{line}: ")


def test_command_line_prints_blocks(tmp_path):
    done = run(write(tmp_path, CLEAN), "--split", "2", "--blocks", "2")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n") == [
        "block 0: 2 rows of 8 columns", "01111101", "10000010",
        "block 1: 2 rows of 8 columns", "00100111", "11100100", "",
    ]


# every legal split of two images

@pytest.mark.parametrize("words, split, blocks",
                         [(words, *pair) for words in (32, 256) for pair in legal(words)])
def test_read_back(tmp_path, words, split, blocks):
    contents = read(write(tmp_path, image(words, 8, seed=words)))
    geometry, matrices = partition(contents, split, blocks)
    rows = words // (split * blocks)
    assert len(matrices) == blocks
    assert all(len(matrix) == rows and all(len(row) == 8 * split for row in matrix) for matrix in matrices)
    assert read_back(geometry, matrices).words == contents.words


@pytest.mark.parametrize("split, blocks", [(1, 1), (4, 2), (2, 8), (8, 1), (1, 16), (16, 16)])
def test_address_map(tmp_path, split, blocks):
    contents = read(write(tmp_path, image(256, 8, seed=256)))
    _, matrices = partition(contents, split, blocks)
    rows = 256 // (split * blocks)
    r, k = rows.bit_length() - 1, split.bit_length() - 1
    for word, value in enumerate(contents.words):
        block, row, mux = word >> (r + k), word % rows, (word >> r) % split
        assert "".join(matrices[block][row][j * split + mux] for j in range(8)) == value, word
