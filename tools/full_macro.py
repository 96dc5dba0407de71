#!/usr/bin/env python3
# Full-macro runs (make full)
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "full"
BENCHES = {"macro": ["gen_netlists.py", "macro", "full"],
           "replay": ["gen_replay.py", "full"]}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             "set numdgt=10", "set ngbehavior=hsa"]
MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes",
          "models_resistors", "models_capacitors"]
RESCAP = {"high": "high", "low": "low", None: "typical"}
ERROR_LINE = re.compile(r"^\s*error\b|\berror:", re.IGNORECASE)


def corners():
    with open(ROOT / "signoff" / "marta.limits.toml", "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def library():
    with open(ROOT / "signoff" / "marta.toml", "rb") as f:
        config = tomllib.load(f)
    drawn = {c["name"] for c in config.get("cell", []) if "layout" in c}
    return config["library"]["cells"], drawn


def header(corner, cells, drawn):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    extra = f", res {res}, cap {cap}" if res else ""
    L = [f"* full macro at {corner['name']}, {corner['vdd']} V, {corner['temp']} C{extra}"]
    for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
              "process_mc_factor=1", "mismatch_factor=1"):
        L.append(f".param {p}")
    L.append(f".include {kit}/continuous/parameters_fet_{process}.spice")
    L.append(f".include {kit}/continuous/parameters_res_{res or 'nom'}.spice")
    L.append(f".include {kit}/continuous/parameters_cap_{cap or 'nom'}.spice")
    for m in MODELS:
        L.append(f".include {kit}/continuous/{m}.spice")
    L.append(f".include {kit}/corners/{process}.spice")
    L.append(f".include {kit}/corners/{process}/specialized_cells.spice")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    L.append(f".include {kit}/rescap/{rescap}.spice")
    L.append(f".include {kit}/rescap/{rescap}__lin.spice")
    L.append(f".temp {corner['temp']}")
    L.append(f".param vdd={corner['vdd']}")

    # cells: schematics, and each drawn cell as signoff extracts it
    for cell in cells:
        if cell in drawn:
            L.append(f".include {BUILD}/extracted/{cell}.spice")
        else:
            L.append(f".include {ROOT}/cells/{cell}.spice")
    return L


def extract(drawn):
    print(f"full: extracting {', '.join(sorted(drawn))} with signoff", flush=True)
    cmd = ["signoff", "extract", "signoff/marta.toml", *sorted(drawn),
           "--out", str(BUILD / "extract"), "--to", str(BUILD / "extracted")]
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (BUILD / "extract.log").write_text(run.stdout + run.stderr)
    missing = [c for c in drawn if not (BUILD / "extracted" / f"{c}.spice").is_file()]
    if run.returncode or missing:
        sys.exit(f"full: extraction failed (exit {run.returncode}), see {BUILD / 'extract.log'}")


def write_deck(bench):
    script, *args = BENCHES[bench]
    out = BUILD / f"{bench}.sp"
    run = subprocess.run([sys.executable, script, *args], cwd=ROOT / "tools",
                         capture_output=True, text=True)
    if run.returncode:
        sys.exit(f"full: {script} failed: {run.stderr.strip()}")
    out.write_text(run.stdout)
    return out


def simulate(bench, deck, corner, lines):
    folder = BUILD / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    body = deck.read_text().replace("$ROOT", str(ROOT)).split("\n")
    (folder / "run.sp").write_text("\n".join(lines + body[1:]))
    print(f"full: {bench} at {corner} started", flush=True)

    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    minutes = (time.monotonic() - start) / 60
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    memory = usage.ru_maxrss / 1024 / 1024
    code = os.waitstatus_to_exitcode(status)

    text = (folder / "run.log").read_text(errors="replace")
    errors = re.findall(r"^errors\s*=\s*(\S+)", text, re.MULTILINE)
    checks = re.findall(r"^checks\s*=\s*(\d+)", text, re.MULTILINE)
    voiding = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    result = {"bench": bench, "corner": corner, "minutes": minutes, "cpu": cpu, "memory": memory,
              "errors": float(errors[-1]) if errors else None,
              "checks": int(checks[-1]) if checks else None,
              "mismatches": text.count("mismatch:"), "exit": code, "voiding": voiding[:3]}
    result["pass"] = (code == 0 and not voiding and result["errors"] == 0
                      and bool(result["checks"]))
    verdict = "pass" if result["pass"] else "FAIL"
    print(f"full: {bench} at {corner} {verdict} in {minutes:.1f} min ({cpu:.1f} CPU-min, {memory:.1f} GB): "
          f"errors = {result['errors']}, checks = {result['checks']}, ngspice exit {code}"
          + (f", {voiding[0].strip()}" if voiding else ""), flush=True)
    return result


def main():
    parser = argparse.ArgumentParser(description="macro bench and replay on the whole macro")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--benches", default="macro,replay")
    parser.add_argument("--jobs", type=int, default=2)
    opts = parser.parse_args()

    table = corners()
    unknown = [c for c in opts.corners if c not in table]
    if unknown:
        sys.exit(f"full: unknown corner {', '.join(unknown)} (signoff/marta.limits.toml has {', '.join(table)})")
    if "PDK_ROOT" not in os.environ:
        sys.exit("full: PDK_ROOT is not set")
    benches = opts.benches.split(",")
    BUILD.mkdir(parents=True, exist_ok=True)

    # decks, cells and headers
    cells, drawn = library()
    extract(drawn)
    decks = {b: write_deck(b) for b in benches}
    headers = {c: header(table[c], cells, drawn) for c in opts.corners}

    # runs, at most opts.jobs at once
    jobs = [(b, c) for c in opts.corners for b in benches]
    with ThreadPoolExecutor(max_workers=opts.jobs) as pool:
        results = list(pool.map(lambda j: simulate(j[0], decks[j[0]], j[1], headers[j[1]]), jobs))

    # summary
    lines = ["| bench | corner | errors | checks | wall min | CPU min | peak GB | result |",
             "|---|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['bench']} | {r['corner']} | {r['errors']} | {r['checks']} | "
                     f"{r['minutes']:.1f} | {r['cpu']:.1f} | {r['memory']:.1f} | {'pass' if r['pass'] else 'FAIL'} |")
    summary = BUILD / f"results_{'_'.join(opts.corners)}.md"
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"full: results in {summary}")
    sys.exit(0 if all(r["pass"] for r in results) else 1)


if __name__ == "__main__":
    main()
