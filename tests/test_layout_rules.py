import sys
from pathlib import Path

import pytest

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import layout_rules  # noqa: E402


def draw(path, shapes):
    """A one-cell GDS from {(layer, datatype): [(x1, y1, x2, y2) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie_case(tmp_path, gap):
    # nMOS active in the substrate, one pSD tie `gap` um to its left, a pMOS in an n-well that is not N+ in the substrate
    return draw(tmp_path / "tie.gds", {
        layout_rules.ACTIV: [(0, 0, 1, 1), (1 + gap, 0, 3 + gap, 2), (60, 0, 62, 2)],
        layout_rules.PSD: [(-0.2, -0.2, 1.2, 1.2)],
        layout_rules.NWELL: [(59, -1, 63, 3)],
    })


def test_tie_within_reach(tmp_path):
    layout, top = layout_rules.load(tie_case(tmp_path, 15))
    area, ties, farthest = layout_rules.tie_distance(layout, top)
    # the far corner of the N+ box is 17 um across and 2 um up from the tie's corner
    assert ties == 1 and area == pytest.approx(4.0)
    assert 17.0 <= farthest <= 18.0
    assert layout_rules.check(tmp_path / "tie.gds") == 0


def test_tie_out_of_reach(tmp_path):
    layout, top = layout_rules.load(tie_case(tmp_path, 25))
    _, _, farthest = layout_rules.tie_distance(layout, top)
    assert 27.0 <= farthest <= 28.5
    assert layout_rules.check(tmp_path / "tie.gds") == 1


def test_n_plus_without_any_tie(tmp_path):
    path = draw(tmp_path / "untied.gds", {layout_rules.ACTIV: [(0, 0, 2, 2)]})
    layout, top = layout_rules.load(path)
    assert layout_rules.tie_distance(layout, top)[2] == float("inf")
    assert layout_rules.check(path) == 1


def pair(tmp_path, layer, width, space, run, narrow=0.3):
    """A wide line and a narrow one beside it."""
    return draw(tmp_path / "pair.gds", {
        layout_rules.METALS[layer]: [(0, 0, width, run), (width + space, 0, width + space + narrow, run)],
    })


@pytest.mark.parametrize("layer, width, space, run, violations", [
    ("Metal1", 1.0, 0.25, 5.0, 0),     # clean: 0.25 um beside a 1 um line
    ("Metal1", 1.0, 0.20, 5.0, 1),     # 0.20 um beside a 1 um line over 5 um
    ("Metal1", 1.0, 0.20, 0.8, 0),     # the same space over a run under 1 um
    ("Metal1", 0.3, 0.20, 5.0, 0),     # a line of exactly 0.3 um is not wide
    ("Metal3", 0.5, 0.25, 2.0, 0),
    ("Metal3", 0.5, 0.22, 2.0, 1),
    ("Metal2", 12.0, 0.65, 12.0, 0),   # 0.6 um rule for width and run above 10 um
    ("Metal2", 12.0, 0.50, 12.0, 1),
    ("TopMetal2", 6.0, 5.5, 60.0, 0),
    ("TopMetal2", 6.0, 4.0, 60.0, 1),
    ("TopMetal2", 6.0, 4.0, 40.0, 0),  # run under 50 um
])
def test_wide_spacing(tmp_path, layer, width, space, run, violations):
    narrow = 2.0 if layer == "TopMetal2" else 0.3
    path = pair(tmp_path, layer, width, space, run, narrow)
    assert layout_rules.check(path) == violations
    layout, top = layout_rules.load(path)
    rules = [rule for rule in layout_rules.SPACING_RULES if layer in rule[0] and width > rule[1]]
    if not rules:
        return
    wider, reach, least = rules[-1][1:]
    count, smallest, found = layout_rules.wide_spacing(layout, top, layer, wider, reach, least)
    assert found == violations
    if run > reach:
        assert count >= 1 and smallest == pytest.approx(space, abs=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(layout_rules.RuleError):
        layout_rules.load(tmp_path / "absent.gds")
    assert layout_rules.main(["layout_rules.py", str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file")
    assert layout_rules.main(["layout_rules.py", str(path)]) == 2


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    assert layout_rules.main(["layout_rules.py", str(tmp_path / "empty.gds")]) == 2
