"""Write rtl/nahvel_trim_table.svh, the pump trim of every band code, from the loop cases."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nahvel import model, trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
# The sign-off corners and the crossings of the ranges that they leave out
CASE_NAMES = ("tt", "slow", "fast", "slow_cold", "fast_hot", "fast_hot_low")
CODES = 16


class CaseError(Exception):
    """A loop case is missing or garbled."""


def read_case(path):
    """The filter and every held code's (trim, vlock, K_VCO, varactor load, detector gain) of one
    case, in SI units, from tests/cases/loop_CASE.json."""
    path = Path(path)
    if not path.exists():
        raise CaseError(f"{path} is missing: write it with scripts/loop_cases.py")
    try:
        case = json.loads(path.read_text())
        values = case["filter"]
        loop_filter = model.Filter(values["r1_kohm"] * 1e3, values["c1_pf"] * 1e-12, values["c2_pf"] * 1e-12,
                                   values["r3_kohm"] * 1e3, values["c3_mim_pf"] * 1e-12)
        codes = {}
        for entry in case["codes"]:
            code = int(entry["code"])
            codes[code] = (int(entry["trim"]), float(entry["vlock_v"]), float(entry["kvco_mhz_per_v"]) * 1e6,
                           float(entry["varactor_pf"]) * 1e-12, float(entry["gain_ua"]) * 1e-6)
    except (OSError, ValueError, KeyError, TypeError, model.ModelError) as error:
        raise CaseError(f"{path} is not a loop case: {error}") from error
    if not codes or any(not 0 <= code < CODES or not 0 <= entry[0] <= 15 for code, entry in codes.items()):
        raise CaseError(f"{path} holds no codes, or a code or trim outside 0 to 15")
    if any(not (kvco > 0 and load > 0 and gain > 0) for _, _, kvco, load, gain in codes.values()):
        raise CaseError(f"{path} holds a gain or a load that is not positive")
    return loop_filter, codes


def derive(cases):
    """The sixteen entries, and each code's cases as (case, vlock, K, bandwidth at its entry).

    A case's detector gain is carried to another trim in proportion to the trim's nominal
    current.
    """
    entries = []
    for code in range(CODES):
        loops = []
        for loop_filter, codes in cases.values():
            if code in codes:
                measured_trim, _, kvco, load, gain = codes[code]
                loops.append((kvco, loop_filter.with_load(load), gain / trim.pump_current(measured_trim)))
        entries.append(model.choose_trim(loops, trim.pump_current) if loops else None)
    entries = model.fill_from_neighbours(entries)

    report = {}
    for code in range(CODES):
        report[code] = []
        for name, (loop_filter, codes) in cases.items():
            if code not in codes:
                continue
            measured_trim, vtune, kvco, load, gain = codes[code]
            current = gain * trim.pump_current(entries[code]) / trim.pump_current(measured_trim)
            bandwidth = model.Loop(current, kvco, loop_filter.with_load(load)).unity_gain_hz()
            report[code].append((name, vtune, kvco, bandwidth))
    return entries, report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--output", type=Path, default=trim.TABLE)
    arguments = parser.parse_args()

    try:
        cases = {name: read_case(arguments.cases / f"loop_{name}.json") for name in CASE_NAMES}
        entries, report = derive(cases)
    except (CaseError, model.ModelError) as error:
        sys.exit(f"trim_table: {error}")

    print("code  trim  Icp(uA)  case          vlock(V)  K_VCO(MHz/V)  bandwidth(MHz)")
    for code in range(CODES):
        current = trim.pump_current(entries[code]) * 1e6
        if not report[code]:
            print(f"{code:4d}  {entries[code]:4d}  {current:7.0f}  holds 3.2 GHz in no case")
        for name, vtune, kvco, bandwidth in report[code]:
            print(f"{code:4d}  {entries[code]:4d}  {current:7.0f}  {name:12s}  {vtune:8.3f}  "
                  f"{kvco / 1e6:12.1f}  {bandwidth / 1e6:14.3f}")
    arguments.output.write_text(trim.text(entries, "scripts/trim_table.py"))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
