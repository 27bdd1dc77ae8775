# ---------------------------------------------------------------------------
# test_derive.py    a2, VREF and drift from synthetic VBE tables
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import derive  # noqa: E402

SCRIPT = ROOT / "model" / "derive.py"
CASES = ROOT / "tests" / "cases"

# ---------------------------------------------------------------------------
# synthetic VBE curves
# ---------------------------------------------------------------------------

# VBE1 = A1 + B1*x + C*x^2 and VBE2 = A2 + B2*x, with x = T - 42.5 C, so the
# curvature is left over at every a2 and the best a2 cancels the slope exactly.
A1, B1, C = 0.72, -1.9e-3, 1e-7
A2, B2 = 0.55, -3.1e-3
OFFSET_15 = -5e-3
SLOPE_23 = -2e-5

TEMP = np.arange(-40.0, 125.0 + 1e-9, 5.0)
X = TEMP - 42.5
X_27 = 27.0 - 42.5

# mean of x^2 over the 34 rows, 6.25*2*(17*33*35/3)/34
MEAN_X2 = 2406.25
# range of C*x^2 on the rows, the vertex falling between x = -2.5 and 2.5
RANGE_X2 = 82.5**2 - 2.5**2


def synthetic_columns():
    vbe1 = A1 + B1 * X + C * X**2
    vbe2 = A2 + B2 * X
    return [TEMP, vbe1, vbe2, vbe2 + OFFSET_15, vbe2 + SLOPE_23 * X]


def write_table(path, columns, header="temp-sweep v(e1) v(c2) v(c2_15) v(c2_23)"):
    lines = [header]
    for row in zip(*columns):
        lines.append("  ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def table_path(tmp_path):
    return write_table(tmp_path / "dev_vbe.txt", synthetic_columns())


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True,
                          text=True, env=env, timeout=60)


# ---------------------------------------------------------------------------
# arithmetic
# ---------------------------------------------------------------------------

def test_box_drift_of_two_points():
    assert derive.box_drift([1.0, 1.1]) == pytest.approx(0.1 / (1.05 * 165.0) * 1e6)


def test_optimum_and_design_point(table_path):
    figures = derive.derive(derive.read_table(str(table_path)))

    a2_best = -B1 / B2
    mean_best = A1 + a2_best * A2 + C * MEAN_X2
    assert figures["a2_opt"] == pytest.approx(a2_best, abs=1e-7)
    assert figures["drift_opt_ppm"] == pytest.approx(C * RANGE_X2 / (mean_best * 165.0) * 1e6,
                                                     rel=1e-5)
    assert figures["vref_opt_27"] == pytest.approx(A1 + a2_best * A2 + C * X_27**2, abs=1e-9)

    # at a2 = -0.6 the slope dominates the curvature, so VREF is monotonic
    slope = B1 - 0.6 * B2
    mean_design = A1 - 0.6 * A2 + C * MEAN_X2
    assert abs(slope) > 165.0 * C
    assert figures["drift_ppm"] == pytest.approx(abs(slope) / mean_design * 1e6, rel=1e-9)
    assert figures["vref_27"] == pytest.approx(A1 - 0.6 * A2 + slope * X_27 + C * X_27**2,
                                               abs=1e-9)


def test_sensitivity_columns(table_path):
    figures = derive.derive(derive.read_table(str(table_path)))

    slope = B1 - 0.6 * B2
    mean_design = A1 - 0.6 * A2 + C * MEAN_X2
    assert figures["drift_15na_ppm"] == pytest.approx(
        abs(slope) / (mean_design - 0.6 * OFFSET_15) * 1e6, rel=1e-9)
    assert figures["drift_23na_ppm"] == pytest.approx(
        abs(slope - 0.6 * SLOPE_23) / mean_design * 1e6, rel=1e-9)


def test_wider_sweep_is_cut_to_the_range(tmp_path):
    temp = np.arange(-50.0, 150.0 + 1e-9, 5.0)
    x = temp - 42.5
    vbe1 = A1 + B1 * x + C * x**2
    vbe2 = A2 + B2 * x
    path = write_table(tmp_path / "wide.txt", [temp, vbe1, vbe2, vbe2, vbe2])
    figures = derive.derive(derive.read_table(str(path)))
    assert figures["a2_opt"] == pytest.approx(-B1 / B2, abs=1e-7)


def test_value_at_is_exact_for_a_cubic():
    temp = np.arange(-40.0, 126.0, 5.0)
    values = 0.5 + 1e-3 * temp - 2e-6 * temp**2 + 3e-9 * temp**3
    assert derive.value_at(temp, values, 27.0) == pytest.approx(
        0.5 + 27e-3 - 2e-6 * 729 + 3e-9 * 19683, abs=1e-12)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def test_reads_signoff_dir(table_path):
    env = dict(os.environ, SIGNOFF_DIR=str(table_path.parent))
    result = run_script(env=env)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["a2_opt"]) == pytest.approx(-B1 / B2, abs=1e-5)
    assert set(figures) == {"a2_opt", "vref_opt_27", "drift_opt_ppm", "vref_27", "drift_ppm",
                            "drift_15na_ppm", "drift_23na_ppm"}


def test_missing_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_script(env=env)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_simulator_output_fails():
    result = run_script(str(CASES / "derive_garbled.txt"))
    assert result.returncode != 0
    assert "line 7" in result.stderr


def test_swapped_columns_fail(tmp_path):
    path = write_table(tmp_path / "swapped.txt", synthetic_columns(),
                       header="temp-sweep v(c2) v(e1) v(c2_15) v(c2_23)")
    with pytest.raises(derive.TableError, match="header"):
        derive.read_table(str(path))


@pytest.mark.parametrize("case, message", [
    ("short", "at least"),
    ("gap", "step"),
    ("cold_end", "does not cover"),
    ("hot_end", "does not cover"),
    ("ragged", "fields"),
    ("word", "not a number"),
    ("nan", "NaN"),
    ("empty", "empty"),
])
def test_bad_tables_fail(tmp_path, case, message):
    columns = synthetic_columns()
    rows = np.array(columns).T
    if case == "short":
        rows = rows[:3]
    elif case == "gap":
        rows = np.delete(rows, [10, 11, 12], axis=0)
    elif case == "cold_end":
        rows = rows[2:]
    elif case == "hot_end":
        rows = rows[:-1]
    elif case == "nan":
        rows[5, 2] = math.nan
    path = write_table(tmp_path / f"{case}.txt", list(rows.T))
    if case == "ragged":
        text = path.read_text().splitlines()
        text[7] = text[7].rsplit(maxsplit=1)[0]
        path.write_text("\n".join(text) + "\n")
    elif case == "word":
        path.write_text(path.read_text().replace("e-01", "e-0l", 1))
    elif case == "empty":
        path.write_text("")

    with pytest.raises(derive.TableError, match=message):
        derive.read_table(str(path))
    assert run_script(str(path)).returncode != 0
