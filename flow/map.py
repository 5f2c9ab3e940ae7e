#!/usr/bin/env python3
import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "duplex_phy"

# SLOW CORNER LIBRARY
# The flow's worst-case NLDM set, regular threshold, read where the platform keeps it
LIBRARY = "platforms/asap7/lib/NLDM"
SEQUENTIAL = "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"
COMBINATIONAL = ("asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
                 "asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz")
DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*")
RESET_FLOP = "DFFASRHQNx1_ASAP7_75t_R"

# The kit cells' behavioural models are for simulation only, and synthesis takes the Liberty cells
MODELS = "rtl/cells/"


class MapError(Exception):
    pass


def sources():
    listing = ROOT / "rtl" / "files.f"
    if not listing.exists():
        raise MapError("rtl/files.f is missing")
    names = [line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith(("#", "//"))]
    chosen = [ROOT / name for name in names if not name.startswith(MODELS)]
    missing = [str(path) for path in chosen if not path.exists()]
    if missing or not chosen:
        raise MapError(f"RTL sources missing: {', '.join(missing) or 'rtl/files.f lists none'}")
    return chosen


def libraries():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise MapError("FLOW_HOME is not set, so the ASAP7 platform can't be found")
    folder = Path(home) / LIBRARY
    files = [folder / SEQUENTIAL] + [folder / name for name in COMBINATIONAL]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise MapError(f"Liberty files missing: {', '.join(missing)}")
    return files


def script(rtl, libs, stat_path):
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    liberty = " ".join(f"-liberty {path}" for path in libs)
    return "\n".join([
        *(f"read_liberty -lib {path}" for path in libs),
        "read_slang " + " ".join(str(path) for path in rtl),
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {dont_use} -liberty {libs[0]}",
        f"abc {dont_use} {liberty}",
        "opt_clean -purge",
        f"tee -q -o {stat_path} stat -json {liberty}",
        f"stat {liberty}",
    ]) + "\n"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_stat(text):
    """The statistics JSON, after the Liberty messages that the stat pass writes ahead of it."""
    start = 0 if text.startswith("{") else text.find("\n{") + 1
    if start == 0 and not text.startswith("{"):
        raise MapError("the yosys statistics hold no JSON")
    return json.loads(text[start:])


def summary(stat):
    design = stat.get("design")
    if not design or "num_cells_by_type" not in design:
        raise MapError("the yosys statistics hold no design totals")
    kinds = design["num_cells_by_type"]
    flops = {name: count for name, count in kinds.items() if name.startswith(("DFF", "SDF", "DHL", "DLL"))}
    generic = [name for name in kinds if name.startswith("$")]
    if generic:
        raise MapError(f"cells left unmapped: {', '.join(sorted(generic))}")
    return {"cells": int(design["num_cells"]), "flops": int(sum(flops.values())),
            "flops_with_reset": int(flops.get(RESET_FLOP, 0)),
            "area_um2": round(float(design.get("area", 0.0)), 1)}


def main():
    parser = argparse.ArgumentParser(description="maps the PHY's logic onto the ASAP7 slow library with yosys")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    args = parser.parse_args()
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        rtl, libs = sources(), libraries()
        stat_path = work / "stat.json"
        stat_path.unlink(missing_ok=True)
        (work / "map.ys").write_text(script(rtl, libs, stat_path))
        before = child_cpu()
        with open(work / "yosys.log", "w") as log:
            done = subprocess.run(["yosys", "-q", "-s", str(work / "map.ys")], stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        cpu = child_cpu() - before
        if done.returncode != 0:
            tail = (work / "yosys.log").read_text()[-3000:]
            raise MapError(f"yosys ended with code {done.returncode}\n{tail}")
        if not stat_path.exists():
            raise MapError("yosys wrote no statistics")
        figures = summary(read_stat(stat_path.read_text()))
    except (MapError, OSError, json.JSONDecodeError) as exc:
        print(f"map: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"yosys_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
