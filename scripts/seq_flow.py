#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DESIGN = "gibor_seq"
SUPPLY_V = 1.8
FLOW_MINUTES = 15
SESSION_SECONDS = 300
CORES = 2
TESTBENCH = "activity_tb"
WINDOWS = ("read", "idle")


class FigureError(Exception):
    pass


# parsing

def parse_flow_variables(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z_]+): (.*)$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FigureError(f"flow variables not printed: {', '.join(missing)}")
    return found


def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"not a finite number: {text!r}")
    return value


def parse_worst_slack(text, side):
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FigureError(f"expected one 'worst slack {side}' line, found {len(values)}")
    return parse_number(values[0])


def worst_of(values):
    if not values:
        raise FigureError("no corner timed")
    corner = min(values, key=values.get)
    return values[corner], corner


def parse_derate_pct(sdc_text):
    sides = ("early", "late")
    kinds = ("cell_delay", "net_delay")
    paths = ("clock", "data")
    covered = set()
    margins = []
    for line in sdc_text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-")]
        side = [word[1:] for word in options if word[1:] in sides]
        kind = [word[1:] for word in options if word[1:] in kinds + ("cell_check",)]
        path = [word[1:] for word in options if word[1:] in paths]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(side) != 1 or not values:
            raise FigureError(f"unreadable derate: {line.strip()}")
        if kind == ["cell_check"]:
            continue
        factor = parse_number(values[0])
        margin = factor - 1 if side[0] == "late" else 1 - factor
        margins.append(margin)
        # derates on named objects tighten the minimum but cover nothing globally
        if len(values) == 1:
            for each_kind in kind or kinds:
                for each_path in path or paths:
                    covered.add((side[0], each_kind, each_path))
    needed = {(s, k, p) for s in sides for k in kinds for p in paths}
    if needed - covered:
        gaps = ", ".join(" ".join(item) for item in sorted(needed - covered))
        raise FigureError(f"no derate read back for {gaps}")
    return 100 * min(margins)


def parse_drc_violations(text):
    count = 0
    lines = [line for line in text.splitlines() if line.strip()]
    for index in range(0, len(lines), 3):
        block = lines[index:index + 3]
        if (len(block) != 3 or "violation type:" not in block[0]
                or "srcs:" not in block[1] or not block[2].strip().startswith("bbox")):
            raise FigureError(f"unreadable DRC report near line {index + 1}")
        count += 1
    return count


def parse_route_metric(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"unreadable route metrics: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FigureError("route metrics have no detailedroute__route__drc_errors count")
    return value


def route_violations(report_text, metrics_text):
    counted = parse_drc_violations(report_text)
    reported = parse_route_metric(metrics_text)
    if counted != reported:
        raise FigureError(f"DRC report lists {counted} violations, route metrics {reported}")
    return counted


def parse_annotation(text):
    match = re.search(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    if not match or int(match.group(1)) == 0:
        raise FigureError("no pin activity annotated from the VCD")
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not missing:
        raise FigureError("no unannotated count in the activity report")
    if int(missing.group(1)):
        raise FigureError(f"{missing.group(1)} pins have no activity from the VCD")
    return int(match.group(1))


def parse_total_power(text):
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, re.MULTILINE)
    if len(totals) != 1:
        raise FigureError(f"expected one Total line in the power report, found {len(totals)}")
    internal, switching, leakage, total = (parse_number(value) for value in totals[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FigureError(f"power report total {total} does not add up")
    return total


def current_ua(power_w):
    return power_w / SUPPLY_V * 1e6


# tools

def run(command, log, seconds, cwd=None, env=None):
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FigureError(f"{command[0]} timed out after {seconds} s, see {log}") from None
    if status:
        raise FigureError(f"{command[0]} exited with {status}, see {log}")
    return Path(log).read_text(errors="replace")


def flow_environment():
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    # abc hangs under a long TMPDIR
    env["TMPDIR"] = "/tmp"
    return env


class Run:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        self.pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.sdc = self.folder / "constraint.sdc"
        self.make = ["make", "-f", str(self.flow_home / "Makefile"),
                     f"DESIGN_CONFIG={self.folder / 'config.mk'}",
                     f"WORK_HOME={self.folder}", f"NUM_CORES={CORES}"]

    def flow(self):
        run(self.make, self.folder / "flow.log", FLOW_MINUTES * 60,
            cwd=self.folder, env=flow_environment())

    def variables(self):
        names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
        text = run(self.make + ["-s"] + [f"print-{name}" for name in names],
                   self.folder / "variables.log", 60, cwd=self.folder, env=flow_environment())
        found = parse_flow_variables(text, names)
        corners = found["CORNERS"].split()
        libraries = parse_flow_variables(
            run(self.make + ["-s"] + [f"print-{c.upper()}_LIB_FILES" for c in corners],
                self.folder / "libraries.log", 60, cwd=self.folder, env=flow_environment()),
            [f"{c.upper()}_LIB_FILES" for c in corners])
        self.corners = {c: libraries[f"{c.upper()}_LIB_FILES"].split() for c in corners}
        if sorted(self.corners) != ["fast", "slow"]:
            raise FigureError(f"the flow has corners {corners}, not slow and fast")
        self.results = Path(found["RESULTS_DIR"])
        self.reports = Path(found["REPORTS_DIR"])
        self.logs = Path(found["LOG_DIR"])
        for name in ("6_final.odb", "6_final.spef", "6_final.v"):
            if not (self.results / name).is_file():
                raise FigureError(f"the flow wrote no {name}")

    def session(self, name, libraries, body):
        folder = self.folder / "sessions"
        folder.mkdir(exist_ok=True)
        lines = [f"read_liberty {library}" for library in libraries]
        lines += [
            f"read_db {self.results / '6_final.odb'}",
            f"read_spef {self.results / '6_final.spef'}",
            "set ::clock_tree_built 1",
            f"source {self.sdc}",
            # the SDC sets loads, which are timed right only after the SPEF is read again
            f"read_spef {self.results / '6_final.spef'}",
        ]
        script = folder / f"{name}.tcl"
        script.write_text("\n".join(lines + body) + "\n")
        return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                   folder / f"{name}.log", SESSION_SECONDS, cwd=self.folder)

    def time_corner(self, corner):
        readback = self.folder / "sessions" / f"{corner}_readback.sdc"
        body = [
            "report_worst_slack -max -digits 4",
            "report_worst_slack -min -digits 4",
            "report_checks -path_delay max -format full_clock_expanded -digits 3",
            "report_checks -path_delay min -format full_clock_expanded -digits 3",
            f"write_sdc -no_timestamp {readback}",
        ]
        text = self.session(f"timing_{corner}", self.corners[corner], body)
        if not readback.is_file():
            raise FigureError(f"the {corner} session wrote no constraints")
        return {
            "setup": parse_worst_slack(text, "max"),
            "hold": parse_worst_slack(text, "min"),
            "derate": parse_derate_pct(readback.read_text()),
        }

    def simulate(self):
        folder = self.folder / "activity"
        folder.mkdir(exist_ok=True)
        cells = self.pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", TESTBENCH,
             "-o", str(folder / "activity.vvp"), str(cells / "primitives.v"),
             str(cells / "sky130_fd_sc_hd.v"), str(self.results / "6_final.v"),
             str(self.folder / f"{TESTBENCH}.sv")],
            folder / "compile.log", SESSION_SECONDS, env=flow_environment())
        for window in WINDOWS:
            text = run(["vvp", "-n", str(folder / "activity.vvp"), f"+window={window}"],
                       folder / f"{window}.log", SESSION_SECONDS, cwd=folder)
            if "activity: error" in text or f"activity: {window} of" not in text:
                raise FigureError(f"the gate-level {window} window failed, see {folder / window}.log")
            if not (folder / f"{window}.vcd").is_file():
                raise FigureError(f"the gate-level {window} window wrote no VCD")
        return True

    def power(self, window):
        typical = self.pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
        vcd = self.folder / "activity" / f"{window}.vcd"
        body = [
            f"read_vcd -scope {TESTBENCH}/dut {vcd}",
            "report_activity_annotation",
            "report_power -digits 6",
        ]
        text = self.session(f"power_{window}", [typical], body)
        parse_annotation(text)
        return current_ua(parse_total_power(text))

    def route(self):
        report = self.reports / "5_route_drc.rpt"
        metrics = self.logs / "5_2_route.json"
        for path in (report, metrics):
            if not path.is_file():
                raise FigureError(f"no {path.name} from detailed route")
        return route_violations(report.read_text(), metrics.read_text())


def measure(folder, flow):
    this = Run(folder)
    figures = {}
    errors = []
    try:
        if flow:
            this.flow()
        this.variables()
    except (FigureError, OSError) as error:
        return figures, [str(error)]

    def attempt(action, *arguments):
        try:
            return action(*arguments)
        except (FigureError, OSError) as error:
            errors.append(str(error))
            return None

    figures["route_violations"] = attempt(this.route)

    # at most CORES tools at once
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        timing = {corner: pool.submit(attempt, this.time_corner, corner) for corner in this.corners}
        simulated = pool.submit(attempt, this.simulate)
        currents = {}
        if simulated.result():
            currents = {window: pool.submit(attempt, this.power, window) for window in WINDOWS}
        timed = {corner: future.result() for corner, future in timing.items()}
        currents = {window: future.result() for window, future in currents.items()}

    if all(timed.values()):
        for figure, key in (("setup_slack_ns", "setup"), ("hold_slack_ns", "hold")):
            figures[figure], figures[f"{figure}_corner"] = worst_of(
                {corner: values[key] for corner, values in timed.items()})
        figures["derate_pct"] = min(values["derate"] for values in timed.values())
    figures["logic_current_ua"] = currents.get("read")
    figures["idle_current_ua"] = currents.get("idle")
    return {name: value for name, value in figures.items() if value is not None}, errors


def main():
    parser = argparse.ArgumentParser(description=f"Run {DESIGN} through the stock flow and print its figures.")
    parser.add_argument("folder", help="run folder holding config.mk, the SDC, the RTL and the testbench")
    parser.add_argument("--figures-only", action="store_true",
                        help="time and measure an earlier run of the flow in the folder")
    arguments = parser.parse_args()

    figures, errors = measure(arguments.folder, not arguments.figures_only)
    formats = {
        "setup_slack_ns": "{:.3f}", "hold_slack_ns": "{:.3f}", "route_violations": "{:d}",
        "derate_pct": "{:.2f}", "logic_current_ua": "{:.3f}", "idle_current_ua": "{:.3f}",
    }
    for name, form in formats.items():
        if name in figures:
            print(f"{name} = {form.format(figures[name])}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if f"{name}_corner" in figures:
            print(f"note: {name} binds at the {figures[name + '_corner']} corner", file=sys.stderr)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    missing = [name for name in formats if name not in figures]
    if missing or errors:
        print(f"error: no value for {', '.join(missing) or 'some figures'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
