#!/usr/bin/env python3
"""Model bench: the column model against the transistors' compute-line step, one corner."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
MODEL = ROOT / "model" / "column_model.sv"
MODEL_BENCH = HERE / "model_step_tb.sv"
COLUMN = ROOT / "cells" / "column.spice"

# The step is judged at the 0.9 V mode's lowest supply, where it is smallest.
VDDR = 0.85
STEP_DV = 0.05
COUPLING_NOISE = 0.05e-15
COUNTS = 16

DECKS = {
    "array_charge": ["plate_charge", "line_charge", "coupling_charge", "ref_line_charge"],
    "dac_charge": ["bit3_charge", "bit2_charge", "bit1_charge", "bit0_charge", "half_charge",
                   "line_charge", "coupling_charge", "ref_line_charge", "ref_plate_charge"],
    "line_load": ["switch_cl_charge", "switch_ref_charge", "comp_cl_charge", "comp_ref_charge",
                  "switch_coupling_charge", "comp_coupling_charge"],
    "comp_delay": ["rise_delay", "fall_delay"],
    "line_step": [f"level_{k}" for k in range(COUNTS + 1)],
}

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def read_measures(text, names):
    """Values of the named ngspice measures in a batch log; every one must be a finite number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"measure {name} missing")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"measure {name} reads {found[name]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"measure {name} reads {value}")
        values[name] = value
    return values


def charge_to_cap(charge, swing, sign, what):
    # A charge of the wrong sign means the deck drove or probed the wrong node.
    if charge * sign <= 0:
        raise BenchError(f"{what}: charge {charge:g} C has the wrong sign")
    return abs(charge) / swing


def coupling_to_cap(charge, swing, what):
    # A held line takes up the charge that the stepped one couples over; a clearly negative
    # share means a deck probed the wrong line, while a few attofarads either way are noise.
    cap = charge / swing
    if cap < -COUPLING_NOISE:
        raise BenchError(f"{what}: coupling {cap:g} F is negative")
    return max(cap, 0.0)


def model_parameters(blocks, vddr=VDDR, dv=STEP_DV):
    """Model parameters in farads, volts and nanoseconds from the block measures."""
    array, dac, load, comp = blocks["array_charge"], blocks["dac_charge"], blocks["line_load"], blocks["comp_delay"]

    # plates that rise push charge into the held line, a held line stepped up draws it
    unit = charge_to_cap(array["plate_charge"], vddr, +1, "cell plates") / COUNTS
    array_line = charge_to_cap(array["line_charge"], dv, -1, "array on CL")
    array_ref = charge_to_cap(array["ref_line_charge"], dv, -1, "array on REF")
    bits = {b: charge_to_cap(dac[f"bit{b}_charge"], vddr, -1, f"DAC bit {b}") for b in range(4)}
    half = charge_to_cap(dac["half_charge"], vddr, -1, "DAC half unit")
    dac_line = charge_to_cap(dac["line_charge"], dv, -1, "DAC on CL")
    dac_ref = charge_to_cap(dac["ref_line_charge"], dv, -1, "DAC on REF")
    ref_plate = charge_to_cap(dac["ref_plate_charge"], dv, +1, "REF plates")
    switch_cl = charge_to_cap(load["switch_cl_charge"], dv, -1, "switch on CL")
    switch_ref = charge_to_cap(load["switch_ref_charge"], dv, -1, "switch on REF")
    comp_cl = charge_to_cap(load["comp_cl_charge"], dv, -1, "comparator on CL")
    comp_ref = charge_to_cap(load["comp_ref_charge"], dv, -1, "comparator on REF")

    # Each line's capacitance is taken with the other line held, so it holds the coupling once;
    # the model counts the coupling again as the lines move apart.
    coupling = (coupling_to_cap(array["coupling_charge"], dv, "array")
                + coupling_to_cap(dac["coupling_charge"], dv, "DAC")
                + coupling_to_cap(load["switch_coupling_charge"], dv, "switches")
                + coupling_to_cap(load["comp_coupling_charge"], dv, "comparator"))

    delay = max(comp["rise_delay"], comp["fall_delay"])
    if delay <= 0:
        raise BenchError(f"comparator delay {delay:g} s")

    return {
        "UNIT_CAP": unit,
        "DAC_BIT3_CAP": bits[3],
        "DAC_BIT2_CAP": bits[2],
        "DAC_BIT1_CAP": bits[1],
        "DAC_BIT0_CAP": bits[0],
        "DAC_HALF_CAP": half,
        "CL_CAP": array_line + dac_line + switch_cl + comp_cl,
        "REF_CAP": array_ref + dac_ref + switch_ref + comp_ref,
        "LINE_COUPLING_CAP": coupling,
        "REF_PLATE_CAP": ref_plate,
        "VDDR": vddr,
        "VMID": vddr / 2,
        "DELAY": delay * 1e9,
    }


def unit_ratio_error(parameters):
    """|cell unit / DAC unit - 1| in percent, the DAC unit being the mean of its fifteen whole units."""
    dac_unit = sum(parameters[f"DAC_BIT{b}_CAP"] for b in range(4)) / 15
    return 100 * abs(parameters["UNIT_CAP"] / dac_unit - 1)


def steps(levels):
    """Step per count from the levels of counts 0 to 16; each must be positive."""
    if len(levels) != COUNTS + 1:
        raise BenchError(f"{len(levels)} levels, expected {COUNTS + 1}")
    result = [levels[k + 1] - levels[k] for k in range(COUNTS)]
    for k, step in enumerate(result):
        if step <= 0:
            raise BenchError(f"step {k} to {k + 1} is {step:g}")
    return result


def step_errors(model_levels, transistor_levels):
    """Worst and mean-step error in percent of the transistor step."""
    model, transistor = steps(model_levels), steps(transistor_levels)
    worst = max(abs(m - t) / t for m, t in zip(model, transistor))
    model_mean, transistor_mean = sum(model) / COUNTS, sum(transistor) / COUNTS
    mean = abs(model_mean - transistor_mean) / transistor_mean
    return 100 * worst, 100 * mean, model, transistor


def spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]:
        lines.append(f"osdi {kit / (name + '.osdi')}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def store_names(lines, netlist):
    """Store nodes as the netlist names them.

    Magic's flat netlist of the drawn array has xcellN_q, and that of the drawn column xarray_xcellN_q.
    """
    if re.search(r"\bxarray_xcell\d+_q\b", netlist):
        return [re.sub(r"\.xarray\.(xcell\d+)\.(qb?)\)", r".xarray_\1_\2)", line) for line in lines]
    if re.search(r"\bxcell\d+_q\b", netlist):
        return [re.sub(r"\.(xcell\d+)\.(qb?)\)", r".\1_\2)", line) for line in lines]
    return lines


def drawn_column(netlist):
    """True when the netlist holds the extracted column, which then stands in for cells/column.spice."""
    return re.search(r"^\.subckt column\b", netlist, re.IGNORECASE | re.MULTILINE) is not None


def simulate(folder, name, header, netlist):
    title, *body = (HERE / f"{name}.sp").read_text().splitlines()
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    deck = folder / f"{name}.sp"
    text = Path(netlist).read_text()
    body = store_names(body, text)
    # The netlist holds the blocks as signed off, drawn ones extracted, and the whole column
    # once it is drawn; until then the column's wiring of them comes from the project.
    column = [] if drawn_column(text) else [f".include {COLUMN}"]
    deck.write_text("\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        *column,
        f".include {cells}",
        f".param vddr={VDDR}",
        *body,
    ]) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {run.returncode} (see {log})")
    if re.search(r"^\s*error\b", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice {name} reported an error (see {log})")
    return read_measures(text, DECKS[name])


def run_model(folder, parameters):
    lines = ["// Generated by benches/model/run.py from this run's block simulations"]
    for name, value in parameters.items():
        lines.append(f"localparam real {name} = {value:.9e};")
    (folder / "model_params.svh").write_text("\n".join(lines) + "\n")

    image = folder / "model_step.vvp"
    compile_log = folder / "model_compile.log"
    with open(compile_log, "w") as out:
        built = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "model_step_tb", "-o", str(image),
                                str(MODEL_BENCH), str(MODEL)], stdout=out, stderr=subprocess.STDOUT)
    if built.returncode != 0:
        raise BenchError(f"iverilog exited with {built.returncode} (see {compile_log})")

    log = folder / "model_step.log"
    with open(log, "w") as out:
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode} (see {log})")
    names = [f"level_{k}" for k in range(COUNTS + 1)] + ["decision_16"]
    values = read_measures(log.read_text(), names)
    if values["decision_16"] != 1:
        raise BenchError("model comparator read count 16 below the DAC's full scale")
    return [values[f"level_{k}"] for k in range(COUNTS + 1)]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        blocks = {name: simulate(folder, name, header, netlist) for name in DECKS}
        parameters = model_parameters(blocks)
        model_levels = run_model(folder, parameters)
        transistor_levels = [1e3 * blocks["line_step"][f"level_{k}"] for k in range(COUNTS + 1)]
        worst, mean, model, transistor = step_errors(model_levels, transistor_levels)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # Only figures go to stdout, since every "name = number" line there is judged.
    figures = {
        "step_error_pct": worst,
        "step_error_mean_pct": mean,
        "model_step_mv": sum(model) / COUNTS,
        "transistor_step_min_mv": min(transistor),
        "transistor_step_max_mv": max(transistor),
        "transistor_step_mean_mv": sum(transistor) / COUNTS,
        "unit_cap_ff": parameters["UNIT_CAP"] * 1e15,
        "dac_bit3_cap_ff": parameters["DAC_BIT3_CAP"] * 1e15,
        "dac_bit2_cap_ff": parameters["DAC_BIT2_CAP"] * 1e15,
        "dac_bit1_cap_ff": parameters["DAC_BIT1_CAP"] * 1e15,
        "dac_bit0_cap_ff": parameters["DAC_BIT0_CAP"] * 1e15,
        "dac_half_cap_ff": parameters["DAC_HALF_CAP"] * 1e15,
        "cl_cap_ff": parameters["CL_CAP"] * 1e15,
        "ref_cap_ff": parameters["REF_CAP"] * 1e15,
        "line_coupling_cap_ff": parameters["LINE_COUPLING_CAP"] * 1e15,
        "line_cap_difference_ff": (parameters["CL_CAP"] - parameters["REF_CAP"]) * 1e15,
        "line_cap_mismatch_pct": 100 * abs(parameters["CL_CAP"] - parameters["REF_CAP"]) / parameters["REF_CAP"],
        "unit_ratio_error_pct": unit_ratio_error(parameters),
        "ref_plate_cap_ff": parameters["REF_PLATE_CAP"] * 1e15,
        "comp_delay_ns": parameters["DELAY"],
        "vddr_v": parameters["VDDR"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
