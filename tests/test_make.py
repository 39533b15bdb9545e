import os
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
    (["sim", "VDD=2.5"], "outside 1.4 to 1.98 V"),
    (["sim", "VDD=1.3"], "outside 1.4 to 1.98 V"),
    (["psr", "CORNER=ff", "VDD=fast"], "outside 1.4 to 1.98 V"),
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
