# ---------------------------------------------------------------------------
# test_rules.py  latch-up and wide-line spacing script
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rules  # noqa: E402

TABLE = rules.kit_table()


def tie(x, y, contacted=True):
    """Substrate tie of 1 um x 1 um with its contact and Metal1."""
    shapes = [("Activ.drawing", (x, y, x + 1, y + 1)),
              ("pSD.drawing", (x - 0.25, y - 0.25, x + 1.25, y + 1.25)),
              ("Metal1.drawing", (x + 0.05, y + 0.05, x + 0.95, y + 0.95))]
    if contacted:
        shapes.append(("Cont.drawing", (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def draw(tmp_path, shapes, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        index = layout.layer(*TABLE[layer])
        cell.shapes(index).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def markers(tmp_path, shapes, rule):
    # Every case carries a far tie, so the required layers are there.
    _, counts = rules.check(draw(tmp_path, tie(-200, -200) + shapes), table=TABLE)
    return counts[rule][0]


def lines(layer, width, space, run, other_width=0.2):
    """A wide line and a neighbour of the given run beside it."""
    return [(layer, (0, 0, width, 100)),
            (layer, (width + space, 10, width + space + other_width, 10 + run))]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def nplus(x, y, length=2):
    return [("Activ.drawing", (x, y, x + length, y + 1))]


def test_latchup_within_reach(tmp_path):
    assert markers(tmp_path, tie(0, 0) + nplus(18.9, 0), "LU.b") == 0
    assert markers(tmp_path, nplus(-19.9, 0) + tie(0, 0), "LU.b") == 0


def test_latchup_beyond_reach(tmp_path):
    assert markers(tmp_path, tie(0, 0) + nplus(19.1, 0), "LU.b") == 1
    assert markers(tmp_path, nplus(-20.1, 0) + tie(0, 0), "LU.b") == 1


def test_latchup_every_part(tmp_path):
    # The strip starts 5 um from the tie and ends 29 um from it.
    assert markers(tmp_path, tie(0, 0) + nplus(6, 0, length=24), "LU.b") == 1


def test_latchup_diagonal(tmp_path):
    # far corners 19.7 um and 20.2 um from the tie's corner
    assert markers(tmp_path, tie(0, 0) + nplus(13.9, 13.9, length=1), "LU.b") == 0
    assert markers(tmp_path, tie(0, 0) + nplus(14.3, 14.3, length=1), "LU.b") == 1


def test_latchup_tie_needs_contact(tmp_path):
    assert markers(tmp_path, tie(0, 0, contacted=False) + nplus(5, 0), "LU.b") == 1


def test_latchup_well_and_pplus_ignored(tmp_path):
    in_well = nplus(40, 0) + [("NWell.drawing", (39, -1, 43, 2))]
    pplus = nplus(60, 0) + [("pSD.drawing", (59.75, -0.25, 62.25, 1.25))]
    assert markers(tmp_path, tie(0, 0) + in_well + pplus, "LU.b") == 0


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def test_metal1_wide(tmp_path):
    assert markers(tmp_path, lines("Metal1.drawing", 0.5, 0.23, 5), "M1.e") == 0
    assert markers(tmp_path, lines("Metal1.drawing", 0.5, 0.21, 5), "M1.e") == 1


def test_metal1_width_and_run(tmp_path):
    assert markers(tmp_path, lines("Metal1.drawing", 0.3, 0.19, 5), "M1.e") == 0
    assert markers(tmp_path, lines("Metal1.drawing", 0.31, 0.19, 5), "M1.e") == 1
    assert markers(tmp_path, lines("Metal1.drawing", 0.5, 0.19, 1.0), "M1.e") == 0
    assert markers(tmp_path, lines("Metal1.drawing", 0.5, 0.19, 1.1), "M1.e") == 1


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_wide(tmp_path, number):
    layer, rule = f"Metal{number}.drawing", f"M{number}.e"
    assert markers(tmp_path, lines(layer, 0.4, 0.25, 5), rule) == 0
    assert markers(tmp_path, lines(layer, 0.4, 0.23, 5), rule) == 1
    assert markers(tmp_path, lines(layer, 0.39, 0.23, 5), rule) == 0


def test_wide_line_on_the_right(tmp_path):
    shapes = [("Metal2.drawing", (0, 0, 0.2, 5)), ("Metal2.drawing", (0.43, 0, 1.43, 5))]
    assert markers(tmp_path, shapes, "M2.e") == 1
    assert markers(tmp_path, shapes, "M1.e") == 0


def test_two_wide_lines_one_marker(tmp_path):
    assert markers(tmp_path, lines("Metal3.drawing", 1.0, 0.23, 5, other_width=1.0), "M3.e") == 1


@pytest.mark.parametrize("layer, rule", [("Metal1.drawing", "M1.f"), ("Metal4.drawing", "M4.f")])
def test_ten_micron_case(tmp_path, layer, rule):
    assert markers(tmp_path, lines(layer, 11, 0.65, 20), rule) == 0
    assert markers(tmp_path, lines(layer, 11, 0.5, 20), rule) == 1
    assert markers(tmp_path, lines(layer, 11, 0.5, 9), rule) == 0
    assert markers(tmp_path, lines(layer, 10, 0.5, 20), rule) == 0
    assert markers(tmp_path, lines(layer, 11, 0.5, 20), rule.replace(".f", ".e")) == 0


def test_topmetal2(tmp_path):
    layer = "TopMetal2.drawing"
    assert markers(tmp_path, lines(layer, 6, 5.5, 60, other_width=2), "TM2.bR") == 0
    assert markers(tmp_path, lines(layer, 6, 4.5, 60, other_width=2), "TM2.bR") == 1
    assert markers(tmp_path, lines(layer, 6, 4.5, 40, other_width=2), "TM2.bR") == 0
    assert markers(tmp_path, lines(layer, 5, 4.5, 60, other_width=2), "TM2.bR") == 0


# ---------------------------------------------------------------------------
# Report and bad inputs
# ---------------------------------------------------------------------------

def test_report_lines_and_exit(tmp_path, capsys):
    clean = draw(tmp_path, tie(0, 0) + lines("Metal2.drawing", 0.5, 0.3, 5), "clean")
    assert rules.main(["rules.py", clean]) == 0
    output = capsys.readouterr().out.splitlines()
    assert len(output) == 13
    assert "no TopMetal2 drawn" in output[11]
    assert output[-1].split()[1:] == ["PASS,", "0", "markers"]

    failing = draw(tmp_path, tie(0, 0) + nplus(30, 0) + lines("Metal2.drawing", 0.5, 0.2, 5), "failing")
    assert rules.main(["rules.py", failing, "failing"]) == 1
    output = capsys.readouterr().out.splitlines()
    assert output[0].split()[1:3] == ["LU.b", "1"]
    assert output[3].split()[1:3] == ["M2.e", "1"]
    assert output[-1].split()[1:] == ["FAIL,", "2", "markers"]


def test_missing_file_and_cell(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(str(tmp_path / "none.gds"), table=TABLE)
    path = draw(tmp_path, tie(0, 0))
    with pytest.raises(rules.RuleError):
        rules.check(path, "nocell", table=TABLE)
    assert rules.main(["rules.py", path, "nocell"]) == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    assert rules.main(["rules.py", str(path)]) == 2


def test_empty_front_layers(tmp_path):
    path = draw(tmp_path, [("Metal2.drawing", (0, 0, 1, 1))])
    with pytest.raises(rules.RuleError, match="Activ"):
        rules.check(path, table=TABLE)


def test_layer_missing_from_table(tmp_path):
    path = draw(tmp_path, tie(0, 0))
    table = {name: spec for name, spec in TABLE.items() if name != "Metal3.drawing"}
    with pytest.raises(rules.RuleError, match="Metal3"):
        rules.check(path, table=table)


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(rules.RuleError):
        rules.kit_table()
