"""Tests of the coil window sweep on synthetic records."""

import math

import pytest

from tools import coils

CASES = "tests/cases/coils_project.toml"
NOMINAL_FIGURES = {
    "sparam.s21_low_db": 12.0, "sparam.s21_high_db": 12.4, "sparam.s11_db": -12.0,
    "sparam.lg_step_low_db": 17.0, "sparam.lg_step_high_db": 17.5, "sparam.lg_s11_db": -13.0,
    "noise.nf_db": 3.0, "stability.stage_k_min": 1.4,
}
SYNTHETIC_GROUPS = {"specification": ("s21_low", "nf", "stage_k"), "low gain": ("low_gain_s11",),
                    "project": ("gain_held_low",)}


@pytest.fixture
def rows(monkeypatch):
    monkeypatch.setattr(coils, "GROUPS", SYNTHETIC_GROUPS)
    return coils.select_rows(coils.spec_entries(CASES), coils.CORNERS)


def sweep_results(changes):
    # Hold every move at the nominal figures except those named in changes
    results = {point: dict(NOMINAL_FIGURES) for point in coils.moves(coils.CORNERS)}
    for point, figures in changes.items():
        results[point] = dict(NOMINAL_FIGURES, **figures)
    return results


# Figures printed by lna.post

def test_figures_are_parsed_with_their_bench():
    found = coils.parse_figures("sparam", "s21_low_db = 12.2518\n\ns11_db = -12.5368\n")
    print("parsed:", found)
    assert found == {"sparam.s21_low_db": 12.2518, "sparam.s11_db": -12.5368}


@pytest.mark.parametrize("text", ["s21_low_db = 12.25\nleast headroom: m3\n", "", "s21_low_db 12.25\n"])
def test_unparsed_or_empty_output_fails(text):
    print("output:", repr(text))
    with pytest.raises(ValueError):
        coils.parse_figures("sparam", text)


# Rows and their bounds

def test_bounds_come_from_both_files(rows):
    found = {row.name: (row.group, row.figure, row.low, row.high) for row in rows}
    print("rows:", found)
    assert found["s21_low"] == ("specification", "sparam.s21_low_db", 10, None)
    assert found["nf"] == ("specification", "noise.nf_db", None, 5)
    assert found["low_gain_s11"] == ("low gain", "sparam.lg_s11_db", None, -8)
    assert found["gain_held_low"] == ("project", "sparam.s21_low_db", 10.5, None)


def test_the_project_rows_name_real_rows():
    rows = coils.select_rows(coils.spec_entries("signoff/lna.toml"), coils.CORNERS)
    groups = {group: len([row for row in rows if row.group == group]) for group in coils.GROUPS}
    print("rows in each group:", groups)
    assert groups == {group: len(names) for group, names in coils.GROUPS.items()}


def test_a_row_that_no_group_names_fails(monkeypatch):
    monkeypatch.setattr(coils, "GROUPS", {"specification": ("s21_low", "nf"), "project": ("gain_held_low",)})
    with pytest.raises(ValueError, match="no group names: low_gain_s11, stage_k"):
        coils.select_rows(coils.spec_entries(CASES), coils.CORNERS)
    print("unnamed small-signal rows are refused")


@pytest.mark.parametrize("name", ["missing_row", "power"])
def test_a_row_absent_or_not_at_the_corners_fails(monkeypatch, name):
    monkeypatch.setattr(coils, "GROUPS", dict(SYNTHETIC_GROUPS, extra=(name,)))
    with pytest.raises(ValueError):
        coils.select_rows(coils.spec_entries(CASES), coils.CORNERS)
    print(f"row {name} is refused")


def test_breaches_judge_each_bound(rows):
    figures = dict(NOMINAL_FIGURES, **{"sparam.s21_low_db": 10.3, "noise.nf_db": math.nan})
    broken = {row.name: value for row, value in coils.breaches(rows, figures)}
    print("broken:", broken)
    assert set(broken) == {"gain_held_low", "nf"}
    with pytest.raises(ValueError, match="no figure"):
        coils.breaches(rows, {"sparam.s21_low_db": 12.0})


# Decks

def test_a_move_replaces_only_its_own_lines():
    body = "\n".join([".param coil_q = 10", ".param coil_scale = 1", ".param tank1_q = {coil_q}",
                      ".param tank1_scale = {coil_scale}", ""])
    moved = coils.move_coils(body, coils.parameters(coils.Point("ss_hot", "tank1", 12.0, 0.95)))
    print(moved)
    assert ".param tank1_q = 12\n" in moved and ".param tank1_scale = 0.95\n" in moved
    assert ".param coil_q = 10\n" in moved
    assert coils.parameters(coils.Point("ss_hot", "all", 10.0, 1.05)) == {"coil_scale": 1.05}
    with pytest.raises(ValueError):
        coils.move_coils(body, {"tank2_q": 8.0})


def test_moves_cover_every_coil_and_step():
    points = coils.moves(coils.CORNERS)
    print(f"{len(points)} single moves")
    assert len(points) == len(coils.CORNERS) * (1 + len(coils.COILS) * 4)
    assert coils.Point("ff_cold", "transformer2", 10.0, 0.95) in points


# The window

def test_window_is_the_full_step_when_every_move_holds(rows):
    found = coils.edges(rows, sweep_results({}))
    print("edges:", found)
    assert found == {("q", -1): 8.0, ("q", 1): 12.0, ("scale", -1): 0.95, ("scale", 1): 1.05}
    assert "from 8 to 12" in coils.window_words(found) and "-5 % to +5 %" in coils.window_words(found)


def test_a_breaking_move_bounds_its_side_and_is_bisected(rows):
    breaking = coils.Point("ff_cold", "all", 12.0, 1.0)
    results = sweep_results({breaking: {"noise.nf_db": 5.2}})
    found = coils.edges(rows, results)
    print("edges:", found)
    assert found["q", 1] == 10.0 and found["q", -1] == 8.0

    # The bisection runs the coil that broke at both corners
    points = coils.bisection_points(rows, results, coils.CORNERS)
    print("bisection:", points)
    assert points == [coils.Point(corner, "all", 11.0, 1.0) for corner in coils.CORNERS]
    results.update({point: dict(NOMINAL_FIGURES) for point in points})
    assert coils.edges(rows, results)["q", 1] == 11.0
    assert coils.bisection_points(rows, results, coils.CORNERS)[0].q == 11.5


def test_a_single_coil_alone_bounds_the_window(rows):
    results = sweep_results({coils.Point("ss_hot", "tank2", 10.0, 0.95): {"sparam.lg_s11_db": -7.5}})
    found = coils.edges(rows, results)
    print("edges:", found)
    assert found["scale", -1] == 1.0 and found["scale", 1] == 1.05


def test_project_rows_do_not_bound_the_window(rows):
    results = sweep_results({coils.Point("ss_hot", "all", 8.0, 1.0): {"sparam.s21_low_db": 10.2}})
    found = coils.edges(rows, results)
    text, _, _ = coils.report(rows, results, coils.CORNERS)
    print(text)
    assert found["q", -1] == 8.0
    assert "gain_held_low 10.200 dB" in text


def test_window_is_drawn_in_until_its_corners_hold(rows):
    found = {("q", -1): 9.0, ("q", 1): 11.0, ("scale", -1): 0.98, ("scale", 1): 1.0}
    full = coils.box_points(found, 1.0, coils.CORNERS)
    print("window corners:", full)
    assert set(full) == {coils.Point(corner, "all", q, 0.98) for corner in coils.CORNERS for q in (9.0, 11.0)}
    assert coils.box(found, 0.5) == {("q", -1): 9.5, ("q", 1): 10.5, ("scale", -1): 0.99, ("scale", 1): 1.0}

    # The full window breaks at one corner and the half one holds
    results = sweep_results({full[1]: {"stability.stage_k_min": 0.97}})
    results.update({point: dict(NOMINAL_FIGURES) for point in full[:1] + full[2:]})
    assert coils.window_scale(rows, results, found, coils.CORNERS) == 0.0
    results.update({point: dict(NOMINAL_FIGURES) for point in coils.box_points(found, 0.5, coils.CORNERS)})
    assert coils.box_holds(rows, results, found, 1.0, coils.CORNERS) is False
    assert coils.box_holds(rows, results, found, 0.75, coils.CORNERS) is None
    assert coils.window_scale(rows, results, found, coils.CORNERS) == 0.5


def test_window_words_state_both_quantities_and_the_empty_window():
    edge = {("q", -1): 9.5, ("q", 1): 10.25, ("scale", -1): 0.9875, ("scale", 1): 1.0125}
    words = coils.window_words(edge)
    print(words)
    assert words == "Q at 2.45 GHz from 9.5 to 10.25, inductance from -1.25 % to +1.25 % of nominal"
    nominal = {("q", -1): 10.0, ("q", 1): 10.0, ("scale", -1): 1.0, ("scale", 1): 1.0}
    assert coils.window_words(nominal).startswith("none")


def test_coils_moving_apart_sum_each_coil_toward_its_bound(rows):
    results = sweep_results({
        coils.Point("ss_hot", "tank1", 8.0, 1.0): {"sparam.s21_low_db": 9.8},
        coils.Point("ss_hot", "tank1", 12.0, 1.0): {"sparam.s21_low_db": 12.8},
        coils.Point("ss_hot", "transformer1", 10.0, 1.05): {"sparam.s21_low_db": 11.0},
        coils.Point("ss_hot", "transformer1", 10.0, 0.95): {"sparam.s21_low_db": 12.3},
    })
    found = {("q", -1): 9.0, ("q", 1): 11.0, ("scale", -1): 0.95, ("scale", 1): 1.05}

    # Tank 1 at Q 9 costs half its Q 8 step and the transformer its whole +5 % step
    estimate = {row.name: (value, outside) for row, value, outside in coils.apart(rows, results, found, "ss_hot")}
    print("estimate:", estimate)
    assert estimate["s21_low"][0] == pytest.approx(12.0 - 1.1 - 1.0) and estimate["s21_low"][1]
    assert estimate["nf"] == (3.0, False)
    assert "gain_held_low" not in estimate

    # The estimate holds once the window is drawn in to 2 / 2.1 of its size
    scale = coils.apart_scale(rows, results, found, coils.CORNERS)
    print("drawn in by", scale)
    assert 2 / 2.1 - 1 / 256 <= scale <= 2 / 2.1


def test_coils_moving_apart_are_simulated_at_the_estimate_worst_combination(rows):
    results = sweep_results({
        coils.Point("ss_hot", "tank1", 8.0, 1.0): {"sparam.s21_low_db": 10.1},
        coils.Point("ss_hot", "tank1", 12.0, 1.0): {"sparam.s21_low_db": 12.8},
        coils.Point("ss_hot", "transformer1", 10.0, 1.05): {"sparam.s21_low_db": 11.0},
    })

    # Each move alone holds, so the window is the full step on each side
    found = coils.edges(rows, results)
    assert found == {("q", -1): 8.0, ("q", 1): 12.0, ("scale", -1): 0.95, ("scale", 1): 1.05}

    # Only s21_low moves, and only at ss_hot: tank 1 at the low Q edge and the transformer at +5 %
    points = coils.apart_points(rows, results, found, coils.CORNERS)
    print("combinations:", points)
    worst = coils.Combination("ss_hot", (("tank1_q", 8.0), ("transformer1_scale", 1.05)))
    assert points == {worst: ["s21_low"]}
    assert coils.parameters(worst) == {"tank1_q": 8.0, "transformer1_scale": 1.05}
    assert coils.describe(worst) == "tank 1 Q 8; stage-1 transformer L +5 %"

    # Not run yet, then run and broken, then drawn in to where its combination holds
    assert coils.apart_holds(rows, results, found, 1.0, coils.CORNERS) is None
    results[worst] = dict(NOMINAL_FIGURES, **{"sparam.s21_low_db": 9.95})
    assert coils.apart_holds(rows, results, found, 1.0, coils.CORNERS) is False
    half = coils.apart_points(rows, results, coils.box(found, 0.5), coils.CORNERS)
    print("at half the window:", half)
    assert list(half) == [coils.Combination("ss_hot", (("tank1_q", 9.0), ("transformer1_scale", 1.025)))]
    results[list(half)[0]] = dict(NOMINAL_FIGURES, **{"sparam.s21_low_db": 10.9})
    assert coils.apart_window_scale(rows, results, found, coils.CORNERS) == 0.5
    text, _, _ = coils.report(rows, results, coils.CORNERS)
    print(text)
    assert "toward s21_low" in text and "s21_low 9.950 dB" in text
    assert "worst combination for each row and bound simulated at both corners (drawn in by 0.5): Q at 2.45 GHz from 9 to 11" in text


# Tables and the record

def test_table_names_each_broken_row_with_its_figure(rows):
    results = sweep_results({coils.Point("ff_cold", "tank1", 10.0, 1.05): {"sparam.lg_s11_db": -7.25}})
    points = [point for point in results if point.corner == "ff_cold"]
    text = coils.table(rows, points, results)
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("====") and lines[2] == lines[0] and lines[-1] == lines[0]
    assert len(lines) == 4 + 1 + len(coils.COILS) * 4
    assert lines[3].startswith("nominal ")
    moved = next(line for line in lines if line.startswith("tank 1, L +5 %"))
    assert "low_gain_s11 -7.250 dB" in moved


def test_record_round_trip(rows, tmp_path):
    results = sweep_results({coils.Point("ss_hot", "all", 8.0, 1.0): {"noise.nf_db": 3.4}})
    results[coils.Combination("ff_cold", (("tank2_q", 9.5), ("transformer2_scale", 0.98)))] = dict(NOMINAL_FIGURES)
    coils.save(tmp_path / "record.json", {"commit": "0000000"}, rows, results)
    run, loaded_rows, loaded = coils.load(tmp_path / "record.json")
    print("loaded", len(loaded), "points")
    assert run == {"commit": "0000000"} and loaded_rows == rows and loaded == results


def test_corner_header_takes_the_corner_lumped_files():
    settings = coils.ground.corner_settings("signoff/lna.toml", ["tt", "ss_hot", "ff_cold"])
    found = {name: [line.rsplit("/", 1)[1] for line in coils.corners.header(corner).splitlines() if "/rescap/" in line]
             for name, corner in settings.items()}
    print("lumped files:", found)
    assert found["tt"] == ["res_typical__cap_typical.spice", "res_typical__cap_typical__lin.spice"]
    assert found["ss_hot"] == ["res_high__cap_high.spice", "res_high__cap_high__lin.spice"]
    assert found["ff_cold"] == ["res_low__cap_low.spice", "res_low__cap_low__lin.spice"]
