#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.figures import emit  # noqa: E402

SOURCES = ["rtl/pulse_seq.sv", "benches/seq/pulse_model.sv", "benches/seq/tb_pulse_seq.sv"]
TOP = "tb_pulse_seq"
SUMMARY = re.compile(r"SUMMARY cycles=(\d+) pulses=(\d+) failures=(\d+) reset_unknowns=(\d+)")


class BenchError(Exception):
    pass


def parse_summary(text):
    """Counts from the testbench's one summary line."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("SUMMARY")]
    if len(lines) != 1:
        raise BenchError(f"expected one summary line, found {len(lines)}")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    cycles, pulses, failures, unknowns = (int(value) for value in match.groups())
    if cycles == 0 or pulses == 0:
        raise BenchError(f"the testbench checked {cycles} cycles and {pulses} pulses")
    return {"cycles": cycles, "pulses": pulses, "failures": failures, "reset_unknowns": unknowns}


def run(command, log, cwd):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("seq: SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(folder).resolve()
    root = Path.cwd()
    sources = [root / name for name in SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        sys.exit(f"seq: missing {', '.join(missing)}")

    image = folder / "tb_pulse_seq.vvp"
    try:
        run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *map(str, sources)],
            folder / "iverilog.log", folder)
        text = run(["vvp", "-n", str(image)], folder / "vvp.log", folder)
        counts = parse_summary(text)
    except (BenchError, OSError) as error:
        sys.exit(f"seq: {error}")

    print(f"checked {counts['cycles']} cycles and {counts['pulses']} pulses")
    emit("failures", counts["failures"], "{:d}")
    emit("reset_unknowns", counts["reset_unknowns"], "{:d}")


if __name__ == "__main__":
    main()
