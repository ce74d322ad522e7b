import pytest

from lanvara.spice import SimulationError, corner_conditions


def test_corner_conditions_read_from_the_header():
    assert corner_conditions(".temp 85\n.param vdd=1.08\n") == (1.08, 85.0)
    with pytest.raises(SimulationError):
        corner_conditions(".temp 85\n")
