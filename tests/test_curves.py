"""Touchstone writing, S-parameters from two drives, and the curves' data tables."""
import numpy as np
import pytest
import skrf

from lanvara import curves
from lanvara.curves import TableError

Z0 = 100.0
EMF = 1.0
F = np.linspace(1.5e9, 3.5e9, 5)


def port_voltages(conductance, shunts, drive):
    """Port voltages of a resistive network driven at one port through Z0, the other in Z0.

    conductance[i][j] is the conductance between nodes i and j; nodes 0 and 1 are the ports
    and shunts[i] is node i's conductance to ground.
    """
    g = np.array(conductance, dtype=float)
    nodes = len(g)
    matrix = -g.copy()
    np.fill_diagonal(matrix, g.sum(axis=1) + np.asarray(shunts, dtype=float))
    matrix[0, 0] += 1 / Z0
    matrix[1, 1] += 1 / Z0
    current = np.zeros(nodes)
    current[drive] = EMF / Z0
    v = np.linalg.solve(matrix, current)
    return np.full(F.shape, v[0], dtype=complex), np.full(F.shape, v[1], dtype=complex)


def s_of(conductance, shunts):
    drives = [port_voltages(conductance, shunts, port) for port in (0, 1)]
    return curves.s_from_drives(EMF, drives, (Z0, Z0))


def test_through():
    half = np.full(F.shape, EMF / 2, dtype=complex)
    s = curves.s_from_drives(EMF, [(half, half), (half, half)], (Z0, Z0))
    assert np.allclose(s, [[0, 1], [1, 0]], atol=1e-12)


def test_matched_tee_attenuator():
    # 6.02 dB tee for 100 ohm: arms Z0 (K - 1) / (K + 1), leg 2 Z0 K / (K^2 - 1), K = 2
    arm, leg = Z0 / 3, 4 * Z0 / 3
    conductance = [[0, 0, 1 / arm], [0, 0, 1 / arm], [1 / arm, 1 / arm, 0]]
    s = s_of(conductance, [0, 0, 1 / leg])
    assert np.allclose(s, [[0, 0.5], [0.5, 0]], atol=1e-12)


def test_series_resistor():
    resistor = 50.0
    s = s_of([[0, 1 / resistor], [1 / resistor, 0]], [0, 0])
    reflected = resistor / (resistor + 2 * Z0)
    passed = 2 * Z0 / (resistor + 2 * Z0)
    assert np.allclose(s, [[reflected, passed], [passed, reflected]], atol=1e-12)


def test_unequal_references():
    # a through line between 100 and 25 ohm: S11 = (25 - 100) / 125, S21 = 2 sqrt(100 * 25) / 125
    z0 = (100.0, 25.0)
    v = EMF * z0[1] / (z0[0] + z0[1])
    first = (np.full(F.shape, v), np.full(F.shape, v))
    v = EMF * z0[0] / (z0[0] + z0[1])
    second = (np.full(F.shape, v), np.full(F.shape, v))
    s = curves.s_from_drives(EMF, [first, second], z0)
    assert np.allclose(s[:, 0, 0], -0.6) and np.allclose(s[:, 1, 1], 0.6)
    assert np.allclose(s[:, 1, 0], 0.8) and np.allclose(s[:, 0, 1], 0.8)


def test_touchstone_round_trip(tmp_path):
    generator = np.random.default_rng(7)
    f = np.linspace(1.5e9, 3.5e9, 41)
    s = generator.normal(size=(f.size, 2, 2)) + 1j * generator.normal(size=(f.size, 2, 2))
    path = curves.write_touchstone(tmp_path / "two_port.s2p", f, s, ["synthetic two-port"])
    network = skrf.Network(str(path))
    assert np.allclose(network.f, f, rtol=0, atol=1e-3)
    assert np.max(np.abs(network.s - s)) < 1e-9
    assert np.allclose(network.z0, Z0)
    assert "synthetic two-port" in path.read_text()


META = {"corner": "tt", "netlist": "extracted core", "setting": "band 3, vtune 0.2286 V, code 39"}
GIVEN = {"corner": "tt", "setting": "band 3, vtune 0.2286 V, code 39"}


def compression_table(path, count=27, comments=""):
    """A table as `lanvara.model compression` prints it, with a tanh-limited output."""
    pin = np.linspace(-70, -18, count)
    emf = np.sqrt(8 * 100 * 10 ** ((pin - 30) / 10))
    limit = 10 ** (-45 / 20)
    vout = 1.8 * limit * np.tanh(emf / limit)
    gain = 20 * np.log10(vout / emf)
    lines = [comments + "pin_dbm vout_mv gain_db compression_db\n"]
    lines += [f"{p:.1f} {v * 1e3:.4f} {g:.3f} {gain[0] - g:.3f}\n" for p, v, g in zip(pin, vout, gain)]
    path.write_text("".join(lines))
    return path


def test_table_round_trip(tmp_path):
    rows = [(1, 2.0, 3.5), (2, 2.5, 4.5), (3, 3.0, 5.5)]
    path = curves.write_table(tmp_path / "t.csv", META, ("a", "b", "c"), rows)
    meta, data = curves.read_table(path, ("c", "a"))
    assert meta["corner"] == "tt"
    assert np.allclose(data["c"], [3.5, 4.5, 5.5]) and np.allclose(data["a"], [1, 2, 3])


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        curves.read_table(tmp_path / "absent.csv", ("pin_dbm",))
    assert curves.main(["compression", str(tmp_path / "absent.txt"), str(tmp_path), "--corner", "tt",
                        "--setting", "code 39"]) == 1
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.parametrize("cut", ["mid_row", "mid_number", "header_only", "rows_missing"])
def test_truncated_table_fails(tmp_path, cut):
    text = compression_table(tmp_path / "full.txt").read_text()
    lines = text.splitlines(keepends=True)
    if cut == "mid_row":
        text = "".join(lines[:5]) + lines[5].split()[0] + "\n"
    elif cut == "mid_number":
        text = text[:-4]
    elif cut == "header_only":
        text = lines[0]
    else:
        text = "".join(lines[:4])
    path = tmp_path / "cut.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        curves.draw_compression(path, tmp_path, GIVEN)
    assert curves.main(["compression", str(path), str(tmp_path), "--corner", "tt", "--setting", "code 39"]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_table_without_title_fails(tmp_path):
    path = compression_table(tmp_path / "bare.txt")
    with pytest.raises(TableError, match="corner"):
        curves.draw_compression(path, tmp_path)


def test_title_from_table_or_command_line(tmp_path):
    path = compression_table(tmp_path / "titled.txt", comments="# corner: ff_cold\n# setting: code 41\n")
    png, _ = curves.draw_compression(path, tmp_path)
    assert png.name == "compression_ff_cold.png"
    png, _ = curves.draw_compression(path, tmp_path, {"corner": "ss_hot", "setting": None})
    assert png.name == "compression_ss_hot.png"


def test_compression_curve(tmp_path):
    table = compression_table(tmp_path / "compression.txt", count=105)
    png, p1db = curves.draw_compression(table, tmp_path, GIVEN)
    # tanh(x) / x is 1 dB down at x = 0.6125, x the differential emf over the limit
    emf = 0.6125 * 10 ** (-45 / 20)
    expected = 10 * np.log10(emf**2 / (8 * 100)) + 30
    assert p1db == pytest.approx(expected, abs=0.05)
    assert png.is_file() and png.stat().st_size < 80_000
    assert curves.main(["compression", str(table), str(tmp_path / "doc"), "--corner", "tt",
                        "--setting", "code 39"]) == 0
    assert (tmp_path / "doc" / "compression_tt.png").is_file()


def test_compression_not_reached(tmp_path):
    pin = np.linspace(-90, -70, 6)
    table = tmp_path / "linear.txt"
    table.write_text("pin_dbm vout_mv\n" + "".join(f"{p} {10 ** ((p + 80) / 20):.6g}\n" for p in pin))
    _, p1db = curves.draw_compression(table, tmp_path, GIVEN)
    assert p1db is None


def test_response_codes_stay_at_or_below_the_highest_decaying_code():
    values = {"q20_band": 3.0, "q20_vtune": 0.2319, "q20_code": 28.0, "q40_code": 32.0, "best_code": 36.0}
    assert curves.response_codes(values) == [0, 14, 28, 32, 36]


def test_response_codes_need_every_held_code():
    with pytest.raises(curves.MeasurementError, match="best_code"):
        curves.response_codes({"q20_band": 3.0, "q20_vtune": 0.2319, "q20_code": 28.0, "q40_code": 32.0})
