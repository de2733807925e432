"""Band search through the stock OpenROAD flow"""

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "logic" / "flow" / "config.mk"
RESET_CHECK = ROOT / "benches" / "search" / "reset_check.sv"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT = 25 * 60
TOOL_TIMEOUT = 300

# Flip-flop models switch 0.1 ns after their clock or reset. The zero-delay clock tree then can't
# race the data, and reset still reaches the outputs before the test's first sample, 1 ns after it
# is asserted, through the synchronizer and a second flip-flop.
CELL_DEFINES = ["-DNETLIST", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]

CORNER_SCRIPT = """\
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# Worst slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Gray bus into the synchronizer
set gray [find_timing_paths -from [get_clocks fdiv] -to [get_clocks clk] -group_path_count 100]
set bounded 0
foreach end $gray { if {[$end is_path_delay]} { incr bounded } }
puts "figure gray_paths [llength $gray]"
puts "figure gray_bounded $bounded"
puts "figure gray_slack [sta::time_sta_ui [[lindex $gray 0] slack]]"
puts "figure gray_hold_paths [llength [find_timing_paths -path_delay min -from [get_clocks fdiv] -to [get_clocks clk]]]"
puts "figure clk_to_fdiv_paths [llength [find_timing_paths -from [get_clocks clk] -to [get_clocks fdiv]]]"

# Antennas
check_antennas

# Cells with and without fill and taps
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
puts "figure cells $cells"
puts "figure cells_all [llength [$block getInsts]]"
puts "figure area [format %.1f $area]"
"""

RESET_TOP = """\
`timescale 1ns / 1ps

module reset_top;

  int   unknown;
  logic finished;

  reset_check check (
      .unknown (unknown),
      .finished(finished)
  );

  initial begin
    wait (finished === 1'b1);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
"""


class FlowError(RuntimeError):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise FlowError(f"{name} is not on PATH")
    return found


def make_command(work):
    try:
        flow_home = os.environ["FLOW_HOME"]
    except KeyError as error:
        raise FlowError("FLOW_HOME is not set") from error
    return [tool("make"), "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def kill_group(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


# Stock flow

def flow_variables(work, names):
    """Values of the flow's own variables for this design."""
    command = make_command(work) + ["-s"] + [f"print-{name}" for name in names]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    found = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.MULTILINE))
    missing = [name for name in names if not found.get(name, "").strip()]
    if done.returncode != 0 or missing:
        raise FlowError(f"flow variables {', '.join(missing)} not printed (exit {done.returncode}):\n{done.stderr}")
    return {name: found[name].strip() for name in names}


def run_flow(work, log_path):
    """Run every stage from synthesis to the final report, echoing each stage."""
    started = time.monotonic()
    expired = threading.Event()

    def stop(process):
        expired.set()
        kill_group(process)

    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(work), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
        watchdog = threading.Timer(FLOW_TIMEOUT, stop, (process,))
        watchdog.start()
        try:
            for line in process.stdout:
                log.write(line)
                stage = re.match(r"^Running (\S+), stage (\S+)", line)
                if stage:
                    say(f"{stage.group(2)} ({stage.group(1)}) at {time.monotonic() - started:.0f} s")
            process.wait()
        except BaseException:
            kill_group(process)
            process.wait()
            raise
        finally:
            watchdog.cancel()
    if expired.is_set():
        raise FlowError(f"the flow ran past {FLOW_TIMEOUT} s and was stopped, log in {log_path}")
    if process.returncode != 0:
        raise FlowError(f"the flow failed (exit {process.returncode}), log in {log_path}")
    return time.monotonic() - started


# Routing violations

def routing_violations(reports, logs):
    """The detailed router's violation count, which its report must match."""
    report = Path(reports) / "5_route_drc.rpt"
    metrics = Path(logs) / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))
    counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(counted, int):
        raise FlowError(f"{metrics} holds no detailedroute__route__drc_errors")
    if counted != listed:
        raise FlowError(f"the router counts {counted} violations and its report lists {listed}")
    return counted


# Timing at one corner

def corner_report(corner, liberty, results, sdc, folder):
    """Slack, the Gray bus, antennas and cells from the final layout with one library."""
    script = folder / "corner.tcl"
    script.write_text(CORNER_SCRIPT)
    env = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_ODB=str(Path(results) / "6_final.odb"),
               FLOW_SDC=sdc, FLOW_SPEF=str(Path(results) / "6_final.spef"))
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIBERTY", "FLOW_SDC"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]} is missing")
    done = subprocess.run([tool("openroad"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          env=env, timeout=TOOL_TIMEOUT)
    text = done.stdout + done.stderr
    (folder / f"{corner}.log").write_text(text)
    if done.returncode != 0 or re.search(r"^\[?ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"openroad at {corner} failed (exit {done.returncode}), log in {folder / f'{corner}.log'}")

    patterns = {
        "setup": r"^worst slack max (-?\d+\.\d+)$",
        "hold": r"^worst slack min (-?\d+\.\d+)$",
        "antenna_nets": r"Found (\d+) net violations",
        "antenna_pins": r"Found (\d+) pin violations",
    }
    patterns.update({name: rf"^figure {name} (-?\d+(?:\.\d+)?(?:e-?\d+)?)$" for name in
                     ("gray_paths", "gray_bounded", "gray_slack", "gray_hold_paths", "clk_to_fdiv_paths", "cells",
                      "cells_all", "area")})
    found = {}
    for name, pattern in patterns.items():
        values = re.findall(pattern, text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"openroad at {corner}: {len(values)} lines for {name}, log in {folder / f'{corner}.log'}")
        found[name] = float(values[0])
    return found


# Reset test on the netlist

def reset_test(netlist, folder):
    """Unknown output bits of the logic bench's reset test run on the gate-level netlist."""
    try:
        models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    except KeyError as error:
        raise FlowError("PDK_ROOT is not set") from error
    sources = [folder / "reset_top.sv", RESET_CHECK, Path(netlist), models / "primitives.v",
               models / "sky130_fd_sc_hd.v"]
    sources[0].write_text(RESET_TOP)
    for path in sources:
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # Compile and run
    compiled = folder / "reset.vvp"
    command = [tool("iverilog"), "-g2012", *CELL_DEFINES, "-s", "reset_top", "-o", str(compiled)]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True,
                          timeout=TOOL_TIMEOUT)
    if done.returncode != 0:
        raise FlowError(f"iverilog failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    done = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, cwd=folder,
                          timeout=TOOL_TIMEOUT)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    values = re.findall(r"^reset_unknown = (\d+)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or len(values) != 1:
        raise FlowError(f"vvp gave no single reset_unknown (exit {done.returncode}), log in {folder / 'reset.log'}")
    return int(values[0])


# Whole bench

def flow(folder):
    started = time.monotonic()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Place and route
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    variables = flow_variables(work, names)
    say(f"stock flow on band_search in {work}")
    elapsed = run_flow(work, folder / "orfs.log")
    say(f"flow done in {elapsed:.0f} s")

    # Violations
    drc = routing_violations(variables["REPORTS_DIR"], variables["LOG_DIR"])
    say(f"detailed routing leaves {drc} violations")

    # Timing, one library at a time
    reports = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner}: expected one Liberty file, found {libraries}")
        corner_folder = folder / corner
        corner_folder.mkdir(exist_ok=True)
        reports[corner] = found = corner_report(corner, libraries[0], variables["RESULTS_DIR"],
                                                variables["SDC_FILE"], corner_folder)
        say(f"{corner}: setup {found['setup']:.3f} ns, hold {found['hold']:.3f} ns, Gray bus "
            f"{found['gray_bounded']:.0f} of {found['gray_paths']:.0f} paths bounded, worst "
            f"{found['gray_slack']:.3f} ns, antenna nets {found['antenna_nets']:.0f}")
        if found["gray_paths"] == 0 or found["gray_bounded"] != found["gray_paths"]:
            raise FlowError(f"{corner}: the Gray bus is not timed by its bound")
        if found["gray_hold_paths"] or found["clk_to_fdiv_paths"]:
            raise FlowError(f"{corner}: paths between the clocks other than the Gray bus are timed")

    # Reset test
    say("reset test on the final netlist")
    unknown = reset_test(Path(variables["RESULTS_DIR"]) / "6_final.v", folder)

    slow, fast = reports["slow"], reports["fast"]
    print(f"violations = {drc + int(slow['antenna_nets'])}")
    print(f"routing_violations = {drc}")
    print(f"antenna_nets = {slow['antenna_nets']:.0f}")
    print(f"antenna_pins = {slow['antenna_pins']:.0f}")
    print(f"slack_slow_ns = {min(slow['setup'], slow['hold']):.3f}")
    print(f"slack_fast_ns = {min(fast['setup'], fast['hold']):.3f}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {reports[corner]['setup']:.3f}")
        print(f"hold_{corner}_ns = {reports[corner]['hold']:.3f}")
        print(f"gray_slack_{corner}_ns = {reports[corner]['gray_slack']:.3f}")
    print(f"gray_paths = {slow['gray_paths']:.0f}")
    print(f"area_um2 = {slow['area']:.1f}")
    print(f"cells = {slow['cells']:.0f}")
    print(f"cells_with_fill = {slow['cells_all']:.0f}")
    print(f"reset_unknown = {unknown}")
    print(f"flow_time_s = {elapsed:.0f}")
    print(f"time_s = {time.monotonic() - started:.0f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    try:
        flow(folder.resolve())
    except (FlowError, OSError, subprocess.TimeoutExpired, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
