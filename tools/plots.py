#!/usr/bin/env python3
# Datasheet plots
import os
import re
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

import icarus   # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
OUT = os.path.join(ROOT, "build", "plots")
DOC = os.path.join(ROOT, "doc")
CONFIG = "signoff/marta.toml"


def say(text):
    print(f"plots: {text}", flush=True)


def run(cmd, cwd=ROOT, may_fail=False):
    say(" ".join(cmd))
    done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0 and not may_fail:
        sys.exit(f"plots: failed: {' '.join(cmd)}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def bench_run(bench, corner, extra=(), may_fail=False):
    """Run one bench through signoff and return its run folders."""
    out = os.path.join(OUT, bench)
    run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", "2"] + list(extra),
        may_fail=may_fail)
    folders = []
    for dirpath, _, files in os.walk(out):
        if "run.sp" in files or "command.log" in files:
            folders.append(dirpath)
    if not folders:
        sys.exit(f"plots: no run folder under {out}")
    return sorted(folders)


def waves(folder, name, saves, vectors):
    """Rerun a bench's deck with the given vectors written out after its
    first transient; returns time and one list a vector."""
    work = os.path.join(OUT, name)
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(folder, work)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\n")
    deck = open(os.path.join(work, "run.sp")).read().splitlines()
    out, done = [], False
    for line in deck:
        if line.startswith("save ") and saves:
            line += " " + " ".join(saves)
        out.append(line)
        if line.startswith("tran ") and not done:
            out.append("wrdata waves.dat " + " ".join(vectors))
            done = True
    if not done:
        sys.exit(f"plots: no transient in {folder}/run.sp")
    with open(os.path.join(work, "run.sp"), "w") as f:
        f.write("\n".join(out) + "\n")
    run(["ngspice", "-b", "run.sp"], cwd=work)
    time, cols = [], [[] for _ in vectors]
    for line in open(os.path.join(work, "waves.dat")):
        parts = line.split()
        if len(parts) != 2 * len(vectors):
            continue
        time.append(float(parts[0]) * 1e9)
        for k in range(len(vectors)):
            cols[k].append(float(parts[2 * k + 1]))
    return time, cols


def wave_plot(t, cols, names, xlim, title, legend, png, ncol=1):
    """One bench's waveforms against time, written to doc/png."""
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=110)
    for name, col in zip(names, cols):
        ax.plot(t, col, label=name, lw=1.2)
    ax.set_xlim(*xlim)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(title)
    ax.legend(loc=legend, fontsize=8, ncol=ncol)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, png))
    say(f"doc/{png}")


def plot_search():
    folder = bench_run("search", "tt", ["--at", "temp=27"])[0]
    names = ["PRE_N pin", "SL15", "ML", "MATCH"]
    t, cols = waves(folder, "search_waves", [], ["v(pren)", "v(sl15)", "v(xr.ml)", "v(match)"])
    wave_plot(t, cols, names, (5.5, 16.5),
              "Search at tt, 1.8 V, 27 C, extracted: a one-symbol miss after a miss, then a hit",
              "lower right", "search_tt.png", ncol=4)


def plot_write1():
    folder = bench_run("write", "fs", ["--at", "temp=0"])[0]
    names = ["WE1 pin", "WL0", "S1", "S1B", "SRC1", "BL1"]
    vecs = ["v(we1)", "v(wl0)", "v(xcol.xc0.s1)", "v(xcol.xc0.s1b)", "v(xcol.src1)", "v(xcol.bl1)"]
    t, cols = waves(folder, "write_waves", ["we1"], vecs)
    wave_plot(t, cols, names, (2.0, 12.0), "WRITE1 of half 1 at fs, 1.6 V, 0 C (extracted cell)",
              "center right", "write1_fs.png")


def model_params(corner):
    """The model bench's parameters at a corner. signoff sim judges every row
    of the bench at the corner that it is given, and the model_idle row has
    its whole-macro figure at tt only, so away from tt the sim ends with that
    row not measured; the parameters count when the bench ran to its end."""
    folders = bench_run("model", corner, may_fail=corner != "tt")
    folder = os.path.join(OUT, "model", "spec", "model", corner)
    if folder not in folders:
        sys.exit(f"plots: no model run at {corner}")
    log = open(os.path.join(folder, "command.log")).read()
    if "model bench: done" not in log:
        sys.exit(f"plots: the model bench did not finish at {corner} (see {folder}/command.log)")
    return os.path.join(folder, "marta_params.txt")


def model_idle(params):
    text = icarus.run("idle_tb", ["tb/marta_model_idle_tb.sv", "model/marta_model.sv"], OUT,
                      [f"+marta_params={params}"], say, lambda m: sys.exit(f"plots: failed: {m}"))
    curves = {}
    for line in text.splitlines():
        m = re.match(r"idle (\S+) (\S+) (\S+)", line)
        if m:
            curves.setdefault(float(m.group(1)), []).append((float(m.group(2)), float(m.group(3))))
    return curves


def plot_leakage():
    points = {}
    curves = {}
    for corner, temps in (("tt", "0,27,85"), ("ff", "0,85")):
        curves[corner] = model_idle(model_params(corner))
        for f in bench_run("idle", corner, ["--at", f"temp={temps}"]):
            log = open(os.path.join(f, "run.log")).read()
            m = re.search(r"^macro_ua = (\S+)", log, re.M)
            t = re.search(r"^\.temp (\S+)", open(os.path.join(f, "run.sp")).read(), re.M)
            if m and t:
                points.setdefault(corner, []).append((float(t.group(1)), float(m.group(1))))
        shutil.rmtree(os.path.join(OUT, "idle_" + corner), ignore_errors=True)
        shutil.copytree(os.path.join(OUT, "idle"), os.path.join(OUT, "idle_" + corner))
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=110)
    styles = {"tt": "-", "ff": "--"}
    for corner, by_vdd in curves.items():
        for vdd, pts in sorted(by_vdd.items()):
            ax.semilogy([p[0] for p in pts], [1e3 * p[1] for p in pts], styles[corner],
                        label=f"model, {corner}, {vdd} V", lw=1.1)
    marks = {"tt": ("o", "1.8 V"), "ff": ("s", "1.95 V")}
    for corner, pts in points.items():
        ax.semilogy([p[0] for p in pts], [1e3 * p[1] for p in pts], marks[corner][0], color="black",
                    label=f"transistors, {corner}, {marks[corner][1]}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("idle current of the macro (nA)")
    ax.set_title("Idle current: model curves and whole-macro transistor points")
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "idle_vs_temp.png"))
    say("doc/idle_vs_temp.png")
    with open(os.path.join(OUT, "idle_points.txt"), "w") as f:
        for corner, pts in points.items():
            for t, i in sorted(pts):
                f.write(f"{corner} {t} {i}\n")
    say(f"transistor points in {os.path.join(OUT, 'idle_points.txt')}")


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    what = sys.argv[1:] or ["search", "write1", "leakage"]
    for item in what:
        {"search": plot_search, "write1": plot_write1, "leakage": plot_leakage}[item]()
