import argparse
import os
import json
import pickle
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report(result):
    """Prints a case's outcome and returns its failed checks (an error counts as one)."""
    checks = result.get("checks", [])
    failed = [label for label, ok, _detail in checks if not ok]
    details = {label: detail for label, ok, detail in checks if not ok}
    count = len(failed) + (1 if "error" in result else 0)
    verdict = "pass" if count == 0 else "miss"
    print(f"case {result['name']}: {verdict}, {len(checks) - len(failed)} of {len(checks)} checks passed"
          + (f", {json.dumps(result['figures'])}" if result.get("figures") else ""))
    for label in failed:
        print(f"  failed: {label} ({details[label]})")
    if "error" in result:
        print("  error: " + result["error"].strip().replace("\n", "\n  "))
    return count


def main():
    parser = argparse.ArgumentParser(description="logic bench of the duplex PHY pair around the lane model")
    parser.add_argument("--only", nargs="*", help="run these cases only (and no reset test unless named)")
    # signoff gives each run its own folder
    default = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    parser.add_argument("--work", default=str(default))
    args = parser.parse_args()

    from tb import sim
    from tb.cases import load_params, suite

    work = Path(args.work)
    specs = suite()
    wanted = set(args.only) if args.only else None
    builds = {}
    try:
        for lanes in sorted({spec.get("lanes", 17) for spec in specs if wanted is None or spec["name"] in wanted}
                            | {17}):
            builds[lanes] = (sim.build(lanes, work / f"sim_build_{lanes}"), work / f"sim_build_{lanes}")
    except sim.SimulationError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 2
    failures = cases = 0
    broken = []
    figures = {}
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"simulator for the reset test and every case: {version[0] if version else 'iverilog'}")

    if wanted is None or "reset" in wanted:
        try:
            result = sim.run(*builds[17], "reset", {"name": "reset"}, work / "reset")
        except Exception as exc:
            result = {"name": "reset", "checks": [], "error": str(exc)}
        failures += report(result)
        if "error" in result:
            broken.append("reset")
        figures.update(result.get("figures", {}))

    # One simulation a build, running its cases in turn; lane figures are made here and passed
    # pickled, so the simulator's Python needn't build them
    chosen = [spec for spec in specs if wanted is None or spec["name"] in wanted]
    for lanes in sorted({spec.get("lanes", 17) for spec in chosen}):
        group = [dict(spec) for spec in chosen if spec.get("lanes", 17) == lanes]
        for spec in group:
            folder = work / spec["name"]
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / "params.pkl"
            with open(path, "wb") as handle:
                pickle.dump(load_params(spec), handle)
            spec["params"] = str(path)
        try:
            results = sim.run(*builds[lanes], "cases_in_turn", group, work / f"lanes_{lanes}")
        except Exception as exc:
            results = [{"name": group[0]["name"], "checks": [], "error": str(exc)}]
        done = {result["name"] for result in results}
        results += [{"name": spec["name"], "checks": [], "error": "the simulation ended before this case"}
                    for spec in group if spec["name"] not in done]
        for result in results:
            cases += 1
            failures += report(result)
            if "error" in result:
                broken.append(result["name"])
            (work / result["name"] / "summary.json").write_text(json.dumps(result))

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    for name in ("reset_unknown_bits", "reset_output_bits"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if broken:
        print(f"logic: no result from {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
