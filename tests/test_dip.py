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


# one grid run and one run beside the trip
@pytest.mark.parametrize("depth_mv", [400, 830])
def test_a_missing_run_fails(runs, depth_mv):
    (runs / f"dip_100us_{depth_mv}mv.txt").unlink()
    with pytest.raises(ValueError, match=f"{depth_mv} mV"):
        dip_figures(runs)


# Without the run at 850 mV the bisection would have stopped 50 mV short
def test_a_bisection_short_of_10_mv_fails(runs):
    (runs / "dip_100us_850mv.txt").unlink()
    with pytest.raises(ValueError, match="no run at 880 mV, 890 mV"):
        dip_figures(runs)


def test_no_run_fails(runs):
    for path in runs.glob("dip_*.txt"):
        path.unlink()
    with pytest.raises(ValueError, match="no dip run"):
        dip_figures(runs)


@pytest.mark.parametrize("case, message", [("short_run.txt", "27 ms needed"),
                                           ("unsettled_run.txt", "never settles, recover_ms = 30")])
def test_a_bad_run_fails(runs, case, message):
    shutil.copy(CASES / case, runs / "dip_100us_600mv.txt")
    with pytest.raises(ValueError, match=message):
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
