import klayout.db as db
import pytest

from dash_thermo import layout_rules
from dash_thermo.layout_rules import LayoutRuleError, main, measure

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes):
    """shapes: list of (layer, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1),
            (CONT, x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26), (METAL1, x1, y1, x2, y2)]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# LU.b
def test_lu_distance_is_measured_to_the_far_corner(tmp_path):
    gds = write_gds(tmp_path / "a.gds", n_plus(0, 0, 1, 1) + tie(11, 0, 12, 1))
    figures, failures = measure(gds)
    assert figures["lu_b_max_distance_um"] == pytest.approx(11.0, abs=0.01)
    assert failures == []


@pytest.mark.parametrize("far_right", [True, False])
def test_lu_takes_the_farthest_area_on_either_side(tmp_path, far_right):
    if far_right:
        areas, distance = n_plus(-6, 0, -5, 1) + n_plus(13, 0, 14, 1), 13.0
    else:
        areas, distance = n_plus(-14, 0, -13, 1) + n_plus(5, 0, 6, 1), 14.0
    figures, _ = measure(write_gds(tmp_path / "b.gds", areas + tie(0, 0, 1, 1)))
    assert figures["lu_b_max_distance_um"] == pytest.approx(distance, abs=0.01)


def test_lu_fails_beyond_20_um(tmp_path):
    gds = write_gds(tmp_path / "c.gds", n_plus(0, 0, 1, 1) + tie(26, 0, 27, 1))
    figures, failures = measure(gds)
    assert figures["lu_b_max_distance_um"] == pytest.approx(26.0, abs=0.01)
    assert len(failures) == 1 and failures[0].startswith("LU.b")
    assert main([str(gds)]) == 1


def test_lu_finds_an_inner_point_far_from_every_edge(tmp_path):
    # The middle of a long N+ strip between two ties lies farther than any vertex.
    shapes = n_plus(0, 0, 40, 1) + tie(-2, 0, -1, 1) + tie(41, 0, 42, 1)
    figures, failures = measure(write_gds(tmp_path / "d.gds", shapes))
    assert figures["lu_b_max_distance_um"] == pytest.approx(21.0, abs=0.06)
    assert failures


def test_lu_ignores_n_plus_in_a_well_and_needs_contacted_ties(tmp_path):
    in_well = n_plus(30, 0, 31, 1) + [(NWELL, 29, -1, 32, 2)]
    figures, _ = measure(write_gds(tmp_path / "e.gds", n_plus(0, 0, 1, 1) + tie(3, 0, 4, 1) + in_well))
    assert figures["lu_b_max_distance_um"] == pytest.approx(3.0, abs=0.01)
    uncontacted = [(ACTIV, 3, 0, 4, 1), (PSD, 2.9, -0.1, 4.1, 1.1), (METAL1, 0, 5, 1, 6)]
    with pytest.raises(LayoutRuleError, match="no contacted substrate tie"):
        measure(write_gds(tmp_path / "f.gds", n_plus(0, 0, 1, 1) + uncontacted))


# WIDE METAL
def metal_base():
    return n_plus(0, -10, 1, -9) + tie(2, -10, 3, -9)


@pytest.mark.parametrize("space, violations", [(0.20, 1), (0.22, 0), (0.30, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, violations):
    shapes = metal_base() + [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.5 + space, 5, 0.7 + space)]
    figures, failures = measure(write_gds(tmp_path / "g.gds", shapes))
    assert figures["m1_wide_min_space_um"] == pytest.approx(space, abs=1e-3)
    assert figures["m1_wide_violations"] == violations
    assert bool(failures) == bool(violations)


def test_short_runs_and_narrow_lines_are_not_judged(tmp_path):
    shapes = metal_base() + [
        (METAL1, 0, 0, 5, 0.5), (METAL1, 4.2, 0.7, 6, 0.9),       # run 0.8 um
        (METAL1, 0, 3, 5, 3.3), (METAL1, 0, 3.5, 5, 3.7),         # 0.3 um is not wider than 0.3
    ]
    figures, failures = measure(write_gds(tmp_path / "h.gds", shapes))
    assert figures["m1_wide_min_space_um"] is None
    assert figures["m1_wide_violations"] == 0
    assert failures == []


@pytest.mark.parametrize("below_first", [True, False])
def test_smallest_space_is_taken_on_either_side(tmp_path, below_first):
    near, far = (0.25, 0.35) if below_first else (0.35, 0.25)
    shapes = metal_base() + [(METAL3, 0, 0, 5, 0.5),
                             (METAL3, 0, -near - 0.2, 5, -near),
                             (METAL3, 0, 0.5 + far, 5, 0.7 + far)]
    figures, _ = measure(write_gds(tmp_path / "i.gds", shapes))
    assert figures["m2_m5_wide_min_space_um"] == pytest.approx(0.25, abs=1e-3)
    assert figures["m2_m5_wide_violations"] == 0


def test_metal3_rule_is_0_24(tmp_path):
    shapes = metal_base() + [(METAL3, 0, 0, 5, 0.4), (METAL3, 0, 0.63, 5, 0.83)]
    figures, failures = measure(write_gds(tmp_path / "j.gds", shapes))
    assert figures["m2_m5_wide_violations"] == 1
    assert failures[0].startswith("m2_m5_wide")


def test_plates_over_10_um_need_0_6(tmp_path):
    shapes = metal_base() + [(METAL5, 0, 0, 12, 12), (METAL5, 0, 12.5, 12, 12.8)]
    figures, failures = measure(write_gds(tmp_path / "k.gds", shapes))
    assert figures["m1_m5_wide10_min_space_um"] == pytest.approx(0.5, abs=1e-3)
    assert figures["m1_m5_wide10_violations"] == 1
    assert figures["m2_m5_wide_violations"] == 0


def test_topmetal2_needs_5_um_beside_wide_long_lines(tmp_path):
    shapes = metal_base() + [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 12)]
    figures, _ = measure(write_gds(tmp_path / "l.gds", shapes))
    assert figures["tm2_wide_min_space_um"] == pytest.approx(4.0, abs=1e-3)
    assert figures["tm2_wide_violations"] == 1


# BAD INPUT
def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert main([str(path)]) == 1


def test_missing_layer_fails(tmp_path):
    no_activ = write_gds(tmp_path / "m.gds", [(METAL1, 0, 0, 5, 0.5)])
    with pytest.raises(LayoutRuleError, match="no Activ"):
        measure(no_activ)
    no_metal1 = write_gds(tmp_path / "n.gds", n_plus(0, 0, 1, 1))
    with pytest.raises(LayoutRuleError, match="no Metal1"):
        measure(no_metal1)
    assert layout_rules.main([str(no_activ)]) == 1
