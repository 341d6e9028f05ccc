#!/usr/bin/env python3
"""gm/ID and delay tables for sg13_lv devices, built in ngspice.

python3 sizing/tables.py [--out build/sizing]
python3 sizing/tables.py --lookup nmos typical 3.0 --gmid 10
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

CORNERS = {
    "typical": ("tt", 1.2, 25),
    "slow_cold": ("ss", 1.08, -40),
    "fast_hot": ("ff", 1.32, 85),
    "slow_hot": ("ss", 1.08, 85),
}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 3.0, 4.0, 6.0]
VDS = [0.15, 0.3, 0.6]
WIDTH_UM = 2.0
FANOUTS = [1, 2, 4, 8]

SPICEINIT = "\n".join(
    ["set num_threads=1", "set ng_nomodcheck"]
    + [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
) + "\n"


def run_deck(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors = 0", ""):
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def gmid_deck(device, corner, length, vds):
    process, vdd, temp = CORNERS[corner]
    polarity = 1 if device == "nmos" else -1
    inst = f"n.xm1.nsg13_lv_{device}"
    names = ["ids", "gm", "gds", "vth", "vdss", "cgg"]
    saves = " ".join(f"@{inst}[{name}]" for name in names)
    return f"""gm/ID sweep {device} {corner} L={length}u Vds={vds}
.lib {MODELS / 'cornerMOSlv.lib'} mos_{process}
.temp {temp}
Vg g 0 0
Vd d 0 {polarity * vds}
XM1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1
.control
save {saves}
dc Vg 0 {polarity * vdd} {polarity * 0.01}
wrdata table.txt {saves}
.endc
.end
"""


def build_gmid(out):
    for device in ("nmos", "pmos"):
        for corner in CORNERS:
            rows = []
            for length in LENGTHS_UM:
                for vds in VDS:
                    with tempfile.TemporaryDirectory(dir=out) as scratch:
                        folder = Path(scratch)
                        run_deck(gmid_deck(device, corner, length, vds), folder)
                        data = np.loadtxt(folder / "table.txt")
                    vgs = np.abs(data[:, 0])
                    ids, gm, gds, vth, vdsat, cgg = (np.abs(data[:, 2 * k + 1]) for k in range(6))
                    for k in range(len(vgs)):
                        if ids[k] < 1e-12:
                            continue
                        rows.append({
                            "l_um": length, "vds": vds, "vgs": round(vgs[k], 4),
                            "id_per_um": ids[k] / WIDTH_UM, "gm_id": gm[k] / ids[k],
                            "gm_gds": gm[k] / max(gds[k], 1e-30), "vth": vth[k],
                            "vdsat": vdsat[k], "cgg_per_um2": cgg[k] / (WIDTH_UM * length),
                            "ft_ghz": gm[k] / (2 * np.pi * cgg[k]) / 1e9,
                        })
            path = out / f"gmid_{device}_{corner}.csv"
            with open(path, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"wrote {path} ({len(rows)} points)")


def delay_deck(corner, fanout):
    process, vdd, temp = CORNERS[corner]

    def inverter(name, a, y, scale):
        return (f"XN{name} {y} {a} 0 0 sg13_lv_nmos w={0.74 * scale}u l=0.13u ng=1\n"
                f"XP{name} {y} {a} vdd vdd sg13_lv_pmos w={1.12 * scale}u l=0.13u ng=1\n")

    loads = "".join(inverter(f"L{k}", "y", f"z{k}", 1) for k in range(fanout))
    return f"""inverter delay {corner} fanout {fanout}
.lib {MODELS / 'cornerMOSlv.lib'} mos_{process}
.temp {temp}
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.2n 50p 50p 1.95n 4n)
{inverter('A', 'in', 'a', 1)}{inverter('B', 'a', 'y', 1)}{loads}
.control
tran 2p 4.2n
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
echo "result $&tplh $&tphl" > delay.txt
.endc
.end
"""


def build_delay(out):
    path = out / "delay_inverter.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "fanout", "tplh_ps", "tphl_ps"])
        for corner in CORNERS:
            for fanout in FANOUTS:
                with tempfile.TemporaryDirectory(dir=out) as scratch:
                    folder = Path(scratch)
                    run_deck(delay_deck(corner, fanout), folder)
                    fields = (folder / "delay.txt").read_text().split()
                if len(fields) != 3 or fields[0] != "result":
                    raise RuntimeError(f"delay run gave no result at {corner}, fanout {fanout}")
                writer.writerow([corner, fanout, float(fields[1]) * 1e12, float(fields[2]) * 1e12])
    print(f"wrote {path}")


def lookup(out, device, corner, length, gm_id, vds=0.3):
    rows = list(csv.DictReader(open(out / f"gmid_{device}_{corner}.csv")))
    rows = [r for r in rows if float(r["l_um"]) == length and float(r["vds"]) == vds]
    if not rows:
        raise SystemExit(f"no table point at L={length} um, Vds={vds} V")
    best = min(rows, key=lambda r: abs(float(r["gm_id"]) - gm_id))
    return {key: float(value) for key, value in best.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--lookup", nargs=3, metavar=("DEVICE", "CORNER", "L_UM"))
    parser.add_argument("--gmid", type=float)
    parser.add_argument("--vds", type=float, default=0.3)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.lookup:
        device, corner, length = args.lookup
        point = lookup(out, device, corner, float(length), args.gmid, args.vds)
        for key, value in point.items():
            print(f"{key} = {value:.6g}")
        return 0
    build_gmid(out)
    build_delay(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
