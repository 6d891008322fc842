#!/usr/bin/env python3
"""Ratioed sizing of the 6T bitcell from ngspice device sweeps at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvore.waveform import WrdataError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# the kit from PDK_ROOT, as signoff finds it
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ROOT / "signoff" / "elvore.limits.toml"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# candidate sizes (W, L) in um
ACCESS = [(0.55, 0.18), (0.5, 0.18), (0.42, 0.18)]
PULL_DOWN = [(width, 0.15) for width in (0.42, 0.5, 0.55, 0.64, 0.74, 0.84, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.8, 2.0)]
PULL_UP = [(0.42, length) for length in (0.25, 0.3, 0.35, 0.4, 0.5)]

SIGMAS = 3
# The 3-sigma bump must stay this far below the trip point, V. The largest square
# takes a little over half of that gap, so we ask for twice the read SNM limit. A
# 0.1 V gap chose a 0.5 um pull-down whose worst of 100 sf samples read 91 mV.
READ_MARGIN = 0.2
WRITE_TRIP_MIN = 0.3  # V(BL) at the flip, V: the write-trip limit
BODY_PHI = 0.8  # surface potential term 2 phi_F, V


class SimulationError(RuntimeError):
    pass


def sigma_vt(kind, width, length):
    """Threshold mismatch sigma in V for one device, from the kit's formula."""
    area = width * length
    if kind == "n":
        geometry = (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / area + 0.999)
        return 3.356e-3 / math.sqrt(area) * geometry
    return 5.856e-3 / math.sqrt(area)


def corner_conditions(corner):
    table = tomllib.loads(CORNERS.read_text())
    for entry in table["corner"]:
        if entry["name"] == corner:
            return entry["process"], entry["vdd"], entry["temp"]
    raise SystemExit(f"no corner {corner} in {CORNERS}")


def device_line(name, kind, drain, gate, source, body, width, length):
    model = NFET if kind == "n" else PFET
    return (f"x{name} {drain} {gate} {source} {body} {model} W={width} L={length} "
            f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def run_ngspice(deck, folder):
    """Run a deck in its folder; any error or missing output is fatal."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I) or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder}: {bad[:2] or done.returncode}")
    return log


def read_columns(path, count):
    """The y columns of a wrdata file of count vectors, and the shared x."""
    try:
        return read_wrdata(path, count)
    except WrdataError as error:
        raise SimulationError(str(error)) from None


# ---- device sweeps ----------------------------------------------------------------------

@dataclass
class Device:
    """Alpha-power law fitted to one device's sweeps: Idsat = k (Vgs - Vt)^alpha (1 + lam (Vds - Vdd))."""
    kind: str
    width: float
    length: float
    vt: float
    gamma: float
    k: float
    alpha: float
    vdsat_factor: float
    lam: float
    supply: float

    def current(self, vgs, vds, vsb=0.0, shift=0.0):
        """Drain current magnitude in A; shift raises the threshold magnitude by that many volts."""
        vt = self.vt + self.gamma * (math.sqrt(BODY_PHI + max(vsb, 0.0)) - math.sqrt(BODY_PHI)) + shift
        overdrive = vgs - vt
        if overdrive <= 0 or vds <= 0:
            return 0.0
        saturated = self.k * overdrive ** self.alpha * (1 + self.lam * (vds - self.supply))
        vdsat = self.vdsat_factor * overdrive ** (self.alpha / 2)
        if vds >= vdsat:
            return saturated
        share = vds / vdsat
        return saturated * (2 - share) * share


def sweep_deck(section, supply, temp, devices):
    lines = [f"* bitcell device sweeps, {section}", f".lib {LIBRARY} {section}", f".temp {temp}",
             f"vg g 0 {supply}", f"vd d 0 {supply}", "vb b 0 0",
             "* pfets see the same sweeps with every voltage negated",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]
    for index, (kind, width, length) in enumerate(devices):
        drain, gate, body = ("d", "g", "b") if kind == "n" else ("dp", "gp", "bp")
        lines.append(f"vm{index} {drain} n{index} 0")
        lines.append(device_line(f"m{index}", kind, f"n{index}", gate, "0", body, width, length))
    meters = " ".join(f"i(vm{index})" for index in range(len(devices)))
    step = supply / 180
    lines += [".control", "set num_threads=1",
              f"dc vg 0 {supply} {step}", f"wrdata saturation.txt {meters}",
              "alter vd dc = 0.05",
              f"dc vg 0 {supply} {step}", f"wrdata linear.txt {meters}",
              "alter vb dc = -0.2",
              f"dc vg 0 {supply} {step}", f"wrdata body_200.txt {meters}",
              "alter vb dc = -0.4",
              f"dc vg 0 {supply} {step}", f"wrdata body_400.txt {meters}",
              "alter vb dc = 0", f"alter vg dc = {supply}",
              f"dc vd 0 {supply} {step}", f"wrdata output.txt {meters}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def threshold(vgs, current, vds):
    """Extrapolated threshold at the point of largest transconductance."""
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    return vgs[peak] - current[peak] / gm[peak] - vds / 2


def fit_device(kind, width, length, supply, vgs, saturation, linear, body_200, body_400, vds, output):
    vt = threshold(vgs, linear, 0.05)
    shifts = np.array([0.0, threshold(vgs, body_200, 0.05) - vt, threshold(vgs, body_400, 0.05) - vt])
    root = np.sqrt(BODY_PHI + np.array([0.0, 0.2, 0.4])) - math.sqrt(BODY_PHI)
    gamma = float(np.dot(root, shifts) / np.dot(root, root))

    strong = vgs > vt + 0.25
    alpha, log_k = np.polyfit(np.log(vgs[strong] - vt), np.log(saturation[strong]), 1)
    k = math.exp(log_k)

    upper = vds > 0.6 * supply
    lam = float(np.polyfit(vds[upper], output[upper], 1)[0] / output[-1])
    overdrive = supply - vt
    candidates = np.linspace(0.05, overdrive, 400)
    trial = Device(kind, width, length, vt, gamma, k, alpha, 1.0, lam, supply)
    errors = []
    for vdsat in candidates:
        trial.vdsat_factor = vdsat / overdrive ** (alpha / 2)
        model = np.array([trial.current(supply, v) for v in vds])
        errors.append(np.sum((model - output) ** 2))
    trial.vdsat_factor = candidates[int(np.argmin(errors))] / overdrive ** (alpha / 2)
    return trial


def characterise(section, supply, temp, folder):
    """Fitted devices {(kind, W, L): Device} at one corner."""
    devices = [("n", *size) for size in ACCESS + PULL_DOWN] + [("p", *size) for size in PULL_UP]
    run_ngspice(sweep_deck(section, supply, temp, devices), folder)
    vgs, saturation = read_columns(folder / "saturation.txt", len(devices))
    _, linear = read_columns(folder / "linear.txt", len(devices))
    _, body_200 = read_columns(folder / "body_200.txt", len(devices))
    _, body_400 = read_columns(folder / "body_400.txt", len(devices))
    vds, output = read_columns(folder / "output.txt", len(devices))
    fitted = {}
    for index, key in enumerate(devices):
        columns = [np.abs(table[:, index]) for table in (saturation, linear, body_200, body_400, output)]
        fitted[key] = fit_device(*key, supply, vgs, *columns[:4], vds, columns[4])
    return fitted


# ---- corner skew ------------------------------------------------------------------------

def idsat_deck(section):
    return "\n".join([f"* Idsat at W/L 1/0.15, 1.8 V, {section}", f".lib {LIBRARY} {section}", ".temp 27",
                      "vdn dn 0 1.8", "vdp dp 0 -1.8",
                      device_line("n", "n", "dn", "dn", "0", "0", 1.0, 0.15),
                      device_line("p", "p", "dp", "dp", "0", "0", 1.0, 0.15),
                      ".control", "set num_threads=1", "op",
                      "print abs(i(vdn)) abs(i(vdp))", ".endc", ".end", ""])


def idsat(section, folder):
    """(nfet, pfet) saturation current in A at W/L 1/0.15 um, 1.8 V, 27 C."""
    log = run_ngspice(idsat_deck(section), folder)
    found = re.findall(r"abs\(i\(vd([np])\)\)\s*=\s*(\S+)", log)
    if len(found) != 2:
        raise SimulationError(f"no Idsat in {folder}/deck.log")
    table = dict(found)
    return float(table["n"]), float(table["p"])


def speed(ratio):
    return "fast" if ratio > 1.02 else "slow" if ratio < 0.98 else "typical"


def skew(section, folder, pool=None):
    """(NMOS, PMOS) speed of a corner section against tt, read from Idsat."""
    if pool is None:
        with ThreadPoolExecutor(2) as own_pool:
            return skew(section, folder, own_pool)
    corner = pool.submit(idsat, section, folder / f"idsat_{section}")
    typical = pool.submit(idsat, "tt", folder / "idsat_tt")
    (n_corner, p_corner), (n_typical, p_typical) = corner.result(), typical.result()
    return speed(n_corner / n_typical), speed(p_corner / p_typical), (n_corner, p_corner, n_typical, p_typical)


# ---- ratio conditions ---------------------------------------------------------------------

def trip_point(pull_down, pull_up, supply, shift_down=0.0):
    """Switching point of one half's inverter, where its input and output meet."""
    def balance(level):
        return pull_down.current(level, level, shift=shift_down) - pull_up.current(supply - level, supply - level)
    return brentq(balance, 0.01, supply - 0.01)


def read_bump(access, pull_down, supply, shift_access=0.0, shift_down=0.0):
    """Level of the low node while the wordline is up and its bitline sits at VDD."""
    def balance(level):
        return (access.current(supply - level, supply - level, vsb=level, shift=shift_access)
                - pull_down.current(supply, level, shift=shift_down))
    return brentq(balance, 1e-4, supply / 2)


def write_trip(access, pull_up, trip, supply, shift_access=0.0):
    """V(BL) at which the access device pulls Q down to the other half's trip point."""
    def balance(bitline):
        return (access.current(supply - bitline, trip - bitline, vsb=bitline, shift=shift_access)
                - pull_up.current(supply, supply - trip))
    if balance(0.0) < 0:
        return 0.0
    return brentq(balance, 0.0, trip - 1e-4)


def evaluate(devices, access_size, down_size, up_size, supply):
    access, down, up = devices[("n", *access_size)], devices[("n", *down_size)], devices[("p", *up_size)]
    shift_access = SIGMAS * sigma_vt("n", *access_size)
    shift_down = SIGMAS * sigma_vt("n", *down_size)

    # read: strong access against a weak pull-down, the other half's pull-down strong
    bump = read_bump(access, down, supply, -shift_access, shift_down)
    trip = trip_point(down, up, supply, -shift_down)

    # write: weak access against the pull-up, the other half's pull-down strong
    write = write_trip(access, up, trip, supply, shift_access)
    return {"bump": bump, "trip": trip, "write": write,
            "read_ok": bump <= trip - READ_MARGIN, "write_ok": write >= WRITE_TRIP_MIN,
            "bump_nominal": read_bump(access, down, supply),
            "trip_nominal": trip_point(down, up, supply),
            "write_nominal": write_trip(access, up, trip_point(down, up, supply), supply)}


def choose(devices, supply):
    """Largest access, then the shortest pull-up and narrowest pull-down meeting both conditions."""
    for access_size in ACCESS:
        for up_size in PULL_UP:
            for down_size in PULL_DOWN:
                result = evaluate(devices, access_size, down_size, up_size, supply)
                if result["read_ok"] and result["write_ok"]:
                    return access_size, down_size, up_size, result
    raise SystemExit("no candidate meets both the read and the write condition")


# ---- check against the cell ---------------------------------------------------------------

def cell_text(access_size, down_size, up_size):
    lines = [".subckt bitcell BL BLB WL VDD VSS Q QB",
             device_line("M1", "n", "Q", "QB", "VSS", "VSS", *down_size),
             device_line("M2", "n", "QB", "Q", "VSS", "VSS", *down_size),
             device_line("M3", "p", "Q", "QB", "VDD", "VDD", *up_size),
             device_line("M4", "p", "QB", "Q", "VDD", "VDD", *up_size),
             device_line("M5", "n", "BL", "WL", "Q", "VSS", *access_size),
             device_line("M6", "n", "BLB", "WL", "QB", "VSS", *access_size),
             ".ends bitcell", ""]
    return "\n".join(lines)


def bump_deck(section, supply, temp):
    return "\n".join([f"* bitcell read bump, {section}", f".lib {LIBRARY} {section}", f".temp {temp}",
                      ".include bitcell_sized.spice",
                      f"vdd vdd 0 {supply}", "xcell vdd vdd vdd vdd 0 q qb bitcell",
                      f".nodeset v(q)=0 v(qb)={supply}",
                      ".control", "set num_threads=1", "op", "print v(q) v(qb)", ".endc", ".end", ""])


def simulated_bump(section, supply, temp, sizes, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bitcell_sized.spice").write_text(cell_text(*sizes))
    log = run_ngspice(bump_deck(section, supply, temp), folder)
    found = dict(re.findall(r"^v\((qb?)\)\s*=\s*(\S+)", log, re.M))
    if set(found) != {"q", "qb"}:
        raise SimulationError(f"no operating point in {folder}/deck.log")
    if float(found["qb"]) < 0.9 * supply:
        raise SimulationError("the cell flipped in its read operating point")
    return float(found["q"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt")
    corner = parser.parse_args().corner
    if not os.environ.get("PDK_ROOT"):
        print("size_bitcell: PDK_ROOT is not set; it names the folder that holds sky130A", file=sys.stderr)
        return 2
    section, supply, temp = corner_conditions(corner)
    folder = ROOT / "build" / "sizing" / corner

    try:
        with ThreadPoolExecutor(2) as pool:
            fitted = pool.submit(characterise, section, supply, temp, folder / "sweeps")
            n_speed, p_speed, currents = skew(section, folder, pool)
            devices = fitted.result()
        access_size, down_size, up_size, result = choose(devices, supply)
        bump = simulated_bump(section, supply, temp, (access_size, down_size, up_size), folder / "bump")
    except SimulationError as error:
        sys.exit(str(error))

    print(f"{corner}: section {section}, {supply} V, {temp} C, NMOS {n_speed} and PMOS {p_speed} against tt")
    print(f"idsat_n_ua = {currents[0] * 1e6:.1f}")
    print(f"idsat_p_ua = {currents[1] * 1e6:.1f}")
    print(f"idsat_n_tt_ua = {currents[2] * 1e6:.1f}")
    print(f"idsat_p_tt_ua = {currents[3] * 1e6:.1f}")
    for label, size in (("access", access_size), ("pull_down", down_size), ("pull_up", up_size)):
        kind = "p" if label == "pull_up" else "n"
        device = devices[(kind, *size)]
        print(f"{label}_w_um = {size[0]}")
        print(f"{label}_l_um = {size[1]}")
        print(f"{label}_vt_mv = {device.vt * 1e3:.1f}")
        print(f"{label}_alpha = {device.alpha:.3f}")
        print(f"{label}_sigma_vt_mv = {sigma_vt(kind, *size) * 1e3:.1f}")
    print(f"cell_ratio = {(down_size[0] / down_size[1]) / (access_size[0] / access_size[1]):.3f}")
    print(f"pull_up_ratio = {(up_size[0] / up_size[1]) / (access_size[0] / access_size[1]):.3f}")
    print(f"read_bump_3sigma_mv = {result['bump'] * 1e3:.1f}")
    print(f"trip_point_3sigma_mv = {result['trip'] * 1e3:.1f}")
    print(f"write_trip_3sigma_mv = {result['write'] * 1e3:.1f}")
    print(f"trip_point_predicted_mv = {result['trip_nominal'] * 1e3:.1f}")
    print(f"write_trip_predicted_mv = {result['write_nominal'] * 1e3:.1f}")
    print(f"read_bump_predicted_mv = {result['bump_nominal'] * 1e3:.1f}")
    print(f"read_bump_ngspice_mv = {bump * 1e3:.1f}")


if __name__ == "__main__":
    sys.exit(main())
