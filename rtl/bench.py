import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

RTL = ROOT / "rtl"
DESIGN = RTL / "trim_ctrl.sv"
BENCH = RTL / "tb_trim_ctrl.sv"
RESET = RTL / "tb_trim_reset.sv"

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = CELLS / "verilog" / "sg13g2_stdcell.v"
CELL_PRIMITIVES = CELLS / "verilog" / "sg13g2_udp.v"

SYNTH_SCRIPT = """\
read_liberty -lib {liberty}
read_verilog -sv {design}
hierarchy -check -top trim_ctrl
synth -flatten -top trim_ctrl
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert -mapped
write_verilog -noattr -noexpr {netlist}
"""

BENCH_FIGURES = ("checks", "failures")
RESET_FIGURES = ("samples", "unknowns", "setup_errors")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Counts printed as 'name = N', each exactly once."""
    figures = measure.printed_figures(text, names)
    for name, value in figures.items():
        if value < 0 or not value.is_integer():
            raise ValueError(f"'{name}' is not a count")
    return {name: int(value) for name, value in figures.items()}


def bench_counts(log, what):
    try:
        counts = read_figures(log, BENCH_FIGURES)
    except ValueError as error:
        raise BenchError(f"{what}: {error}")
    if counts["checks"] == 0:
        raise BenchError(f"{what} made no checks")
    return counts["checks"], counts["failures"]


def reset_unknowns(log, what):
    try:
        counts = read_figures(log, RESET_FIGURES)
    except ValueError as error:
        raise BenchError(f"{what}: {error}")
    if counts["samples"] == 0:
        raise BenchError(f"{what} took no samples")
    if counts["setup_errors"]:
        raise BenchError(f"{what} did not start from unknown registers")
    return counts["unknowns"]


def strip_edge_ifnone(text):
    """Drop ifnone paths on an edge, which Icarus refuses (and the standard forbids)."""
    return re.sub(r"\bifnone\s*\(\s*(?:posedge|negedge|edge)\b[^;]*;", "", text)


def run(command, log, timeout):
    try:
        result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s (log {log})")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode} (log {log})")
    return result.stdout


def synthesise(folder):
    netlist = folder / "trim_ctrl_netlist.v"
    script = folder / "synth.ys"
    script.write_text(SYNTH_SCRIPT.format(liberty=LIBERTY, design=DESIGN, netlist=netlist))
    netlist.unlink(missing_ok=True)
    run(["yosys", "-q", "-s", script], folder / "synth.log", 300)
    if not netlist.is_file() or "trim_voter" not in netlist.read_text():
        raise BenchError(f"yosys wrote no netlist with its voters ({netlist})")
    return netlist


def simulate(folder, name, top, sources, defines=()):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", image, "-s", top]
    command += [f"-D{define}" for define in defines] + list(sources)
    run(command, folder / f"{name}_compile.log", 120)
    return run(["vvp", "-n", image], folder / f"{name}.log", 300)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # TOOLS AND FILES
    for tool in ("yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for path in (DESIGN, BENCH, RESET, LIBERTY, CELL_MODELS, CELL_PRIMITIVES):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    # NETLIST
    netlist = synthesise(folder)
    models = folder / "sg13g2_stdcell.v"
    models.write_text(strip_edge_ifnone(CELL_MODELS.read_text()))
    gates = [netlist, CELL_PRIMITIVES, models]

    # SIMULATIONS
    figures = {}
    runs = {
        "rtl": ([DESIGN], ()),
        "netlist": (gates, ("NETLIST",)),
    }
    for label, (design, defines) in runs.items():
        log = simulate(folder, f"bench_{label}", "tb_trim_ctrl", [BENCH, *design], defines)
        checks, failures = bench_counts(log, f"bench on the {label} ({folder}/bench_{label}.log)")
        figures[f"checks_{label}"] = checks
        figures[f"failures_{label}"] = failures

        log = simulate(folder, f"reset_{label}", "tb_trim_reset", [RESET, *design], defines)
        figures[f"reset_unknowns_{label}"] = reset_unknowns(log, f"reset test on the {label} ({folder}/reset_{label}.log)")

    figures["failures"] = figures["failures_rtl"] + figures["failures_netlist"]
    figures["reset_unknowns"] = figures["reset_unknowns_rtl"] + figures["reset_unknowns_netlist"]
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
