"""The datasheet's characteristics table: read from a run's folders, missing figures fail."""
import pytest

from lanvara import datasheet


def run_folder(tmp_path, f0_max="2.5"):
    for corner, value in zip(datasheet.CORNERS, [f0_max, "2.49", "2.47", "2.9"]):
        folder = tmp_path / "spec" / "tune" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"f0_min_ghz = 2.0\nf0_max_ghz = {value}\n"
                                            "miss_2402_mhz = 1\nmiss_2480_mhz = 2\n")
    for k in range(3):
        folder = tmp_path / "spec" / "mc_q20" / f"tt_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"q = {19 + k}\n")
    return tmp_path


def line(text, name):
    return next(row for row in text.splitlines() if row.startswith(f"| {name} |"))


def test_rows_judged_at_each_corner(tmp_path):
    text = datasheet.table(run_folder(tmp_path))
    assert line(text, "f0_low").endswith("| met |")
    assert "2.47" in line(text, "f0_high") and line(text, "f0_high").endswith("| missed |")
    assert "(3 samples)" in line(text, "q20_spread")
    assert line(text, "p1db").endswith("| not built |")


def test_missing_figure_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "tune" / "ss_hot" / "command.log").write_text("f0_min_ghz = 2.0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(run)


def test_truncated_sample_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "mc_q20" / "tt_sample_1" / "post.log").write_text("q = \n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(run)


def test_no_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(tmp_path)


def test_markers_needed(tmp_path):
    run = run_folder(tmp_path / "run")
    document = tmp_path / "sheet.md"
    document.write_text("# Sheet\n")
    assert datasheet.main(["--run", str(run), "--into", str(document)]) == 1
    document.write_text(f"# Sheet\n{datasheet.BEGIN}\nstale table\n{datasheet.END}\nafter\n")
    assert datasheet.main(["--run", str(run), "--into", str(document)]) == 0
    text = document.read_text()
    assert "stale table" not in text and "| f0_high |" in text and text.endswith("after\n")


QTUNE = "q_min = 3\nq_high = {q_high}\nring_decay_db = 30\nf0_pull_pct = 0.5\nq_best = 300\n"


def test_row_at_other_conditions_reads_its_own_runs(tmp_path):
    run = run_folder(tmp_path)
    for corner, value in (("tt", "45"), ("ff_cold", "6.3")):
        folder = run / "spec" / "qtune" / f"{corner}_temp_85_vdd_1.32"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(QTUNE.format(q_high=value))
    for corner in datasheet.CORNERS:
        folder = run / "spec" / "qtune" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(QTUNE.format(q_high=44))
    text = datasheet.table(run)
    row = line(text, "q_high_hot_high_supply (85 C, 1.32 V)")
    assert "6.3" in row and "44" not in row and row.endswith("| missed |")
    assert line(text, "q_high").endswith("| met |")


def test_row_at_other_conditions_without_its_runs(tmp_path):
    run = run_folder(tmp_path)
    folder = run / "spec" / "qtune" / "ff_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(QTUNE.format(q_high=44))
    assert line(datasheet.table(run), "q_high_fast_hot_low_supply (85 C, 1.08 V)").endswith("| not built |")
