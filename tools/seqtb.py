#!/usr/bin/env python3
"""Sequencer benches in Icarus: the self-checking testbench on the model and the reset test."""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SEQUENCER = ["rtl/marta_seq.sv"]
MODEL = ["model/marta_model.sv"]
MAIN_BENCH = SEQUENCER + MODEL + ["tb/marta_seq_tb.sv"]
RESET_BENCH = SEQUENCER + ["tb/marta_seq_reset_tb.sv"]

# Progress goes to stdout under signoff and to stderr where stdout is a file
progress = sys.stdout


def say(text):
    print(text, file=progress, flush=True)


def fail(message):
    print(f"seqtb: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def work_dir():
    path = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seqtb")
    os.makedirs(path, exist_ok=True)
    return path


def compile_bench(name, sources, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    paths = [os.path.join(ROOT, s) for s in sources]
    for path in paths:
        if not os.path.isfile(path):
            fail(f"missing source {os.path.relpath(path, ROOT)}")
    image = os.path.join(folder, f"{name}.vvp")
    say(f"seqtb: compiling {name}")
    run = subprocess.run(["iverilog", "-g2012", "-o", image] + paths,
                         cwd=folder, capture_output=True, text=True)
    if run.stdout or run.stderr:
        say((run.stdout + run.stderr).rstrip())
    if run.returncode != 0 or not os.path.isfile(image):
        fail(f"iverilog could not compile {name}")
    return image


def run_bench(name, image, folder, plusargs=()):
    say(f"seqtb: running {name}")
    run = subprocess.run(["vvp", "-n", image] + list(plusargs),
                         cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0 or "$finish called" not in log:
        say(log[-4000:].rstrip())
        fail(f"{name} did not run to its end")
    if "VVP ERROR" in log or "FATAL" in log:
        say(log[-4000:].rstrip())
        fail(f"{name} met a simulator error")
    return log


def figure(log, name, bench):
    found = re.findall(rf"^{name} = (-?\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        fail(f"{bench} printed {len(found)} lines '{name} = N', expected one")
    return int(found[0])


def main_bench(folder, plusargs=()):
    image = compile_bench("marta_seq_tb", MAIN_BENCH, folder)
    log = run_bench("marta_seq_tb", image, folder, plusargs)
    for line in log.splitlines():
        if line.startswith(("run ", "pass-through", "FAIL", "marta_model")):
            say(f"  {line}")
    return {key: figure(log, key, "marta_seq_tb")
            for key in ("failures", "readback_errors", "rule_errors")}


def reset_bench(folder):
    image = compile_bench("marta_seq_reset_tb", RESET_BENCH, folder)
    log = run_bench("marta_seq_reset_tb", image, folder)
    for line in log.splitlines():
        if line.startswith(("reset released", "run:", "unknown", "FAIL", "edges")):
            say(f"  {line}")
    return {key: figure(log, key, "marta_seq_reset_tb") for key in ("reset_failures", "reset_unknown")}


def main():
    folder = work_dir()
    say(f"seqtb: working in {folder}")
    main_figures = main_bench(folder)
    reset_figures = reset_bench(folder)
    print(f"readback_errors = {main_figures['readback_errors']}")
    print(f"rule_errors = {main_figures['rule_errors']}")
    print(f"failures = {main_figures['failures'] + reset_figures['reset_failures']}")
    print(f"reset_unknown = {reset_figures['reset_unknown']}")


if __name__ == "__main__":
    main()
