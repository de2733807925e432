"""nfet_01v8 and MIM tables"""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

from devtank import raw
from devtank.corners import ROOT, corner, corners
from devtank.spice import SimulationError, header, run

OUTPUT = ROOT / "build" / "tables"
WORK = OUTPUT / "work"
WORKERS = 3
FREQUENCY = 1e8

# Unit devices (um)
DEVICES = {"short": {"l": 0.15, "w": 4.0, "nf": 2}, "long": {"l": 0.5, "w": 10.0, "nf": 2}}
VARACTOR = {"l": 0.5, "w": 10.0, "nf": 2}
MIM_SIDES = (10.0, 30.0)


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


# Sweep grids (V)
STEP = 0.02
VGS = grid(0.0, 2.6, STEP)
VDS = grid(0.0, 2.6, STEP)
VSB = grid(0.0, 1.4, 0.1)
SATURATION_VDS = 0.9
SATURATION_VGS = grid(0.0, 2.6, 0.005)
CAP_VGS = grid(-1.0, 2.0, 0.1)
CAP_VDS = grid(0.0, 2.0, 0.1)
CAP_VSB = grid(0.0, 1.4, 0.35)
VARACTOR_VG = grid(0.0, 2.6, 0.02)
VARACTOR_VTUNE = grid(0.3, 1.7, 0.05)


def mos(name, drain, gate, source, body, device):
    w, nf = device["w"], device["nf"]
    area = 0.29 * w
    perimeter = 2 * (w + 0.29 * nf)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__nfet_01v8 l={device['l']:g} w={w:g} nf={nf} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def deck(title, each, lines, control, models=None):
    """A deck at a corner, or with the given model lines in place of the corner's."""
    return "\n".join([f"* {title}", models or header(each)] + lines + [".control", "set filetype=ascii"] + control
                     + [".endc", ".end", ""])


def fresh(folder, names):
    """Remove raw files of an earlier run so that a failed run cannot be read as a good one."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).unlink(missing_ok=True)


def plot(folder, name):
    return raw.read(folder / name)[-1]


def imaginary(found, name):
    return float(np.asarray(found[name])[0].imag)


# Drain current over Vgs, Vds and Vsb, and the saturation sweep
def currents(each, kind, folder):
    device = DEVICES[kind]
    names = ["saturation.raw"] + [f"current{k:02d}.raw" for k in range(len(VSB))]
    fresh(folder, names)
    gm = "@m.xdut.msky130_fd_pr__nfet_01v8[gm]"
    gds = "@m.xdut.msky130_fd_pr__nfet_01v8[gds]"
    lines = [mos("dut", "d", "g", "0", "b", device), "vd d 0 0", "vg g 0 0", "vb b 0 0"]
    control = [f"save i(vd) {gm} {gds}", f"alter vd dc={SATURATION_VDS:g}",
               f"dc vg 0 {VGS[-1]:g} {SATURATION_VGS[1]:g}", f"write saturation.raw i(vd) {gm} {gds}"]
    for k, vsb in enumerate(VSB):
        control += [f"alter vb dc={-vsb:g}", f"dc vd 0 {VDS[-1]:g} {STEP:g} vg 0 {VGS[-1]:g} {STEP:g}",
                    f"write current{k:02d}.raw i(vd)"]
    run(deck(f"nfet_01v8 drain current, l={device['l']:g}", each, lines, control), folder, "current")

    width = device["w"]
    saturation = plot(folder, "saturation.raw")
    if saturation.points != len(SATURATION_VGS):
        raise SimulationError(f"{folder}: {saturation.points} saturation points, expected {len(SATURATION_VGS)}")
    sat_id = -np.asarray(saturation["i(vd)"], dtype=float) / width
    sat_gm = np.asarray(saturation[gm], dtype=float) / width
    sat_gds = np.asarray(saturation[gds], dtype=float) / width
    table = []
    for name in names[1:]:
        found = plot(folder, name)
        if found.points != len(VGS) * len(VDS):
            raise SimulationError(f"{folder}/{name}: {found.points} points, expected {len(VGS) * len(VDS)}")
        table.append(-np.asarray(found["i(vd)"], dtype=float).reshape(len(VGS), len(VDS)) / width)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(sat_id > 0, sat_gm / sat_id, np.nan)
    return {f"{kind}_length": device["l"], f"{kind}_finger": width / device["nf"], f"{kind}_width": width,
            f"{kind}_vgs": VGS, f"{kind}_vds": VDS, f"{kind}_vsb": VSB, f"{kind}_id": np.stack(table),
            f"{kind}_sat_vds": SATURATION_VDS, f"{kind}_sat_vgs": SATURATION_VGS, f"{kind}_sat_id": sat_id,
            f"{kind}_sat_gm": sat_gm, f"{kind}_sat_gds": sat_gds, f"{kind}_gm_id": gm_id,
            f"{kind}_density": sat_id}


# Terminal capacitances from the AC current of a gate-driven and a drain-driven copy
def capacitances(each, kind, folder):
    device = DEVICES[kind]
    fresh(folder, ["capacitance.raw"])
    lines = [f"vb{k} b{k} 0 dc {-vsb:g}" for k, vsb in enumerate(CAP_VSB)]
    index = 0
    for k in range(len(CAP_VSB)):
        for vgs in CAP_VGS:
            for vds in CAP_VDS:
                lines += [mos(f"g{index}", f"dg{index}", f"gg{index}", "0", f"b{k}", device),
                          f"vgg{index} gg{index} 0 dc {vgs:g} ac 1", f"vgd{index} dg{index} 0 dc {vds:g}",
                          mos(f"d{index}", f"dd{index}", f"gd{index}", "0", f"b{k}", device),
                          f"vdg{index} gd{index} 0 dc {vgs:g}", f"vdd{index} dd{index} 0 dc {vds:g} ac 1"]
                index += 1
    control = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "write capacitance.raw"]
    run(deck(f"nfet_01v8 terminal capacitances, l={device['l']:g}", each, lines, control), folder, "capacitance")

    found = plot(folder, "capacitance.raw")
    scale = 2 * math.pi * FREQUENCY * device["w"]
    shape = (len(CAP_VSB), len(CAP_VGS), len(CAP_VDS))

    def table(source, sign):
        return sign * np.array([imaginary(found, f"i({source}{n})") for n in range(index)]).reshape(shape) / scale

    return {f"{kind}_cap_vgs": CAP_VGS, f"{kind}_cap_vds": CAP_VDS, f"{kind}_cap_vsb": CAP_VSB,
            f"{kind}_cgg": table("vgg", -1), f"{kind}_cdg": table("vgd", 1),
            f"{kind}_cdd": table("vdd", -1), f"{kind}_cgd": table("vdg", 1)}


# Varactor as wired (source and drain at vtune, body at vss) and two square MIMs
def varactor(each, folder, models=None):
    fresh(folder, ["varactor.raw"])
    lines = [f"vt{j} t{j} 0 dc {vtune:g}" for j, vtune in enumerate(VARACTOR_VTUNE)]
    index = 0
    for j in range(len(VARACTOR_VTUNE)):
        for vg in VARACTOR_VG:
            lines += [mos(f"v{index}", f"t{j}", f"g{index}", f"t{j}", "0", VARACTOR),
                      f"vg{index} g{index} 0 dc {vg:g} ac 1"]
            index += 1
    for k, side in enumerate(MIM_SIDES):
        lines += [f"xmim{k} m{k} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}", f"vm{k} m{k} 0 dc 0 ac 1"]
    control = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "write varactor.raw"]
    run(deck("nfet_01v8 varactor gate capacitance and MIM capacitors", each, lines, control, models), folder,
        "varactor")

    found = plot(folder, "varactor.raw")
    omega = 2 * math.pi * FREQUENCY
    gate = -np.array([imaginary(found, f"i(vg{n})") for n in range(index)])
    cgg = gate.reshape(len(VARACTOR_VTUNE), len(VARACTOR_VG)) / omega / VARACTOR["w"]

    # Fit C = area (side + bias)^2 to the two squares
    caps = np.array([-imaginary(found, f"i(vm{k})") / omega for k in range(len(MIM_SIDES))])
    ratio = math.sqrt(caps[1] / caps[0])
    bias = (MIM_SIDES[1] - ratio * MIM_SIDES[0]) / (ratio - 1)
    area = caps[0] / (MIM_SIDES[0] + bias) ** 2
    return {"varactor_length": VARACTOR["l"], "varactor_finger": VARACTOR["w"] / VARACTOR["nf"],
            "varactor_width": VARACTOR["w"], "varactor_vg": VARACTOR_VG, "varactor_vtune": VARACTOR_VTUNE,
            "varactor_cgg": cgg, "varactor_qg": cumulative_trapezoid(cgg, VARACTOR_VG, axis=1, initial=0.0),
            "mim_sizes": np.array(MIM_SIDES), "mim_caps": caps, "mim_area_cap": area, "mim_bias": bias}


JOBS = {"current_short": lambda each, folder: currents(each, "short", folder),
        "current_long": lambda each, folder: currents(each, "long", folder),
        "capacitance_short": lambda each, folder: capacitances(each, "short", folder),
        "capacitance_long": lambda each, folder: capacitances(each, "long", folder),
        "varactor": varactor}


def check(name, found):
    for key, value in found.items():
        value = np.asarray(value)
        if value.dtype.kind == "f" and key not in ("short_gm_id", "long_gm_id") and not np.all(np.isfinite(value)):
            raise SimulationError(f"{name}: {key} has values that are not finite")
    for kind in DEVICES:
        if not np.all(found[f"{kind}_id"][:, -1, -1] > 0):
            raise SimulationError(f"{name}: {kind} drain current is not positive at full bias")
        for key in ("cgg", "cgd", "cdg", "cdd"):
            if np.any(found[f"{kind}_{key}"] <= 0):
                raise SimulationError(f"{name}: {kind} {key} is not positive everywhere")
    if np.any(found["varactor_cgg"] <= 0) or not found["mim_area_cap"] > 0:
        raise SimulationError(f"{name}: varactor or MIM capacitance is not positive")


def write(each, parts, output):
    found = {"corner": each.name, "process": each.process, "vdd": each.vdd, "temp": each.temp,
             "res": each.res, "cap": each.cap}
    for part in parts:
        found.update(part)
    check(each.name, found)
    output.mkdir(parents=True, exist_ok=True)
    np.savez(output / f"{each.name}.npz", **{key: np.asarray(value) for key, value in found.items()})


def build(names, output=OUTPUT, work=WORK, workers=WORKERS):
    """Sweep every named corner with at most `workers` ngspice runs at once; return the failures."""
    chosen = [corner(name) for name in names]
    started = time.monotonic()
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(each.name, job): pool.submit(function, each, work / f"{each.name}_{job}")
                   for each in chosen for job, function in JOBS.items()}
        for each in chosen:
            parts = []
            for job in JOBS:
                try:
                    parts.append(futures[(each.name, job)].result())
                except (SimulationError, raw.RawError, KeyError, OSError) as error:
                    failures.append(f"{each.name} {job}: {error}")
            try:
                if len(parts) < len(JOBS):
                    raise SimulationError(f"{each.name}: {len(JOBS) - len(parts)} runs failed")
                write(each, parts, output)
            except SimulationError as error:
                failures.append(str(error))
                print(f"{each.name}: failed", flush=True)
                continue
            print(f"{each.name}: wrote {output / (each.name + '.npz')} ({time.monotonic() - started:.0f} s)",
                  flush=True)
    return failures


def main(argv=None):
    known = [each.name for each in corners()]
    parser = argparse.ArgumentParser(prog="python -m devtank.tables", description="Build nfet_01v8 and MIM tables.")
    parser.add_argument("--corner", nargs="+", choices=known, default=known)
    args = parser.parse_args(argv)
    failures = build(args.corner)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
