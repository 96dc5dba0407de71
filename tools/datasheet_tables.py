#!/usr/bin/env python3
# Datasheet electrical table from the last signoff run
import csv
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VALUES = os.path.join(ROOT, "build", "signoff", "marta", "spec", "values.csv")
SHEET = os.path.join(ROOT, "doc", "datasheet.md")
BEGIN = "<!-- electrical table: written by tools/datasheet_tables.py from the last signoff run -->"
END = "<!-- end of electrical table -->"

# row, parameter, source of the figure
ROWS = [
    ("search_latency", "Search latency, one-symbol miss", "extracted segments"),
    ("write0", "WRITE0 cycle", "schematic periphery, extracted cell"),
    ("write1", "WRITE1 cycle", "schematic periphery, extracted cell"),
    ("write_flip", "WRITE1 flip over WE1 width", "schematic periphery, extracted cell"),
    ("read_access", "Read access from BLPRE_N falling", "schematic periphery, extracted cell"),
    ("case1_margin_half1", "Rider margin to trip, one rider", "schematic periphery, extracted cell"),
    ("case1_margin_half2", "Rider margin to trip, 15 riders", "schematic periphery, extracted cell"),
    ("hold_snm", "Hold noise margin, mean - 3 sigma (200 samples)", "extracted cell"),
    ("leakage", "Leakage per cell, worst state", "extracted cell"),
    ("leakage_vs_6t", "Leakage over a 6T-based cell's", "extracted cell against schematic 6T cells"),
    ("power", "Supply power at 100 M searches/s", "schematic, extracted segments"),
    ("idle_current", "Idle current of the macro", "schematic"),
    ("model_latency", "Model search latency error", "model against extracted"),
    ("model_idle", "Model idle current error", "model against schematic"),
    ("function", "Function errors (marta_crit)", "schematic, extracted segments"),
    ("seq_replay", "Replay errors (marta_crit)", "schematic, extracted segments"),
    ("seq_model", "Sequencer read-back errors on the model", "model"),
]


def main():
    if not os.path.exists(VALUES):
        sys.exit(f"datasheet_tables: {VALUES} is missing: run 'make test' first")
    by_row = {}
    units = {}
    with open(VALUES) as f:
        for rec in csv.DictReader(f):
            try:
                value = float(rec["value"])
            except ValueError:
                continue
            by_row.setdefault(rec["row"], []).append((rec["where"], value))
            units[rec["row"]] = rec["unit"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    lines = [BEGIN, "",
             f"From `signoff run signoff/marta.toml` on commit {commit} (`make test`). Min and max",
             "are over every corner and temperature that the row runs; typ is tt (at 0 and 85 C where",
             "the row runs both).", "",
             "| parameter | min | typ | max | unit | source |", "|---|---|---|---|---|---|"]
    for row, what, source in ROWS:
        got = by_row.get(row)
        if not got:
            lines.append(f"| {what} | | | | | not measured |")
            continue
        values = [v for _, v in got]
        typ = [v for w, v in got if w.startswith("tt")]
        typ_text = " / ".join(f"{v:.4g}" for v in typ) if typ else ""
        lines.append(f"| {what} | {min(values):.4g} | {typ_text} | {max(values):.4g} | "
                     f"{units.get(row, '')} | {source} |")
    lines += ["", END]
    text = open(SHEET).read()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit("datasheet_tables: the datasheet has no electrical table markers")
    with open(SHEET, "w") as f:
        f.write(pattern.sub(lambda m: "\n".join(lines), text))
    print(f"datasheet_tables: {len(ROWS)} rows written into doc/datasheet.md")


if __name__ == "__main__":
    main()
