import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["rtl/numsense_cal.sv", "model/numsense_readpath.sv"]
BENCHES = {
    "cal_tb": (["benches/cal_macro.sv", "benches/cal_tb.sv"], "failures"),
    "cal_reset_tb": (["benches/cal_reset_tb.sv"], "reset_unknowns"),
}
FINISH = re.compile(r"\$finish called at")


class BenchError(RuntimeError):
    """A testbench that did not build, did not run to its end, or printed no usable figure."""


def parse_count(text, name):
    """The one non-negative integer that the log prints as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines give {name}, expected one")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise BenchError(f"unparsed line: {lines[0]!r}")
    return int(match.group(1))


def check_log(text, name):
    """Figure of one testbench log. The log must reach $finish, and a failure count must match the
    FAIL lines above it."""
    if not FINISH.search(text):
        raise BenchError("the testbench did not reach $finish")
    count = parse_count(text, name)
    listed = sum(line.startswith("FAIL") for line in text.splitlines())
    if name == "failures" and listed != count:
        raise BenchError(f"failures = {count}, but {listed} FAIL lines")
    if name != "failures" and listed:
        raise BenchError(f"{listed} FAIL lines")
    return count


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def bench(name, folder):
    sources, figure = BENCHES[name]
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *sources, *DESIGN], folder / f"{name}_compile.log")
    text = run(["vvp", "-n", str(image)], folder / f"{name}.log")
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:40]:
        print(line, file=sys.stderr)
    return figure, check_log(text, figure)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} not found", file=sys.stderr)
            return 2

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = [bench(name, folder) for name in BENCHES]
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() + tools.ru_utime + tools.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
