# ---------------------------------------------------------------------------
# test_drawn_includes.py  -  Model decks take drawn blocks from extraction
# ---------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"\.include\s+\S*?spice/(\w+)\.sp", re.IGNORECASE)


def configurations(root):
    found = sorted((root / "signoff").glob("*.toml")) + sorted((root / "tools").glob("*.toml"))
    return [path for path in found if not path.name.endswith(".limits.toml")]


def drawn_blocks(root):
    """Every cell that a configuration gives a layout."""
    names = set()
    for path in configurations(root):
        data = tomllib.loads(path.read_text())
        library = data.get("library", {})
        if library.get("layout"):
            names.update(library.get("cells", []))
        names.update(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))
    return names


def model_sources(root):
    """Scripts of the command benches, the model's decks, and the sweep.

    signoff drops a plain deck's own copies of the listed cells, but a command
    bench writes or reads its decks itself, so there an include of a drawn
    block's schematic would simulate the schematic in place of the extraction.
    """
    files = {root / "tools" / "model_sweep.py"}
    files.update(p for p in (root / "benches" / "model").iterdir() if p.suffix in (".py", ".sp"))
    for path in configurations(root):
        for bench in tomllib.loads(path.read_text()).get("bench", []):
            words = bench.get("command", "").split()
            files.update(root / word for word in words if word.endswith(".py"))
    return sorted(files)


def schematic_includes(root):
    drawn = drawn_blocks(root)
    hits = []
    for path in model_sources(root):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            for name in INCLUDE.findall(line):
                if name in drawn:
                    hits.append((path.relative_to(root).as_posix(), number, name))
    return hits


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def small_tree(root, include):
    write(root / "signoff" / "column.toml",
          '[[cell]]\nname = "fencol_replica"\nlayout = "build/gds/fencol_replica.gds"\n\n'
          '[[bench]]\nname = "model"\ncommand = "python3 benches/model/run.py"\n')
    write(root / "signoff" / "drawn.toml",
          '[library]\ncells = ["fencol_array"]\nlayout = "build/gds/{cell}.gds"\n')
    write(root / "benches" / "model" / "run.py", f'lines = [".include {{ROOT}}/spice/{include}.sp"]\n')
    write(root / "benches" / "plain.sp", ".include spice/fencol_array.sp\n")
    write(root / "tools" / "model_sweep.py", "")


# ---------------------------------------------------------------------------
# Project tree
# ---------------------------------------------------------------------------
def test_drawn_blocks_found():
    assert {"fencol_array", "fencol_replica"} <= drawn_blocks(ROOT)


def test_model_decks_include_no_drawn_schematic():
    sources = [p.relative_to(ROOT).as_posix() for p in model_sources(ROOT)]
    assert "benches/model/core.py" in sources and "benches/model/capacitance.sp" in sources
    assert schematic_includes(ROOT) == []


# ---------------------------------------------------------------------------
# Known cases
# ---------------------------------------------------------------------------
def test_included_replica_schematic_found(tmp_path):
    small_tree(tmp_path, "fencol_replica")
    assert schematic_includes(tmp_path) == [("benches/model/run.py", 1, "fencol_replica")]


def test_undrawn_block_and_plain_deck_pass(tmp_path):
    small_tree(tmp_path, "fencol_core")
    assert drawn_blocks(tmp_path) == {"fencol_array", "fencol_replica"}
    assert schematic_includes(tmp_path) == []


def test_garbled_configuration_fails(tmp_path):
    small_tree(tmp_path, "fencol_replica")
    write(tmp_path / "signoff" / "column.toml", "[[cell]\nname = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        schematic_includes(tmp_path)
