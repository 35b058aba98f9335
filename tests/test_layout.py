# ---------------------------------------------------------------------------
# test_layout.py  -  Drawn array: rows, ports and the loaded cell copy
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_netlists  # noqa: E402

spec = importlib.util.spec_from_file_location("fencol_layout", ROOT / "layout" / "fencol_array.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.fixture(scope="module")
def top():
    return layout.draw_array()["fencol_array"]


def schematic_ports():
    text = (ROOT / "spice" / "fencol_array.sp").read_text().replace("\n+", " ")
    line = next(l for l in text.splitlines() if l.startswith(".subckt fencol_array "))
    return set(line.split()[2:])


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
def test_every_port_labelled_on_metal(top):
    labels = {(lab.text, lab.layer, lab.texttype) for lab in top.labels}
    assert {text for text, _, _ in labels} == schematic_ports()
    assert {(layer, kind) for _, layer, kind in labels} == {(69, 5), (70, 5)}


def test_rows_mirrored_between_dummies(top):
    rows = sorted(top.references, key=lambda ref: ref.origin[1])
    names = [ref.cell.name for ref in rows]
    assert len(rows) == layout.ROWS + 2
    assert names[0] == names[-1] == "fencol_array_dummy"
    assert set(names[1:-1]) == {"fencol_array_row"}
    assert [ref.x_reflection for ref in rows] == [i % 2 != 0 for i in range(-1, layout.ROWS + 1)]
    for ref in rows:
        assert ref.rotation == 0 and ref.origin[0] == 0


def test_read_stacks_alike(top):
    row = next(ref.cell for ref in top.references if ref.cell.name == "fencol_array_row")
    stacks = [p.bounding_box() for p in row.polygons
              if (p.layer, p.datatype) == layout.DIFF
              and p.bounding_box()[1][0] - p.bounding_box()[0][0] > 4.9]
    assert len(stacks) == 2
    (a0, a1), (b0, b1) = stacks
    assert a0[0] == pytest.approx(b0[0]) and a1[0] == pytest.approx(b1[0])
    assert a1[1] - a0[1] == pytest.approx(b1[1] - b0[1]) == pytest.approx(0.42)


def test_row_pitch_matches_rails(top):
    origins = sorted(ref.origin[1] for ref in top.references)
    steps = {round(b - a, 6) for a, b in zip(origins, origins[1:])}
    assert steps == {0.0, round(2 * layout.H, 6)}


# ---------------------------------------------------------------------------
# Cell netlists
# ---------------------------------------------------------------------------
def test_drawn_cell_holds_devices_only():
    body = (ROOT / "spice" / "fencol_cell.sp").read_text().splitlines()
    elements = [l for l in body if l and l[0].lower() not in "*.+"]
    assert elements and all(l.lower().startswith("x") for l in elements)


def test_loaded_cell_copies_every_device():
    cell = (ROOT / "spice" / "fencol_cell.sp").read_text().splitlines()
    loaded = gen_netlists.loaded_cell()
    devices = [l for l in cell if l.startswith("x")]
    assert len(devices) == 10
    assert [l for l in loaded if l.startswith("x")] == devices
    assert "cq  q  vss 0.15f" in loaded and "cqb qb vss 0.15f" in loaded
    assert loaded[-1] == ".ends fencol_cell_loaded"


def test_loaded_cell_fails_without_the_cell(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "fencol_cell.sp").write_text("* garbled, no subcircuit\n")
    monkeypatch.setattr(gen_netlists, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        gen_netlists.loaded_cell()
