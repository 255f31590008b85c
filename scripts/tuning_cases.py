"""Write tests/cases/tuning_CORNER.json from the oscillator bench at one corner."""

import argparse
import json
import re
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nahvel import plant  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", choices=("tt", "slow", "fast"))
    args = parser.parse_args()

    for corner in args.corners:
        out = f"build/tuning/{corner}"
        command = ["signoff", "sim", "signoff/nahvel.toml", "vco", "--corner", corner, "--out", out]
        # signoff sim exits non-zero when a row of the bench misses (pushing does today), so the
        # run is judged by its own log: every oscillator run must have swung.
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

        # The summary on stdout is cut short, so the figures come from the deck's own log.
        logs = sorted((ROOT / out).glob(f"**/vco/{corner}/run.log"))
        if len(logs) != 1:
            sys.stderr.write(result.stdout + result.stderr)
            sys.exit(f"tuning_cases: expected one run.log of the vco bench at {corner}, found {len(logs)}")
        text = logs[0].read_text()
        if not re.search(r"^\s*failed_runs\s*=\s*0\s*$", text, re.M):
            sys.stderr.write(result.stdout + result.stderr)
            sys.exit(f"tuning_cases: the vco bench at {corner} has failed runs or none reported")
        codes = plant.parse_tuning(text)
        case = {
            "corner": corner,
            "generated_by": "python3 scripts/tuning_cases.py " + corner,
            "bench_command": " ".join(command[:6]),
            "vtune_v": list(plant.TUNING_VOLTAGES),
            "frequency_mhz": codes,
        }
        path = ROOT / "tests" / "cases" / f"tuning_{corner}.json"
        path.write_text(json.dumps(case, indent=1) + "\n")
        print(f"{path.relative_to(ROOT)}: {len(codes)} codes")


if __name__ == "__main__":
    main()
