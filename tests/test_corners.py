"""Fast tier: corner names and sets."""

import pytest

from urvik import corners
from urvik.errors import CornerError


def test_round_trip_and_sections():
    for name in ("tt_27C_3v3", "ss_125C_3v0", "ff_m40C_3v6", "tt_mm_27C_3v3", "sf_m40C_3v0"):
        assert corners.parse(name).name == name
    c = corners.parse("fs_mm_m40C_3v6")
    assert (c.process, c.temp_c, c.vdd_v, c.mismatch, c.lib_section) == ("fs", -40.0, 3.6, True, "fs_mm")


def test_sets():
    full = corners.corner_set("full")
    assert len(full) == 45 and len(set(full)) == 45
    ci = [c.name for c in corners.corner_set("ci")]
    assert ci == ["tt_27C_3v3", "ss_125C_3v0", "ff_m40C_3v6"]


@pytest.mark.parametrize("bad", ["xx_27C_3v3", "tt_27_3v3", "tt_27C_33", "", "tt_500C_3v3", "tt_27C_9v9"])
def test_unknown_corner_is_refused(bad):
    with pytest.raises(CornerError):
        corners.corner_set(bad) if bad == "" else corners.parse(bad)
