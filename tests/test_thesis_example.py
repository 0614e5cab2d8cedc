from collections import defaultdict
from pathlib import Path

import pytest

from goarom.rom.contents import partition, read, read_back

FIXTURES = Path(__file__).resolve().parent / "fixtures"
SOURCE = FIXTURES / "thesis_8x5.rom"
BLOCKS = 2


def printed_rows():
    rows = defaultdict(list)
    for line in (FIXTURES / "thesis_8x5_blocks.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        split, block, row, bits = line.split()
        assert int(row) == len(rows[int(split), int(block)])
        rows[int(split), int(block)].append(bits)
    return rows


PRINTED = printed_rows()


def test_fixture_holds_both_blocks_unsplit_and_split():
    assert sorted(PRINTED) == [(1, 0), (1, 1), (2, 0), (2, 1)]
    assert all(len(PRINTED[1, block]) == 4 for block in range(BLOCKS))


@pytest.mark.parametrize("block", range(BLOCKS))
def test_unsplit_blocks_match_the_thesis(block):
    _, matrices = partition(read(SOURCE), 1, BLOCKS)
    assert matrices[block] == PRINTED[1, block]


@pytest.mark.parametrize("block", range(BLOCKS))
def test_first_row_after_split_by_two_matches_the_thesis(block):
    _, matrices = partition(read(SOURCE), 2, BLOCKS)
    assert matrices[block][0] == PRINTED[2, block][0]


@pytest.mark.parametrize("split", [1, 2])
def test_read_back_gives_the_source_words(split):
    contents = read(SOURCE)
    geometry, matrices = partition(contents, split, BLOCKS)
    assert read_back(geometry, matrices).words == contents.words
