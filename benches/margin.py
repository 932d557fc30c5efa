"""Decision margin of a whole-column run: CL - REF at every rising comparator clock edge."""
import argparse
import sys

import numpy as np


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(names) < 2 or not rows:
        raise ValueError(f"{path}: no header or no data")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: a row has not {len(names)} columns")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: data not finite or time not increasing")
    return {name: data[:, column] for column, name in enumerate(names)}


def rising_edges(time, signal, level):
    """Times where the signal crosses level upwards, interpolated."""
    above = signal >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def decision_margins(table, clock, plus, minus, level):
    """CL - REF sampled at each rising clock edge."""
    time = table["time"]
    edges = rising_edges(time, table[clock], level)
    return edges, np.interp(edges, time, table[plus] - table[minus])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--level", type=float, help="clock threshold in volts (default: midway between its extremes)")
    parser.add_argument("--clock", default="v(cclk)")
    parser.add_argument("--plus", default="v(xcol.cl)")
    parser.add_argument("--minus", default="v(xcol.ref)")
    parser.add_argument("--rail", default="v(xcol.vddr)")
    args = parser.parse_args(argv)

    table = read_table(args.table)
    missing = [name for name in ("time", args.clock, args.plus, args.minus, args.rail) if name not in table]
    if missing:
        sys.exit(f"{args.table}: no column {', '.join(missing)}")
    level = args.level if args.level is not None else (table[args.clock].max() + table[args.clock].min()) / 2
    edges, margins = decision_margins(table, args.clock, args.plus, args.minus, level)
    if not len(edges):
        sys.exit(f"{args.table}: the comparator clock never rose through {level:.3f} V")

    rail = np.interp(edges, table["time"], table[args.rail])
    print(f"decisions = {len(edges)}")
    print(f"decision_margin_mv = {np.min(np.abs(margins)) * 1e3:.3f}")
    print(f"vddr_at_decision_min_v = {np.min(rail):.4f}")


if __name__ == "__main__":
    main()
