"""Write tests/cases/loop_CASE.json from the model bench at a corner or at a crossing of the ranges."""

import argparse
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Each case is a sign-off corner, or one with its supply or temperature moved (signoff sim --at)
CASES = {
    "tt": ("tt", ()),
    "slow": ("slow", ()),
    "fast": ("fast", ()),
    "slow_cold": ("slow", ("temp=-40",)),
    "fast_hot": ("fast", ("temp=125",)),
    "fast_hot_low": ("fast", ("vdd=1.71", "temp=125")),
}
CODE_FIGURES = ("trim", "vlock_v", "kvco_mhz_per_v", "varactor_pf", "gain_ua", "up_ua", "dn_ua")
FILTER_FIGURES = ("r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_mim_pf")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class CaseError(Exception):
    """The model bench's log is missing or lacks a figure."""


def parse(text):
    """Filter and per-code figures from the model bench's log."""
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in FILTER_FIGURES + ("code_lowest", "code_highest") if name not in found]
    if missing:
        raise CaseError(f"the model bench printed no {', '.join(missing)}")
    codes = []
    for code in range(int(found["code_lowest"]), int(found["code_highest"]) + 1):
        absent = [name for name in CODE_FIGURES if f"c{code}_{name}" not in found]
        if absent:
            raise CaseError(f"code {code}: no {', '.join(absent)}")
        entry = {"code": code}
        entry.update({name: found[f"c{code}_{name}"] for name in CODE_FIGURES})
        entry["trim"] = int(entry["trim"])
        codes.append(entry)
    return {"filter": {name: found[name] for name in FILTER_FIGURES}, "codes": codes}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="+", choices=tuple(CASES))
    arguments = parser.parse_args()

    for name in arguments.cases:
        corner, settings = CASES[name]
        out = f"build/loop_cases/{name}"
        command = ["signoff", "sim", "signoff/nahvel.toml", "model", "--corner", corner, "--out", out]
        for setting in settings:
            command += ["--at", setting]
        # signoff sim exits non-zero when a row of the bench misses, so the run is judged by its
        # own log, which must hold every figure of every code
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        logs = sorted((ROOT / out).glob("**/model/*/command.log"))
        if len(logs) != 1:
            sys.stderr.write(result.stdout + result.stderr)
            sys.exit(f"loop_cases: expected one log of the model bench for {name}, found {len(logs)}")
        try:
            case = parse(logs[0].read_text())
        except CaseError as error:
            sys.stderr.write(result.stdout + result.stderr)
            sys.exit(f"loop_cases: {name}: {error}")
        case = {
            "case": name,
            "generated_by": "python3 scripts/loop_cases.py " + name,
            "bench_command": " ".join(command[:6] + [part for setting in settings for part in ("--at", setting)]),
            **case,
        }
        path = ROOT / "tests" / "cases" / f"loop_{name}.json"
        path.write_text(json.dumps(case, indent=1) + "\n")
        print(f"{path.relative_to(ROOT)}: codes {case['codes'][0]['code']} to {case['codes'][-1]['code']}")


if __name__ == "__main__":
    main()
