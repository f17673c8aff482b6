"""Tests of the model bench's refusal of a ratio that does not lock."""
import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

from ingra.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "model_example.txt"
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)


class Setup:
    def __init__(self, folder):
        self.folder = Path(folder)


@pytest.fixture(scope="module")
def model():
    print("building the model")
    result = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return loop_bench.MODEL


def ring_scaled(path, factor):
    """The example file with every ring period scaled, written to path."""
    lines = []
    for line in EXAMPLE.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("ring_t0", "ring_unit"):
            line = " ".join([fields[0]] + [f"{float(value) * factor:.6g}" for value in fields[1:]])
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


# a model run that misses
def test_drift_to_a_ring_too_fast_to_lock_fails_the_bench(model, tmp_path):
    print("drift from the example file to a ring 1.5 times faster, with the bands calibrated before")
    faster = ring_scaled(tmp_path / "faster.txt", 1 / 1.5)
    found, folder = loop_bench.run_model(Setup(tmp_path), "model-example-faster", "drift", [EXAMPLE, faster])
    calibrated = loop_bench.locked_rows(found, folder, "drift_calibrate", "model-example-faster")
    assert len(calibrated) == 15
    with pytest.raises(MeasureError, match=r"model-example-faster: drift missed ratios 14, 15, .*28 \(ratio 14: "
                                           r"failed 0, lock nan s"):
        loop_bench.locked_rows(found, folder, "drift", "model-example-faster")
    rows = loop_bench.read_rows(folder / "drift.csv")
    assert all(row["missed"] == 1 and row["failed"] == 0 and math.isnan(row["vctrl_v"]) for row in rows)
    assert found["drift_missed_ratios"] == ",".join(str(ratio) for ratio in range(14, 29))
    assert found["drift_vctrl_low_v"] == "nan"


# tables written here
def write_table(folder, name, rows, header="ratio,band,dac,failed,missed,vctrl_v,lock_s,settle_s"):
    (folder / f"{name}.csv").write_text(header + "\n" + "\n".join(rows) + "\n")


def clean_rows():
    return [f"{ratio},5,16,0,0,0.35,2.0e-07,3.0e-07" for ratio in range(14, 29)]


def test_clean_table_passes_and_one_miss_is_named(tmp_path):
    figures = loop_bench.ModelFigures(calibrate_misses="0")
    write_table(tmp_path, "calibrate", clean_rows())
    assert len(loop_bench.locked_rows(figures, tmp_path, "calibrate", "run")) == 15
    rows = clean_rows()
    rows[3] = "17,5,16,0,1,nan,nan,3.0e-07"
    write_table(tmp_path, "calibrate", rows)
    with pytest.raises(MeasureError, match=r"run: calibrate missed ratio 17 \("):
        loop_bench.locked_rows(figures, tmp_path, "calibrate", "run")


def test_failed_ratio_or_miss_count_alone_fails(tmp_path):
    rows = clean_rows()
    rows[14] = "28,0,16,1,0,0.45,2.0e-07,3.0e-07"
    write_table(tmp_path, "drift", rows)
    with pytest.raises(MeasureError, match="ratio 28"):
        loop_bench.locked_rows(loop_bench.ModelFigures(drift_misses="0"), tmp_path, "drift", "run")
    write_table(tmp_path, "drift", clean_rows())
    with pytest.raises(MeasureError, match="1 misses"):
        loop_bench.locked_rows(loop_bench.ModelFigures(drift_misses="1"), tmp_path, "drift", "run")
    with pytest.raises(MeasureError):
        loop_bench.locked_rows(loop_bench.ModelFigures(), tmp_path, "drift", "run")


def test_table_without_the_missed_column_or_a_ratio_fails(tmp_path):
    figures = loop_bench.ModelFigures(calibrate_misses="0")
    write_table(tmp_path, "calibrate", [f"{ratio},5,16,0,0.35,2.0e-07,3.0e-07" for ratio in range(14, 29)],
                header="ratio,band,dac,failed,vctrl_v,lock_s,settle_s")
    with pytest.raises(MeasureError, match="missed column"):
        loop_bench.locked_rows(figures, tmp_path, "calibrate", "run")
    write_table(tmp_path, "calibrate", clean_rows()[:-1])
    with pytest.raises(MeasureError):
        loop_bench.locked_rows(figures, tmp_path, "calibrate", "run")
    with pytest.raises(MeasureError):
        loop_bench.locked_rows(figures, tmp_path, "missing", "run")


def test_change_that_does_not_relock_fails(tmp_path):
    header = "from,to,missed,lock_s,settle_s,relock_s"
    rows = ["28,14,0,2.0e-07,3.0e-07,3.0e-07", "14,15,0,1.0e-07,1.5e-07,1.5e-07"]
    write_table(tmp_path, "changes", rows, header)
    assert len(loop_bench.checked_changes(loop_bench.ModelFigures(change_misses="0"), tmp_path, "run")) == 2
    write_table(tmp_path, "changes", [rows[0], "14,15,1,nan,nan,nan"], header)
    with pytest.raises(MeasureError, match="first 14 to 15"):
        loop_bench.checked_changes(loop_bench.ModelFigures(change_misses="1"), tmp_path, "run")
    write_table(tmp_path, "changes", rows, header)
    with pytest.raises(MeasureError):
        loop_bench.checked_changes(loop_bench.ModelFigures(change_misses="2"), tmp_path, "run")
