"""wento/ci_record.py: the committed record of a CI run, from its run log and sign-off reports."""

import json
from pathlib import Path

import pytest

from wento import ci_record

CASES = Path(__file__).parent / "cases"


def _report(name, verdict, items):
    return {"name": name, "verdict": verdict,
            "checks": {"spec": {"status": "fail" if verdict == "OPEN" else "pass", "seconds": 12.5, "items": items,
                                "notes": ["stretch row drift_stretch, missed: 14.9 % (at most 4)"]},
                       "faults": {"status": "pass", "seconds": 3.0,
                                  "items": [{"name": "ramp_cb_mim_short", "status": "pass", "text": "caught"}]}}}


def test_record_holds_commit_times_verdicts_and_items():
    run = ci_record.read_run(CASES / "ci_run_good.tsv")
    assert run["total_s"] == 1680 and run["configs"][1] == ("signoff/wento_dac.toml", 250, 0)
    reports = {"wento": _report("wento", "OPEN", [{"name": "drift", "status": "pending", "text": "14.58 % | at ss_cold"}]),
               "wento_dac": _report("wento_dac", "PASS", [])}
    text = ci_record.record(run, reports)
    assert text.startswith(ci_record.GENERATED)
    assert "commit 0123456789abcdef0123456789abcdef01234567" in text
    assert "| signoff/wento.toml | 1400 | 0 | OPEN |" in text
    assert "| signoff/wento_dac.toml | 250 | 0 | PASS |" in text
    assert "| drift | pending | 14.58 % / at ss_cold |" in text   # a bar in a text cannot break the table
    assert "230 passed" in text
    assert "- stretch row drift_stretch, missed: 14.9 % (at most 4)" in text


@pytest.mark.parametrize("case", ["ci_run_garbled.tsv", "ci_run_no_config.tsv", "no_such_run.tsv"])
def test_garbled_or_missing_run_log_fails(case):
    with pytest.raises(ci_record.RecordError):
        ci_record.read_run(CASES / case)


def test_a_configuration_without_its_report_fails():
    run = ci_record.read_run(CASES / "ci_run_good.tsv")
    with pytest.raises(ci_record.RecordError, match="wento_dac"):
        ci_record.record(run, {"wento": _report("wento", "OPEN", [])})


def test_report_without_verdict_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "wento", "checks": {}}))
    with pytest.raises(ci_record.RecordError, match="verdict"):
        ci_record.read_report(tmp_path / "report.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(ci_record.RecordError):
        ci_record.read_report(tmp_path / "bad.json")
