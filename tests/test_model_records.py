import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_records", ROOT / "benches" / "model" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

OFFSET_RUN = (
    "comp_offset tt vdd_low=0.85 mismatch: difference=-0.004..0.005(sigma 0.00227), "
    "offset_mv=-4.1196..5.372(sigma 2.27), offset_high_mv=-3.6218..5.1217(sigma 1.89)\n"
)


def test_offset_sigmas_known_answer():
    sigmas = records.offset_sigmas(OFFSET_RUN)
    assert sigmas["0v9"] == pytest.approx(2.27e-3)
    assert sigmas["1v2"] == pytest.approx(1.89e-3)


@pytest.mark.parametrize("text", [
    OFFSET_RUN.replace("offset_high_mv=-3.6218..5.1217(sigma 1.89)", "offset_high_mv=failed"),
    OFFSET_RUN.replace("(sigma 2.27)", "(sigma nan)"),
    "",
])
def test_offset_sigmas_garbled_or_missing_fail(text):
    with pytest.raises(records.RecordError):
        records.offset_sigmas(text)


def test_model_figures_known_answer():
    figures = records.model_figures("model tt: step_error_pct=0.8253, unit_cap_ff=20.009\nrow ...\n", "tt")
    assert figures == {"step_error_pct": 0.8253, "unit_cap_ff": 20.009}
    with pytest.raises(records.RecordError):
        records.model_figures("model tt: unit_cap_ff=none\n", "tt")
    with pytest.raises(records.RecordError):
        records.model_figures("model ss_cold: unit_cap_ff=20\n", "tt")


def test_unit_sigmas_known_answer():
    # the kit's 1 % um over the root of the area: 3.6 x 3.6 um and 3.6 x 1.765 um
    unit, half = records.unit_sigmas()
    assert unit == pytest.approx(0.01 / 3.6)
    assert half == pytest.approx(0.01 / (3.6 * 1.765) ** 0.5)


def test_read_counts():
    text = "".join(f"count_{k} = {k % 2} errors in 6\n" for k in range(17)) + "records done\n"
    counts = records.read_counts(text)
    assert counts[3] == (1, 6) and counts[16] == (0, 6)
    with pytest.raises(records.RecordError):
        records.read_counts(text.replace("records done\n", ""))
    with pytest.raises(records.RecordError):
        records.read_counts(text.replace("count_9 = 1 errors in 6\n", ""))
