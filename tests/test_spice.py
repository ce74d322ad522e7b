import pytest

from lanvara.spice import CORE_CELLS, SimulationError, cell_includes, corner_conditions


def test_corner_conditions_read_from_the_header():
    assert corner_conditions(".temp 85\n.param vdd=1.08\n") == (1.08, 85.0)
    with pytest.raises(SimulationError):
        corner_conditions(".temp 85\n")


def test_extracted_core_replaces_the_core_schematics(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt lanvara_core\n.ends\n")
    lines = cell_includes(core).splitlines()
    assert lines[-1] == f".include {core}"
    assert not any(name + ".spice" in line for line in lines for name in CORE_CELLS)
    assert any("gm_in.spice" in line for line in lines)
    assert sum("lanvara_core.spice" in line for line in cell_includes().splitlines()) == 1


def test_missing_extracted_core_fails(tmp_path):
    with pytest.raises(SimulationError):
        cell_includes(tmp_path / "absent.spice")


def test_core_cell_lists_agree():
    """The drawn core's cells are named in the Makefile, in spice.py and in both configurations."""
    import re
    import tomllib
    from lanvara.spice import ROOT

    make = re.search(r"^CORE_CELLS := (.+)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    core = tomllib.loads((ROOT / "signoff" / "core.toml").read_text())
    lanvara = tomllib.loads((ROOT / "signoff" / "lanvara.toml").read_text())

    def names(config, prefix):
        for cell in config["cell"]:
            if cell["name"] == "lanvara_core":
                return {path.removeprefix(prefix).removesuffix(".spice") for path in cell["schematic"]}

    assert set(make) == set(CORE_CELLS) == names(core, "build/lvs/") == names(lanvara, "cells/")
