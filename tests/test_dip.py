import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from swaref.dip import dip_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dip"


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "good", folder)
    return folder


def test_worst_recovery_and_its_depth(runs):
    figures = dip_figures(runs)
    assert figures["recover_ms"] == pytest.approx(12.0, abs=0.2)
    assert figures["recover_depth_v"] == pytest.approx(0.84)
    assert figures["trip_depth_v"] == pytest.approx(0.85)
    assert figures["vg_sag_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["hold_ms"] == pytest.approx(0.1)


def test_a_missing_grid_run_fails(runs):
    (runs / "dip_100us_400mv.txt").unlink()
    with pytest.raises(ValueError, match="400 mV"):
        dip_figures(runs)


def test_a_missing_run_beside_the_trip_fails(runs):
    (runs / "dip_100us_830mv.txt").unlink()
    with pytest.raises(ValueError, match="830 mV"):
        dip_figures(runs)


def test_no_bisection_fails(runs):
    for path in runs.glob("probe_*.txt"):
        path.unlink()
    with pytest.raises(ValueError, match="bisection"):
        dip_figures(runs)


def test_a_short_run_fails(runs):
    shutil.copy(CASES / "short_run.txt", runs / "dip_100us_600mv.txt")
    with pytest.raises(ValueError, match="27 ms needed"):
        dip_figures(runs)


def test_a_run_that_never_settles_fails_with_the_window(runs):
    shutil.copy(CASES / "unsettled_run.txt", runs / "dip_100us_600mv.txt")
    with pytest.raises(ValueError, match="never settles, recover_ms = 30"):
        dip_figures(runs)


def test_an_unparsed_run_fails(runs):
    (runs / "dip_100us_200mv.txt").write_text("0 1.8 0 0.2\n")
    with pytest.raises(Exception):
        dip_figures(runs)


def test_a_missing_plan_fails(runs):
    (runs / "plan.txt").unlink()
    with pytest.raises(ValueError, match="plan.txt"):
        dip_figures(runs)


def test_the_command_exits_non_zero_on_a_missing_run(runs):
    (runs / "dip_100us_1300mv.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "swaref.dip"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(runs)})
    assert done.returncode != 0
    assert "1300 mV" in done.stderr
    assert "recover_ms" not in done.stdout
