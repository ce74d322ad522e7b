"""LU.b on each part of N+Activ (lanvara/latchup.py): the drawn core, and strips of known reach.

These run under $PYTHON_EXE, which has the klayout module; without it they fail."""
import os
import re
import subprocess
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")

# one tie at the origin and one N+Activ strip from x = 2 um to x = END; the strip's near end lies
# 1 um from the tie, so only its far part can miss, which a whole-shape reading lets through
STRIPS = textwrap.dedent("""
    import sys, klayout.db as db
    end, path = float(sys.argv[1]), sys.argv[2]
    ly = db.Layout(); ly.dbu = 0.001
    top = ly.create_cell("strip")
    def box(layer, x1, y1, x2, y2):
        top.shapes(ly.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))
    box(1, 0, 0, 1, 1)            # Activ of the tie
    box(14, -0.2, -0.2, 1.2, 1.2)  # pSD over it
    box(1, 2, 0, end, 0.5)         # N+Activ
    box(1, 40, 0, 41, 0.5)         # an n-tap in NWell, which LU.b does not read
    box(31, 39, -1, 42, 1.5)
    ly.write(path)
""")


def run(*args):
    return subprocess.run([PYTHON_EXE, *args], cwd=ROOT, capture_output=True, text=True, timeout=300)


def figure(out):
    found = re.search(r"from a tie is ([0-9.]+) um", out)
    assert found, out
    return float(found.group(1))


def strip(tmp_path, end):
    path = str(tmp_path / f"strip_{end}.gds")
    made = run("-c", STRIPS, str(end), path)
    assert made.returncode == 0, made.stderr
    return run("-m", "lanvara.latchup", path)


def test_a_strip_whose_far_end_is_29_um_from_the_tie_is_missed(tmp_path):
    result = strip(tmp_path, 30.0)
    assert result.returncode == 1, result.stdout + result.stderr
    assert abs(figure(result.stdout) - 29.0) < 0.02
    assert "missed" in result.stdout


def test_a_strip_whose_far_end_is_17_um_from_the_tie_is_met(tmp_path):
    result = strip(tmp_path, 18.0)
    assert result.returncode == 0, result.stdout + result.stderr
    assert abs(figure(result.stdout) - 17.0) < 0.02


def test_the_drawn_core_keeps_each_part_of_its_n_activ_within_20_um_of_a_tie(tmp_path):
    gds = str(tmp_path / "lanvara_core.gds")
    drawn = run("layout/lanvara_core.py", gds)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    result = run("-m", "lanvara.latchup", gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout) <= 20.0
