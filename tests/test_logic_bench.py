import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402


def bench(tmp_path, body):
    source = tmp_path / "probe.sv"
    source.write_text(f"module probe;\n    initial begin\n{body}\n    end\nendmodule\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return str(source), str(folder)


def test_failure_count_is_read(tmp_path, capsys):
    source, folder = bench(tmp_path, '        $display("FAIL at 1.000 us: word");\n'
                                     '        $display("probe: 3 failures");\n        $finish;')
    assert logic.run_bench("probe", [source], [], [], folder) == 3
    assert "FAIL at 1.000 us: word" in capsys.readouterr().out


@pytest.mark.parametrize("body", [
    '        $display("probe: no count");\n        $finish;',
    '        $display("probe: 0 failures");\n        $display("probe: 0 failures");\n        $finish;',
])
def test_missing_or_doubled_count_fails(tmp_path, body):
    source, folder = bench(tmp_path, body)
    with pytest.raises(SystemExit) as stopped:
        logic.run_bench("probe", [source], [], [], folder)
    assert stopped.value.code != 0


def test_compile_error_fails(tmp_path):
    source, folder = bench(tmp_path, "        this is not a statement;")
    with pytest.raises(SystemExit) as stopped:
        logic.run_bench("probe", [source], [], [], folder)
    assert stopped.value.code != 0


def test_missing_file_fails(tmp_path):
    source, folder = bench(tmp_path, '        $display("probe: 0 failures");\n        $finish;')
    with pytest.raises(SystemExit) as stopped:
        logic.run_bench("probe", [source], [str(tmp_path / "params.txt")], [], folder)
    assert stopped.value.code != 0


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RUN_SECONDS", 2)
    source, folder = bench(tmp_path, "        forever #1;")
    with pytest.raises(SystemExit) as stopped:
        logic.run_bench("probe", [source], [], [], folder)
    assert stopped.value.code != 0


def test_temperature_in_temp(tmp_path, monkeypatch):
    # make passes TEMP=-20 on to its recipes, and Icarus takes TEMP as its temporary folder.
    monkeypatch.setenv("TEMP", "-20")
    source, folder = bench(tmp_path, '        $display("probe: 0 failures");\n        $finish;')
    assert logic.run_bench("probe", [source], [], [], folder) == 0
