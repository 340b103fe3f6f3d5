"""Logic bench of cal_ctrl: the self-checking testbench and the reset test, run in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/logic/signal_delay.sv", "model/comparator_model.sv", "rtl/cal_ctrl.sv"]
BENCHES = [
    ("cal_ctrl_tb", "benches/logic/cal_ctrl_tb.sv", "failures"),
    ("cal_ctrl_reset_tb", "benches/logic/cal_ctrl_reset_tb.sv", "unknown_outputs"),
]
SHOWN_LINES = 40

# Each vvp run takes a few seconds; a run past this is hung and fails.
RUN_SECONDS = 600


class BenchError(Exception):
    pass


def icarus():
    """The first iverilog and vvp of Icarus 13 in /usr/local/bin or on PATH, since older ones may sit there too."""
    folders = ["/usr/local/bin"] + os.environ.get("PATH", "").split(os.pathsep)
    for folder in dict.fromkeys(folders):
        compiler, runtime = Path(folder) / "iverilog", Path(folder) / "vvp"
        if not (compiler.is_file() and runtime.is_file()):
            continue
        # vvp prints its version on stderr
        versions = [subprocess.run([str(tool), "-V"], capture_output=True, text=True) for tool in (compiler, runtime)]
        if all("version 13." in (version.stdout + version.stderr).split("\n")[0] for version in versions):
            return str(compiler), str(runtime)
    raise BenchError("no Icarus Verilog 13 (iverilog and vvp) found")


def run_bench(compiler, runtime, work, top, source, figure):
    image = work / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run([compiler, "-g2012", "-s", top, "-o", str(image), source, *SOURCES],
                              cwd=ROOT, capture_output=True, text=True)
    (work / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{top} did not compile, see {work / (top + '.compile.log')}")

    try:
        ran = subprocess.run([runtime, "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} ran past {RUN_SECONDS} s") from None
    (work / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp stopped {top} with exit code {ran.returncode}, see {work / (top + '.log')}")

    # the bench's own figure must be its last line, printed once
    lines = [line.strip() for line in ran.stdout.splitlines() if line.strip()]
    pattern = re.compile(rf"{figure} = (\d+)")
    found = [line for line in lines if pattern.fullmatch(line)]
    if not lines or len(found) != 1 or not pattern.fullmatch(lines[-1]):
        raise BenchError(f"{top} did not end on its {figure} line, see {work / (top + '.log')}")

    failed = [line for line in lines if line.startswith("check failed:")]
    for line in failed[:SHOWN_LINES]:
        print(f"{top}: {line}")
    if len(failed) > SHOWN_LINES:
        print(f"{top}: {len(failed) - SHOWN_LINES} more failed checks in {work / (top + '.log')}")
    for line in lines:
        if line.startswith(("checks made:", "outside the figure:")):
            print(f"{top}: {line}")
    return int(pattern.fullmatch(lines[-1])[1])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        compiler, runtime = icarus()
        figures = {figure: run_bench(compiler, runtime, work, top, source, figure) for top, source, figure in BENCHES}
    except (BenchError, OSError) as problem:
        print(f"logic bench stopped: {problem}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
