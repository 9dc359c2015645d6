#!/usr/bin/env python3
import sys
from pathlib import Path


def run_seconds(folder):
    """From the deck or command written at the start to the last file written, in one run folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else 0.0


def main(names):
    status = 0
    for name in names:
        spec = Path("build/signoff") / name / "spec"
        benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
        if not benches:
            print(f"{name}: no bench run folders under {spec}")
            status = 1
            continue
        print(f"{name}: bench, runs, longest run (s), sum of runs (s)")
        for bench in benches:
            runs = [run_seconds(folder) for folder in bench.iterdir() if folder.is_dir()]
            print(f"  {bench.name:16s} {len(runs):4d} {max(runs, default=0):8.1f} {sum(runs):9.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
