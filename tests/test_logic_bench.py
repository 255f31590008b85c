import json

import pytest

from benches import logic


def all_passing():
    names = list(logic.EXPECTED)
    for prefix, number in logic.EXPECTED_PREFIXES.items():
        names += [f"{prefix}{index}" for index in range(number)]
    return {name: (True, "") for name in names}


def test_judge_passes_a_full_clean_run():
    assert logic.judge(all_passing(), []) == []


def test_judge_counts_failed_missing_and_crashed():
    checks = all_passing()
    checks["power_up_slow"] = (False, "no lock")
    del checks["unreachable_80mhz"]
    del checks["boundary_0"]
    failures = logic.judge(checks, ["power_up_tt"])
    assert failures == sorted(["power_up_slow", "unreachable_80mhz", "boundary_missing_5",
                               "test_crashed:power_up_tt"])


def test_read_results(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps({"check": "a", "passed": False, "detail": "x"}) + "\n"
                    + json.dumps({"figure": "lock_time_tt_us", "value": 10.5}) + "\n")
    checks, figures = logic.read_results(path)
    assert checks == {"a": (False, "x")} and figures == {"lock_time_tt_us": 10.5}


def test_read_results_missing_and_garbled(tmp_path):
    assert logic.read_results(tmp_path / "absent.jsonl") == ({}, {})
    path = tmp_path / "results.jsonl"
    path.write_text('{"check": "a", "passed": tru\n')
    with pytest.raises(ValueError):
        logic.read_results(path)
    path.write_text('{"other": 1}\n')
    with pytest.raises(ValueError):
        logic.read_results(path)


def test_failed_tests(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                    "</testsuite></testsuites>")
    assert logic.failed_tests(path) == ["b"]
    assert logic.failed_tests(tmp_path / "absent.xml") == ["results of absent"]
