import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def make(*arguments, **environment):
    env = dict(os.environ, **environment)
    return subprocess.run(["make", "-C", ROOT, "--no-print-directory", *arguments],
                          capture_output=True, text=True, env=env, timeout=60)


@pytest.mark.parametrize("arguments, message", [
    (["sim", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["psr", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["start", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["start", "VDD=2.5"], "outside 1.4 to 1.98 V"),
    (["sim", "VDD=2.5"], "outside 1.4 to 1.98 V"),
    (["sim", "VDD=1.3"], "outside 1.4 to 1.98 V"),
    (["psr", "CORNER=ff", "VDD=fast"], "outside 1.4 to 1.98 V"),
    (["sim", "MODE=nokit"], "unknown mode 'nokit'"),
    (["psr", "MODE=LTA"], "unknown mode 'LTA'"),
    (["pex", "MODE="], "unknown mode ''"),
])
def test_bad_arguments_stop_with_one_line(arguments, message):
    result = make(*arguments)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert result.stdout == ""


def test_missing_kit_stops():
    result = make("sim", PDK_ROOT="")
    assert result.returncode != 0
    assert "holds no sky130A kit" in result.stderr
    result = make("sim", PDK_ROOT="/nonexistent/nokit")
    assert result.returncode != 0
    assert "holds no sky130A kit" in result.stderr


def test_bad_temperature_stops_with_one_line():
    result = make("sim", "TEMP=cold")
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "outside -40 to 125 C" in lines[0]


def test_sim_from_an_empty_build_folder(tmp_path):
    # TEMP on the command line once reached iverilog as its temporary folder on a clean build.
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    result = subprocess.run(["make", "-C", str(tree), "--no-print-directory", "sim", "CORNER=ss", "VDD=1.5", "TEMP=-20"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    assert re.search(r"^decision ss_cold temp=-20(\.0)? vdd=1\.5: winner=7, time_us=[0-9.]+$", result.stdout, re.M)


def test_mode_picks_the_loser_take_all_bench():
    for goal, bench in (("sim", "decision_lta"), ("psr", "psr_lta"), ("pex", "decision_lta")):
        result = make("-n", goal, "MODE=lta")
        assert result.returncode == 0, result.stderr
        assert re.search(rf"^signoff sim signoff/wta\.toml {bench} --corner tt ", result.stdout, re.M)
    result = make("-n", "sim")
    assert re.search(r"^signoff sim signoff/wta\.toml decision --corner tt ", result.stdout, re.M)


def test_start_runs_both_modes_at_the_named_point():
    result = make("-n", "start", "CORNER=ss", "VDD=1.5", "TEMP=-20")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^signoff sim signoff/wta\.toml start --corner ss_cold --at vdd=1\.5 --at temp=-20$",
                     result.stdout, re.M)


def test_missing_flow_stops_with_one_line():
    for goal in ["flow", "check"]:
        result = make(goal, FLOW_HOME="/nonexistent/noflow")
        assert result.returncode != 0
        lines = result.stderr.strip().splitlines()
        assert len(lines) == 1 and "holds no ORFS flow" in lines[0]


def test_points_stay_out_of_check():
    result = make("-n", "points")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^python3 benches/points\.py run --out build/points$", result.stdout, re.M)
    result = make("-n", "check")
    assert result.returncode == 0, result.stderr
    assert "points.py" not in result.stdout
