# ==============================================================================
# test_kit_rules.py : small drawn cases for the kit rule script
# ==============================================================================

import klayout.db as db
import pytest

from layout import kit_rules

DBU = 0.001


def draw(path, shapes):
    """Write a one-cell GDS from (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("case")
    for layer, left, bottom, right, upper in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return str(path)


def violations(path):
    _, found = kit_rules.check(path)
    return {name: len(boxes) for name, boxes in found.items() if boxes}


def tie(x):
    """A substrate tie: p+ active with a contact, its left edge at x."""
    return [(kit_rules.ACTIV, x, 0, x + 1, 1), (kit_rules.PSD, x - 0.2, -0.2, x + 1.2, 1.2),
            (kit_rules.CONT, x + 0.4, 0.4, x + 0.56, 0.56)]


def nplus(x, width=2.0):
    return [(kit_rules.ACTIV, x, 0, x + width, 1)]


# ------------------------------------------------------------------ LU.b

def test_nplus_near_a_tie_passes(tmp_path):
    assert violations(draw(tmp_path / "near.gds", tie(0) + nplus(15))) == {}


def test_nplus_beyond_reach_fails(tmp_path):
    assert violations(draw(tmp_path / "far.gds", tie(0) + nplus(25))) == {"LU.b": 1}


def test_part_of_a_long_nplus_beyond_reach_fails(tmp_path):
    assert violations(draw(tmp_path / "long.gds", tie(0) + nplus(10, width=20))) == {"LU.b": 1}


def test_nplus_inside_a_well_needs_no_tie(tmp_path):
    shapes = tie(0) + nplus(40) + [(kit_rules.NWELL, 38, -2, 45, 3)]
    assert violations(draw(tmp_path / "well.gds", shapes)) == {}


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(kit_rules.ACTIV, 0, 0, 1, 1), (kit_rules.PSD, -0.2, -0.2, 1.2, 1.2)] + nplus(5)
    assert violations(draw(tmp_path / "open.gds", shapes)) == {"LU.b": 1}


# ------------------------------------------------------------------ wide-metal spacing

def lines(layer, width, run, space, narrow=0.2):
    """A wide line and a narrow one beside it over a parallel run."""
    return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + narrow, run)]


@pytest.mark.parametrize("name, layer, width, space_bad, space_good", [
    ("M1.e", "Metal1", 0.5, 0.20, 0.23),
    ("M3.e", "Metal3", 0.6, 0.22, 0.25),
    ("M5.e", "Metal5", 0.6, 0.22, 0.25),
])
def test_space_beside_a_wide_line(tmp_path, name, layer, width, space_bad, space_good):
    metal = kit_rules.METALS[layer]
    assert violations(draw(tmp_path / "bad.gds", lines(metal, width, 2.0, space_bad))) == {name: 1}
    assert violations(draw(tmp_path / "good.gds", lines(metal, width, 2.0, space_good))) == {}


def test_short_run_is_allowed(tmp_path):
    metal = kit_rules.METALS["Metal2"]
    assert violations(draw(tmp_path / "short.gds", lines(metal, 0.6, 0.8, 0.22))) == {}


def test_narrow_lines_keep_the_plain_rule(tmp_path):
    metal = kit_rules.METALS["Metal1"]
    assert violations(draw(tmp_path / "narrow.gds", lines(metal, 0.3, 5.0, 0.19))) == {}


def test_very_wide_line_needs_more_space(tmp_path):
    metal = kit_rules.METALS["Metal4"]
    assert violations(draw(tmp_path / "bad.gds", lines(metal, 12.0, 12.0, 0.5))) == {"M4.f": 1}
    assert violations(draw(tmp_path / "good.gds", lines(metal, 12.0, 12.0, 0.65))) == {}


def test_top_metal(tmp_path):
    metal = kit_rules.METALS["TopMetal2"]
    assert violations(draw(tmp_path / "bad.gds", lines(metal, 6.0, 60.0, 4.5, narrow=2.0))) == {"TM2.e": 1}
    assert violations(draw(tmp_path / "good.gds", lines(metal, 6.0, 60.0, 5.1, narrow=2.0))) == {}
    assert violations(draw(tmp_path / "short.gds", lines(metal, 6.0, 40.0, 4.5, narrow=2.0))) == {}


# ------------------------------------------------------------------ unreadable input

def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(kit_rules.RuleError):
        kit_rules.check(str(path))


def test_missing_file_fails(tmp_path):
    assert kit_rules.main(["kit_rules.py", str(tmp_path / "absent.gds")]) == 1


def test_empty_layout_fails(tmp_path):
    with pytest.raises(kit_rules.RuleError):
        kit_rules.check(draw(tmp_path / "empty.gds", []))


def test_exit_status_follows_violations(tmp_path, capsys):
    assert kit_rules.main(["kit_rules.py", draw(tmp_path / "far.gds", tie(0) + nplus(25))]) == 1
    assert "1 violations" in capsys.readouterr().out
    assert kit_rules.main(["kit_rules.py", draw(tmp_path / "near.gds", tie(0) + nplus(15))]) == 0
