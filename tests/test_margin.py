import numpy as np
import pytest

from benches import margin


def write_table(path, time, columns):
    columns = dict(columns)
    columns.setdefault("v(dout)", np.zeros_like(time))
    names = ["time", *columns]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(path, capsys, level=0.6):
    margin.main([str(path)] + (["--level", str(level)] if level else []))
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def clock(time, period=5e-9, high=1.2):
    return np.where((time % period) >= period / 2, high, 0.0)


def test_known_margin(tmp_path, capsys):
    time = np.linspace(0, 20e-9, 2001)
    cl = 0.6 + 0.030 * np.sin(2 * np.pi * time / 40e-9 + 0.3)
    ref = np.full_like(time, 0.6)
    write_table(tmp_path / "t.dat", time, {"v(cclk)": clock(time), "v(xcol.cl)": cl, "v(xcol.ref)": ref, "v(xcol.vddr)": np.full_like(time, 1.2)})
    found = run(tmp_path / "t.dat", capsys)
    edges = np.array([2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9])
    expected = np.min(np.abs(0.030 * np.sin(2 * np.pi * edges / 40e-9 + 0.3))) * 1e3
    assert int(found["decisions"]) == 4
    assert float(found["decision_margin_mv"]) == pytest.approx(expected, abs=0.05)


def test_sign_and_order_do_not_matter(tmp_path, capsys):
    # a negative margin counts by its size, whichever line is higher and wherever it falls
    time = np.linspace(0, 20e-9, 2001)
    small_first = np.where(time < 10e-9, -0.004, 0.012)
    small_last = np.where(time < 10e-9, 0.012, -0.004)
    for name, line in (("a", small_first), ("b", small_last)):
        write_table(tmp_path / name, time, {"v(cclk)": clock(time), "v(xcol.cl)": 0.5 + line, "v(xcol.ref)": np.full_like(time, 0.5), "v(xcol.vddr)": np.full_like(time, 1.0)})
        assert float(run(tmp_path / name, capsys)["decision_margin_mv"]) == pytest.approx(4.0, abs=1e-6)


def test_falling_edges_are_not_decisions(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 1001)
    cl = np.where(np.abs(time % 5e-9 - 2.5e-9) < 0.5e-9, 0.62, 0.601)
    write_table(tmp_path / "t.dat", time, {"v(cclk)": clock(time), "v(xcol.cl)": cl, "v(xcol.ref)": np.full_like(time, 0.6), "v(xcol.vddr)": np.full_like(time, 1.2)})
    assert float(run(tmp_path / "t.dat", capsys)["decision_margin_mv"]) == pytest.approx(20.0, abs=0.5)


def test_rail_minimum(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 1001)
    rail = 1.2 - 0.1 * (time > 6e-9)
    write_table(tmp_path / "t.dat", time, {"v(cclk)": clock(time), "v(xcol.cl)": np.full_like(time, 0.7), "v(xcol.ref)": np.full_like(time, 0.6), "v(xcol.vddr)": rail})
    assert float(run(tmp_path / "t.dat", capsys)["vddr_at_decision_min_v"]) == pytest.approx(1.1, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        margin.main([str(tmp_path / "none.dat"), "--level", "0.6"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("time v(cclk) v(xcol.cl) v(xcol.ref) v(xcol.vddr)\n0 0 0.6 0.6\n1e-9 oops 0.6 0.6 1.2\n")
    with pytest.raises(ValueError):
        margin.main([str(path), "--level", "0.6"])


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    write_table(tmp_path / "t.dat", time, {"v(cclk)": clock(time), "v(xcol.cl)": time})
    with pytest.raises(SystemExit):
        margin.main([str(tmp_path / "t.dat"), "--level", "0.6"])


def test_no_clock_edge_fails(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    flat = np.zeros_like(time)
    write_table(tmp_path / "t.dat", time, {"v(cclk)": flat, "v(xcol.cl)": flat, "v(xcol.ref)": flat, "v(xcol.vddr)": flat})
    with pytest.raises(SystemExit):
        margin.main([str(tmp_path / "t.dat"), "--level", "0.6"])


def test_default_level_is_midway(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 1001)
    cl = np.where(np.abs(time % 5e-9 - 2.5e-9) < 0.5e-9, 0.62, 0.601)
    write_table(tmp_path / "t.dat", time, {"v(cclk)": clock(time, high=0.9), "v(xcol.cl)": cl, "v(xcol.ref)": np.full_like(time, 0.6), "v(xcol.vddr)": np.full_like(time, 0.9)})
    found = run(tmp_path / "t.dat", capsys, level=None)
    assert int(found["decisions"]) == 2
    assert float(found["decision_margin_mv"]) == pytest.approx(20.0, abs=0.5)


# The clock rises at 2.5 and 7.5 ns and falls at 5 and 10 ns, and dout rises 1.2 ns after the
# first rise. It falls either 0.7 ns after the second rise, in time, or 3.0 ns after it, which
# is after the clock has fallen and so too late for the capture edge.
@pytest.mark.parametrize("dout_fall, delay_ns, late", [(8.2e-9, 1.2, 0), (10.5e-9, 3.0, 1)])
def test_output_delay_and_late_change(tmp_path, capsys, dout_fall, delay_ns, late):
    time = np.linspace(0, 12e-9, 12001)
    dout = np.where((time > 3.7e-9) & (time < dout_fall), 1.2, 0.0)
    write_table(tmp_path / "t.dat", time, {"v(cclk)": clock(time), "v(xcol.cl)": np.full_like(time, 0.7), "v(xcol.ref)": np.full_like(time, 0.6), "v(xcol.vddr)": np.full_like(time, 1.2), "v(dout)": dout})
    found = run(tmp_path / "t.dat", capsys)
    assert float(found["dout_delay_max_ns"]) == pytest.approx(delay_ns, abs=0.01)
    assert int(found["dout_late_decisions"]) == late


def test_change_long_after_last_decision_is_not_late(tmp_path, capsys):
    time = np.linspace(0, 40e-9, 40001)
    cclk = np.where((time > 2.5e-9) & (time < 5e-9), 1.2, 0.0)
    dout = np.where((time > 3.6e-9) & (time < 30e-9), 1.2, 0.0)
    write_table(tmp_path / "t.dat", time, {"v(cclk)": cclk, "v(xcol.cl)": np.full_like(time, 0.7), "v(xcol.ref)": np.full_like(time, 0.6), "v(xcol.vddr)": np.full_like(time, 1.2), "v(dout)": dout})
    found = run(tmp_path / "t.dat", capsys)
    assert int(found["dout_late_decisions"]) == 0
    assert float(found["dout_delay_max_ns"]) == pytest.approx(1.1, abs=0.01)
