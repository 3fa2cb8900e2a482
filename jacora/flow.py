import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from jacora.sequence import HOLD, PERIOD, SETUP, USER_HOLD, USER_SETUP

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "jacora_bist"
PLATFORM = "ihp-sg13g2"
READ_ACCESS = 6e-9          # macro Q valid after a read's rising edge
DERATE = 0.05
MACRO_LOAD = 0.010          # pF, one kit latch input and about 50 um of wire
DRIVER = "sg13g2_buf_2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SEED = 1
CORES = 2

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = {platform}
export VERILOG_FILES = {verilog}
export SDC_FILE = {sdc}

export CORNERS = {corners}
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/{slow}
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/{fast}
export HOLD_SLACK_MARGIN = 0.1

# The user pins reach the macro pins through the mux alone, with 0.5 ns at the
# slow corner, which leaves no room for a buffer at each port.
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# Tracks on the cells' grid
export MAKE_TRACKS = {run}/make_tracks.tcl
export FASTROUTE_TCL = {run}/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = {seed}
export NUM_CORES = {cores}
"""

TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""


def ns(seconds):
    return f"{seconds * 1e9:.3f}"


def sdc():
    return f"""\
current_design {DESIGN}

# CLOCK
create_clock -name clk -period {ns(PERIOD)} [get_ports clk]

# DERATE
set_timing_derate -early {1 - DERATE:.3f}
set_timing_derate -late {1 + DERATE:.3f}

# DRIVE AND LOAD
set_driving_cell -lib_cell {DRIVER} -pin X [all_inputs]
set_load {MACRO_LOAD:.3f} [all_outputs]

# USER PINS
# The macro's CLK is this clk at the port, not a leaf of the tree inside this
# block, so every port delay counts from the ideal clock edge.
set user_pins [get_ports {{en we a[*] d[*]}}]
set_input_delay -clock clk -max {ns(PERIOD - USER_SETUP)} $user_pins
set_input_delay -clock clk -min {ns(USER_HOLD)} $user_pins

# MACRO PINS
set macro_inputs [get_ports {{mem_en mem_we mem_a[*] mem_d[*]}}]
set_output_delay -clock clk -max {ns(SETUP)} $macro_inputs
set_output_delay -clock clk -min {ns(-HOLD)} $macro_inputs
set_input_delay -clock clk -max {ns(READ_ACCESS)} [get_ports {{mem_q[*]}}]
set_input_delay -clock clk -min 0.000 [get_ports {{mem_q[*]}}]

# SLOW USER SIGNALS
# test and rst_n are launched, and the results captured, by user registers on
# the rising edge, while this block's registers use the falling one. The user's
# side gets half of the half period between them.
set slow_inputs [get_ports {{test rst_n}}]
set_input_delay -clock clk -max {ns(PERIOD / 4)} $slow_inputs
set_input_delay -clock clk -min 0.000 $slow_inputs
set results [get_ports {{test_done test_pass fail_addr[*]}}]
set_output_delay -clock clk -max {ns(PERIOD / 4)} $results
set_output_delay -clock clk -min 0.000 $results
"""


STA = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]

puts "== corner {corner}"
puts "== constraints"
check_setup -verbose

# The timer's own record of the derate, as it holds it after the SDC.
puts "== derate"
write_sdc -no_timestamp {held}
set held [open {held}]
foreach line [split [read $held] "\\n"] {{
    if {{[string match "set_timing_derate*" $line]}} {{ puts $line }}
}}
close $held

puts "== setup"
report_checks -path_delay max -group_path_count 1 -format end -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 1 -format end -digits 4
puts "== paths"
report_checks -path_delay max -digits 4 -fields {{slew cap fanout}}
report_checks -path_delay min -digits 4 -fields {{slew cap fanout}}
puts "== end"
"""

SECTIONS = ("constraints", "derate", "setup", "hold", "paths")
SLACK_ROW = re.compile(r"^\S.*\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
DERATE_TYPES = ("-cell_delay", "-net_delay")


class ReportError(Exception):
    pass


def config(run):
    return CONFIG.format(design=DESIGN, platform=PLATFORM, verilog=ROOT / "rtl" / f"{DESIGN}.sv",
                         sdc=run / f"{DESIGN}.sdc", corners=" ".join(LIBERTY),
                         slow=LIBERTY["slow"], fast=LIBERTY["fast"], run=run, seed=SEED,
                         cores=CORES)


def write_inputs(run):
    run.mkdir(parents=True, exist_ok=True)
    for stale in ("results", "logs", "reports", "objects", "timing.rpt"):
        path = run / stale
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()
    (run / f"{DESIGN}.sdc").write_text(sdc())
    (run / "config.mk").write_text(config(run))
    (run / "make_tracks.tcl").write_text(TRACKS)
    (run / "fastroute.tcl").write_text(FASTROUTE)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "platforms" / PLATFORM).is_dir():
        raise ReportError(f"FLOW_HOME holds no {PLATFORM} platform")
    return Path(home)


def run_flow(run):
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={run}/config.mk",
               f"WORK_HOME={run}", "finish"]
    with open(run / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise ReportError(f"the flow failed with status {status}, see {run}/flow.log")


def run_timing(run, results):
    report = run / "timing.rpt"
    for corner, liberty in LIBERTY.items():
        script = run / f"sta_{corner}.tcl"
        script.write_text(STA.format(
            liberty=flow_home() / "platforms" / PLATFORM / "lib" / liberty,
            netlist=results / "6_final.v", spef=results / "6_final.spef", design=DESIGN,
            sdc=run / f"{DESIGN}.sdc", corner=corner, held=run / f"sta_{corner}_held.sdc"))
        with open(report, "a") as log:
            status = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=run,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        if status:
            raise ReportError(f"the timing run at the {corner} corner failed with status {status}")
    return report


# REPORT READERS
def read_route(report, log):
    """Violations left by the detailed router, checked against its log."""
    if not report.is_file() or not log.is_file():
        raise ReportError(f"no router report or log in {report.parent}")
    text = report.read_text()
    violations = len(re.findall(r"^violation type:", text, re.M))
    if len(re.findall(r"^\s*bbox = ", text, re.M)) != violations:
        raise ReportError(f"{report} has a violation without its place")

    log_text = log.read_text()
    if "Complete detail routing" not in log_text:
        raise ReportError(f"{log} does not show a finished detailed route")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError(f"{log} gives no violation count")
    if int(counts[-1]) != violations:
        raise ReportError(f"{report} lists {violations} violations and {log} ends with {counts[-1]}")
    return violations


def split_corners(text):
    corners = {}
    current = section = None
    for line in text.splitlines():
        if re.match(r"^(Error|Warning)\b", line):
            raise ReportError(f"the timing run says: {line}")
        marker = re.match(r"^== (\w+)(?: (\w+))?$", line)
        if marker and marker.group(1) == "corner":
            current = corners.setdefault(marker.group(2), {})
            section = None
        elif marker and current is not None:
            section = marker.group(1)
            current[section] = []
        elif current is not None and section:
            current[section].append(line)
    return corners


def worst_slack(lines, what):
    slacks = []
    for line in lines:
        if "(MET)" in line or "(VIOLATED)" in line:
            row = SLACK_ROW.match(line.strip())
            if not row:
                raise ReportError(f"unread {what} row: {line}")
            slacks.append(float(row.group(3)))
    if not slacks:
        raise ReportError(f"no {what} path was timed")
    return min(slacks)


def derate_pct(lines):
    """Smallest derate that every cell and net delay of the data paths carries, early and late."""
    margins = {(side, kind): [] for side in ("-early", "-late") for kind in DERATE_TYPES}
    for line in lines:
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            raise ReportError(f"unread derate line: {line}")
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"unread derate line: {line}")
        if "-clock" in words and "-data" not in words:
            continue
        kinds = [kind for kind in DERATE_TYPES if kind in words]
        if not kinds and "-cell_check" in words:
            continue
        for side in ("-early", "-late"):
            if side in words:
                margin = 1 - factor if side == "-early" else factor - 1
                for kind in kinds or DERATE_TYPES:
                    margins[side, kind].append(max(margin, 0.0))
    return 100 * min(min(found, default=0.0) for found in margins.values())


def read_timing(text):
    """Worst setup and hold slack and the derate of each corner of a timing report."""
    corners = split_corners(text)
    figures = {}
    for corner in LIBERTY:
        if corner not in corners:
            raise ReportError(f"the timing report has no {corner} corner")
        sections = corners[corner]
        for section in SECTIONS + ("end",):
            if section not in sections:
                raise ReportError(f"the {corner} corner has no {section} section")
        unexpected = [line for line in sections["constraints"] if line.strip()]
        if unexpected:
            raise ReportError(f"the {corner} corner leaves paths untimed: {unexpected[0]}")
        figures[corner] = {
            "setup": worst_slack(sections["setup"], "setup"),
            "hold": worst_slack(sections["hold"], "hold"),
            "derate": derate_pct([line for line in sections["derate"] if line.strip()]),
        }
    return figures


def read_metrics(path):
    if not path.is_file():
        raise ReportError(f"no final metrics at {path}")
    metrics = json.loads(path.read_text())
    try:
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__core__area"]))
    except (KeyError, ValueError) as error:
        raise ReportError(f"{path} lacks {error}")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        write_inputs(run)
        run_flow(run)
        results = run / "results" / PLATFORM / DESIGN / "base"
        logs = run / "logs" / PLATFORM / DESIGN / "base"
        violations = read_route(run / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt",
                                logs / "5_2_route.log")
        for needed in ("6_final.v", "6_final.spef"):
            if not (results / needed).is_file():
                raise ReportError(f"the flow left no {needed}")
        timing = read_timing(run_timing(run, results).read_text())
        cells, core_area = read_metrics(logs / "6_report.json")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(figures['derate'] for figures in timing.values()):.2f}")
    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
