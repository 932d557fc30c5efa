import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_run", ROOT / "benches" / "model" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


# Blocks of a column with 20 fF units at 1 V: CL = 16 x 21 + 320 + 4 + 20 = 680 fF, REF alike,
# and 0.5 fF of coupling a cell, 1 fF in the DAC: 9 fF in all
def known_blocks(vddr=1.0, dv=0.05):
    unit = 20e-15
    return {
        "array_charge": {"plate_charge": 16 * unit * vddr, "line_charge": -16 * 21e-15 * dv,
                         "coupling_charge": 16 * 0.5e-15 * dv, "ref_line_charge": -16 * 21e-15 * dv},
        "dac_charge": {
            "bit3_charge": -8 * unit * vddr, "bit2_charge": -4 * unit * vddr,
            "bit1_charge": -2 * unit * vddr, "bit0_charge": -unit * vddr,
            "half_charge": -0.5 * unit * vddr, "line_charge": -320e-15 * dv, "coupling_charge": 1e-15 * dv,
            "ref_line_charge": -320e-15 * dv, "ref_plate_charge": 310e-15 * dv,
        },
        "line_load": {"switch_cl_charge": -4e-15 * dv, "switch_ref_charge": -4e-15 * dv,
                      "comp_cl_charge": -20e-15 * dv, "comp_ref_charge": -20e-15 * dv,
                      "switch_coupling_charge": -1e-20 * dv, "comp_coupling_charge": 0.0},
        "comp_delay": {"rise_delay": 1.2e-9, "fall_delay": 1.5e-9},
    }


def test_parameters_known_answer():
    parameters = run.model_parameters(known_blocks(), vddr=1.0)
    assert parameters["UNIT_CAP"] == pytest.approx(20e-15)
    assert parameters["DAC_BIT3_CAP"] == pytest.approx(160e-15)
    assert parameters["DAC_HALF_CAP"] == pytest.approx(10e-15)
    assert parameters["CL_CAP"] == pytest.approx(680e-15)
    assert parameters["REF_CAP"] == pytest.approx(680e-15)
    assert parameters["REF_PLATE_CAP"] == pytest.approx(310e-15)
    assert parameters["LINE_COUPLING_CAP"] == pytest.approx(9e-15)
    assert parameters["DELAY"] == pytest.approx(1.5)
    assert parameters["VMID"] == pytest.approx(0.5)


def test_swapped_charge_sign_fails():
    blocks = known_blocks()
    blocks["array_charge"]["plate_charge"] *= -1
    with pytest.raises(run.BenchError):
        run.model_parameters(blocks, vddr=1.0)


def test_negative_coupling_fails():
    blocks = known_blocks()
    blocks["dac_charge"]["coupling_charge"] = -1e-15 * 0.05
    with pytest.raises(run.BenchError, match="DAC"):
        run.model_parameters(blocks, vddr=1.0)


def test_step_error_known_answer():
    transistor = [-310 + 20 * k for k in range(17)]
    model = [-320 + 21 * k for k in range(17)]
    worst, mean, _, _ = run.step_errors(model, transistor)
    assert worst == pytest.approx(5.0)
    assert mean == pytest.approx(5.0)

    # one step of twice the size is the worst, and the mean sees it sixteen times less
    bent = transistor[:9] + [level + 20 for level in transistor[9:]]
    worst, mean, _, _ = run.step_errors(transistor, bent)
    assert worst == pytest.approx(50.0)
    assert mean == pytest.approx(100 * 20 / (16 * 20 + 20))


def test_falling_levels_fail():
    with pytest.raises(run.BenchError):
        run.step_errors([20 * k for k in range(17)], [-20 * k for k in range(17)])


def test_missing_level_fails():
    with pytest.raises(run.BenchError):
        run.step_errors([20 * k for k in range(16)], [20 * k for k in range(17)])


def test_read_measures_known_answer():
    values = run.read_measures((CASES / "model_dac_charge.log").read_text(), run.DECKS["dac_charge"])
    assert values["bit3_charge"] == pytest.approx(-1.6e-13)
    assert values["ref_plate_charge"] == pytest.approx(1.55e-14)


def test_failed_measure_fails():
    text = (CASES / "model_dac_charge.log").read_text().replace("-4.00000e-14 from", "failed")
    with pytest.raises(run.BenchError, match="bit1_charge"):
        run.read_measures(text, run.DECKS["dac_charge"])


def test_missing_measure_fails():
    lines = (CASES / "model_dac_charge.log").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("half_charge"))
    with pytest.raises(run.BenchError, match="half_charge"):
        run.read_measures(text, run.DECKS["dac_charge"])


def test_model_levels_known_answer(tmp_path):
    # 20 fF over 800 fF at 0.8 V is a 20 mV step, and the DAC's 15.5 units put count 0 at -310 mV
    parameters = run.model_parameters(known_blocks(vddr=0.8), vddr=0.8)
    parameters["CL_CAP"] = 800e-15
    parameters["LINE_COUPLING_CAP"] = 0.0
    levels = run.run_model(tmp_path, parameters)
    assert levels[0] == pytest.approx(-310.0, abs=1e-3)
    assert levels[16] == pytest.approx(10.0, abs=1e-3)
    assert run.steps(levels) == pytest.approx([20.0] * 16, abs=1e-3)


def test_coupling_shrinks_the_step(tmp_path):
    # Both lines at 800 fF, each holding the 8 fF between them once: a count moves the
    # difference by 20 fF x 0.8 V / (800 + 8) fF, 19.8 mV
    parameters = run.model_parameters(known_blocks(vddr=0.8), vddr=0.8)
    parameters.update(CL_CAP=800e-15, REF_CAP=800e-15, LINE_COUPLING_CAP=8e-15)
    levels = run.run_model(tmp_path, parameters)
    step = 20e-15 * 0.8 / (800e-15 + 8e-15) * 1e3
    assert run.steps(levels) == pytest.approx([step] * 16, abs=1e-3)


def test_bench_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run.main() != 0


def test_store_names_follow_the_drawn_array():
    deck = [".ic v(xcol.xarray.xcell3.q)={vddr} v(xcol.xarray.xcell3.qb)=0", "xcol a b column"]
    extracted = ".subckt array wl0\nX1 vss xcell3_qb xcell3_q vss sg13_lv_nmos w=0.3u l=0.13u\n.ends\n"
    schematic = ".subckt array wl0\nxcell3 wl3 bl blb a3 cl ref vddc vss bitcell\n.ends\n"
    assert run.store_names(deck, extracted)[0] == ".ic v(xcol.xarray.xcell3_q)={vddr} v(xcol.xarray.xcell3_qb)=0"
    assert run.store_names(deck, schematic) == deck


def test_store_names_follow_the_drawn_column():
    deck = [".ic v(xcol.xarray.xcell3.q)={vddr} v(xcol.xarray.xcell3.qb)=0"]
    column = ".subckt column act0\nX7 xarray_xcell3_q xarray_xcell3_qb vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    assert run.store_names(deck, column)[0] == ".ic v(xcol.xarray_xcell3_q)={vddr} v(xcol.xarray_xcell3_qb)=0"
    assert run.drawn_column(column)
    assert not run.drawn_column(".subckt array wl0\n.ends\n")


@pytest.mark.parametrize("cell, dac", [(20.3e-15, 20.0e-15), (20.0e-15, 20.3e-15)])
def test_unit_ratio_error_known_answer(cell, dac):
    parameters = {"UNIT_CAP": cell, "DAC_BIT3_CAP": 8 * dac, "DAC_BIT2_CAP": 4 * dac,
                  "DAC_BIT1_CAP": 2 * dac, "DAC_BIT0_CAP": dac}
    assert run.unit_ratio_error(parameters) == pytest.approx(100 * abs(cell / dac - 1))
