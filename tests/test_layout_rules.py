import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pewmod import layout_rules

ROOT = Path(__file__).resolve().parents[1]
LAYER_MAP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# layer numbers as the kit's KLayout deck reads them
KIT = {
    "Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0), "PWell.block": (46, 21),
    "DigiSub": (60, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0), "IND": (27, 0),
}


def draw(folder, shapes, name="drawn.gds", top="top", extra_top=False):
    """A GDS of boxes: shapes is a list of (layer name, (x1, y1, x2, y2) in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*KIT[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    if extra_top:
        layout.create_cell("other").shapes(layout.layer(*KIT["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    path = folder / name
    layout.write(str(path))
    return path


def run(path, *options, layer_map=LAYER_MAP):
    command = [sys.executable, "-m", "pewmod.layout_rules", str(path), "--layer-map", str(layer_map), *options]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return done, values


def tie(x1=0.0, y1=0.0, x2=1.0, y2=1.0):
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1, y1, x2, y2))]


def n_active(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def test_kit_layer_map_has_the_deck_numbers():
    layers = layout_rules.read_layer_map(LAYER_MAP)
    for name, number in KIT.items():
        assert layout_rules.layer_number(layers, name) == number, name


# ---- LU.b

def test_n_active_within_reach_of_a_tie_is_clean(tmp_path):
    # farthest N+ corner (17, 0) lies 16 um from the tie's edge at x = 1
    done, values = run(draw(tmp_path, tie() + n_active(16, 0, 17, 1)))
    assert done.returncode == 0, done.stderr
    assert values["lu_b_violations"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(16.0, abs=0.01)


def test_n_active_beyond_reach_fails(tmp_path):
    done, values = run(draw(tmp_path, tie() + n_active(22, 0, 23, 1)))
    assert done.returncode == 1
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(22.0, abs=0.01)


def test_distance_is_euclidean(tmp_path):
    # 15 um along each axis: 21.2 um away, though within 20 um in x and in y
    done, values = run(draw(tmp_path, tie() + n_active(15, 15, 16, 16)))
    assert done.returncode == 1
    assert values["lu_b_worst_um"] == pytest.approx(15 * math.sqrt(2), abs=0.01)


def test_every_part_of_an_area_counts(tmp_path):
    # a strip that starts 4 um from the tie and ends 29 um from it
    done, values = run(draw(tmp_path, tie() + n_active(5, 0, 30, 1)))
    assert done.returncode == 1
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(29.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_areas_in_either_order(tmp_path, order):
    areas = [n_active(16, 0, 17, 1), n_active(0, 19, 1, 20)][::order]
    done, values = run(draw(tmp_path, tie() + areas[0] + areas[1]))
    assert done.returncode == 0, done.stderr
    assert values["lu_b_worst_um"] == pytest.approx(19.0, abs=0.01)


def test_n_active_in_nwell_needs_no_tie(tmp_path):
    shapes = tie() + n_active(40, 0, 41, 1) + [("NWell", (38, -2, 43, 3))]
    done, values = run(draw(tmp_path, shapes))
    assert done.returncode == 0, done.stderr
    assert values["lu_b_violations"] == 0


def test_p_active_in_nwell_is_no_tie(tmp_path):
    shapes = tie() + n_active(40, 0, 41, 1) + tie(44, 0, 45, 1) + [("NWell", (43, -2, 46, 3))]
    done, values = run(draw(tmp_path, shapes))
    assert done.returncode == 1
    assert values["lu_b_worst_um"] == pytest.approx(40.0, abs=0.01)


# ---- wide-metal spacing

def pair(layer, width, space, run_length, neighbour_width=0.2):
    """A line of the width and a neighbour beside it at the space, over the run."""
    return [(layer, (0, 0, 20, width)), (layer, (0, width + space, run_length, width + space + neighbour_width))]


@pytest.mark.parametrize("space, violations", [(0.20, 1), (0.22, 0), (0.30, 0)])
def test_metal1_wide_space(tmp_path, space, violations):
    done, values = run(draw(tmp_path, pair("Metal1", 1.0, space, 5.0)))
    assert done.returncode == (1 if violations else 0), done.stderr
    assert values["m1_e_violations"] == violations
    assert values["m1_e_min_space_um"] == pytest.approx(space, abs=1e-3)


def test_metal1_line_of_the_rule_width_is_not_wide(tmp_path):
    done, values = run(draw(tmp_path, pair("Metal1", 0.3, 0.2, 5.0)))
    assert done.returncode == 0, done.stderr
    assert values["m1_e_violations"] == 0


@pytest.mark.parametrize("run_length, violations", [(1.0, 0), (1.2, 1)])
def test_metal1_parallel_run(tmp_path, run_length, violations):
    done, values = run(draw(tmp_path, pair("Metal1", 1.0, 0.2, run_length)))
    assert values["m1_e_violations"] == violations


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_smallest_of_two_spaces_in_either_order(tmp_path, order):
    shapes = [("Metal1", (0, 0, 20, 1)), ("Metal1", (0, 1.20, 5, 1.4)), ("Metal1", (0, -0.41, 5, -0.21))]
    shapes = shapes[:1] + shapes[1:][::order]
    done, values = run(draw(tmp_path, shapes))
    assert done.returncode == 1
    assert values["m1_e_violations"] == 2
    assert values["m1_e_min_space_um"] == pytest.approx(0.20, abs=1e-3)


def test_metal_between_shields_the_far_line(tmp_path):
    # a filled gap is no space; the 0.25 um on either side of the middle line meets the rule
    shapes = [("Metal1", (0, 0, 20, 1)), ("Metal1", (0, 1.25, 5, 1.45)), ("Metal1", (0, 1.7, 5, 1.9))]
    done, values = run(draw(tmp_path, shapes))
    assert done.returncode == 0, done.stderr
    assert values["m1_e_min_space_um"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("layer", ["Metal2", "Metal5"])
@pytest.mark.parametrize("space, violations", [(0.22, 1), (0.24, 0)])
def test_upper_metal_wide_space(tmp_path, layer, space, violations):
    done, values = run(draw(tmp_path, pair(layer, 0.5, space, 5.0)))
    name = layer.replace("Metal", "m") + "_e"
    assert done.returncode == (1 if violations else 0), done.stderr
    assert values[f"{name}_violations"] == violations
    assert values[f"{name}_min_space_um"] == pytest.approx(space, abs=1e-3)


def test_upper_metal_takes_its_own_width(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    done, values = run(draw(tmp_path, pair("Metal2", 0.35, 0.23, 5.0)))
    assert done.returncode == 0, done.stderr
    assert values["m2_e_violations"] == 0
    done, values = run(draw(tmp_path, pair("Metal1", 0.35, 0.21, 5.0)))
    assert values["m1_e_violations"] == 1


@pytest.mark.parametrize("space, run_length, violations", [(0.5, 15.0, 1), (0.6, 15.0, 0), (0.5, 9.0, 0)])
def test_ten_micron_lines(tmp_path, space, run_length, violations):
    shapes = [("Metal3", (0, 0, 20, 12)), ("Metal3", (0, 12 + space, run_length, 12.2 + space))]
    done, values = run(draw(tmp_path, shapes))
    assert done.returncode == (1 if violations else 0), done.stderr
    assert values["m3_f_violations"] == violations
    assert values["m3_e_violations"] == 0


def test_ten_micron_rule_on_metal1(tmp_path):
    shapes = [("Metal1", (0, 0, 20, 12)), ("Metal1", (0, 12.5, 15, 12.7))]
    done, values = run(draw(tmp_path, shapes))
    assert values["m1_f_violations"] == 1
    assert values["m1_f_min_space_um"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("space, run_length, violations", [(4.0, 60.0, 1), (5.0, 60.0, 0), (4.0, 45.0, 0)])
def test_topmetal2(tmp_path, space, run_length, violations):
    shapes = [("TopMetal2", (0, 0, 70, 6)), ("TopMetal2", (0, 6 + space, run_length, 8 + space))]
    done, values = run(draw(tmp_path, shapes))
    assert done.returncode == (1 if violations else 0), done.stderr
    assert values["tm2_br_violations"] == violations


def test_topmetal2_inductor_is_not_wide(tmp_path):
    shapes = [("TopMetal2", (0, 0, 70, 6)), ("TopMetal2", (0, 10, 60, 12)), ("IND", (-1, -1, 71, 7))]
    done, values = run(draw(tmp_path, shapes))
    assert values["tm2_br_violations"] == 0


# ---- inputs that must fail

def test_missing_layout_fails(tmp_path):
    done, _ = run(tmp_path / "none.gds")
    assert done.returncode == 2
    assert "no layout" in done.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    done, values = run(path)
    assert done.returncode == 2
    assert "cannot read" in done.stderr
    assert not values


def test_missing_top_cell_fails(tmp_path):
    done, _ = run(draw(tmp_path, tie()), "--top", "integ1")
    assert done.returncode == 2
    assert "no cell integ1" in done.stderr


def test_two_top_cells_need_a_name(tmp_path):
    path = draw(tmp_path, tie(), extra_top=True)
    assert run(path)[0].returncode == 2
    assert run(path, "--top", "top")[0].returncode == 0


def test_layer_map_without_an_entry_fails(tmp_path):
    text = LAYER_MAP.read_text().replace("<name>pSD.drawing</name>", "<name>pSD.unknown</name>")
    short_map = tmp_path / "short.lyp"
    short_map.write_text(text)
    done, _ = run(draw(tmp_path, tie()), layer_map=short_map)
    assert done.returncode == 2
    assert "pSD.drawing" in done.stderr


def test_missing_layer_map_fails(tmp_path):
    done, _ = run(draw(tmp_path, tie()), layer_map=tmp_path / "nokit.lyp")
    assert done.returncode == 2
