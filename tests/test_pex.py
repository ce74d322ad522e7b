import pytest

from lanvara import pex

CORE = """* test core
.subckt lanvara_core vdd vss yp yn
X1 yp g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
X2 s g yp vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X3 yp g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
X4 c yn c vss sg13_lv_nmos ad=0.15p pd=1.2u as=0 ps=0 w=0.8u l=0.4u pre_layout=0 rfmode=1
X5 c yn c vss sg13_lv_nmos ad=0.15p pd=1.2u as=0 ps=0 w=0.8u l=0.4u pre_layout=0 rfmode=1
Cw0 yp vss 1.5e-15
.ends lanvara_core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_in_either_orientation():
    merged, before, after = pex.merge(CORE)
    assert (before, after) == (3, 2)
    first = [d for d in devices(merged) if d[0] == "X1"][0]
    params = dict(word.split("=") for word in first[6:])
    assert params["w"] == "4u" and params["ng"] == "2"
    # the swapped finger's areas land on the nets they belong to
    assert params["ad"] == "0.76p" and params["as"] == "1.36p"


def test_other_lengths_rf_fingers_and_wiring_are_kept():
    merged, _, _ = pex.merge(CORE)
    names = [d[0] for d in devices(merged)]
    assert "X3" in names and "X4" in names and "X5" in names
    assert "Cw0 yp vss 1.5e-15" in merged


def test_a_device_without_width_fails():
    with pytest.raises(pex.NetlistError):
        pex.merge(CORE.replace("w=2u l=0.3u", "l=0.3u"))


def test_a_truncated_netlist_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(CORE.split(".ends")[0])
    assert pex.main(["pex", str(source), str(tmp_path / "out.spice")]) == 1


WIRED = """* wiring of a small core
.subckt lanvara_core vdd vss xp xn
C0 xp vss 2f
C1 xn vss 2.5e-15
C2 xp xn 1f
C3 yp vss 10f
C4 yp xg_g1p 0.5f
C5 yn vss 10f
C6 xg_g1p vss 1f
C7 xg_g1n vss 1f
C8 xg_g2p vss 1f
C9 xg_g2n vss 1f
.ends lanvara_core
"""

RINGS = """* varactor cells alone
C0 yp vss 4f
C1 yp c 0.2f
C2 yn vss 4f
"""


def test_wiring_splits_ground_and_other_nets():
    figures = pex.wiring(WIRED)
    assert figures["xp"] == pytest.approx((2.0, 1.0))
    assert figures["xn"] == pytest.approx((2.5, 1.0))
    assert figures["xg_g1p"] == pytest.approx((1.0, 0.5))


def test_rings_come_off_y_and_are_shown_apart():
    text, over = pex.table(WIRED, RINGS)
    yp = [line.split() for line in text.splitlines() if line.startswith("yp")][0]
    assert [float(v) for v in yp[1:6]] == pytest.approx([6.0, 0.3, 6.3, 25.0, 4.2])
    assert over == []


def test_a_missing_net_fails():
    with pytest.raises(pex.NetlistError):
        pex.wiring(WIRED.replace("C9 xg_g2n vss 1f\n", ""))
