#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# cell resistances a trip may take, and the search's end
LOW_OHM = 1e3
HIGH_OHM = 250e3
TOLERANCE_MV = 2.0
MAX_RUNS = 6
# the second run's trial, a step from the first that the line is drawn through
STEP = 1.1
# at least this far from its reference the latch must read the sense node's side
DECIDED_MV = 30.0


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("no value for " + ", ".join(missing))
    return found


def decision(level):
    if level > 0.8:
        return True
    if level < 0.2:
        return False
    raise ValueError(f"latch output at {level:.2f} of the supply, undecided")


def check_latch(dv_mv, level):
    # a programmed cell pulls the sense node under its reference and reads 1
    if abs(dv_mv) < DECIDED_MV:
        return
    if decision(level) != (dv_mv < 0):
        raise ValueError(f"the latch reads {int(decision(level))} with the sense node {dv_mv:+.1f} mV from its reference")


def balance(measure, starts, tolerance_mv=TOLERANCE_MV, max_runs=MAX_RUNS):
    # Resistance of each case at which the sense node meets its reference at
    # the strobe. measure takes one resistance a case and gives the sense node
    # minus its reference in mV, positive on the blank side. That difference
    # falls nearly in a straight line with the cell's conductance, so each run
    # after the second tries where the line through a case's last two points
    # crosses zero. The second run steps from the first towards the trip, and
    # a first trial already within the tolerance ends the search.
    trials = list(starts)
    history = [[] for _ in starts]
    for run in range(max_runs):
        if any(not LOW_OHM <= r <= HIGH_OHM for r in trials):
            raise ValueError("trip outside the search bracket")
        for k, dv in enumerate(measure(trials)):
            history[k].append((1.0 / trials[k], dv))
        if all(abs(points[-1][1]) < tolerance_mv for points in history):
            if run == 0:
                return trials
            return [1.0 / crossing(points) for points in history]
        if run == 0:
            trials = [r * STEP if points[0][1] < 0 else r / STEP for r, points in zip(trials, history)]
        else:
            trials = [1.0 / crossing(points) for points in history]
    raise ValueError(f"no balance within {tolerance_mv} mV after {max_runs} runs")


def crossing(points):
    (g1, dv1), (g2, dv2) = points[-2], points[-1]
    slope = (dv2 - dv1) / (g2 - g1)
    if not slope < 0:
        raise ValueError("the sense node does not fall as the cell conducts more")
    g = g2 - dv2 / slope
    if g <= 0:
        raise ValueError("trip outside the search bracket")
    return g


def trip_error_pct(model_ohm, transistor_ohms):
    return max(abs(model_ohm - trip) / trip * 100.0 for trip in transistor_ohms)


def neighbour_shift_pct(blank_neighbours_ohm, programmed_neighbours_ohm):
    return abs(programmed_neighbours_ohm - blank_neighbours_ohm) / blank_neighbours_ohm * 100.0


class Simulator:
    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.header = header
        self.cells = cells
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
            f"osdi '{ROOT / 'build' / 'antifuse.osdi'}'\n")

    def run(self, deck, name, names, **values):
        text = (DECKS / deck).read_text()
        text = text.replace("@HEADER@", self.header).replace("@CELLS@", self.cells)
        for key, value in values.items():
            text = text.replace(f"@{key}@", value)
        if re.search(r"@[A-Z_]+@", text):
            raise ValueError(f"{deck}: a placeholder is left")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True, timeout=1800)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
            raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
        return figures(result.stdout, names)


CASES = ["blank", "programmed", "neighbours_blank", "neighbours_programmed"]


def transistor_trips(simulator, start_ohm):
    # the four cases side by side in four cores, one trial value each a run
    runs = 0

    def measure(trials):
        nonlocal runs
        runs += 1
        names = [f"dv_{case}_mv" for case in CASES] + [f"level_{case}" for case in CASES]
        values = simulator.run("trip.sp", f"trip_{runs:02d}", names,
                               **{f"R_{case.upper()}": f"{r:.1f}" for case, r in zip(CASES, trials)})
        for case in CASES:
            check_latch(values[f"dv_{case}_mv"], values[f"level_{case}"])
        return [values[f"dv_{case}_mv"] for case in CASES]

    return balance(measure, [start_ohm] * len(CASES))


def model_run(folder, parameters):
    build = Path(folder) / "model.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "gibor_model_run", "-o", str(build)]
    for key, value in parameters.items():
        command.append(f"-Pgibor_model_run.{key}={value:.6g}")
    command += [str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"),
                str(ROOT / "rtl" / "gibor_seq.sv"), str(ROOT / "rtl" / "gibor_model.sv"),
                str(ROOT / "rtl" / "tb" / "gibor_model_run.sv")]
    subprocess.run(command, check=True, env=dict(os.environ, TMPDIR="/tmp"))
    result = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=600, check=True)
    (Path(folder) / "model.log").write_text(result.stdout)
    return figures(result.stdout, ["trip_kohm", "bit_errors", "unknown_bits", "t_wake_us", "por_pulse_us"])


def main(arguments):
    # --model-only stops after the model's own figures, for a bench that a
    # fault on the reference reruns at every corner
    model_only = arguments == ["--model-only"]
    if arguments and not model_only:
        raise ValueError("unknown arguments: " + " ".join(arguments))
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulator = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block parameters
    path = simulator.run("read_path.sp", "read_path", ["v_bl_mv", "i_ref_ua", "mirror_ratio", "r_access_ohm",
                                                       "c_sn_ff", "t_latch_ns", "t_wordline_ns",
                                                       "t_strobe_ns", "t_gap_ns"])
    bias = simulator.run("bias.sp", "bias", ["t_bias_us"])
    por = simulator.run("por.sp", "por", ["por_trip_v", "por_delay_us"])
    for values in (path, bias, por):
        for name, value in values.items():
            print(f"{name} = {value:.6g}")

    # the model at these parameters
    parameters = {
        "VDD": vdd,
        "V_BL": path["v_bl_mv"] * 1e-3,
        "I_REF": path["i_ref_ua"] * 1e-6,
        "R_ACC": path["r_access_ohm"],
        "MIRROR_RATIO": path["mirror_ratio"],
        "C_SN": path["c_sn_ff"] * 1e-15,
        "T_LATCH": path["t_latch_ns"] * 1e-9,
        "T_WORDLINE": path["t_wordline_ns"] * 1e-9,
        "T_STROBE": path["t_strobe_ns"] * 1e-9,
        "T_GAP": path["t_gap_ns"] * 1e-9,
        "T_BIAS": bias["t_bias_us"] * 1e-6,
        "V_POR": por["por_trip_v"],
        "T_POR": por["por_delay_us"] * 1e-6,
    }
    model = model_run(folder, parameters)
    for name, value in model.items():
        print(f"{name} = {value:.6g}")

    # the transistor slice at the shipped timing, from the model's trip
    if model_only:
        return

    # in a checkerboard row, and with every neighbour blank or programmed
    trips = transistor_trips(simulator, model["trip_kohm"] * 1e3)
    after_blank, after_programmed, neighbours_blank, neighbours_programmed = trips
    print(f"transistor_trip_blank_kohm = {after_blank / 1e3:.6g}")
    print(f"transistor_trip_programmed_kohm = {after_programmed / 1e3:.6g}")
    print(f"transistor_trip_neighbours_blank_kohm = {neighbours_blank / 1e3:.6g}")
    print(f"transistor_trip_neighbours_programmed_kohm = {neighbours_programmed / 1e3:.6g}")
    error = trip_error_pct(model["trip_kohm"] * 1e3, [after_blank, after_programmed])
    print(f"trip_error_pct = {error:.4g}")
    print(f"neighbour_shift_pct = {neighbour_shift_pct(neighbours_blank, neighbours_programmed):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (KeyError, ValueError, RuntimeError, OSError, subprocess.SubprocessError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
