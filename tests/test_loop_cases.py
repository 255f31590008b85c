import pytest

from scripts import loop_cases


def bench_log(codes=(6, 7), drop=None):
    lines = ["bandwidth_min_mhz = 0.8", f"code_lowest = {codes[0]}", f"code_highest = {codes[-1]}",
             "r1_kohm = 8.0", "c1_pf = 90.0", "c2_pf = 3.3", "r3_kohm = 4.1", "c3_mim_pf = 1.0"]
    for code in codes:
        lines += [f"c{code}_trim = {code - 3}", f"c{code}_vlock_v = 0.{code}", f"c{code}_kvco_mhz_per_v = {200 + code}",
                  f"c{code}_varactor_pf = 0.5", f"c{code}_gain_ua = {120 + code}", f"c{code}_up_ua = 90.1",
                  f"c{code}_dn_ua = 89.9"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"


def test_every_code_of_the_log_with_its_figures():
    case = loop_cases.parse(bench_log())
    assert case["filter"] == {"r1_kohm": 8.0, "c1_pf": 90.0, "c2_pf": 3.3, "r3_kohm": 4.1, "c3_mim_pf": 1.0}
    assert [entry["code"] for entry in case["codes"]] == [6, 7]
    seventh = case["codes"][1]
    assert seventh["trim"] == 4 and isinstance(seventh["trim"], int)
    assert seventh["kvco_mhz_per_v"] == 207 and seventh["gain_ua"] == 127 and seventh["vlock_v"] == 0.7


@pytest.mark.parametrize("drop", ["c7_gain_ua", "r1_kohm", "code_highest"])
def test_a_missing_figure_fails(drop):
    script = loop_cases
    with pytest.raises(script.CaseError):
        script.parse(bench_log(drop=drop))
