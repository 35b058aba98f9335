# ---------------------------------------------------------------------------
# test_generated.py  -  Committed netlists and decks match their generators
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_column_bench  # noqa: E402
import gen_netlists  # noqa: E402


@pytest.mark.parametrize("name,build", [("fencol_array", gen_netlists.array),
                                        ("fencol_cell_loaded", gen_netlists.loaded_cell),
                                        ("fencol_replica", gen_netlists.replica),
                                        ("fencol_core", gen_netlists.core)])
def test_netlist_matches_generator(name, build):
    committed = (ROOT / "spice" / f"{name}.sp").read_text()
    assert committed == "\n".join(build()) + "\n"


@pytest.mark.parametrize("name,mode", [("column", "column"), ("pulse_trip", "pulse"),
                                       ("column_mismatch", "mismatch")])
def test_deck_matches_generator(name, mode):
    committed = (ROOT / "benches" / f"{name}.sp").read_text()
    assert committed == gen_column_bench.deck(mode)


def test_column_sequence_covers_every_count():
    _, operations = gen_column_bench.sequence("column")
    counts = {op["expect"] for op in operations if op["kind"] != "readback"}
    assert counts == set(range(17))
    readback = [op for op in operations if op["kind"] == "readback"]
    assert sorted(op["word"] for op in readback) == [1 << row for row in range(16)]
    assert operations[0]["kind"] == "stored_zero"


def test_levels_find_every_count_and_the_stored_zero():
    _, operations = gen_column_bench.sequence("column")
    start = gen_column_bench.level_starts(operations)
    assert sorted(start) == sorted([f"n{count}" for count in range(17)] + ["zero"])
    assert start["n8"] == operations[0]["start_cycle"] * 10 + 5
    assert start["n8"] < start["zero"] < start["n0"] < start["n7"] < start["n9"] < start["n16"]


def test_levels_without_a_stored_zero_readback_fail():
    _, operations = gen_column_bench.sequence("column")
    kept = [op for op in operations if op["word"] != gen_column_bench.ZERO_WORD]
    with pytest.raises(ValueError, match="zero"):
        gen_column_bench.level_starts(kept)


def test_levels_without_a_count_fail():
    _, operations = gen_column_bench.sequence("column")
    kept = [op for op in operations if op["expect"] != 13]
    with pytest.raises(ValueError, match="n13"):
        gen_column_bench.level_starts(kept)


def test_spread_word_picks_spread_rows():
    word = gen_column_bench.spread_word(0xFFFF, 4, zeros_on=False)
    assert word == 0x1111
    with pytest.raises(ValueError):
        gen_column_bench.spread_word(0x5555, 9)


def test_mismatch_sequence_keeps_the_named_counts():
    _, operations = gen_column_bench.sequence("mismatch")
    assert [op["expect"] for op in operations] == [8, 0, 7, 15, 16]
    assert operations[0]["kind"] == "stored_zero"
