#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid.py    gm/ID and current per square of kit MOSFETs
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
CORNERS = {"tt": 27, "ss": -40, "ff": 85}
WIDTH, LENGTH = 5.0, 1.0
VDS = 0.6
VGS_STOP, VGS_STEP = 0.8, 0.005
TABLE_VGS = [0.2, 0.3, 0.4, 0.5, 0.6]


# sweep deck

def deck(corner, library, data):
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"gm/ID sweep {corner}",
             f".lib {library} {corner}",
             f".temp {CORNERS[corner]}",
             ".option gmin=1e-15",
             "",
             "vg g 0 0",
             "egp gp 0 g 0 -1"]
    for index, device in enumerate(DEVICES):
        pmos = device.startswith("pfet")
        gate = "gp" if pmos else "g"
        lines.append(f"vd{index} d{index} 0 {-VDS if pmos else VDS}")
        lines.append(f"xm{index} d{index} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={LENGTH} "
                     f"nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    currents = " ".join(f"i(vd{index})" for index in range(len(DEVICES)))
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vg 0 {VGS_STOP} {VGS_STEP}",
              f"wrdata {data} {currents}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def simulate(corner, library, folder):
    deck_path = os.path.join(folder, f"sweep_{corner}.sp")
    data = os.path.join(folder, f"sweep_{corner}.dat")
    log = os.path.join(folder, f"sweep_{corner}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck(corner, library, data))
    if os.path.exists(data):
        os.remove(data)
    # run inside the build folder, where BSIM4 writes its parameter check file
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-o", log, deck_path], cwd=folder,
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0 or not os.path.exists(data):
        raise RuntimeError(f"ngspice failed at corner {corner}, see {log}")
    with open(log) as handle:
        for line in handle:
            if line.lower().startswith("error"):
                raise RuntimeError(f"ngspice error at corner {corner}: {line.strip()}")
    return read_sweep(data)


def read_sweep(path):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    body = [list(map(float, row)) for row in rows[1:]]
    vgs = [row[0] for row in body]
    sweeps = {}
    for index, device in enumerate(DEVICES):
        sign = 1.0 if device.startswith("pfet") else -1.0
        sweeps[device] = (vgs, [sign * row[index + 1] for row in body])
    return sweeps


# gm/ID from the sweep

def characterise(vgs, current):
    squares = WIDTH / LENGTH
    points = []
    for index, voltage in enumerate(vgs):
        low, high = max(index - 1, 0), min(index + 1, len(vgs) - 1)
        gm = (current[high] - current[low]) / (vgs[high] - vgs[low])
        ratio = gm / current[index] if current[index] > 0 else float("nan")
        points.append((voltage, current[index] / squares, ratio))
    return points


def at(points, voltage):
    return min(points, key=lambda point: abs(point[0] - voltage))


def write_csv(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vgs", "id_per_wl", "gm_id"])
        for vgs, per_square, ratio in points:
            writer.writerow([f"{vgs:.3f}", f"{per_square:.6e}", f"{ratio:.4f}"])


# tables

def print_tables(results, rst):
    header = ["device", "corner"] + [f"{v:.1f} V" for v in TABLE_VGS]
    current_rows, ratio_rows = [], []
    for device in DEVICES:
        for corner in CORNERS:
            points = results[(device, corner)]
            current_rows.append([device, corner] +
                                [format_current(at(points, v)[1]) for v in TABLE_VGS])
            ratio_rows.append([device, corner] + [f"{at(points, v)[2]:.1f}" for v in TABLE_VGS])
    for title, rows in (("Current per square at |VDS| = 0.6 V", current_rows),
                        ("gm/ID in 1/V at |VDS| = 0.6 V", ratio_rows)):
        print(title)
        print(render(header, rows, rst))
        print()


def format_current(amps):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(amps) >= scale:
            return f"{amps / scale:.3g} {unit}"
    return f"{amps / 1e-15:.3g} fA"


def render(header, rows, rst):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    line = lambda row: "  ".join(str(cell).rjust(width) if column > 1 else str(cell).ljust(width)
                                 for column, (cell, width) in enumerate(zip(row, widths)))
    if not rst:
        return "\n".join([line(header)] + [line(row) for row in rows])
    rule = "  ".join("=" * width for width in widths)
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit MOSFETs")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--rst", action="store_true", help="print the tables as reStructuredText")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.tech/combined/sky130.lib.spice")
    folder = os.path.abspath(options.out)
    os.makedirs(folder, exist_ok=True)

    # one ngspice run a corner, all devices in it
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {corner: pool.submit(simulate, corner, library, folder)
                       for corner in CORNERS}
            sweeps = {corner: future.result() for corner, future in futures.items()}
    except RuntimeError as error:
        print(f"gmid.py: error: {error}", file=sys.stderr)
        return 1

    results = {}
    for corner, devices in sweeps.items():
        for device, (vgs, current) in devices.items():
            points = characterise(vgs, current)
            results[(device, corner)] = points
            write_csv(os.path.join(folder, f"{device}_{corner}.csv"), points)

    print_tables(results, options.rst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
