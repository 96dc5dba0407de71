#!/usr/bin/env python3
# Off leakage and drive of pfet_01v8 against length
#   python3 tools/pfet_sweep.py ff 1.95 85     (process, supply, temperature)
import os
import subprocess
import sys
import tempfile

LENGTHS = [0.15, 0.16, 0.17, 0.18, 0.19, 0.2, 0.22, 0.25]
WIDTHS = [0.42, 0.84, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0]
RESCAP = {"ff": "low", "ss": "high"}


def kit_lines(title, process, temp, vdd):
    """Title, the kit's MOS models at a process corner, temperature and supply."""
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    rc = RESCAP.get(process, "nom")
    return [title,
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            f".include {lib}/continuous/parameters_fet_{process}.spice",
            f".include {lib}/continuous/parameters_res_{rc}.spice",
            f".include {lib}/continuous/parameters_cap_{rc}.spice",
            f".include {lib}/continuous/models_global.spice",
            f".include {lib}/continuous/models_fet.spice",
            f".include {lib}/corners/{process}.spice",
            f".temp {temp}",
            f"Vdd vdd 0 {vdd}"]


def deck(process, vdd, temp):
    L = kit_lines("pfet_01v8 sweep", process, temp, vdd)

    # off: gate and source at VDD, drain at 0; on: gate and drain at 0
    for i, length in enumerate(LENGTHS):
        for j, width in enumerate(WIDTHS):
            L.append(f"Voff{i}_{j} doff{i}_{j} 0 0")
            L.append(f"Xoff{i}_{j} doff{i}_{j} vdd vdd vdd sky130_fd_pr__pfet_01v8 w={width} l={length}")
            L.append(f"Von{i}_{j} don{i}_{j} 0 0")
            L.append(f"Xon{i}_{j} don{i}_{j} 0 vdd vdd sky130_fd_pr__pfet_01v8 w={width} l={length}")
    L.append(".control")
    L.append("set num_threads=1")
    L.append("op")
    for i, length in enumerate(LENGTHS):
        row = " ".join(f"$&i(voff{i}_{j}) $&i(von{i}_{j})" for j in range(len(WIDTHS)))
        L.append(f"echo row {length} {row}")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def main():
    process, vdd, temp = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    print(f"pfet_01v8 at {process}, {vdd} V, {temp:g} C: off leakage (nA/um) / drive (uA/um)")
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\n")
        with open(os.path.join(work, "sweep.sp"), "w") as f:
            f.write(deck(process, vdd, temp))
        out = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    rows = [line.split()[1:] for line in out.stdout.splitlines() if line.startswith("row ")]
    if len(rows) != len(LENGTHS):
        sys.exit("pfet_sweep: ngspice failed\n" + out.stderr[-2000:])
    print("L \\ W  " + " ".join(f"{w:>12}" for w in WIDTHS))
    for row in rows:
        length, values = row[0], [float(v) for v in row[1:]]
        cells = []
        for j, width in enumerate(WIDTHS):
            off, on = abs(values[2 * j]) / width * 1e9, abs(values[2 * j + 1]) / width * 1e6
            cells.append(f"{off:6.3f}/{on:5.1f}")
        print(f"{length:<6} " + " ".join(cells))


if __name__ == "__main__":
    main()
