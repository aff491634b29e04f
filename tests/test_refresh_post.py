"""Tests of the refresh bench post script."""

import pytest

from test_cmfb_post import FIRST_EDGE, LEAD, WINDOW, CmfbRecord, share

NAMES = ["time", "s_cmfb_1", "cmfb_1_b", "cmfb_2_b", "charge_1", "charge_2", "diff_current"]
ARGUMENTS = ["--lead", LEAD]


def save(helpers, folder, until=None, **settings):
    """A refresh record: the cmfb record's phases, charges and current, with no step, cut at `until`."""
    record = CmfbRecord(step_current=0.0, **settings)
    columns = [columns for columns in record.write(folder)]
    keep = columns[0] <= (until if until is not None else columns[0][-1])
    return helpers.wrdata(folder / "refresh.dat", NAMES, [columns[index][keep] for index in (0, 4, 5, 6, 7, 8, 9)])


@pytest.mark.parametrize("charges", [(0.4e-15, 0.5e-15), (0.5e-15, 0.4e-15)])
def test_larger_refresh_charge_is_taken(tmp_path, helpers, charges):
    save(helpers, tmp_path, charges=charges)
    found = helpers.figures(helpers.run("refresh_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["refresh_charge_pct"] == pytest.approx(share(0.5e-15), rel=1e-3)


def test_large_refresh_charge(tmp_path, helpers):
    save(helpers, tmp_path, charges=(25e-15, 25e-15))
    found = helpers.figures(helpers.run("refresh_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["refresh_charge_pct"] == pytest.approx(share(25e-15), rel=1e-3)


def test_negative_refresh_charge_keeps_its_sign(tmp_path, helpers):
    save(helpers, tmp_path, charges=(-0.4e-15, -0.2e-15))
    found = helpers.figures(helpers.run("refresh_post.py", *ARGUMENTS, folder=tmp_path))
    assert found["refresh_charge_pct"] == pytest.approx(share(-0.4e-15), rel=1e-3)


def test_record_too_short_fails(tmp_path, helpers):
    # Cut a nanosecond after the fifth edge, so that no window after the first three hands over inside it
    save(helpers, tmp_path, until=FIRST_EDGE + 4 * WINDOW + 1e-9)
    helpers.fails(helpers.run("refresh_post.py", *ARGUMENTS, folder=tmp_path), "at least 2 are needed")


def test_missing_file_fails(tmp_path, helpers):
    helpers.fails(helpers.run("refresh_post.py", *ARGUMENTS, folder=tmp_path), "refresh.dat")


def test_garbled_line_fails(tmp_path, helpers):
    save(helpers, tmp_path)
    helpers.garble(tmp_path / "refresh.dat", text="1.2e-07  1.8  0  1.8  0.4x9  0  2e-06")
    helpers.fails(helpers.run("refresh_post.py", *ARGUMENTS, folder=tmp_path), "line 41")
