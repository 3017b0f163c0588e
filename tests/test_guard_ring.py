import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "guard_ring.py"
spec = importlib.util.spec_from_file_location("guard_ring", SCRIPT)
guard_ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_ring)

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
RING = (0, 0, 8000, 7000)  # nm, encloses the device at DEVICE
DEVICE = (3000, 3000)
SENSE_CONTACT = (3400, 3500)


# DRAWING HELPERS
def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(kdb.Box(x1, y1, x2, y2))


def label(cell, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS["met1_label"])).insert(kdb.Text(text, x, y))


def contact(cell, x, y):
    rect(cell, "licon1", x - 85, y - 85, x + 85, y + 85)
    rect(cell, "li1", x - 200, y - 200, x + 200, y + 200)
    rect(cell, "mcon", x - 85, y - 85, x + 85, y + 85)
    rect(cell, "met1", x - 250, y - 250, x + 250, y + 250)


def nmos_cell(layout):
    cell = layout.create_cell("sky130_fd_pr__nfet_01v8_test")
    rect(cell, "diff", 0, 0, 2000, 1000)
    rect(cell, "nsdm", -200, -200, 2200, 1200)
    rect(cell, "poly", 850, -400, 1150, 1400)
    contact(cell, 400, 500)
    contact(cell, 1600, 500)
    return cell


def ring(cell, x1, y1, x2, y2, gap=False, width=500):
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1, x1 + width, y2),
        (x2 - width, y1, x2, y2),
    ]
    if gap:
        middle = (x1 + x2) // 2
        sides[0:1] = [(x1, y1, middle - 300, y1 + width), (middle + 300, y1, x2, y1 + width)]
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "psdm", *side)


def write_stage(tmp_path, gap=False, ring_net="VSS", ring_box=RING, sense=True,
                sense_outside=False, second_device=False, loose_vss=False,
                outer_ring=None, name="read_stage.gds"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("read_stage")
    device = nmos_cell(layout)
    top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(*DEVICE)))

    ring(top, *ring_box, gap=gap)
    if ring_net is not None:
        x, y = ring_box[0] + 250, (ring_box[1] + ring_box[3]) // 2
        contact(top, x, y)
        label(top, ring_net, x, y)
    if outer_ring is not None:
        ring(top, *outer_ring)
        x, y = outer_ring[0] + 250, (outer_ring[1] + outer_ring[3]) // 2
        contact(top, x, y)
        label(top, "VSS", x, y)
    if loose_vss:
        rect(top, "met1", 20000, 0, 21000, 1000)
        label(top, "VSS", 20500, 500)

    if second_device:
        top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(12000, 3000)))
        label(top, "OUT", 12400, 3500)
    if sense and sense_outside:
        x = SENSE_CONTACT[0]
        rect(top, "met1", x - 150, -2000, x + 150, SENSE_CONTACT[1])
        label(top, "SENSE", x, -1500)
    elif sense:
        label(top, "SENSE", *SENSE_CONTACT)

    path = tmp_path / name
    layout.write(str(path))
    return path


def run_cli(path):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True
    )


# CASES
def test_closed_vss_ring_passes(tmp_path):
    result = guard_ring.check(write_stage(tmp_path))
    assert result.ring == kdb.DBox(0, 0, 8, 7)
    assert len(result.channels) == 1
    assert len(result.sense_labels) == 1


def test_ring_with_gap_fails(tmp_path):
    with pytest.raises(guard_ring.GuardRingError, match="no closed P\\+ tap ring"):
        guard_ring.check(write_stage(tmp_path, gap=True))


@pytest.mark.parametrize("ring_net", ["GND", None])
def test_ring_on_other_net_fails(tmp_path, ring_net):
    path = write_stage(tmp_path, ring_net=ring_net, loose_vss=True)
    with pytest.raises(guard_ring.GuardRingError, match="no closed P\\+ tap ring on VSS"):
        guard_ring.check(path)


def test_ring_around_other_transistor_fails(tmp_path):
    path = write_stage(tmp_path, ring_box=(9000, 0, 17000, 7000), second_device=True)
    with pytest.raises(guard_ring.GuardRingError, match="0/1 channel"):
        guard_ring.check(path)


def test_sense_label_outside_ring_fails(tmp_path):
    path = write_stage(tmp_path, sense_outside=True)
    with pytest.raises(guard_ring.GuardRingError, match="1/1 channel.*0/1 SENSE"):
        guard_ring.check(path)


# The channel and the SENSE label span x 3.4 to 4.15 um and y 3 to 4 um, and the
# ring's hole is 0.5 to 7.5 um by 0.5 to 6.5 um, so the widest gap is 3.35 um.
def test_ring_just_inside_gap_limit_passes(tmp_path):
    assert guard_ring.check(write_stage(tmp_path), max_gap=3.36).ring == kdb.DBox(0, 0, 8, 7)


def test_ring_just_past_gap_limit_fails(tmp_path):
    with pytest.raises(guard_ring.GuardRingError, match="lies 3.35 um from M2 and SENSE, over 3.34 um"):
        guard_ring.check(write_stage(tmp_path), max_gap=3.34)


def test_outer_ring_does_not_hide_gap(tmp_path):
    path = write_stage(tmp_path, gap=True, outer_ring=(-60000, -60000, 70000, 70000))
    with pytest.raises(guard_ring.GuardRingError, match="over 50 um"):
        guard_ring.check(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(guard_ring.GuardRingError, match="not found"):
        guard_ring.check(tmp_path / "absent.gds")


def test_garbage_gds_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(guard_ring.GuardRingError, match="cannot read"):
        guard_ring.check(path)


def test_missing_sense_label_fails(tmp_path):
    with pytest.raises(guard_ring.GuardRingError, match="no SENSE label"):
        guard_ring.check(write_stage(tmp_path, sense=False))


def test_command_line(tmp_path):
    passing = run_cli(write_stage(tmp_path, name="closed.gds"))
    assert passing.returncode == 0, passing.stderr
    assert passing.stdout.startswith("guard_ring: pass")

    failing = run_cli(write_stage(tmp_path, gap=True, name="open.gds"))
    assert failing.returncode == 1
    assert failing.stderr.startswith("guard_ring: FAIL")
