# Compile and run one Icarus Verilog bench. The sequencer bench, the model
# bench and the plots all run their logic simulations here, so that a run
# counts only by the same rules everywhere.
import os
import re
import shutil
import subprocess

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SIM_ERROR = re.compile(r"VVP ERROR|FATAL|%\S+ error")


def run(name, sources, folder, plusargs, say, fail):
    """Compile sources (paths from the project root) to folder/name.vvp, run
    it in folder with plusargs and write its output to folder/name.log.
    A missing tool or source, a compile error, a non-zero exit, a run that
    does not reach $finish or a simulator error goes to fail, which must not
    return. Returns the run's output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    paths = [os.path.join(ROOT, s) for s in sources]
    for path in paths:
        if not os.path.isfile(path):
            fail(f"missing source {os.path.relpath(path, ROOT)}")
    image = os.path.join(folder, f"{name}.vvp")
    say(f"compiling {name}")
    comp = subprocess.run(["iverilog", "-g2012", "-o", image] + paths,
                          cwd=folder, capture_output=True, text=True)
    if comp.stdout or comp.stderr:
        say((comp.stdout + comp.stderr).rstrip())
    if comp.returncode != 0 or not os.path.isfile(image):
        fail(f"iverilog could not compile {name}")
    say(f"running {name}")
    sim = subprocess.run(["vvp", "-n", image] + list(plusargs),
                         cwd=folder, capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if sim.returncode != 0 or "$finish called" not in log:
        say(log[-4000:].rstrip())
        fail(f"{name} did not run to its end (see {name}.log)")
    if SIM_ERROR.search(log):
        say(log[-4000:].rstrip())
        fail(f"{name} met a simulator error (see {name}.log)")
    return log
