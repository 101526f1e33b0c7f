import sys
from pathlib import Path

import pytest

import klayout.db as db  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from lef import write_lef  # noqa: E402

PORTS = {"a": "input signal", "vdd": "inout power"}


def probe_cell(labels=("a", "vdd")):
    """Cell of 10 by 24 um from (-2, -4): pin a on Metal2, vdd on TopMetal1, a Metal2 wire and a Metal1 bar."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    shapes = {
        (10, 0): [db.DBox(-2.0, -4.0, 8.0, -3.0), db.DBox(-2.0, 1.0, 1.0, 1.4)],
        (10, 2): [db.DBox(-2.0, 1.0, -1.0, 1.4)],
        (126, 0): [db.DBox(2.0, 16.0, 6.0, 20.0)],
        (126, 2): [db.DBox(2.0, 16.0, 6.0, 20.0)],
        (8, 0): [db.DBox(0.0, 5.0, 3.0, 5.5)],
    }
    for (number, purpose), boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(number, purpose)).insert(box)
    texts = {"a": ((10, 25), -1.5, 1.2), "vdd": ((126, 25), 4.0, 18.0)}
    for name in labels:
        (number, purpose), x, y = texts[name]
        cell.shapes(layout.layer(number, purpose)).insert(db.DText(name, db.DTrans(x, y)))
    return layout, cell


def read_lef(path):
    """SIZE, ORIGIN, pin rectangles by pin and layer, and obstruction rectangles by layer."""
    size = origin = None
    pins, obstructions = {}, {}
    target = None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            origin = (float(words[1]), float(words[2]))
        elif words[0] == "PIN":
            target = pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            target = obstructions
        elif words[0] == "LAYER" and target is not None:
            rects = target.setdefault(words[1], [])
        elif words[0] == "RECT":
            rects.append(tuple(float(value) for value in words[1:5]))
    return size, origin, pins, obstructions


def region(rects):
    return db.Region([db.DBox(*rect).to_itype(0.001) for rect in rects])


@pytest.fixture
def abstract(tmp_path):
    layout, cell = probe_cell()
    path = tmp_path / "probe.lef"
    write_lef(layout, cell, path, PORTS)
    return layout, cell, read_lef(path)


def test_size_and_origin_follow_the_bounding_box(abstract):
    _, _, (size, origin, _, _) = abstract
    assert size == (10.0, 24.0)
    assert origin == (2.0, 4.0)


def test_each_pin_is_its_shape_on_its_own_metal(abstract):
    _, _, (_, _, pins, _) = abstract
    assert pins == {"a": {"Metal2": [(-2.0, 1.0, -1.0, 1.4)]}, "vdd": {"TopMetal1": [(2.0, 16.0, 6.0, 20.0)]}}


def test_obstructions_cover_all_other_metal_and_leave_the_pins_open(abstract):
    layout, cell, (_, _, pins, obstructions) = abstract
    assert set(obstructions) == {"Metal1", "Metal2"}
    for name, number in (("Metal1", 8), ("Metal2", 10), ("TopMetal1", 126)):
        metal = db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
        pin = region([rect for layers in pins.values() for rect in layers.get(name, [])])
        obstruction = region(obstructions.get(name, []))
        assert (metal - pin - obstruction).is_empty()
        assert (obstruction & pin).is_empty()


def test_a_port_with_no_label_is_refused(tmp_path):
    layout, cell = probe_cell(labels=("a",))
    with pytest.raises(ValueError, match="vdd"):
        write_lef(layout, cell, tmp_path / "probe.lef", PORTS)


def test_a_kind_that_is_not_a_direction_and_a_use_is_refused(tmp_path):
    layout, cell = probe_cell()
    with pytest.raises(ValueError, match="a:"):
        write_lef(layout, cell, tmp_path / "probe.lef", {"a": "signal input", "vdd": "inout power"})
