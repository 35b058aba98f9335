# ---------------------------------------------------------------------------
# test_layout.py  -  Drawn array and replica, cell netlists
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_netlists  # noqa: E402



def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load("fencol_layout", ROOT / "layout" / "fencol_array.py")
replica = load("fencol_replica_layout", ROOT / "layout" / "fencol_replica.py")


@pytest.fixture(scope="module")
def top():
    return layout.draw_array()["fencol_array"]


@pytest.fixture(scope="module")
def flat(top):
    return top.copy("fencol_array_flat").flatten()


@pytest.fixture(scope="module")
def replica_lib():
    return replica.draw_replica()


def schematic_ports(name="fencol_array"):
    text = (ROOT / "spice" / f"{name}.sp").read_text().replace("\n+", " ")
    line = next(l for l in text.splitlines() if l.startswith(f".subckt {name} "))
    return set(line.split()[2:])


def drawing(cell):
    """Every polygon of a cell as layer, datatype and rounded points, in a fixed order."""
    return sorted((p.layer, p.datatype, tuple(tuple(round(v, 4) for v in point) for point in p.points))
                  for p in cell.polygons)


def has_box(cell, layer, x, y):
    return any((p.layer, p.datatype) == layer
               and p.bounding_box()[0][0] <= x <= p.bounding_box()[1][0]
               and p.bounding_box()[0][1] <= y <= p.bounding_box()[1][1]
               for p in cell.polygons)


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


def test_row_pitch_matches_rails(top):
    origins = sorted(ref.origin[1] for ref in top.references)
    steps = {round(b - a, 6) for a, b in zip(origins, origins[1:])}
    assert steps == {0.0, round(2 * layout.H, 6)}


def test_shield_between_read_bitlines(top):
    column = layout.COLUMN
    assert column["rblb"] < column["shield"] < column["rbl"]
    assert "shield" not in {lab.text for lab in top.labels}
    assert "shield" in layout.SUPPLIES


# ---------------------------------------------------------------------------
# Read stack drawings
# ---------------------------------------------------------------------------
# Each stack is cut out of the flattened array with a halo, brought back to
# its own origin and unmirrored, and compared layer by layer with the same
# stack of row 0. Magic writes no stress parameters, so this is the only check
# that sees a diffusion edge or a neighbour slip.
HALO = 0.30
DEVICE = (layout.DIFF, layout.POLY, layout.LICON, layout.NPC)
ENDCAP = 0.13


def stack_extent():
    """Stack diffusion from its origin (XS, bottom), read from the row cell."""
    row = draw_row()
    extents = []
    for y in layout.STACK_Y:
        found = [p.bounding_box() for p in row.polygons
                 if (p.layer, p.datatype) == layout.DIFF
                 and p.bounding_box()[0] == pytest.approx((layout.XS, y))]
        assert len(found) == 1, f"no single stack diffusion at y = {y}"
        (x0, y0), (x1, y1) = found[0]
        extents.append((x1 - x0, y1 - y0))
    assert extents[0] == pytest.approx(extents[1])
    return extents[0]


def draw_row():
    return layout.draw_cell("fencol_array_row")


def rows_of(top):
    refs = sorted((ref for ref in top.references if ref.cell.name == "fencol_array_row"),
                  key=lambda ref: ref.origin[1])
    if len(refs) != layout.ROWS:
        raise ValueError(f"{len(refs)} rows in the array, {layout.ROWS} expected")
    return [(ref.origin[1], ref.x_reflection) for ref in refs]


def stack_drawing(flat, row, bottom, window):
    """Every shape of the flattened array inside window, in the stack's own frame."""
    origin, mirrored = row
    (x0, y0), (x1, y1) = window
    sign = -1 if mirrored else 1
    low, high = sorted((origin + sign * (bottom + y0), origin + sign * (bottom + y1)))
    cut = gdstk.rectangle((layout.XS + x0, low), (layout.XS + x1, high))
    drawing = {}
    for layer in {(p.layer, p.datatype) for p in flat.polygons}:
        shapes = [p for p in flat.polygons if (p.layer, p.datatype) == layer]
        pieces = gdstk.boolean(shapes, cut, "and", layer=layer[0], datatype=layer[1])
        for piece in pieces:
            piece.translate(-layout.XS, -origin)
            if mirrored:
                piece.mirror((0, 0), (1, 0))
            piece.translate(0, -bottom)
        if pieces:
            drawing[layer] = pieces
    if layout.DIFF not in drawing:
        raise ValueError(f"no diffusion in the stack window at {origin + sign * bottom:.3f}")
    return drawing


def differing_layers(a, b, layers=None):
    names = set(a) | set(b) if layers is None else set(layers)
    return sorted(layer for layer in names
                  if sum(p.area() for p in gdstk.boolean(a.get(layer, []), b.get(layer, []),
                                                         "xor", precision=1e-4)) > 1e-6)


def stack_mismatches(top, flat):
    """(row, stack, layers) for every stack that differs from the same stack of row 0."""
    width, height = stack_extent()
    window = ((-HALO, -HALO), (width + HALO, height + HALO))
    rows = rows_of(top)
    found = []
    for stack, bottom in enumerate(layout.STACK_Y):
        drawings = [stack_drawing(flat, row, bottom, window) for row in rows]
        for index, drawing in enumerate(drawings[1:], start=1):
            layers = differing_layers(drawings[0], drawing)
            if layers:
                found.append((index, stack, layers))
    return found


def moved(flat, layer, near, step=(0.05, 0.0)):
    """Copy of the flattened array with the one shape on layer at near moved by step."""
    copy = flat.copy("fencol_array_moved")
    hits = [p for p in copy.polygons if (p.layer, p.datatype) == layer
            and p.contain(near)]
    assert len(hits) == 1, f"{len(hits)} shapes on {layer} at {near}"
    hits[0].translate(*step)
    return copy


def global_point(top, row, stack, x, y):
    origin, mirrored = rows_of(top)[row]
    local = layout.STACK_Y[stack] + y
    return (layout.XS + x, origin - local if mirrored else origin + local)


def test_read_stacks_alike_from_row_to_row(top, flat):
    assert stack_mismatches(top, flat) == []


def test_stacks_of_a_row_drawn_alike(top, flat):
    width, height = stack_extent()
    window = ((-HALO, -ENDCAP), (width + HALO, height))
    for row in rows_of(top):
        low, high = (stack_drawing(flat, row, bottom, window) for bottom in layout.STACK_Y)
        assert differing_layers(low, high, DEVICE) == []


def test_stack_drawing_is_the_new_access_device(top, flat):
    width, height = stack_extent()
    drawing = stack_drawing(flat, rows_of(top)[0], layout.STACK_Y[0], ((0, 0), (width, height)))
    channel = gdstk.boolean(drawing[layout.DIFF], drawing[layout.POLY], "and")
    sizes = sorted((round(x1 - x0, 3), round(y1 - y0, 3))
                   for (x0, y0), (x1, y1) in (p.bounding_box() for p in channel))
    assert sizes == [(0.30, 0.84), (4.00, 0.42)]


def test_moved_contact_is_caught(top, flat):
    drain = global_point(top, 5, 0, 0.145, 0.21)
    found = stack_mismatches(top, moved(flat, layout.LICON, drain))
    assert found == [(5, 0, [layout.LICON])]


def test_moved_neighbour_in_the_halo_is_caught(top, flat):
    tap = global_point(top, 9, 1, 5.075, 0.21)
    found = stack_mismatches(top, moved(flat, layout.VIA1, tap, (0.0, 0.02)))
    assert found == [(9, 1, [layout.VIA1])]


def test_moved_shape_in_the_core_is_not_a_stack(top, flat):
    pull_down = (layout.CX + 0.685, layout.YB + 0.285)
    assert stack_mismatches(top, moved(flat, layout.LICON, pull_down)) == []


def test_missing_stack_diffusion_fails(top, flat):
    copy = flat.copy("fencol_array_cut")
    drain = global_point(top, 3, 1, 0.145, 0.21)
    copy.remove(*[p for p in copy.polygons if (p.layer, p.datatype) == layout.DIFF
                  and p.contain(drain)])
    with pytest.raises(ValueError, match="no diffusion"):
        stack_mismatches(top, copy)


def test_array_without_rows_fails(flat):
    with pytest.raises(ValueError):
        stack_mismatches(gdstk.Cell("fencol_array_empty"), flat)
    with pytest.raises(ValueError):
        stack_mismatches(layout.draw_array()["fencol_array"], gdstk.Cell("fencol_array_empty"))


# ---------------------------------------------------------------------------
# Replica
# ---------------------------------------------------------------------------
def test_replica_labels_are_its_schematic_ports(replica_lib):
    top = replica_lib["fencol_replica"]
    labels = {(lab.text, lab.layer, lab.texttype) for lab in top.labels}
    assert {text for text, _, _ in labels} == schematic_ports("fencol_replica")
    assert {(layer, kind) for _, layer, kind in labels} == {(69, 5), (70, 5)}


def test_replica_rows_are_the_array_rows(top, replica_lib):
    array_rows = {ref.cell.name.rsplit("_", 1)[1]: ref.cell for ref in top.references}
    replica_rows = {ref.cell.name.rsplit("_", 1)[1]: ref.cell
                    for ref in replica_lib["fencol_replica"].references}
    assert set(replica_rows) == set(array_rows) == {"row", "dummy"}
    for kind in ("row", "dummy"):
        assert drawing(replica_rows[kind]) == drawing(array_rows[kind])


def test_replica_placed_as_the_array(top, replica_lib):
    def places(cell):
        return sorted((ref.origin[1], ref.x_reflection, ref.cell.name.rsplit("_", 1)[1])
                      for ref in cell.references)
    assert places(replica_lib["fencol_replica"]) == places(top)


def test_replica_write_port_tied(replica_lib):
    top = replica_lib["fencol_replica"]
    for i in range(layout.ROWS):
        assert has_box(top, layout.VIA2, layout.COLUMN["vdd"], replica.row_y(i, layout.WWL_Y))
    y = layout.H
    for x in (layout.COLUMN["wbl"], layout.COLUMN["vdd"]):
        assert has_box(top, layout.MET2, x, y)
    for net in ("wblb", "vss"):
        assert has_box(top, layout.MET3, layout.COLUMN[net], y)
        assert has_box(top, layout.VIA2, layout.COLUMN[net], y)


def test_replica_row_heights_follow_the_mirroring():
    assert replica.row_y(0, layout.WWL_Y) == pytest.approx(layout.WWL_Y)
    assert replica.row_y(1, layout.WWL_Y) == pytest.approx(2 * layout.H - layout.WWL_Y)
    assert replica.row_y(2, layout.RWL_Y) == pytest.approx(2 * layout.H + layout.RWL_Y)


def test_replica_refuses_a_new_column_wire(tmp_path):
    (tmp_path / "layout").mkdir()
    source = (ROOT / "layout" / "fencol_array.py").read_text()
    assert source.count("COLUMN = {") == 1
    (tmp_path / "layout" / "fencol_array.py").write_text(
        source.replace("COLUMN = {", 'COLUMN = {"spare": 0.0, '))
    (tmp_path / "layout" / "fencol_replica.py").write_text(
        (ROOT / "layout" / "fencol_replica.py").read_text())
    with pytest.raises(ValueError):
        load("fencol_replica_stale", tmp_path / "layout" / "fencol_replica.py")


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
    assert "cq  q  vss 2.8f" in loaded and "cqb qb vss 2.4f" in loaded
    assert loaded[-1] == ".ends fencol_cell_loaded"


def test_loaded_cell_fails_without_the_cell(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "fencol_cell.sp").write_text("* garbled, no subcircuit\n")
    monkeypatch.setattr(gen_netlists, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        gen_netlists.loaded_cell()


def test_replica_holds_device_cells_only():
    body = [l for l in gen_netlists.replica() if l and l[0].lower() not in "*.+"]
    assert len(body) == layout.ROWS + 2
    assert all(l.startswith("x") and l.split()[-1] == "fencol_cell" for l in body)
    dummies = [l.split() for l in body if l.startswith("xdummy_")]
    assert len(dummies) == 2
    for fields in dummies:
        assert fields[1:3] == ["vss", "vss"]
        assert not {"rbl", "rblb", "wbl", "wblb"} & set(fields[3:7])
    cells = [l.split() for l in body if l.startswith("xcell")]
    assert all(fields[2:9] == ["vdd", "vdd", "vss", "rbl", "rblb", "vdd", "vss"] for fields in cells)
