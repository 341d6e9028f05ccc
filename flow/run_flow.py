#!/usr/bin/env python3
"""Stock OpenROAD flow on the decoder, then its routed timing at the slow and fast corners."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")

TIMING = """
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(DECODER_SDC)
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# every line and register input needs a setup and a hold path
set unconstrained 0
foreach pin [concat [get_ports {cells[*]}] [get_pins -hierarchical {*/D */RESET_B}]] {
  foreach side {max min} {
    if {[llength [find_timing_paths -to $pin -path_delay $side]] == 0} { incr unconstrained }
  }
}
puts "unconstrained = $unconstrained"

foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "setup_$corner = [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts "hold_$corner = [sta::format_time [sta::worst_slack_scene $scene min] 4]"
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
}
# the counts below crash unless the limit check has been prepared by this report
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew = [sta::max_slew_violation_count]"
puts "max_capacitance = [sta::max_capacitance_violation_count]"
puts "max_fanout = [sta::max_fanout_violation_count]"
puts "antenna = [check_antennas]"

# vddd power with random codes, every bit toggling in half the periods
set_power_activity -input_ports [get_ports {code[*]}] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
foreach corner {slow fast} {
  puts "power report $corner"
  report_power -corner $corner
}
"""


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, log, env):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        fail(f"{command[0]} exited with {done.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{name} not reported")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{name} reads {found[0]}")


def total_power(text, corner):
    """Total of the power report that follows the corner's marker, in mW."""
    found = re.search(rf"^power report {corner}$.*?^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE | re.DOTALL)
    if not found:
        fail(f"no power report at the {corner} corner")
    try:
        return float(found.group(4)) * 1000
    except ValueError:
        fail(f"the {corner} power report's total reads {found.group(4)}")


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    if not metrics.exists():
        fail(f"{metrics} is missing")
    data = json.loads(metrics.read_text())
    if "detailedroute__route__drc_errors" not in data:
        fail("the router reported no violation count")
    return int(data["detailedroute__route__drc_errors"])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "ihp-sg13g2" / "decoder" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "decoder" / "base"

    env = dict(os.environ, WORK_HOME=str(work), HUESTEER_ROOT=str(ROOT))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    run([*make, "clean_all"], work / "clean.log", env)
    run([*make, "finish"], work / "flow.log", env)

    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
    script = work / "timing.tcl"
    script.write_text(TIMING)
    env.update(RESULTS_DIR=str(results), DECODER_SDC=str(FLOW / "decoder.sdc"),
               SLOW_LIB=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    text = run(["openroad", "-no_init", "-exit", str(script)], work / "timing.log", env)

    violations = route_violations(logs)
    for name in ("max_slew", "max_capacitance", "max_fanout", "antenna"):
        violations += int(figure(text, name))
    violations += int(figure(text, "unconstrained"))
    slack = {corner: min(figure(text, f"setup_{corner}"), figure(text, f"hold_{corner}")) for corner in CORNERS}

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write(f"the flow used {usage.ru_utime + usage.ru_stime:.0f} s of CPU\n")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")
    for corner in CORNERS:
        print(f"power_{corner}_mw = {total_power(text, corner):.4f}")


if __name__ == "__main__":
    main()
