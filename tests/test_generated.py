# Each committed generated file must equal what its generator types out now.
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GENERATED = [
    ("benches/make_function.py", [], ["benches/function.sp"]),
    ("benches/make_start.py", [], ["benches/start.sp"]),
]


@pytest.mark.parametrize("script, arguments, outputs", GENERATED)
def test_generated_file_matches_its_generator(tmp_path, script, arguments, outputs):
    folder = tmp_path / os.path.dirname(script)
    folder.mkdir(parents=True)
    # a generator may import its neighbours
    source = os.path.join(ROOT, os.path.dirname(script))
    for name in os.listdir(source):
        if name.endswith(".py"):
            shutil.copy(os.path.join(source, name), folder)
    subprocess.run([sys.executable, os.path.basename(script), *arguments], cwd=folder,
                   check=True, capture_output=True, timeout=60)
    for output in outputs:
        with open(os.path.join(ROOT, output)) as committed, open(tmp_path / output) as typed:
            assert committed.read() == typed.read(), f"{output} differs from {script}'s output"
