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

# trip search bracket, two trial values a case in each run, about 0.3 % at the end
LOW_OHM = 1e3
HIGH_OHM = 250e3
STEPS = 7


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


def search(decide, count, low=LOW_OHM, high=HIGH_OHM, steps=STEPS):
    # each step tries two values a case, a third and two thirds of the way on a log scale
    lows = [low] * count
    highs = [high] * count
    for _ in range(steps):
        trials = [[a * (b / a) ** (1 / 3), a * (b / a) ** (2 / 3)] for a, b in zip(lows, highs)]
        results = decide(trials)
        for k, ((first, second), (one, two)) in enumerate(zip(trials, results)):
            if two and not one:
                raise ValueError(f"case {k}: {second:.0f} Ohm reads 1 and {first:.0f} Ohm reads 0")
            if two:
                lows[k] = second
            elif one:
                lows[k], highs[k] = first, second
            else:
                highs[k] = first
    for a, b in zip(lows, highs):
        if a == low or b == high:
            raise ValueError("trip outside the search bracket")
    return [math.sqrt(a * b) for a, b in zip(lows, highs)]


def trip_error_pct(model_ohm, transistor_ohms):
    return max(abs(model_ohm - trip) / trip * 100.0 for trip in transistor_ohms)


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


def transistor_trips(simulator):
    runs = 0

    def decide(trials):
        nonlocal runs
        runs += 1
        (blank_low, blank_high), (programmed_low, programmed_high) = trials
        names = ["level_blank_low", "level_blank_high", "level_programmed_low", "level_programmed_high"]
        values = simulator.run("trip.sp", f"trip_{runs:02d}", names,
                               R_BLANK_LOW=f"{blank_low:.1f}", R_BLANK_HIGH=f"{blank_high:.1f}",
                               R_PROGRAMMED_LOW=f"{programmed_low:.1f}", R_PROGRAMMED_HIGH=f"{programmed_high:.1f}")
        bits = [decision(values[name]) for name in names]
        return [bits[0:2], bits[2:4]]

    return search(decide, 2)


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulator = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block parameters
    path = simulator.run("read_path.sp", "read_path", ["v_bl_mv", "i_ref_ua", "mirror_ratio", "r_access_ohm",
                                                       "c_sn_ff", "t_latch_ns", "t_wordline_ns"])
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
        "T_BIAS": bias["t_bias_us"] * 1e-6,
        "V_POR": por["por_trip_v"],
        "T_POR": por["por_delay_us"] * 1e-6,
    }
    model = model_run(folder, parameters)
    for name, value in model.items():
        print(f"{name} = {value:.6g}")

    # the transistor slice at the shipped timing
    after_blank, after_programmed = transistor_trips(simulator)
    print(f"transistor_trip_blank_kohm = {after_blank / 1e3:.6g}")
    print(f"transistor_trip_programmed_kohm = {after_programmed / 1e3:.6g}")
    error = trip_error_pct(model["trip_kohm"] * 1e3, [after_blank, after_programmed])
    print(f"trip_error_pct = {error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError, subprocess.SubprocessError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
