"""Controller logic in Icarus: the self-checking testbench and the reset test."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hebsplit_ctrl.sv"
TESTS = {
    "logic_tb": (ROOT / "benches" / "logic_tb.sv", ["checks", "failures"]),
    "logic_reset_tb": (ROOT / "benches" / "logic_reset_tb.sv", ["reset_samples", "reset_unknowns"]),
}
FIGURES = ["failures", "reset_unknowns"]


class LogicError(RuntimeError):
    pass


def figure(log, name):
    """The count printed once as `name = N`; a missing, repeated or garbled line is an error."""
    lines = re.findall(rf"^{name}\s*=(.*)$", log, re.M)
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} lines for {name}, expected one")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"{name} is not a count: {value!r}")
    return int(value)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {result.returncode} (log in {folder / log_name})")
    return result.stdout


def simulate(folder, top, source):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for path in (RTL, source):
        if not path.is_file():
            raise LogicError(f"missing {path}")
    image = folder / f"{top}.vvp"
    run([iverilog, "-g2012", "-s", top, "-o", str(image), str(RTL), str(source)], folder, f"{top}_compile.log")
    return run([vvp, "-n", str(image)], folder, f"{top}.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="exit 1 when a figure is not zero")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    values = {}
    for top, (source, names) in TESTS.items():
        log = simulate(folder, top, source)
        for name in names:
            values[name] = figure(log, name)

    for name, value in values.items():
        print(f"{name} = {value}")
    if args.check and any(values[name] for name in FIGURES):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
