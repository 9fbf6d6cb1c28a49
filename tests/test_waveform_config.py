"""signoff's waveform table."""

import tomllib

import pytest

from grims import waveform_config

GOOD = {"stages": 5, "cell": "grims12t_inv_1", "corner": {"name": "tt_025C_1v80"},
        "points": [[0.0, 0.0], [0.3, 0.2], [0.7, 0.5], [1.3, 0.8], [2.0, 1.0]]}


def test_renders_points_as_toml():
    data = tomllib.loads(waveform_config.render(GOOD))
    assert data["models"]["waveform"] == GOOD["points"]


@pytest.mark.parametrize("points", [
    [[0.0, 0.0], [0.3, 0.2], [0.3, 0.5], [2.0, 1.0]],       # time does not rise
    [[0.0, 0.0], [0.3, 0.5], [0.7, 0.4], [2.0, 1.0]],       # share falls
    [[0.0, 0.0], [0.3, 0.2], [2.0, 0.9]],                   # ends short of share 1
    [[0.1, 0.0], [0.3, 0.2], [2.0, 1.0]],                   # does not start at [0, 0]
    [[0.0, 0.0], [0.3, float("nan")], [2.0, 1.0]],          # not a number
    [[0.0, 0.0], [0.3], [2.0, 1.0]],                        # garbled pair
])
def test_bad_edges_refused(points):
    with pytest.raises(ValueError):
        waveform_config.render({**GOOD, "points": points})


def test_missing_file_fails(tmp_path):
    assert waveform_config.main(["x", str(tmp_path / "none.json"), str(tmp_path / "out.toml")]) == 1
