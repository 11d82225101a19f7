"""Sweep the thick-oxide switch devices in ngspice and write the sizing tables."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TABLES = HERE / "tables"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
CORNERS = {"tt": [27.0], "ss": [-20.0, 85.0], "ff": [-20.0, 85.0]}

# reference device: ten 10 um fingers, the form the switch segments use
WIDTH = 100.0
FINGERS = 10
STRIP = 0.6

RON_LENGTHS = [0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
GMID_LENGTHS = [0.5, 1.0]
CGS_LENGTHS = RON_LENGTHS
VIN_LEVELS = [2.5, 3.0]

VDS_RON = 0.025
VDS_GMID = 1.5
SWEEP_STEP = 0.025
SWEEP_STOP = 3.3
RON_VGS = np.round(np.arange(0.8, SWEEP_STOP + 1e-9, 0.05), 3)
GMID_VGS = np.round(np.arange(0.0, SWEEP_STOP + 1e-9, 0.05), 3)

# gate charge runs: drain and source tied at the on-state level of each switch
CGS_BIASES = {
    "s4": ("nfet", "low"),
    "mid": ("nfet", "half"),
    "s1": ("pfet", "high"),
}


def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def device_card(kind, length):
    # six strips of STRIP um on each side, an upper bound for ten fingers
    strips = FINGERS / 2 + 1
    area = strips * WIDTH / FINGERS * STRIP
    perimeter = strips * 2 * (WIDTH / FINGERS + STRIP)
    return (f"{DEVICES[kind]} w={WIDTH:g} l={length:g} nf={FINGERS} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def build_deck(corner, temperatures, work):
    lines = [f"switch device sweep, {corner}", f".lib {LIBRARY} {corner}", ""]

    lines += ["vgn gn 0 0", "vgp gp 0 0"]
    dc_vectors = {"nfet": [], "pfet": []}
    for kind, gate, sign in (("nfet", "gn", 1), ("pfet", "gp", -1)):
        for vds, lengths in ((VDS_RON, RON_LENGTHS), (VDS_GMID, GMID_LENGTHS)):
            for length in lengths:
                name = f"{kind[0]}_{tag(vds)}_{tag(length)}"
                lines.append(f"vd{name} d{name} 0 {sign * vds:g}")
                lines.append(f"x{name} d{name} {gate} 0 0 " + device_card(kind, length))
                dc_vectors[kind].append((name, vds, length))

    lines.append("")
    charges = []
    for vin in VIN_LEVELS:
        v = tag(vin)
        lines.append(f"vhigh{v} high{v} 0 {vin:g}")
        lines.append(f"vhalf{v} half{v} 0 {vin / 2:g}")
        for bias, (kind, level) in CGS_BIASES.items():
            node = {"low": "0", "half": f"half{v}", "high": f"high{v}"}[level]
            start, stop = (vin, 0.0) if kind == "pfet" else (0.0, vin)
            for length in CGS_LENGTHS:
                name = f"q_{bias}_{v}_{tag(length)}"
                lines.append(f"v{name} g{name} 0 pwl(0 {start:g} 10n {start:g} 110n {stop:g})")
                lines.append(f"x{name} {node} g{name} {node} {node} " + device_card(kind, length))
                charges.append((name, bias, vin, length))

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for temperature in temperatures:
        t = tag(temperature)
        lines.append(f"option temp={temperature:g}")
        for kind, source in (("nfet", "vgn"), ("pfet", "vgp")):
            sign = 1 if kind == "nfet" else -1
            lines.append(f"dc {source} 0 {sign * SWEEP_STOP:g} {sign * SWEEP_STEP:g}")
            vectors = " ".join(f"i(vd{name})" for name, _, _ in dc_vectors[kind])
            lines.append(f"wrdata {work}/{corner}_{t}_{kind}.dat {vectors}")
        lines.append("tran 0.5n 120n")
        for name, _, _, _ in charges:
            lines.append(f"meas tran {name} integ i(v{name}) from=0 to=120n")
            lines.append(f'echo "charge {t} {name} = $&{name}"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), dc_vectors, charges


def run_corner(corner, work):
    temperatures = CORNERS[corner]
    deck, dc_vectors, charges = build_deck(corner, temperatures, work)
    deck_path = work / f"sweep_{corner}.sp"
    deck_path.write_text(deck)
    log_path = work / f"sweep_{corner}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT, cwd=work)
    log_text = log_path.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck_path}, see {log_path}")
    # a failed measure keeps its previous value, so any failure voids the run
    if re.search(r"error|fail", log_text, re.I):
        raise RuntimeError(f"ngspice reported an error or a failed measure, see {log_path}")

    found = {}
    for match in re.finditer(r"^charge (\S+) (\S+) = (\S+)\s*$", log_text, re.M):
        found[(match.group(1), match.group(2))] = float(match.group(3))

    ron_rows, gmid_rows, cgs_rows = [], [], []
    for temperature in temperatures:
        t = tag(temperature)
        for kind in ("nfet", "pfet"):
            data = np.loadtxt(work / f"{corner}_{t}_{kind}.dat", skiprows=1)
            vgs = np.abs(data[:, 0])
            if len(vgs) != round(SWEEP_STOP / SWEEP_STEP) + 1:
                raise RuntimeError(f"{corner} {t} {kind}: sweep has {len(vgs)} points")
            for column, (name, vds, length) in enumerate(dc_vectors[kind], start=1):
                current = np.abs(data[:, column])
                if vds == VDS_RON:
                    for target in RON_VGS:
                        index = int(round(target / SWEEP_STEP))
                        ron_w = vds / current[index] * WIDTH / 1000.0
                        ron_rows.append((kind, corner, temperature, length, target, ron_w))
                else:
                    gm = np.gradient(current, vgs)
                    for target in GMID_VGS:
                        index = int(round(target / SWEEP_STEP))
                        density = current[index] / WIDTH
                        gmid_rows.append((kind, corner, temperature, length, vds, target,
                                          density, gm[index] / current[index]))

        for name, bias, vin, length in charges:
            key = (t, name)
            if key not in found:
                raise RuntimeError(f"{corner}: no gate charge for {name} at {temperature:g} C")
            cgs = abs(found[key]) / (WIDTH * vin) * 1e15
            cgs_rows.append((bias, CGS_BIASES[bias][0], corner, temperature, length, vin, cgs))
    return ron_rows, gmid_rows, cgs_rows


def write_table(path, header, rows, formats):
    with open(path, "w") as out:
        out.write(f"# generated by sizing/sweep.py from ngspice sweeps of sky130A {', '.join(DEVICES.values())}\n")
        out.write(",".join(header) + "\n")
        for row in rows:
            out.write(",".join(format(value, spec) for value, spec in zip(row, formats)) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/sizing", help="folder for decks, logs and raw data")
    parser.add_argument("--out", default=str(TABLES), help="folder for the CSV tables")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if not LIBRARY.is_file():
        raise FileNotFoundError(LIBRARY)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: run_corner(corner, work), CORNERS))

    ron_rows = [row for result in results for row in result[0]]
    gmid_rows = [row for result in results for row in result[1]]
    cgs_rows = [row for result in results for row in result[2]]

    write_table(out / "ron_w.csv",
                ["device", "corner", "temp_c", "l_um", "vgs_v", "ron_w_ohm_mm"],
                ron_rows, ["s", "s", "g", "g", ".2f", ".5g"])
    write_table(out / "gm_id.csv",
                ["device", "corner", "temp_c", "l_um", "vds_v", "vgs_v", "id_a_per_um", "gm_id_per_v"],
                gmid_rows, ["s", "s", "g", "g", "g", ".2f", ".5g", ".5g"])
    write_table(out / "cgs.csv",
                ["switch", "device", "corner", "temp_c", "l_um", "vin_v", "cgs_ff_per_um"],
                cgs_rows, ["s", "s", "s", "g", "g", "g", ".5g"])
    print(f"wrote {len(ron_rows)} r_on rows, {len(gmid_rows)} gm/ID rows and {len(cgs_rows)} c_gs rows to {out}")


if __name__ == "__main__":
    sys.exit(main())
