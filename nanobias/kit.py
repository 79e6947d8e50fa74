#------------------------------------------------------------------------------
# kit.py
# SKY130 model header for runs outside sign-off
#------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PROCESS_LIMITS = {
    "tt": ("nom", "nom"),
    "ss": ("high", "high"),
    "ff": ("low", "low"),
    "sf": ("nom", "nom"),
    "fs": ("nom", "nom"),
}


SPICEINIT = """set ngbehavior=hsa
set num_threads=1
"""


def kit_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise RuntimeError(f"no SKY130 models under {path}")
    return path


def header(process="tt", temp=27.0, vdd=1.7, seed=None, res=None, cap=None):
    """Model includes for one corner, in the order that sign-off uses.

    res and cap ('nom', 'high' or 'low') default to the process corner's own,
    and are given apart for the crossed corners.
    """
    if process not in PROCESS_LIMITS:
        raise ValueError(f"unknown process corner {process!r}")
    res = res or PROCESS_LIMITS[process][0]
    cap = cap or PROCESS_LIMITS[process][1]
    for value in (res, cap):
        if value not in ("nom", "high", "low"):
            raise ValueError(f"unknown resistor or capacitor corner {value!r}")
    base = kit_path()
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    mismatch = 0 if seed is None else 1
    lines = [
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{res}.spice",
        f".include {base}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{name}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice",
        f".include {base}/rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def leaf_cells():
    """Leaf subcircuits of the macro, as sign-off lists them."""
    return sorted(path for path in (ROOT / "ip").glob("nanobias_*.spice"))


def run_ngspice(deck_text, folder, name="run.sp", timeout=1800):
    """Run one batch ngspice deck in its own folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
        text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def main():
    import argparse
    parser = argparse.ArgumentParser(description="run one deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.7)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--res", choices=("nom", "high", "low"))
    parser.add_argument("--cap", choices=("nom", "high", "low"))
    parser.add_argument("--tempco", action="store_true",
                        help="include the resistor copy with its temperature coefficient first")
    parser.add_argument("--folder")
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    title, body = deck.read_text().split("\n", 1)
    cells = "".join(f".include {path}\n" for path in leaf_cells())
    body = body.replace("$ROOT", str(ROOT))
    folder = Path(args.folder or ROOT / "build" / "runs" / f"{deck.stem}_{args.process}_{args.temp:g}_{args.vdd:g}")
    folder = folder.resolve()
    restored = ""
    if args.tempco:
        from nanobias import tempco
        restored = f".include {tempco.write(folder / 'res_xhigh_po_tc.spice')}\n"
    text = (title + "\n" + restored + header(args.process, args.temp, args.vdd, args.seed, args.res, args.cap)
            + cells + body)
    print(run_ngspice(text, folder))


if __name__ == "__main__":
    main()
