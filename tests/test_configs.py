"""The drawn driver's configuration judges it at the corners of the lane's locked limits."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def corners(name):
    return (tomllib.loads((ROOT / "signoff" / name).read_text())).get("corner", [])


def test_driver_corners_are_the_lanes():
    lane = corners("lane.limits.toml")
    assert [corner["name"] for corner in lane] == ["tt", "ss", "ff"]
    assert corners("driver.toml") == lane

