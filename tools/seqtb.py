#!/usr/bin/env python3
"""Sequencer benches in Icarus: the self-checking testbench on the model and the reset test."""
import os
import re
import sys

import icarus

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


def run_bench(name, sources, folder, plusargs=()):
    return icarus.run(name, sources, folder, plusargs, lambda text: say(f"seqtb: {text}"), fail)


def figure(log, name, bench):
    found = re.findall(rf"^{name} = (-?\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        fail(f"{bench} printed {len(found)} lines '{name} = N', expected one")
    return int(found[0])


def main_bench(folder, plusargs=()):
    log = run_bench("marta_seq_tb", MAIN_BENCH, folder, plusargs)
    for line in log.splitlines():
        if line.startswith(("run ", "pass-through", "FAIL", "marta_model")):
            say(f"  {line}")
    return {key: figure(log, key, "marta_seq_tb")
            for key in ("failures", "readback_errors", "rule_errors")}


def reset_bench(folder):
    log = run_bench("marta_seq_reset_tb", RESET_BENCH, folder)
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
