"""Known answers of tools/layout_rules.py on small layouts drawn at test time."""

import math
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "layout_rules.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# SG13G2 GDS layer and datatype, from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "MIM": (36, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.text": (126, 25),
    "TopMetal2": (134, 0),
}

# a vss pad away from everything else, so that every layout has the label
GROUND = [("Metal1", -60, -60, -59.8, -59.8), ("Metal1.text", "vss", -59.9, -59.9)]


# Drawing and running

def draw(layout, cell, shapes):
    """Shapes are (layer, left, bottom, right, top) in um, or (text layer, text, x, y)."""
    for layer, *values in shapes:
        target = cell.shapes(layout.layer(*LAYERS[layer]))
        if layer.endswith(".text"):
            text, x, y = values
            target.insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        else:
            target.insert(db.DBox(*values))


def write_gds(tmp_path, shapes, sub_shapes=(), ground=True):
    """sub_shapes go into a placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    draw(layout, top, [*shapes, *(GROUND if ground else [])])
    if sub_shapes:
        sub = layout.create_cell("SUB")
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(0, 0))))
        draw(layout, sub, sub_shapes)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run(["python3", str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def counts(tmp_path, shapes, sub_shapes=()):
    done = run(write_gds(tmp_path, shapes, sub_shapes))
    assert done.returncode == 0, done.stderr
    figures = dict(FIGURE.findall(done.stdout))
    return int(figures["lub_violations"]), int(figures["wide_spacing_violations"])


def tie(left=0.0, bottom=0.0, contact=True, net="vss"):
    """A p+ tie with a Metal1 pad on its contact, the pad labelled `net` unless None."""
    shapes = [("Activ", left, bottom, left + 1, bottom + 1),
              ("pSD", left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1),
              ("Metal1", left + 0.2, bottom + 0.2, left + 0.8, bottom + 0.8)]
    if contact:
        shapes.append(("Cont", left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58))
    if net:
        shapes.append(("Metal1.text", net, left + 0.5, bottom + 0.5))
    return shapes


def strap(cut=False):
    """Metal1 from the pad of tie() to a vss pad 10 um to its left, cut in the middle if asked."""
    if cut:
        lines = [("Metal1", -10, 0.2, -5.1, 0.8), ("Metal1", -4.9, 0.2, 0.8, 0.8)]
    else:
        lines = [("Metal1", -10, 0.2, 0.8, 0.8)]
    return lines + [("Metal1.text", "vss", -9.5, 0.5)]


def nplus_reaching(distance, side):
    """N+ Activ strip level with the tie at (0, 0)-(1, 1), its far end `distance` um from the tie."""
    if side == "right":
        return [("Activ", 2, 0, 1 + distance, 1)]
    return [("Activ", -distance, 0, -1, 1)]


def pair(layer, wide, gap, run_length, side, wide_length=5.0, narrow=0.2):
    """A wide line and a narrow neighbour, bottoms aligned, the neighbour `run_length` um long."""
    if side == "right":
        return [(layer, 0, 0, wide, wide_length),
                (layer, wide + gap, 0, wide + gap + narrow, run_length)]
    return [(layer, 0, 0, narrow, run_length),
            (layer, narrow + gap, 0, narrow + gap + wide, wide_length)]


SIDES = ["left", "right"]


# LU.b

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_lub_limit(tmp_path, side, distance, expected):
    assert counts(tmp_path, tie() + nplus_reaching(distance, side)) == (expected, 0)


@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_lub_diagonal_is_euclidean(tmp_path, distance, expected):
    offset = distance / math.sqrt(2)
    island = [("Activ", 1 + offset - 0.5, 1 + offset - 0.5, 1 + offset, 1 + offset)]
    assert counts(tmp_path, tie() + island) == (expected, 0)


def test_lub_two_areas_count_two(tmp_path):
    shapes = tie() + nplus_reaching(25, "left") + nplus_reaching(25, "right")
    assert counts(tmp_path, shapes) == (2, 0)


def test_lub_one_area_beyond_at_both_ends_counts_once(tmp_path):
    assert counts(tmp_path, tie() + [("Activ", -30, 2, 31, 3)]) == (1, 0)


def test_lub_tie_needs_contact(tmp_path):
    assert counts(tmp_path, tie(contact=False) + nplus_reaching(5, "right")) == (1, 0)


def test_lub_tie_in_nwell_does_not_count(tmp_path):
    nwell = [("NWell", -1, -1, 1.5, 2)]
    assert counts(tmp_path, tie() + nwell + nplus_reaching(5, "right")) == (1, 0)


def test_lub_without_activ(tmp_path):
    assert counts(tmp_path, [("Metal1", 0, 0, 1, 1)]) == (0, 0)


@pytest.mark.parametrize("cover", ["NWell", "PWell:block"])
def test_lub_nplus_out_of_substrate_is_not_checked(tmp_path, cover):
    shapes = [("Activ", 0, 0, 1, 1), (cover, -1, -1, 2, 2)]
    assert counts(tmp_path, shapes) == (0, 0)


def test_lub_drawn_pwell_does_not_override_nwell(tmp_path):
    shapes = [("Activ", 0, 0, 1, 1), ("NWell", -1, -1, 2, 2), ("PWell", -1, -1, 2, 2)]
    assert counts(tmp_path, shapes) == (0, 0)


@pytest.mark.parametrize("implants, expected",
                         [(["nSD"], 1), (["nSD:block"], 0), (["pSD"], 0), (["pSD", "nSD"], 0)])
def test_lub_implants(tmp_path, implants, expected):
    shapes = [("Activ", 0, 0, 1, 1)] + [(implant, -1, -1, 2, 2) for implant in implants]
    assert counts(tmp_path, shapes) == (expected, 0)


def test_lub_tie_in_subcell(tmp_path):
    label = [("Metal1.text", "vss", 0.5, 0.5)]
    assert counts(tmp_path, nplus_reaching(19.9, "right") + label, sub_shapes=tie(net=None)) == (0, 0)


def test_lub_label_in_subcell_names_no_top_net(tmp_path):
    assert counts(tmp_path, nplus_reaching(5, "right"), sub_shapes=tie()) == (1, 0)


# Ties count on vss only

@pytest.mark.parametrize("cut, expected", [(False, 0), (True, 1)])
def test_lub_tie_strapped_to_vss(tmp_path, cut, expected):
    assert counts(tmp_path, tie(net=None) + strap(cut) + nplus_reaching(5, "right")) == (expected, 0)


def test_lub_floating_tie_is_listed(tmp_path):
    done = run(write_gds(tmp_path, tie(net=None) + strap(cut=True)))
    assert done.returncode == 0, done.stderr
    assert "lub_violations = 0" in done.stdout
    assert "p+ not on vss" in done.stdout


def test_lub_tie_on_another_net(tmp_path):
    assert counts(tmp_path, tie(net="vdd") + nplus_reaching(5, "right")) == (1, 0)


@pytest.mark.parametrize("via, expected", [(True, 0), (False, 1)])
def test_lub_tie_through_via(tmp_path, via, expected):
    above = [("Metal2", 0.2, 0.2, 0.8, 0.8), ("Metal2.text", "vss", 0.5, 0.5)]
    if via:
        above.append(("Via1", 0.41, 0.41, 0.59, 0.59))
    assert counts(tmp_path, tie(net=None) + above + nplus_reaching(5, "right")) == (expected, 0)


@pytest.mark.parametrize("mim, expected", [(False, 0), (True, 1)])
def test_lub_tie_through_stack_to_top_metal(tmp_path, mim, expected):
    layers = ["Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
    stack = [(layer, 0.2, 0.2, 0.8, 0.8) for layer in layers]
    stack.append(("TopMetal1.text", "vss", 0.5, 0.5))
    if mim:
        # TopVia1 over MIM lands on the capacitor's top plate, not on Metal5
        stack.append(("MIM", 0, 0, 1, 1))
    shapes = tie(net=None) + stack + nplus_reaching(5, "right")
    assert counts(tmp_path, shapes) == (expected, 0)


# Metal1 and Metal2 to Metal5 beside wide lines

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, run_length, expected",
                         [(0.21, 1.1, 1), (0.23, 1.1, 0), (0.21, 0.9, 0), (0.23, 0.9, 0), (0.21, 1.0, 0)])
def test_metal1_wide(tmp_path, side, gap, run_length, expected):
    assert counts(tmp_path, pair("Metal1", 0.31, gap, run_length, side)) == (0, expected)


@pytest.mark.parametrize("side", SIDES)
def test_metal1_at_width_limit_is_not_wide(tmp_path, side):
    assert counts(tmp_path, pair("Metal1", 0.30, 0.21, 1.1, side)) == (0, 0)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("wide, gap, run_length, expected",
                         [(0.40, 0.23, 1.1, 1), (0.39, 0.23, 1.1, 0), (0.40, 0.25, 1.1, 0),
                          (0.40, 0.23, 0.9, 0)])
def test_metal2_wide(tmp_path, side, wide, gap, run_length, expected):
    assert counts(tmp_path, pair("Metal2", wide, gap, run_length, side)) == (0, expected)


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("wide, expected", [(0.40, 1), (0.39, 0)])
def test_upper_metals_wide(tmp_path, layer, wide, expected):
    assert counts(tmp_path, pair(layer, wide, 0.23, 1.1, "right")) == (0, expected)


@pytest.mark.parametrize("run_length, expected", [(0.9, 0), (1.1, 1)])
def test_run_is_the_overlap(tmp_path, run_length, expected):
    shifted = [("Metal1", 0, 0, 0.31, 5), ("Metal1", 0.52, 5 - run_length, 0.72, 10 - run_length)]
    assert counts(tmp_path, shifted) == (0, expected)


def test_short_wide_line_beside_long_narrow_one(tmp_path):
    assert counts(tmp_path, pair("Metal1", 0.31, 0.21, 5, "right", wide_length=0.9)) == (0, 0)


def test_gap_between_two_wide_lines(tmp_path):
    shapes = [("Metal1", 0, 0, 0.31, 5), ("Metal1", 0.52, 0, 0.83, 5)]
    assert counts(tmp_path, shapes) == (0, 1)


def test_two_gaps_count_two(tmp_path):
    shapes = [("Metal1", 0, 0, 0.2, 1.1), ("Metal1", 0.41, 0, 0.72, 5), ("Metal1", 0.93, 0, 1.13, 1.1)]
    assert counts(tmp_path, shapes) == (0, 2)


def test_narrow_lines_apart_are_not_checked(tmp_path):
    shapes = [("Metal1", 0, 0, 0.2, 5), ("Metal1", 0.39, 0, 0.59, 5)]
    assert counts(tmp_path, shapes) == (0, 0)


# 0.6 um beside lines over 10 um

@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("wide, gap, run_length, expected",
                         [(10.1, 0.59, 10.1, 1), (10.1, 0.61, 10.1, 0), (10.1, 0.59, 9.9, 0),
                          (10.0, 0.59, 10.1, 0)])
def test_very_wide(tmp_path, layer, side, wide, gap, run_length, expected):
    shapes = pair(layer, wide, gap, run_length, side, wide_length=20)
    assert counts(tmp_path, shapes) == (0, expected)


def test_gap_breaking_both_rules_counts_once(tmp_path):
    shapes = pair("Metal1", 10.1, 0.21, 10.1, "right", wide_length=20)
    assert counts(tmp_path, shapes) == (0, 1)


# TopMetal2

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("wide, gap, run_length, expected",
                         [(5.1, 4.9, 50.1, 1), (5.1, 5.1, 50.1, 0), (5.1, 4.9, 49.9, 0), (5.0, 4.9, 50.1, 0)])
def test_topmetal2(tmp_path, side, wide, gap, run_length, expected):
    shapes = pair("TopMetal2", wide, gap, run_length, side, wide_length=60, narrow=2)
    assert counts(tmp_path, shapes) == (0, expected)


@pytest.mark.parametrize("ind_right", [6, 2.5])
def test_topmetal2_in_inductor_is_not_wide(tmp_path, ind_right):
    shapes = pair("TopMetal2", 5.1, 4.9, 50.1, "right", wide_length=60, narrow=2)
    shapes.append(("IND", -1, -1, ind_right, 61))
    assert counts(tmp_path, shapes) == (0, 0)


# Failures

def assert_fails(done):
    assert done.returncode != 0
    assert "layout_rules:" in done.stderr
    assert "violations" not in done.stdout


def test_missing_file(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert_fails(done)
    assert "absent.gds" in done.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" + bytes(range(256)))
    assert_fails(run(path))


def test_truncated_file(tmp_path):
    path = write_gds(tmp_path, tie())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert_fails(run(path))


@pytest.mark.parametrize("labels", [[], [("Metal1.text", "vdd", 0.5, 0.5)], [("Metal1.text", "vss", 30, 30)]],
                         ids=["none", "vdd", "off_metal"])
def test_without_vss_label(tmp_path, labels):
    path = write_gds(tmp_path, tie(net=None) + labels + nplus_reaching(5, "right"), ground=False)
    done = run(path)
    assert_fails(done)
    assert "vss" in done.stderr


def two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        draw(layout, layout.create_cell(name), [("Activ", 0, 0, 1, 1), *GROUND])
    path = tmp_path / "two.gds"
    layout.write(str(path))
    return path


def test_two_top_cells_need_a_choice(tmp_path):
    path = two_top_cells(tmp_path)
    assert_fails(run(path))

    done = run(path, "--top", "B")
    assert done.returncode == 0, done.stderr
    assert "lub_violations = 1" in done.stdout


def test_netlist_names_the_cell(tmp_path):
    path = two_top_cells(tmp_path)
    netlist = tmp_path / "b.spice"
    netlist.write_text("* extracted\n.subckt B x y\nr1 x y 1k\n.ends B\n")
    done = run(path, "--netlist", netlist)
    assert done.returncode == 0, done.stderr
    assert "# cell B" in done.stdout


def test_netlist_of_another_cell(tmp_path):
    path = write_gds(tmp_path, tie())
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt nokit_cell a\n.ends\n")
    assert_fails(run(path, "--netlist", netlist))


def test_netlist_missing_or_without_subcircuit(tmp_path):
    path = write_gds(tmp_path, tie())
    assert_fails(run(path, "--netlist", tmp_path / "absent.spice"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("r1 a b 1k\n")
    assert_fails(run(path, "--netlist", garbled))
