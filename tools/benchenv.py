# Environment, run folder and messages of a command bench
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def needer(tag):
    """need(name): the value of a variable that signoff sets, or exit."""
    def need(name):
        value = os.environ.get(name)
        if not value:
            sys.exit(f"{tag}: {name} is not set (run it through signoff)")
        return value
    return need


def run_folder(folder):
    """signoff's run folder (build/FOLDER outside signoff), with the .spiceinit
    that puts a hand-run copy of a deck in signoff's compatibility mode."""
    run = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", folder)
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\n")
    return run


def reporter(tag):
    """say(text) and fail(text), the second exiting with status 1."""
    def say(text):
        print(f"{tag}: {text}", flush=True)

    def fail(text):
        print(f"{tag}: FAILED: {text}", flush=True)
        sys.exit(1)
    return say, fail
