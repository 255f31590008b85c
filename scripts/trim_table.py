"""Write rtl/nahvel_trim_table.svh, the pump trim of every band code, from the tuning cases."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nahvel import measure, model, oscillator, plant, trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "nahvel.limits.toml"
CORNERS = ("tt", "slow", "fast")
VOLTAGES = (0.45, 0.85, 1.25)
CODES = 16

# The drawn filter at its nominal values with the varactor load of tt, as the logic bench's plant
# has it. The model bench measures both at every corner; this table only needs them to rank the
# sixteen trims.
NOMINAL_FILTER = plant.NOMINAL_FILTER


class CaseError(Exception):
    """A tuning case is missing or garbled."""


def read_case(path):
    """Frequencies in Hz, one row of three points a code, from tests/cases/tuning_CORNER.json."""
    path = Path(path)
    if not path.exists():
        raise CaseError(f"{path} is missing: write it with scripts/tuning_cases.py")
    try:
        _, table = plant.load_tuning(path)
    except plant.PlantError as error:
        raise CaseError(str(error)) from error
    return [[value * 1e6 for value in row] for row in table]


def corner_supplies(path=LIMITS):
    """vdd of each corner, from the locked limits."""
    corners = tomllib.loads(Path(path).read_text())["corner"]
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def lock_points(table):
    """(lock voltage, K_VCO) of each code that holds the target inside the window, else None."""
    points = []
    for code, row in enumerate(table):
        try:
            curve = oscillator.Curve(VOLTAGES, row)
        except measure.MeasureError as error:
            raise CaseError(f"code {code}: {error}") from error
        try:
            vtune = curve.voltage_for(oscillator.TARGET_HZ)
        except measure.MeasureError:
            points.append(None)
            continue
        points.append((vtune, float(curve.gain(vtune))))
    return points


def derive(tables, supplies):
    """The sixteen entries, and each code's cases as (corner, vlock, K, trim bandwidth)."""
    nominal = supplies["tt"]
    locks = {corner: lock_points(table) for corner, table in tables.items()}
    entries = []
    for code in range(CODES):
        cases = []
        for corner in tables:
            if locks[corner][code] is not None:
                cases.append((locks[corner][code][1], NOMINAL_FILTER, supplies[corner] / nominal))
        entries.append(model.choose_trim(cases, trim.pump_current) if cases else None)
    entries = model.fill_from_neighbours(entries)

    report = {}
    for code in range(CODES):
        report[code] = []
        for corner in tables:
            if locks[corner][code] is None:
                continue
            vtune, kvco = locks[corner][code]
            # Icp follows vdd, because icp_ref is vmid across a resistor that tracks R1
            current = trim.pump_current(entries[code]) * supplies[corner] / nominal
            bandwidth = model.Loop(current, kvco, NOMINAL_FILTER).unity_gain_hz()
            report[code].append((corner, vtune, kvco, bandwidth))
    return entries, report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--output", type=Path, default=trim.TABLE)
    arguments = parser.parse_args()

    supplies = corner_supplies()
    try:
        tables = {corner: read_case(arguments.cases / f"tuning_{corner}.json") for corner in CORNERS}
        entries, report = derive(tables, supplies)
    except (CaseError, model.ModelError) as error:
        sys.exit(f"trim_table: {error}")

    print("code  trim  Icp(uA)  corner  vlock(V)  K_VCO(MHz/V)  bandwidth(MHz)")
    for code in range(CODES):
        current = trim.pump_current(entries[code]) * 1e6
        if not report[code]:
            print(f"{code:4d}  {entries[code]:4d}  {current:7.0f}  holds 3.2 GHz at no corner")
        for corner, vtune, kvco, bandwidth in report[code]:
            print(f"{code:4d}  {entries[code]:4d}  {current:7.0f}  {corner:6s}  {vtune:8.3f}  "
                  f"{kvco / 1e6:12.1f}  {bandwidth / 1e6:14.3f}")
    arguments.output.write_text(trim.text(entries, "scripts/trim_table.py"))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
