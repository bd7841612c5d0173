#!/usr/bin/env python3
# Skew detector through the stock OpenROAD flow

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
STAGES = [
    ("synthesis", "synth"),
    ("floorplan", "floorplan"),
    ("placement", "place"),
    ("clock tree", "cts"),
    ("routing", "route"),
    ("finishing", "finish"),
]

# Each corner with its Liberty list in the flow and its wire capacitance scale.
# The kit's reference extraction rules are nominal only, so capacitance is moved by the
# 12% spread between its min, nom and max magic rule sets.
CORNERS = {"slow": ("SLOW_LIB_FILES", 1.12), "fast": ("FAST_LIB_FILES", 0.88)}

STA = r"""
foreach library $::env(STA_LIBRARIES) { read_liberty $library }
foreach lef $::env(STA_LEFS) { read_lef $lef }
read_def $::env(STA_DEF)

# Flatten the leaf names. The SPEF round trip loses a name that holds a slash or a stray
# backslash, as the cells of a swapped arithmetic module do, and leaves its net unannotated.
foreach object [concat [[ord::get_db_block] getInsts] [[ord::get_db_block] getNets]] {
  set name [$object getName]
  if {[string first / $name] >= 0} {
    $object rename [string map {/ _} [regsub -all {\\(?![][])} $name {}]]
  }
}

read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
adjust_rc -cc_factor $::env(STA_CAPACITANCE) -gndc_factor $::env(STA_CAPACITANCE)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

report_parasitic_annotation -report_unannotated

# Name any of the clock tree's dummy loads whose output net reaches a load
foreach pin [get_pins -quiet clkload*/*] {
  if {[get_property $pin direction] == "output"} {
    set net [get_nets -quiet -of_objects $pin]
    if {$net != "" && [get_pins -quiet -of_objects $net -filter "direction == input"] != ""} {
      puts "clock load drives a net: [get_full_name $pin]"
    }
  }
}
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, folder, environment, log):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}\n{tail}")
    return log.read_text(errors="replace")


def make_variables(make, folder, environment, names):
    text = run(make + [f"print-{name}" for name in names], folder, environment, folder / "variables.log")
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", text))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow does not define {', '.join(missing)}")
    return found


def route_violations(log_dir):
    metrics = log_dir / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no detailed-route metrics in {metrics}")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"no DRC count in {metrics}")
    return value


def corner_slacks(corner, libraries, capacitance, variables, folder, environment):
    script = folder / "sta.tcl"
    script.write_text(STA)
    environment = dict(environment, STA_LIBRARIES=variables[libraries],
                       STA_LEFS=f"{variables['TECH_LEF']} {variables['SC_LEF']}",
                       STA_DEF=str(Path(variables["RESULTS_DIR"]) / "6_final.def"), STA_SDC=str(SDC),
                       STA_RULES=variables["RCX_RULES"], STA_CAPACITANCE=str(capacitance),
                       STA_SPEF=str(folder / f"{corner}.spef"))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(script)], folder, environment,
               folder / f"sta_{corner}.log")

    # Refuse a session that warned or left a net without parasitics
    if re.search(r"(?m)^\[?(ERROR|Error)", text):
        raise FlowError(f"errors in the {corner} timing session, see sta_{corner}.log")
    # The clock tree's dummy loads drive no net, so they are the only drivers left unannotated
    unannotated = re.findall(r"(?m)^Found (\d+) (?:partially )?unannotated drivers", text)
    listed = re.findall(r"(?m)^ (\S+)$", text.split("unannotated drivers.", 1)[-1].split("Found", 1)[0])
    dummies = all(re.fullmatch(r"clkload\d+/\w+", name) for name in listed) and "clock load drives a net" not in text
    if len(unannotated) != 2 or int(unannotated[1]) or len(listed) != int(unannotated[0]) or not dummies:
        raise FlowError(f"nets without parasitics at the {corner} corner, see sta_{corner}.log")
    if re.search(r"(?m)^Warning: There (is|are) \d+ ", text):
        raise FlowError(f"check_setup found missing constraints at the {corner} corner, see sta_{corner}.log")

    slacks = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        found = re.search(rf"(?m)^worst slack {side} (\S+)$", text)
        if not found or not re.fullmatch(r"-?\d+(\.\d+)?", found[1]):
            raise FlowError(f"no {name} slack at the {corner} corner, see sta_{corner}.log")
        slacks[f"{name}_slack_{corner}_ns"] = float(found[1])
    return slacks


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")

    # Start from an empty work folder, which is also the tools' home
    base = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    work = base / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, HOME=str(work))
    make = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    for label, target in STAGES:
        print(f"flow: {label}", flush=True)
        run(make + [target], work, environment, work / f"make_{target}.log")

    variables = make_variables(make, work, environment, ["RESULTS_DIR", "LOG_DIR", "RCX_RULES", "TECH_LEF", "SC_LEF",
                                                                 "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    routed = Path(variables["RESULTS_DIR"]) / "6_final.def"
    if not routed.is_file():
        raise FlowError(f"no routed design at {routed}")

    figures = {"route_violations": route_violations(Path(variables["LOG_DIR"]))}
    for corner, (libraries, capacitance) in CORNERS.items():
        print(f"flow: timing at the {corner} corner", flush=True)
        figures.update(corner_slacks(corner, libraries, capacitance, variables, work, environment))

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
