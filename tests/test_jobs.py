"""Job runs, their failures and their cache"""

import json

import pytest

from aver import jobs, spice

GOOD = """* a divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
echo "aver value"
print half
echo "aver done"
.endc
.end
"""


def test_a_job_runs_and_is_cached(tmp_path):
    job = jobs.Job("divider", tmp_path / "divider", GOOD)
    print("first run")
    name, records, seconds, cached = jobs.execute(job)
    assert not cached
    assert records[0]["half"] == pytest.approx(0.9)
    print("second run takes the cached records")
    assert jobs.execute(job)[3]
    print("a changed deck runs again")
    changed = jobs.Job("divider", tmp_path / "divider", GOOD.replace("r2 b 0 1k", "r2 b 0 3k"))
    name, records, seconds, cached = jobs.execute(changed)
    assert not cached
    assert records[0]["half"] == pytest.approx(1.35)


def test_an_error_line_fails_the_job(tmp_path):
    print("a measure of a missing node prints an Error line")
    deck = GOOD.replace("let half = v(b)", "meas op missing find v(nowhere)\nlet half = v(b)")
    with pytest.raises(spice.SpiceError, match="deck.sp failed, see .*deck.log"):
        jobs.execute(jobs.Job("broken", tmp_path / "broken", deck))


def test_a_deck_that_stops_short_fails(tmp_path):
    print("a deck without its closing record fails")
    with pytest.raises(spice.SpiceError, match="did not reach its end"):
        jobs.execute(jobs.Job("short", tmp_path / "short", GOOD.replace('echo "aver done"\n', "")))


def test_a_damaged_cache_runs_again(tmp_path):
    job = jobs.Job("divider", tmp_path / "divider", GOOD)
    jobs.execute(job)
    (tmp_path / "divider" / "result.json").write_text("{not json")
    print("a garbled result file is run again")
    assert not jobs.execute(job)[3]
    saved = json.loads((tmp_path / "divider" / "result.json").read_text())
    assert saved["key"] == job.key()


def test_missing_template_value_fails():
    print("a template value left out fails the rendering")
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.render("{{present}} {{absent}}", present=1)
