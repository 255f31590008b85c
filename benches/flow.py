import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "nahvel_ctrl.sdc"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
CLOCKS = ("pclk", "ref_clk", "fdiv")
EARLY, LATE = 0.95, 1.05
TOOLS = ("make", "openroad", "yosys", "klayout")
VARIABLES = (
    "NUM_CORES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
    "SLOW_LIB_FILES", "FAST_LIB_FILES", "SLOW_RCX_RULES", "FAST_RCX_RULES",
)
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# REPORT PARSING

def router_violations(log):
    """Violations the detailed router counted after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts or "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the route log holds no finished detailed route")
    return int(counts[-1])


def drc_report_violations(report):
    """Violations listed in the detailed router's DRC report; an empty report lists none."""
    kinds = re.findall(r"^\s*violation type:\s*\S", report, re.MULTILINE)
    point = rf"\(\s*{NUMBER},\s*{NUMBER}\s*\)"
    boxes = re.findall(rf"^\s*bbox = {point} - {point} on Layer \S+", report, re.MULTILINE)
    if len(kinds) != len(boxes) or (report.strip() and not kinds):
        raise FlowError("the DRC report cannot be read")
    return len(kinds)


def antenna_violations(log):
    """Net and pin antenna violations of the last check_antennas in a log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("no antenna check in the log")
    return int(nets[-1]), int(pins[-1])


def worst_slacks(report):
    """Setup and hold worst slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no single {check} slack in the timing report")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{check} slack '{found[0]}' is not a number") from None
        if not abs(value) < 1e6:
            raise FlowError(f"{check} slack {value} has no constrained path")
        slacks[check] = value
    return slacks


def setup_problems(output):
    """Lines that check_setup printed between the session's markers."""
    found = re.search(r"^setup checks begin\n(.*?)^setup checks end$", output, re.MULTILINE | re.DOTALL)
    if found is None:
        raise FlowError("the timing session ran no check_setup")
    return [line for line in found.group(1).splitlines() if line.strip()]


def session_figures(output, names):
    """Figures that a session printed as 'figure NAME VALUE', each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^figure {re.escape(name)} {NUMBER}$", output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the session printed no single figure {name}")
        figures[name] = float(found[0])
    return figures


def worst_corner(slacks):
    """Corner and check of the least slack over {corner: {check: slack}}."""
    return min(((value, corner, check) for corner, checks in slacks.items()
                for check, value in checks.items()))


def flow_variables(output):
    """The flow's variables from its print- targets."""
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in VARIABLES:
            values[name] = value.strip()
    missing = [name for name in VARIABLES if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


# FIGURES

def routing_figures(route_log, drc_report, layout):
    """Routing figures of the flow's route log and DRC report and of the final layout session."""
    drc = router_violations(route_log)
    listed = drc_report_violations(drc_report)
    if listed != drc:
        raise FlowError(f"the router counted {drc} violations and its report lists {listed}")
    route_nets, route_pins = antenna_violations(route_log)
    final_nets, final_pins = antenna_violations(layout)
    figures = session_figures(layout, ("cells", "core_area_um2", "die_area_um2", "unrouted_nets"))
    figures["routing_drc"] = drc
    figures["antenna_nets"] = max(route_nets, final_nets)
    figures["antenna_pins"] = max(route_pins, final_pins)
    figures["violations"] = drc + figures["antenna_nets"] + figures["unrouted_nets"]
    return figures


def timing_figures(outputs):
    """Slack and clock figures of the timing sessions, {corner: output}."""
    figures, slacks = {}, {}
    for corner, output in outputs.items():
        problems = setup_problems(output)
        if problems:
            raise FlowError(f"the constraints leave paths out at {corner}: {problems[0]}")
        slacks[corner] = worst_slacks(output)
        for check, value in slacks[corner].items():
            figures[f"{check}_slack_{corner}_ns"] = value
        figures.update(session_figures(output, [f"period_{clock}_ns" for clock in CLOCKS]))
    worst, corner, check = worst_corner(slacks)
    figures["worst_slack_ns"] = worst
    sys.stderr.write(f"flow: worst slack {worst:.4f} ns, {check} at {corner}\n")
    return figures


# SESSIONS

def make(flow_home, targets, log):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", *targets]
    # Yosys's ABC stalls under a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = "".join(pathlib.Path(log).read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"make {' '.join(targets)} failed ({result.returncode}), see {log}\n{tail}")
    return pathlib.Path(log).read_text(errors="replace")


def openroad(script, name, threads):
    path = WORK / f"{name}.tcl"
    path.write_text(script)
    log = WORK / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(threads),
                                 "-exit", str(path)],
                                cwd=WORK, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR ", output, re.MULTILINE):
        raise FlowError(f"openroad {name} failed ({result.returncode}), see {log}")
    return output


def timing_script(odb, liberty, rules, corner):
    spef = WORK / f"6_final_{corner}.spef"
    return f"""\
read_liberty {liberty}
read_db {odb}
read_sdc {SDC}
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# DERATE
set_timing_derate -early -cell_delay {EARLY}
set_timing_derate -late -cell_delay {LATE}
set_timing_derate -early -net_delay {EARLY}
set_timing_derate -late -net_delay {LATE}

# PARASITICS
define_process_corner -ext_model_index 0 {corner}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}

# CHECKS
puts "setup checks begin"
check_setup -verbose
puts "setup checks end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -fields {{slew cap fanout}} -digits 3 > {WORK / f"paths_{corner}_setup.rpt"}
report_checks -path_delay min -group_path_count 5 -fields {{slew cap fanout}} -digits 3 > {WORK / f"paths_{corner}_hold.rpt"}
foreach clock {{{" ".join(CLOCKS)}}} {{
  puts "figure period_${{clock}}_ns [get_property [get_clocks $clock] period]"
}}
"""


def layout_script(odb):
    return f"""\
read_db {odb}
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

# CELLS
set cells 0
foreach inst [$block getInsts] {{
  if {{[[$inst getMaster] getType] == "CORE"}} {{ incr cells }}
}}
puts "figure cells $cells"

# AREA
set core [$block getCoreArea]
set die [$block getDieArea]
puts "figure core_area_um2 [expr {{double([$core dx]) * [$core dy] / $micron / $micron}}]"
puts "figure die_area_um2 [expr {{double([$die dx]) * [$die dy] / $micron / $micron}}]"

# UNROUTED NETS
set unrouted 0
foreach net [$block getNets] {{
  if {{[$net getSigType] ni {{SIGNAL CLOCK}}}} continue
  if {{[$net getITermCount] + [$net getBTermCount] < 2}} continue
  if {{[$net getWire] == "NULL"}} {{ incr unrouted }}
}}
puts "figure unrouted_nets $unrouted"

# ANTENNAS
check_antennas
"""


def read(path):
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text(errors="replace")


# FLOW

def run():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    flow_home = pathlib.Path(flow_home)
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"no {tool} on PATH")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    variables = flow_variables(make(flow_home, [f"print-{name}" for name in VARIABLES],
                                    WORK / "variables.log"))
    results = pathlib.Path(variables["RESULTS_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])
    threads = int(variables["NUM_CORES"])
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "SLOW_RCX_RULES", "FAST_RCX_RULES"):
        if not pathlib.Path(variables[name]).is_file():
            raise FlowError(f"{name} names no file: {variables[name]}")

    make(flow_home, ["finish"], WORK / "flow.log")
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")

    route_log = read(logs / "5_2_route.log")
    drc_report = read(reports / "5_route_drc.rpt")
    layout = openroad(layout_script(odb), "layout", threads)
    figures = routing_figures(route_log, drc_report, layout)

    timing = {}
    for corner in CORNERS:
        upper = corner.upper()
        timing[corner] = openroad(timing_script(odb, variables[f"{upper}_LIB_FILES"],
                                                variables[f"{upper}_RCX_RULES"], corner),
                                  f"timing_{corner}", threads)
    figures.update(timing_figures(timing))
    return figures


def main():
    started = time.monotonic()
    try:
        figures = run()
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        if name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        elif float(value).is_integer():
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write(f"flow: {time.monotonic() - started:.0f} s wall, "
                     f"{usage.ru_utime + usage.ru_stime:.0f} s CPU\n")


if __name__ == "__main__":
    main()
