import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lanvara import budget
from lanvara.budget import BudgetError

CASE = Path(__file__).parent / "cases" / "budget"
SAMPLE_F0 = np.array([2.43, 2.44, 2.45, 2.44])
F0_SPREAD = 3 * SAMPLE_F0.std(ddof=1) / SAMPLE_F0.mean()


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def arguments(case, extras=("extra", "schematic")):
    words = [str(case / "run"), "--limits", str(case / "limits.toml")]
    for name in extras:
        words += ["--extra", str(case / name)]
    return words


def read(case, extras=("extra", "schematic"), limits="limits.toml"):
    return budget.read_inputs(case / "run", [case / name for name in extras], limits=case / limits)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def fails(case, capsys, pattern):
    assert budget.main(arguments(case)) == 1
    error = capsys.readouterr().err
    assert re.search(pattern, error), error


# allocation

def test_terms_and_sums_of_a_known_spread(case):
    inputs = read(case)
    reference, sums = budget.corner_sums(inputs)
    assert reference.condition.netlist == "schematic"
    slow = {item.corner: item for item in sums}["slow"]
    expected = {"extraction": (-4.0, -5.0), "process": (-3.0, -3.0), "supply": (-2.0, -2.0),
                "temperature": (-1.0, -1.0)}
    for term, (low, high) in expected.items():
        assert slow.parts[term].f0["low"] == pytest.approx(low, abs=1e-6)
        assert slow.parts[term].f0["high"] == pytest.approx(high, abs=1e-6)
    assert slow.measured.f0["low"] == pytest.approx(-10.5, abs=1e-6)
    assert slow.remainder.f0["low"] == pytest.approx(-0.5, abs=1e-6)
    assert slow.remainder.f0["high"] == pytest.approx(0.5, abs=1e-6)

    # Q = 20 codes: schematic 39, tt 40, process 45.56, supply 42.63, temperature 41.28, slow 52.5
    assert slow.parts["extraction"].code["high"] == pytest.approx(1.0, abs=0.02)
    assert slow.parts["process"].code["high"] == pytest.approx(5.556, abs=0.02)
    assert slow.parts["supply"].code["high"] == pytest.approx(2.632, abs=0.02)
    assert slow.parts["temperature"].code["high"] == pytest.approx(1.282, abs=0.02)
    assert slow.measured.code["high"] == pytest.approx(13.5, abs=0.02)

    # x at the schematic's code 39: 0.78 at tt, 0.702 with the slow process
    assert slow.parts["process"].x_fixed["low"] == pytest.approx(-0.078, abs=1e-3)
    assert slow.parts["process"].x_needed["low"] == pytest.approx((4.0 - 3.6) / 20, abs=1e-4)

    fast = {item.corner: item for item in sums}["fast"]
    assert fast.parts["process"] is None and fast.parts["supply"] is None
    assert fast.remainder.f0["low"] == pytest.approx((2.3 - 2.1) / 2.1 * 100 + 4.0, abs=1e-6)


def test_without_extra_runs_the_terms_stay_together(case):
    inputs = read(case, extras=())
    reference, sums = budget.corner_sums(inputs)
    assert reference is inputs.corners["tt"]
    slow = {item.corner: item for item in sums}["slow"]
    assert all(slow.parts[term] is None for term in ("extraction", "process", "supply", "temperature"))
    assert slow.remainder.f0["high"] == pytest.approx((2.506 - 2.66) / 2.66 * 100)
    assert slow.remainder.f0["high"] == pytest.approx(slow.measured.f0["high"])
    # slow and fast differ in every term, so no pair of corners separates one
    assert budget.terms(inputs, reference) == []


def test_term_names_say_what_they_mix():
    assert budget.term_name({"temp"}) == "temperature"
    assert budget.term_name({"passives", "mos"}) == "process"
    assert budget.term_name({"vdd", "passives", "mos"}) == "process and supply"
    assert budget.term_name({"temp", "vdd", "passives", "mos"}) == "process, supply and temperature"


def test_same_allocation_in_corner_order_and_in_file_order(case):
    text = budget.render(read(case))

    # corners listed in another order in the limits
    limits = (case / "limits.toml").read_text()
    head, *blocks = limits.split("[[corner]]")
    corners = [block for block in blocks if "[[spec]]" not in block]
    last = [block for block in blocks if "[[spec]]" in block][0]
    corner_part, spec_part = last.split("[[spec]]")
    corners.append(corner_part)
    reordered = head + "".join("[[corner]]" + block.rstrip() + "\n\n" for block in reversed(corners))
    (case / "reordered.toml").write_text(reordered + "[[spec]]" + spec_part)
    assert budget.read_limits(case / "reordered.toml")[0].keys() == budget.read_limits(case / "limits.toml")[0].keys()
    assert list(budget.read_limits(case / "reordered.toml")[0]) != list(budget.read_limits(case / "limits.toml")[0])
    assert budget.render(read(case, limits="reordered.toml")) == text

    # runs and extra folders handed over in the opposite order
    inputs = read(case, extras=("schematic", "extra"))
    inputs = replace(inputs, corners=dict(reversed(list(inputs.corners.items()))),
                     qtune=dict(reversed(list(inputs.qtune.items()))), others=list(reversed(inputs.others)))
    assert budget.render(inputs) == text


def test_one_extra_run_and_a_crossing(case, tmp_path):
    headers = tmp_path / "headers"
    headers.mkdir()
    header = (case / "run" / "spec" / "tune" / "slow" / "header.spice").read_text()
    fast_passives = header.replace("res_wcs", "res_bcs").replace("cap_wcs", "cap_bcs")
    (headers / "slow_fast_passives.spice").write_text(fast_passives)
    crossings = tmp_path / "crossings"
    crossings.mkdir()
    (crossings / "tune.slow_fast_passives.txt").write_text(
        "f0_min_ghz = 1.9735\nf0_max_ghz = 2.6313\nmiss_2402_mhz = 1\nmiss_2480_mhz = 1\n")
    inputs = budget.read_inputs(case / "run", [case / "extra" / "spec" / "tune" / "tt_vdd_1.08"], crossings,
                                case / "limits.toml", headers)
    reference, sums = budget.corner_sums(inputs)
    slow = {item.corner: item for item in sums}["slow"]
    assert slow.parts["supply"].f0["low"] == pytest.approx(-2.0 * 2.1 / 2.016, abs=1e-6)
    assert slow.parts["process"] is None and slow.parts["temperature"] is None
    rows = {(term.name, term.start.name, term.stop.name): term for term in budget.terms(inputs, reference)}
    passives = rows[("process, passives only", "slow", "slow_fast_passives")]
    assert passives.change.f0["low"] == pytest.approx((1.9735 - 1.8795) / 2.016 * 100)
    assert passives.change.code["low"] is None
    out = budget.render(inputs)
    assert "| slow_fast_passives | crossing |" in out and "not measured" in out

    (crossings / "tune.slow_fast_passives.txt").unlink()
    with pytest.raises(BudgetError, match="tune.slow_fast_passives.txt"):
        budget.read_inputs(case / "run", [], crossings, case / "limits.toml", headers)


# coverage

def test_covered_ranges_report_their_margin(case, capsys):
    assert budget.main(arguments(case)) == 0
    out = capsys.readouterr().out
    margin = (2.506 - 2.480 / (1 - F0_SPREAD)) * 1e3
    assert margin == pytest.approx(0.85, abs=0.05)
    row = [line for line in out.splitlines() if line.startswith("| slow | corner")][0]
    assert f"| +{margin:.1f} | " in row and row.endswith("| covered |")
    assert "Every range covers its sum" in out
    assert "fall short" not in out

    codes = [line for line in out.splitlines() if line.startswith("| tt | band 3")][0]
    # x spread 3 sigma over the samples' Q 19, 20, 21, 20 with Q0 4, slope 0.02 a code
    x = 1 - 4 / np.array([19.0, 20.0, 21.0, 20.0])
    spread = 3 * x.std(ddof=1) / 0.02
    assert f"| +{int(np.floor(40 - spread))} | +{63 - int(np.ceil(45 + spread))} |" in codes


def test_short_range_reports_the_shortfall(case, capsys):
    folder = case / "run" / "spec" / "tune" / "slow"
    edit(folder / "command.log", "f0_max_ghz = 2.506", "f0_max_ghz = 2.49")
    edit(folder / "bench.log", "f0 2.5060 GHz", "f0 2.4900 GHz")
    edit(case / "run" / "report.json", '"spec.f0_high": 2.506', '"spec.f0_high": 2.49')
    assert budget.main(arguments(case)) == 0
    out = capsys.readouterr().out
    shortfall = (2.480 / (1 - F0_SPREAD) - 2.49) * 1e3
    row = [line for line in out.splitlines() if line.startswith("| slow | corner")][0]
    assert f"| -{shortfall:.1f} | " in row and row.endswith("| short |")
    assert f"slow (corner): the top of the range is {shortfall:.1f} MHz short" in out


def test_top_code_short_of_q40_is_a_shortfall():
    points = {0: (2.44, 4.0, 4.0), 32: (2.44, 8.0, 8.0), 50: (2.44, 20.0, 20.0), 63: (2.44, 30.0, 30.0)}
    run = budget.QtuneRun("weak", "here", 3, 0.3, 63, 2.44, False, 4.0, budget.Curve("weak", points))
    coverage = budget.code_coverage(run, 0.005)
    assert coverage.c40 is None
    assert coverage.x_top == pytest.approx(1 - 4 / 30)
    assert coverage.top_margin < 0 and not coverage.covered


def test_unstable_code_reads_above_one():
    curve = budget.Curve("test", {0: (2.44, 4.0, 4.0), 40: (2.44, 20.0, 20.0), 63: (2.44, 16.0, -16.0)})
    assert curve.x_at(63) == pytest.approx(1.25)
    assert curve.code_for(1.0) == pytest.approx(40 + 23 * 0.2 / 0.45)
    with pytest.raises(BudgetError):
        budget.Curve("test", {10: (2.44, 5.0, 5.0)})


# inputs that must fail

def test_truncated_report_fails(case, capsys):
    path = case / "run" / "report.json"
    path.write_text(path.read_text()[:60])
    fails(case, capsys, "report.json")


def test_report_from_another_run_fails(case, capsys):
    edit(case / "run" / "report.json", '"spec.f0_low": 2.3', '"spec.f0_low": 2.31')
    fails(case, capsys, "f0_low")


def test_truncated_post_log_fails(case, capsys):
    path = case / "run" / "spec" / "mc_q20" / "tt_sample_3" / "post.log"
    path.write_text("q = 21\nq_fit = 21\nf0_g")
    fails(case, capsys, "tt_sample_3")


def test_post_log_without_a_figure_fails(case, capsys):
    path = case / "run" / "spec" / "mc_q20" / "tt_sample_2" / "post.log"
    path.write_text("q = 20\nq_fit = 20\n")
    fails(case, capsys, "no f0_ghz")


def test_missing_sample_fails(case, capsys):
    shutil.rmtree(case / "run" / "spec" / "mc_q20" / "tt_sample_4")
    fails(case, capsys, "expected 4 samples")


def test_missing_corner_fails(case, capsys):
    shutil.rmtree(case / "run" / "spec" / "tune" / "fast")
    fails(case, capsys, "fast")


def test_missing_qtune_corner_fails(case, capsys):
    shutil.rmtree(case / "run" / "spec" / "qtune" / "slow")
    fails(case, capsys, "qtune/slow")


def test_missing_figure_fails(case, capsys):
    edit(case / "run" / "spec" / "tune" / "tt" / "command.log", "miss_2480_mhz = 0.5\n", "")
    fails(case, capsys, "no miss_2480_mhz")


def test_cut_bench_log_line_fails(case, capsys):
    path = case / "run" / "spec" / "qtune" / "tt" / "bench.log"
    path.write_text(path.read_text() + "ac band 3 vtune 0.3000 code 50: f0 2.44")
    fails(case, capsys, "cannot read")


def test_bench_log_of_two_runs_fails(case, capsys):
    path = case / "run" / "spec" / "tune" / "tt" / "bench.log"
    path.write_text(path.read_text() * 2)
    fails(case, capsys, "2 'f0_min_ghz:' setting lines")


def test_curve_keeps_the_latest_result_before_its_setting_line(tmp_path):
    path = tmp_path / "bench.log"
    path.write_text("ac band 3 vtune 0.2160 code 0: f0 2.4000 GHz Q 4.00 fit 4.00\n"
                    "ac band 3 vtune 0.2160 code 40: f0 2.4000 GHz Q 19.00 fit 19.00\n"
                    "ac band 3 vtune 0.2160 code 40: f0 2.4001 GHz Q 20.00 fit 20.00\n"
                    "q_high search: band 3 vtune 0.2160 code 40 f0 2.4001 GHz Q 20.00 fit 20.00\n"
                    "ac band 3 vtune 0.2160 code 40: f0 2.4001 GHz Q 25.00 fit 25.00\n")
    log = budget.read_bench_log(path)
    line = log.labelled("q_high search")[0][0]
    assert log.curve(3, 0.216, line).x_at(40) == pytest.approx(0.8)


def test_header_against_limits_fails(case, capsys):
    edit(case / "run" / "spec" / "tune" / "slow" / "header.spice", ".temp 85", ".temp 27")
    fails(case, capsys, "header gives")


def test_extra_folder_without_runs_fails(case, capsys):
    shutil.rmtree(case / "extra" / "spec")
    fails(case, capsys, "no tune runs")
