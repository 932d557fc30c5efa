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


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def crossings(time, signal, level):
    return np.sort(np.concatenate([rising_edges(time, signal, level), falling_edges(time, signal, level)]))


def settling(edges, falls, changes):
    """Delay from each clock rise to the output change it caused, and the changes that came after the clock fell.

    A change counts for a decision up to one clock period after its rise, so a forced output
    in power-down, long after the last decision, is not taken for a late one.
    """
    delays, late = [], 0
    for index, rise in enumerate(edges):
        if not np.any(falls > rise):
            break
        fall = falls[falls > rise][0]
        end = min(edges[index + 1] if index + 1 < len(edges) else np.inf, 2 * fall - rise)
        inside = changes[(changes > rise) & (changes < end)]
        if len(inside):
            delays.append(inside[-1] - rise)
            late += int(np.any(inside > fall))
    return np.array(delays), late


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
    parser.add_argument("--output", default="v(dout)")
    args = parser.parse_args(argv)

    table = read_table(args.table)
    missing = [name for name in ("time", args.clock, args.plus, args.minus, args.rail, args.output) if name not in table]
    if missing:
        sys.exit(f"{args.table}: no column {', '.join(missing)}")
    level = args.level if args.level is not None else (table[args.clock].max() + table[args.clock].min()) / 2
    edges, margins = decision_margins(table, args.clock, args.plus, args.minus, level)
    if not len(edges):
        sys.exit(f"{args.table}: the comparator clock never rose through {level:.3f} V")

    rail = np.interp(edges, table["time"], table[args.rail])
    falls = falling_edges(table["time"], table[args.clock], level)
    output_level = (table[args.output].max() + table[args.output].min()) / 2
    delays, late = settling(edges, falls, crossings(table["time"], table[args.output], output_level))
    print(f"decisions = {len(edges)}")
    print(f"decision_margin_mv = {np.min(np.abs(margins)) * 1e3:.3f}")
    print(f"vddr_at_decision_min_v = {np.min(rail):.4f}")
    print(f"dout_late_decisions = {late}")
    if len(delays):
        print(f"dout_delay_max_ns = {np.max(delays) * 1e9:.3f}")


if __name__ == "__main__":
    main()
