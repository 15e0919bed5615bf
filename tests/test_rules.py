"""Tests of the latch-up and wide-line spacing rules"""

import itertools
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from layout import rules

TIE = [rules.ACTIV, rules.PSD]
N_PLUS = [rules.ACTIV]

# Wide line left or right, drawn first or second, lines upright or turned
ORDERS = list(itertools.product([True, False], repeat=3))
ORDER_IDS = [f"{'left' if left else 'right'}-{'first' if first else 'second'}-{'turned' if turned else 'upright'}"
             for left, first, turned in ORDERS]


def write_gds(path, shapes, tops=("core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layers, box in shapes:
        for layer in layers:
            cells[0].shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def turn(box):
    left, bottom, right, top = box
    return (-top, left, -bottom, right)


def line_pair(layer, wide, other, space, run, wide_left=True, wide_first=True, turned=False):
    # Offset the lines along their length so that they run side by side over exactly run
    length = run + 5.0
    widths = (wide, other) if wide_left else (other, wide)
    left = (0.0, 0.0, widths[0], length)
    right = (widths[0] + space, length - run, widths[0] + space + widths[1], 2 * length - run)
    wide_line, other_line = (left, right) if wide_left else (right, left)
    boxes = [wide_line, other_line] if wide_first else [other_line, wide_line]
    return [([layer], turn(box) if turned else box) for box in boxes]


def measure_space(tmp_path, rule, shapes):
    drawing = rules.Drawing(write_gds(tmp_path / "pair.gds", shapes))
    return rules.wide_space(drawing, rules.SPACE_RULES[rule])


def measure_latchup(tmp_path, shapes):
    return rules.latchup(rules.Drawing(write_gds(tmp_path / "latchup.gds", shapes)))


def run_rules(*arguments):
    done = subprocess.run([sys.executable, "-m", "layout.rules", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


# Wide line, its neighbour, space, parallel run, and the violations expected
SPACE_CASES = {
    "M1.e": [
        (0.5, 0.5, 0.215, 2.0, 1),
        (0.5, 0.5, 0.225, 2.0, 0),
        (0.5, 0.5, 0.215, 1.0, 0),
        (0.5, 0.5, 0.215, 1.005, 1),
        (0.5, 0.2, 0.215, 2.0, 1),
        (0.3, 0.3, 0.18, 5.0, 0),
        (0.305, 0.16, 0.215, 5.0, 1),
    ],
    "M2.e": [
        (0.6, 0.6, 0.235, 2.0, 1),
        (0.6, 0.6, 0.245, 2.0, 0),
        (0.6, 0.6, 0.235, 1.0, 0),
        (0.6, 0.2, 0.235, 2.0, 1),
        (0.39, 0.39, 0.21, 5.0, 0),
        (0.395, 0.2, 0.235, 5.0, 1),
    ],
    "M4.e": [
        (0.6, 0.6, 0.235, 2.0, 1),
        (0.6, 0.6, 0.245, 2.0, 0),
        (0.6, 0.6, 0.235, 1.0, 0),
        (0.39, 0.39, 0.21, 5.0, 0),
    ],
    "TM2.bR": [
        (6.0, 6.0, 4.995, 51.0, 1),
        (6.0, 6.0, 5.005, 51.0, 0),
        (6.0, 6.0, 4.995, 50.0, 0),
        (6.0, 2.0, 4.995, 51.0, 1),
        (5.0, 5.0, 2.0, 60.0, 0),
    ],
    "M1.f": [
        (10.5, 10.5, 0.595, 11.0, 1),
        (10.5, 10.5, 0.605, 11.0, 0),
        (10.5, 10.5, 0.595, 10.0, 0),
        (10.0, 10.0, 0.595, 11.0, 0),
        (10.5, 0.2, 0.595, 11.0, 1),
    ],
    "M3.f": [
        (10.5, 10.5, 0.595, 11.0, 1),
        (10.5, 10.5, 0.605, 11.0, 0),
        (10.5, 10.5, 0.595, 10.0, 0),
        (10.0, 10.0, 0.595, 11.0, 0),
    ],
}
SPACE_PARAMETERS = [(rule, *case) for rule, cases in SPACE_CASES.items() for case in cases]


@pytest.mark.parametrize("order", ORDERS, ids=ORDER_IDS)
@pytest.mark.parametrize("rule, wide, other, space, run, expected", SPACE_PARAMETERS)
def test_wide_line_space(tmp_path, rule, wide, other, space, run, expected, order):
    layer = rules.SPACE_RULES[rule].layer
    finding = measure_space(tmp_path, rule, line_pair(layer, wide, other, space, run, *order))
    assert finding.count == expected, finding.line()
    if expected:
        assert finding.worst.startswith(f"{space:.3f} um at ")


@pytest.mark.parametrize("order", ORDERS, ids=ORDER_IDS)
def test_wide_and_narrow_bounds_apart(tmp_path, order):
    # 0.595 um beside a 10.5 um line breaks only the 0.6 um bound, 0.215 um breaks both
    shapes = line_pair(rules.METAL1, 10.5, 10.5, 0.595, 11.0, *order)
    assert [measure_space(tmp_path, rule, shapes).count for rule in ("M1.e", "M1.f")] == [0, 1]
    shapes = line_pair(rules.METAL1, 10.5, 10.5, 0.215, 11.0, *order)
    assert [measure_space(tmp_path, rule, shapes).count for rule in ("M1.e", "M1.f")] == [1, 1]


def test_worst_place_and_other_layers(tmp_path):
    shapes = line_pair(rules.METAL2, 0.6, 0.6, 0.2, 2.0) + line_pair(rules.METAL2, 0.6, 0.6, 0.23, 2.0)
    shapes = shapes[:2] + [([rules.METAL2], (box[0] + 20.0, box[1], box[2] + 20.0, box[3])) for _, box in shapes[2:]]
    finding = measure_space(tmp_path, "M2.e", shapes)
    assert (finding.count, finding.worst) == (2, "0.200 um at (0.700, 6.000)")
    assert measure_space(tmp_path, "M3.e", shapes).count == 0
    assert measure_space(tmp_path, "M1.e", shapes).note == "no Metal1 drawn"


def arrange(shapes, mirrored, reverse, turned):
    def place(box):
        left, bottom, right, top = box
        box = (-right, bottom, -left, top) if mirrored else box
        return turn(box) if turned else box
    shapes = [(layers, place(box)) for layers, box in shapes]
    return shapes[::-1] if reverse else shapes


@pytest.mark.parametrize("order", ORDERS, ids=ORDER_IDS)
@pytest.mark.parametrize("length, expected", [(1.0, 0), (1.005, 1)])
def test_short_wide_part_of_a_long_edge(tmp_path, length, expected, order):
    # One straight edge faces the neighbour over 10 um, but the line is wide behind it for length only
    shapes = [([rules.METAL1], (0.3, 0.0, 0.5, 10.0)), ([rules.METAL1], (0.0, 4.0, 0.5, 4.0 + length)),
              ([rules.METAL1], (0.7, 0.0, 0.9, 10.0))]
    finding = measure_space(tmp_path, "M1.e", arrange(shapes, *order))
    assert finding.count == expected, finding.line()


@pytest.mark.parametrize("order", ORDERS, ids=ORDER_IDS)
def test_narrow_pair_beside_a_wide_line(tmp_path, order):
    shapes = [([rules.METAL2], (0.0, 0.0, 0.39, 10.0)), ([rules.METAL2], (0.6, 0.0, 0.99, 10.0)),
              ([rules.METAL2], (1.25, 0.0, 1.85, 10.0))]
    finding = measure_space(tmp_path, "M2.e", arrange(shapes, *order))
    assert finding.count == 0, finding.line()


@pytest.mark.parametrize("order", ORDERS, ids=ORDER_IDS)
def test_notch_of_one_wide_shape(tmp_path, order):
    left, first, turned = order
    shapes = line_pair(rules.METAL1, 0.5, 0.5, 0.2, 3.0, left, first, turned)
    span = (0.0, 7.0, 1.2, 8.0)
    shapes.append(([rules.METAL1], turn(span) if turned else span))
    assert measure_space(tmp_path, "M1.e", shapes).count == 1


def tie_and_n_plus(tie, n_plus, tie_first, mirrored):
    def place(box):
        left, bottom, right, top = box
        return (-right, bottom, -left, top) if mirrored else box
    shapes = [(TIE, place(tie)), (N_PLUS, place(n_plus))]
    return shapes if tie_first else shapes[::-1]


TIE_ORDERS = list(itertools.product([True, False], repeat=2))
TIE_IDS = [f"{'tie-first' if first else 'tie-second'}-{'mirrored' if mirrored else 'upright'}"
           for first, mirrored in TIE_ORDERS]


@pytest.mark.parametrize("order", TIE_ORDERS, ids=TIE_IDS)
@pytest.mark.parametrize("far, expected", [(19.0, 0), (19.995, 0), (20.01, 1), (21.0, 1)])
def test_n_plus_beside_a_tie(tmp_path, far, expected, order):
    finding = measure_latchup(tmp_path, tie_and_n_plus((-1.0, -30.0, 0.0, 30.0), (far - 1.0, 0.0, far, 1.0), *order))
    assert finding.count == expected, finding.line()
    if expected:
        assert finding.worst.startswith(f"{far:.3f} um from a tie at (")


@pytest.mark.parametrize("order", TIE_ORDERS, ids=TIE_IDS)
@pytest.mark.parametrize("corner, expected", [(13.9, 0), (14.5, 1)])
def test_n_plus_across_a_corner(tmp_path, corner, expected, order):
    # 13.9 um each way is 19.66 um away, 14.5 um is 20.51 um: a square or diamond reach gets one wrong
    finding = measure_latchup(tmp_path, tie_and_n_plus((-1.0, -1.0, 0.0, 0.0), (corner - 0.5, corner - 0.5, corner, corner),
                                                       *order))
    assert finding.count == expected, finding.line()


@pytest.mark.parametrize("order", TIE_ORDERS, ids=TIE_IDS)
def test_long_strip_with_a_tie_at_one_end(tmp_path, order):
    finding = measure_latchup(tmp_path, tie_and_n_plus((-1.0, 0.0, 0.0, 1.0), (0.5, 0.0, 40.0, 1.0), *order))
    mirrored = order[1]
    assert finding.count == 1
    assert finding.worst.startswith(f"40.000 um from a tie at ({'-' if mirrored else ''}40.000, ")


@pytest.mark.parametrize("cover", [rules.NWELL, rules.PWELL_BLOCK, rules.NSD_BLOCK])
def test_n_plus_in_a_well_needs_no_tie(tmp_path, cover):
    finding = measure_latchup(tmp_path, [(N_PLUS, (30.0, 0.0, 31.0, 1.0)), ([cover], (28.0, -2.0, 33.0, 3.0))])
    assert finding.count == 0
    assert finding.note == "no N+ outside a well"


def test_n_plus_half_in_a_well(tmp_path):
    shapes = [(N_PLUS, (30.0, 0.0, 31.0, 1.0)), ([rules.NWELL], (30.5, -2.0, 33.0, 3.0))]
    finding = measure_latchup(tmp_path, shapes)
    assert finding.count == 1
    assert finding.worst == "no substrate tie drawn, N+ at (30.250, 0.500)"


def test_p_plus_in_a_well_is_no_tie(tmp_path):
    shapes = [(TIE, (-1.0, 0.0, 0.0, 1.0)), ([rules.NWELL], (-3.0, -2.0, 1.0, 3.0)), (N_PLUS, (5.0, 0.0, 6.0, 1.0))]
    finding = measure_latchup(tmp_path, shapes)
    assert finding.count == 1
    assert finding.worst.startswith("no substrate tie drawn")


def test_some_ties_close_and_some_far(tmp_path):
    # Two N+ areas in reach of different ties and one beyond both
    shapes = [(TIE, (0.0, 0.0, 1.0, 1.0)), (TIE, (100.0, 0.0, 101.0, 1.0)),
              (N_PLUS, (15.0, 0.0, 16.0, 1.0)), (N_PLUS, (85.0, 0.0, 86.0, 1.0)), (N_PLUS, (40.0, 0.0, 41.0, 1.0))]
    finding = measure_latchup(tmp_path, shapes)
    assert finding.count == 1
    assert finding.worst.startswith("40.000 um from a tie at (41.000, ")


def core_shapes(m1_space):
    return [(TIE, (-1.0, -30.0, 0.0, 30.0)), (N_PLUS, (5.0, 0.0, 6.0, 1.0))] + \
        line_pair(rules.METAL1, 0.5, 0.5, m1_space, 3.0)


def test_command_passes_a_clean_layout(tmp_path):
    code, stdout, stderr = run_rules(write_gds(tmp_path / "clean.gds", core_shapes(0.25)))
    assert (code, stderr) == (0, ""), stdout
    lines = stdout.splitlines()
    assert len(lines) == 4 + len(rules.SPACE_RULES)
    assert lines[1].startswith("LU.b ") and lines[1].endswith(": 0 violations in 1 N+ area with 1 tie")
    assert lines[2].startswith("M1.e ") and lines[2].endswith(": 0 violations beside 2 wide shapes")
    assert lines[-2].startswith("M5.k ") and lines[-2].endswith(": 0.00%")
    assert lines[-1].startswith("Rules hold")


def test_command_fails_a_broken_layout(tmp_path):
    code, stdout, stderr = run_rules(write_gds(tmp_path / "broken.gds", core_shapes(0.2)))
    assert (code, stderr) == (1, "")
    assert "M1.e " in stdout and ": 1 violation beside 2 wide shapes, worst 0.200 um at (0.600, 6.500)" in stdout
    assert stdout.splitlines()[-1] == "Rules broken: M1.e"


def test_missing_file_fails(tmp_path):
    code, stdout, stderr = run_rules(tmp_path / "absent.gds")
    assert (code, stdout) == (2, "")
    assert "no such file" in stderr


def test_text_file_fails(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("core placed, not yet written\n")
    code, stdout, stderr = run_rules(path)
    assert (code, stdout) == (2, "")
    assert "is not a GDS file" in stderr


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", core_shapes(0.25)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    code, stdout, stderr = run_rules(path)
    assert (code, stdout) == (2, "")
    assert "could not be read" in stderr


@pytest.mark.parametrize("tops, shapes, message", [
    ((), [], "has no top cell"),
    (("core", "spare"), [], "has 2 top cells"),
    (("core",), [], "has no Activ (1/0) or Metal1 (8/0)"),
    (("core",), [([rules.METAL3], (0.0, 0.0, 1.0, 1.0))], "has no Activ (1/0) or Metal1 (8/0)"),
    (("core",), [(TIE, (0.0, 0.0, 1.0, 1.0))], "has no Metal1 (8/0)"),
])
def test_gds_without_what_the_rules_need_fails(tmp_path, tops, shapes, message):
    code, stdout, stderr = run_rules(write_gds(tmp_path / "partial.gds", shapes, tops))
    assert (code, stdout) == (2, "")
    assert message in stderr


# Metal5 height over a 10 by 10 um cell, and whether M5.k holds
@pytest.mark.parametrize("height, holds", [(5.9, True), (6.1, False), (3.0, True)])
def test_metal5_density_against_the_bounding_box(tmp_path, height, holds):
    shapes = [([rules.ACTIV], (0.0, 0.0, 10.0, 10.0)), ([rules.METAL5], (0.0, 0.0, 10.0, height))]
    finding = rules.metal5_density(rules.Drawing(write_gds(tmp_path / "density.gds", shapes)))
    assert (finding.count == 0) == holds
    assert (finding.note if holds else finding.worst) == f"{height * 10:.2f}%"


def test_metal5_pieces_are_merged_before_their_area_is_taken(tmp_path):
    # Two overlapping boxes cover 50 um2, not the 80 um2 of their sum
    shapes = [([rules.ACTIV], (0.0, 0.0, 10.0, 10.0)), ([rules.METAL5], (0.0, 0.0, 10.0, 4.0)),
              ([rules.METAL5], (0.0, 1.0, 10.0, 5.0))]
    finding = rules.metal5_density(rules.Drawing(write_gds(tmp_path / "density.gds", shapes)))
    assert finding.note == "50.00%"
