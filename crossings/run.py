import argparse
import hashlib
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/welmir.toml"
CORNERS = ["cold_high", "cold_low", "hot_high", "hot_low", "typical_high", "typical_low"]
BENCHES = ["trim", "ramp5u", "toggle", "zerostate", "loop", "compliance", "filter"]  # longest first
SOURCES = ["build/netlist/*.spice", "build/lvs/*.spice", "build/gds/*.gds", "spice/*.spice", "benches/*"]
DOCUMENT = Path("doc/crossings.rst")
START = ".. crossings results start"
END = ".. crossings results end"


def command(bench, corner, results):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", str(results / f"{bench}.{corner}")]


def run(bench, corner, results):
    words = command(bench, corner, results)
    done = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (results / f"{bench}.{corner}.log").write_text(f"$ {shlex.join(words)}\n{done.stdout}exit {done.returncode}\n")
    return words, done.returncode, done.stdout


def snapshot():
    files = sorted(path for pattern in SOURCES for path in Path().glob(pattern) if path.is_file())
    return {str(path): hashlib.sha256(path.read_bytes()).hexdigest() for path in files}


def transcript(done, changed):
    """Each command with the lines that signoff printed for its rows, word for word."""
    lines = []
    if changed:
        lines += [f"# changed while the runs went on: {' '.join(changed)}", ""]
    for words, code, output in done:
        lines.append(f"$ {shlex.join(words)}")
        lines += [line for line in output.splitlines() if line.startswith("row ")] or output.strip().splitlines()[-1:]
        lines += [f"exit {code}", ""]
    return lines


def write_document(lines):
    text = DOCUMENT.read_text()
    if START not in text or END not in text:
        raise SystemExit(f"{DOCUMENT} has no results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    block = "\n".join(f"   {line}" if line else "" for line in lines)
    DOCUMENT.write_text(f"{head}{START}\n\nWritten by crossings/run.py from its last run.\n\n::\n\n{block}\n\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run each block's shortest bench at the crossings")
    parser.add_argument("--results", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    args.results.mkdir(parents=True, exist_ok=True)

    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    before = snapshot()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: run(*job, args.results), jobs))
    after = snapshot()

    # A netlist or bench edited during the run leaves the results mixed, so the document says so.
    changed = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
    lines = transcript(done, changed)
    (args.results / "transcript.txt").write_text("\n".join(lines) + "\n")
    write_document(lines)
    failed = [shlex.join(words) for words, code, _ in done if code != 0]
    for words in failed:
        print(f"exited non-zero: {words}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
