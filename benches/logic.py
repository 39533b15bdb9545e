#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = "model/params_tt.txt"
COMPILE_SECONDS = 120
RUN_SECONDS = 1500
SHOWN_FAILURES = 10

# name, sources, files read at run time, plusargs
BENCHES = [
    ("wta_decode_tb",
     ["tests/logic/wta_decode_tb.sv", "rtl/wta_decode.sv", "model/wta_model.sv"],
     [PARAMS], [f"+params={os.path.join(ROOT, PARAMS)}"]),
    ("wta_decode_words_tb",
     ["tests/logic/wta_decode_words_tb.sv", "rtl/wta_decode.sv"],
     [], []),
    ("wta_decode_reset_tb",
     ["tests/logic/wta_decode_reset_tb.sv", "rtl/wta_decode.sv"],
     [], []),
]


def stop(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def call(command, folder, environment, log_name, seconds):
    log_path = os.path.join(folder, log_name)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=seconds)
    except FileNotFoundError:
        stop(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        stop(f"{command[0]} ran past {seconds} s, see {log_path}")
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        print(text[-3000:], file=sys.stderr)
        stop(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return text


def run_bench(name, sources, data, plusargs, folder):
    for path in sources + data:
        if not os.path.isfile(os.path.join(ROOT, path)):
            stop(f"{path} is missing")

    # Icarus takes its temporary folder from TEMP, which may hold a temperature.
    scratch = os.path.join(folder, "tmp")
    os.makedirs(scratch)
    environment = dict(os.environ, TMPDIR=scratch, TMP=scratch, TEMP=scratch)

    compiled = os.path.join(folder, f"{name}.vvp")
    call(["iverilog", "-g2012", "-I", os.path.join(ROOT, "tests", "logic"), "-o", compiled]
         + [os.path.join(ROOT, path) for path in sources],
         folder, environment, "iverilog.log", COMPILE_SECONDS)
    if not os.path.isfile(compiled):
        stop(f"iverilog wrote no {compiled}")
    text = call(["vvp", "-n", compiled] + plusargs, folder, environment, "vvp.log", RUN_SECONDS)

    summaries = re.findall(rf"^{name}: (\d+) failures\b.*$", text, re.MULTILINE)
    if len(summaries) != 1:
        counted = "no failure count" if not summaries else f"{len(summaries)} failure counts"
        stop(f"{name} printed {counted}, see {os.path.join(folder, 'vvp.log')}")
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:SHOWN_FAILURES]:
        print(line)
    print(re.search(rf"^{name}: .*$", text, re.MULTILINE).group(0))
    return int(summaries[0])


def main():
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    total = 0
    for name, sources, data, plusargs in BENCHES:
        folder = os.path.join(base, name)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        total += run_bench(name, sources, data, plusargs, folder)
    print(f"failures = {total}")


if __name__ == "__main__":
    main()
