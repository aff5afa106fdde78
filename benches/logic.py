#---------------------------------------------------------------
# logic.py              Icarus benches of the trim register
#---------------------------------------------------------------
"""Compile one Icarus testbench of the trim register, run it and print its figures.

Usage: logic.py logic|reset. The figures are printed only when the bench ran to its end and
printed each of them once as a whole number; anything else exits non-zero."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REGISTER = ROOT / "rtl/lna122_trim.sv"
SEED = 122

# bench: (testbench, top module, figures it must print)
BENCHES = {
    "logic": ("rtl/tb/lna122_trim_tb.sv", "lna122_trim_tb", ("failures", "checks")),
    "reset": ("rtl/tb/lna122_trim_reset_tb.sv", "lna122_trim_reset_tb",
              ("unknown_outputs", "reset_checks")),
}

_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")


class BenchError(RuntimeError):
    """The bench could not be built or run, or did not print its figures."""


def parse_counts(text, names):
    """{name: count} for each of `names`, from lines `name = N` of a simulation log.

    Each name must appear exactly once, with a non-negative whole number. Lines with other
    names are left alone."""
    counts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _LINE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"line {number}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"line {number}: {name} = {value!r} is not a count")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return counts


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(bench, folder, register=REGISTER, seed=SEED):
    """Compile `bench` against `register` in `folder`, simulate it and return its counts."""
    testbench, top, names = BENCHES[bench]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"

    # compile
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", top,
               str(Path(register).resolve()), str(ROOT / testbench)]
    built = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed with code {built.returncode}:\n{built.stderr.strip()}")

    # simulate
    command = [tool("vvp"), "-n", str(image), f"+seed={seed}"]
    ran = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed with code {ran.returncode}:\n{log.strip()[-2000:]}")
    return parse_counts(ran.stdout, names)


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: logic.py {'|'.join(BENCHES)}")
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / bench)
    try:
        counts = run(bench, folder)
    except BenchError as exc:
        print(f"{bench}: {exc}", file=sys.stderr)
        sys.exit(1)
    for name, value in counts.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
