import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "sky130" / "resistors.tcl"
COUNTS = [(r1, r2) for r1 in range(1, 21) for r2 in range(1, 21)]


def tcl(tmp_path, body):
    assert shutil.which("tclsh"), "tclsh not found on PATH"
    path = tmp_path / "program.tcl"
    path.write_text(f"source {SCRIPT}\n{body}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    pairs = " ".join(f"{r1} {r2}" for r1, r2 in COUNTS)
    result = tcl(tmp_path_factory.mktemp("pattern"),
                 f"foreach {{r1 r2}} {{{pairs}}} {{ puts \"$r1 $r2 [join [resistors::pattern $r1 $r2] {{}}]\" }}")
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        r1, r2, row = line.split()
        found[int(r1), int(r2)] = row
    assert sorted(found) == sorted(COUNTS)
    return found


def test_known_rows(rows):
    assert rows[10, 6] == "ABAABABAABABAABA"
    assert rows[8, 8] == "BABABABAABABABAB"
    assert rows[7, 9] == "BABABABABBABABAB"


def test_common_centroid(rows):
    for (r1, r2), row in rows.items():
        assert (row.count("A"), row.count("B")) == (r1, r2)
        offset = sum(place for place, kind in enumerate(row) if kind == "A") - r1 * (len(row) - 1) / 2
        if r1 % 2 and r2 % 2:
            middle = len(row) // 2
            assert offset == -0.5, row
            assert row[middle - 1:middle + 1] == "AB", row
            assert row[:middle - 1] == row[middle + 1:][::-1], row
        else:
            assert offset == 0, row
            assert row == row[::-1], row


def test_units_spread(rows):
    for row in rows.values():
        for kind, other in ("AB", "BA"):
            longest = max(len(run) for run in re.findall(f"{kind}+", row))
            assert longest <= max(2, math.ceil(row.count(kind) / row.count(other))), row


def test_no_units_fails(tmp_path):
    result = tcl(tmp_path, "resistors::pattern 0 6")
    assert result.returncode != 0
    assert "whole unit counts of 1 or more" in result.stderr
