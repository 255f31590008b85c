"""Self-checking cocotb bench of nahvel_ctrl around the plant, and the reset test, in Icarus."""

import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

from bringup.driver import LIBRARY as BRINGUP_LIBRARY

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
CORNERS = ("tt", "slow", "fast")

# Checks that every run must report; a missing one counts as failed.
EXPECTED = [
    *(f"power_up_{corner}" for corner in CORNERS),
    *(f"trim_from_table_{corner}" for corner in CORNERS),
    *(f"close_on_one_edge_{corner}" for corner in CORNERS),
    *(f"lock_time_agrees_{corner}" for corner in CORNERS),
    "ref_lost_drops_lock", "ref_lost_flagged", "relock_after_ref", "sticky_cleared",
    "trim_entry_written", "apb_unmapped_error", "manual_with_restart",
    "count_rise_at_sampling_edge", "count_fall_at_sampling_edge",
    "count_drifting_across_sampling_edge", "count_bank_top", "count_bank_bottom",
    "railed_band_slow_side", "railed_band_fast_side",
    "divider_leading_3ns", "divider_lagging_3ns",
    "unreachable_80mhz", "unreachable_125mhz",
    "bringup_power_up", "bringup_trim", "bringup_recovery", "bringup_manual", "bringup_timeout",
    "bringup_unreachable",
    "reset_outputs_known",
]
EXPECTED_PREFIXES = {"boundary_": 6}


def read_results(path):
    """Checks and figures from the records file; a garbled line raises ValueError."""
    checks, figures = {}, {}
    if not path.exists():
        return checks, figures
    for line in path.read_text().splitlines():
        entry = json.loads(line)
        if "check" in entry:
            checks[entry["check"]] = (bool(entry["passed"]), entry.get("detail", ""))
        elif "figure" in entry:
            figures[entry["figure"]] = float(entry["value"])
        else:
            raise ValueError(f"unknown record: {line}")
    return checks, figures


def failed_tests(xml_path):
    """Names of cocotb tests that raised or did not run."""
    if not xml_path.exists():
        return ["results of " + xml_path.stem]
    failed = []
    for case in ElementTree.parse(xml_path).getroot().iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    return failed


def judge(checks, crashed):
    """Failed check names: failed, missing or crashed."""
    failures = [name for name, (passed, _) in checks.items() if not passed]
    failures += [name for name in EXPECTED if name not in checks]
    for prefix, number in EXPECTED_PREFIXES.items():
        found = sum(name.startswith(prefix) for name in checks)
        failures += [f"{prefix}missing_{index}" for index in range(found, number)]
    failures += [f"test_crashed:{name}" for name in crashed]
    return sorted(set(failures))


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    records = work / "logic_results.jsonl"
    records.unlink(missing_ok=True)

    runner = get_runner("icarus")
    build = work / "sim_build"
    runner.build(
        sources=[ROOT / "rtl" / "nahvel_ctrl.sv"],
        includes=[ROOT / "rtl"],
        hdl_toplevel="nahvel_ctrl",
        build_dir=build,
        timescale=("1ps", "1ps"),
        always=True,
        log_file=work / "build.log",
    )
    # The runner hands its own sys.path to the simulator's Python.
    sys.path[:0] = [str(ROOT), str(TESTS)]
    environment = {"NAHVEL_LOGIC_RESULTS": str(records)}
    crashed = []
    if not BRINGUP_LIBRARY.is_file():
        sys.stderr.write(f"logic: no bring-up library at {BRINGUP_LIBRARY}, so its cases fail\n")
    # The bring-up cases share test_ctrl's run, which saves a start of Icarus and its SciPy import.
    for run, modules in (("test_reset", ["test_reset"]), ("test_ctrl", ["test_ctrl", "test_bringup"])):
        xml = work / f"{run}.xml"
        xml.unlink(missing_ok=True)
        try:
            runner.test(
                test_module=modules,
                hdl_toplevel="nahvel_ctrl",
                build_dir=build,
                test_dir=work,
                extra_env=environment,
                results_xml=str(xml),
                seed=1,
                log_file=work / f"{run}.log",
            )
        except Exception as error:  # a simulator that does not finish is a failed run
            sys.stderr.write(f"logic: {run} did not run: {error}\n")
            crashed.append(run)
            continue
        crashed += [name for name in failed_tests(xml) if name != "reset_outputs"]

    checks, figures = read_results(records)
    failures = judge(checks, crashed)
    for name in failures:
        detail = checks.get(name, (False, "not reported"))[1]
        sys.stderr.write(f"logic: failed check {name}: {detail}\n")

    print(f"failures = {len(failures)}")
    print(f"checks = {len(set(checks) | set(EXPECTED)) + len(crashed)}")
    for corner in CORNERS:
        for name in (f"lock_time_{corner}_us", f"model_lock_time_{corner}_us"):
            if name in figures:
                print(f"{name} = {figures[name]}")
    if "reset_unknown_outputs" in figures:
        print(f"reset_unknown_outputs = {int(figures['reset_unknown_outputs'])}")
    if "test_reset" in crashed or "reset_unknown_outputs" not in figures:
        sys.exit("logic: the reset test did not run")


if __name__ == "__main__":
    main()
