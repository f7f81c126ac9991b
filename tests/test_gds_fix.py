"""EXTBlock step for the GDS that Magic writes"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIX = ROOT / "layout" / "gds_fix.py"

# The step runs under the kit's Python, which has the klayout module
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

BUILD = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
poly = layout.layer(5, 0)
marker = layout.layer(128, 0)
top = layout.create_cell("top")
if sys.argv[3] == "plain":
    top.shapes(poly).insert(db.Box(0, 0, 130, 2000))
    layout.write(sys.argv[1])
    sys.exit(0)
bar = layout.create_cell("bar")
# body 0.5 x 10 um with a 0.43 um poly head at each end
bar.shapes(marker).insert(db.Box(0, 0, 500, 10000))
bar.shapes(poly).insert(db.Box(0, -430, 500, 0))
bar.shapes(poly).insert(db.Box(0, 10000, 500, 10430))
for x in [int(v) for v in sys.argv[2].split(",") if v]:
    top.insert(db.CellInstArray(bar.cell_index(), db.Trans(x, 0)))
if sys.argv[3] == "lonely":
    top.shapes(marker).insert(db.Box(50000, 0, 50500, 1000))
layout.write(sys.argv[1])
"""

READ = """
import json
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
block = layout.find_layer(111, 0)
shapes = []
if block is not None:
    for top in layout.top_cells():
        region = db.Region(top.begin_shapes_rec(block)).merged()
        for polygon in region.each():
            box = polygon.bbox()
            shapes.append([box.left, box.bottom, box.right, box.top, polygon.area()])
print(json.dumps(shapes))
"""


def kit_python(script, *args):
    """Run a snippet under the kit's Python and return its output."""
    print(f"running {PYTHON} with {' '.join(args)}")
    result = subprocess.run([PYTHON, "-c", script, *args], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def run_fix(source, target):
    print(f"fixing {source.name}")
    return subprocess.run([PYTHON, str(FIX), str(source), str(target)],
                          capture_output=True, text=True)


def blocks(tmp_path, offsets, extra=""):
    source = tmp_path / "magic.gds"
    target = tmp_path / "fixed.gds"
    kit_python(BUILD, str(source), ",".join(str(x) for x in offsets), extra or "none")
    result = run_fix(source, target)
    assert result.returncode == 0, result.stderr
    return json.loads(kit_python(READ, str(target)))


def test_one_bar_gets_its_poly_grown_by_018_um(tmp_path):
    shapes = blocks(tmp_path, [0])
    assert shapes == [[-180, -610, 680, 10610, 860 * 11220]]


def test_bars_048_um_apart_share_one_shape(tmp_path):
    shapes = blocks(tmp_path, [0, 980])
    assert len(shapes) == 1
    assert shapes[0][:4] == [-180, -610, 980 + 680, 10610]


def test_bars_far_apart_keep_their_own_shapes(tmp_path):
    shapes = blocks(tmp_path, [5000, 0])
    assert sorted(shape[0] for shape in shapes) == [-180, 4820]


def test_gate_poly_without_marker_adds_nothing(tmp_path):
    assert blocks(tmp_path, [], "plain") == []


def test_marker_without_poly_fails(tmp_path):
    source = tmp_path / "magic.gds"
    kit_python(BUILD, str(source), "0", "lonely")
    result = run_fix(source, tmp_path / "fixed.gds")
    assert result.returncode != 0
    assert "on no poly" in result.stderr


def test_missing_input_fails(tmp_path):
    result = run_fix(tmp_path / "absent.gds", tmp_path / "fixed.gds")
    assert result.returncode != 0
    assert not (tmp_path / "fixed.gds").exists()


def test_garbled_input_fails(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_text("this is no stream file\n")
    result = run_fix(source, tmp_path / "fixed.gds")
    assert result.returncode != 0
    assert not (tmp_path / "fixed.gds").exists()


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-v"]))
