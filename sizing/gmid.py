# gm/ID table generator

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gmid"

CORNER = "mos_tt"
TEMPERATURE = 27.0
WIDTH = 10.0
FINGERS = 4
VGS_STEP = 0.01
VSB = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
TIMEOUT = 300
MAX_JOBS = 2

OPERATING_POINT = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss")


@dataclass(frozen=True)
class Device:
    name: str
    library: str
    polarity: int
    lengths: tuple
    vgs_max: float
    vds_max: float
    vds_step: float

    def axis(self, stop, step):
        return np.round(np.arange(round(stop / step) + 1) * step, 6)

    @property
    def vgs(self):
        return self.axis(self.vgs_max, VGS_STEP)

    @property
    def vds(self):
        return self.axis(self.vds_max, self.vds_step)


DEVICES = {
    device.name: device
    for device in (
        Device("sg13_lv_nmos", "cornerMOSlv.lib", 1, (0.13, 0.18, 0.25, 0.5, 1.0, 2.0), 1.5, 1.65, 0.025),
        Device("sg13_lv_pmos", "cornerMOSlv.lib", -1, (0.13, 0.18, 0.25, 0.5, 1.0, 2.0), 1.5, 1.65, 0.025),
        Device("sg13_hv_nmos", "cornerMOShv.lib", 1, (0.45, 0.6, 1.0, 2.0), 1.65, 3.3, 0.05),
    )
}


class RunError(Exception):
    pass


def models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for needed in (folder / ".spiceinit", folder / "models" / "cornerMOSlv.lib", folder / "models" / "cornerMOShv.lib"):
        if not needed.is_file():
            raise RunError(f"missing kit file {needed}")
    return folder


def instance(device):
    return f"@n.xm1.n{device.name}"


def deck(device, length, kit):
    sign = device.polarity
    probe = instance(device)
    lines = [
        f"* gm/ID sweep {device.name} L={length:g}u",
        f".lib {kit / 'models' / device.library} {CORNER}",
        f".temp {TEMPERATURE:g}",
        "vd d 0 0",
        "vg g 0 0",
        "vb b 0 0",
        f"xm1 d g 0 b {device.name} w={WIDTH:g}u l={length:g}u ng={FINGERS}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(g) v(d) i(vd) " + " ".join(f"{probe}[{name}]" for name in OPERATING_POINT),
    ]

    # Source is grounded and the PMOS is swept on negative voltages
    for index, vsb in enumerate(VSB):
        lines += [
            f"alter vb dc = {-sign * vsb:g}",
            f"dc vg 0 {sign * device.vgs_max:g} {sign * VGS_STEP:g} vd 0 {sign * device.vds_max:g} {sign * device.vds_step:g}",
            f"write vsb{index}.raw",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    content = path.read_bytes()
    head, marker, body = content.partition(b"Binary:\n")
    if not marker:
        raise RunError(f"{path.name} is not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    if fields.get("Flags") != "real":
        raise RunError(f"{path.name} has flags {fields.get('Flags')}, expected real")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split("\t")[2] for k in range(count)]
    if len(body) < 8 * count * points:
        raise RunError(f"{path.name} is truncated")
    data = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return dict(zip(names, data.T))


def vector(data, name, path):
    for key, values in data.items():
        if key == name or f"[{name}]" in key:
            return values
    raise RunError(f"{path.name} has no vector {name}")


def simulate(device, length, kit):
    folder = OUTPUT / f"run_{device.name}_L{length:g}".replace(".", "p")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.cir").write_text(deck(device, length, kit))

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "sweep.cir"], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder.name} timed out after {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # ngspice can report a failed control command and still exit with 0
    flagged = [line for line in log.splitlines()
               if any(word in line.lower() for word in ("error", "aborted", "failed", "too small"))]
    if result.returncode != 0 or flagged:
        detail = flagged[0] if flagged else f"exit code {result.returncode}"
        raise RunError(f"{folder.name}: {detail.strip()}")

    return folder, collect(device, folder)


def collect(device, folder):
    vgs, vds = device.vgs, device.vds
    shape = (len(vds), len(vgs))
    sweeps = []
    for index in range(len(VSB)):
        path = folder / f"vsb{index}.raw"
        if not path.is_file():
            raise RunError(f"{folder.name}: {path.name} was not written")
        data = read_raw(path)
        if len(data["v(v-sweep)"]) != shape[0] * shape[1]:
            raise RunError(f"{folder.name}: {path.name} has {len(data['v(v-sweep)'])} points, expected {shape[0] * shape[1]}")

        # Check that VGS is the inner sweep
        gate = device.polarity * vector(data, "v(g)", path).reshape(shape).T
        drain = device.polarity * vector(data, "v(d)", path).reshape(shape).T
        if np.abs(gate - vgs[:, None]).max() > 1e-6 or np.abs(drain - vds[None, :]).max() > 1e-6:
            raise RunError(f"{folder.name}: {path.name} does not follow the VGS and VDS grid")

        sweep = {"ID": -device.polarity * vector(data, "i(vd)", path)}
        for name in OPERATING_POINT:
            sweep[name] = vector(data, name, path)
        sweeps.append({key: values.reshape(shape).T for key, values in sweep.items()})
    return {key: np.stack([sweep[key] for sweep in sweeps], axis=-1) for key in sweeps[0]}


def tabulate(device, results):
    raw = {key: np.stack([results[length][key] for length in device.lengths]) for key in results[device.lengths[0]]}

    # Overlap and drain junction capacitances are separate PSP outputs
    table = {
        "ID": raw["ID"],
        "GM": raw["gm"],
        "GMB": raw["gmb"],
        "GDS": raw["gds"],
        "CGG": raw["cgg"] + raw["cgsol"] + raw["cgdol"],
        "CGS": raw["cgs"] + raw["cgsol"],
        "CGD": raw["cgd"] + raw["cgdol"],
        "CDD": raw["cdd"] + raw["cgdol"] + raw["cjd"],
    }
    table = {key: values / WIDTH for key, values in table.items()}
    table["VT"] = raw["vth"]
    table["VDSAT"] = raw["vdss"]
    return table


def save(device, table):
    bad = [key for key, values in table.items() if not np.all(np.isfinite(values))]
    if bad:
        raise RunError(f"{device.name}: non-finite values in {', '.join(bad)}")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    target = OUTPUT / f"{device.name}.npz"
    partial = OUTPUT / f"{device.name}.partial.npz"
    info = (f"{device.name} {CORNER} {TEMPERATURE:g} C, W={WIDTH:g} um, ng={FINGERS}, "
            "L in um, voltages in V, ID GM GMB GDS per um of width, PMOS as magnitudes")
    with open(partial, "wb") as handle:
        np.savez_compressed(
            handle,
            L=np.array(device.lengths), VGS=device.vgs, VDS=device.vds, VSB=np.array(VSB),
            W=np.array(WIDTH), NG=np.array(FINGERS), TEMP=np.array(TEMPERATURE),
            CORNER=np.array(CORNER), DEVICE=np.array(device.name), INFO=np.array(info),
            **table,
        )
    os.replace(partial, target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.gmid", description="Build the gm/ID tables in build/gmid.")
    parser.add_argument("devices", nargs="*", metavar="DEVICE", help=f"{', '.join(DEVICES)} (default: all)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.devices if name not in DEVICES]
    if unknown:
        parser.error(f"unknown device {', '.join(unknown)}")
    selected = [DEVICES[name] for name in (arguments.devices or DEVICES)]

    try:
        kit = models()
    except RunError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    runs = [(device, length) for device in selected for length in device.lengths]
    print(f"gmid: {len(runs)} ngspice runs, {arguments.jobs} at a time, output in {OUTPUT}", flush=True)
    start = time.monotonic()
    results = {device.name: {} for device in selected}
    failures = []

    # Run the sweeps
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(simulate, device, length, kit): (device, length) for device, length in runs}
        for done, future in enumerate(as_completed(futures), 1):
            device, length = futures[future]
            try:
                folder, result = future.result()
            except RunError as error:
                failures.append(str(error))
                print(f"[{done}/{len(runs)}] {device.name} L={length:g} um FAILED: {error}", flush=True)
                continue
            results[device.name][length] = result
            print(f"[{done}/{len(runs)}] {device.name} L={length:g} um done ({folder.name}, "
                  f"{time.monotonic() - start:.1f} s)", flush=True)

    # Write the tables
    for device in selected:
        if len(results[device.name]) != len(device.lengths):
            failures.append(f"{device.name}: table not written because a run failed")
            continue
        try:
            target = save(device, tabulate(device, results[device.name]))
        except RunError as error:
            failures.append(str(error))
            print(f"{device.name} FAILED: {error}", flush=True)
            continue
        shape = "x".join(str(len(axis)) for axis in (device.lengths, device.vgs, device.vds, VSB))
        print(f"{device.name}: {target.relative_to(ROOT)} (L x VGS x VDS x VSB = {shape})", flush=True)

    elapsed = time.monotonic() - start
    if failures:
        print(f"gmid: {len(failures)} failure(s) after {elapsed:.1f} s", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    print(f"gmid: all tables built in {elapsed:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
