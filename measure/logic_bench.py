# ----------------------------------------------------------------------------
# logic_bench.py : sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from .errors import MeasureError
from .post import parser, run
from .tools import run_tool

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ("rtl/edelna_seq.sv",)
TIMEOUT = 300                     # s, each compile or run
SHOWN   = 20                      # FAIL lines copied to stderr

# run name: bench sources, top module, figure
BENCHES = {
    "seq_tb":   (("bench/bias_model.sv", "bench/edelna_seq_tb.sv"),
                 "edelna_seq_tb", "failures"),
    "reset_tb": (("bench/edelna_reset_tb.sv",), "edelna_reset_tb",
                 "unknown_outputs"),
}


def figure(text, name):
    """The count printed once in text as 'name = N'."""
    lines = [line for line in text.splitlines()
             if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise MeasureError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise MeasureError(f"{len(lines)} lines '{name} = N', expected 1")
    found = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not found:
        raise MeasureError(f"cannot read a count from '{lines[0].strip()}'")
    return int(found.group(1))


def step(command, folder, log):
    """Run one tool in folder with its output in log; its text on success."""
    code, text = run_tool(command, folder, log, TIMEOUT)
    if code != 0:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        raise MeasureError(f"{command[0]} exited with {code}"
                           + (f": {' / '.join(last)}" if last else "")
                           + f", see {log}")
    return text


def bench(root, folder, name):
    """Compile and run one bench; its figure."""
    sources, top, figure_name = BENCHES[name]
    paths = [root / path for path in RTL + sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasureError(f"no source {' '.join(missing)}")

    image = folder / f"{name}.vvp"
    step(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + paths,
         folder, folder / f"{name}_compile.log")
    text = step(["vvp", "-n", image], folder, folder / f"{name}.log")

    value = figure(text, figure_name)
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN]:
        print(f"{name}: {line}", file=sys.stderr)
    if value == 0 and failed:
        raise MeasureError(f"{name}: {figure_name} = 0 with {len(failed)} FAIL lines")
    return figure_name, value


def benches(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    return [bench(root, folder, name) for name in BENCHES]


def measure(argv=None):
    arguments = parser("Sequencer bench and reset test in Icarus.").parse_args(argv)
    return benches(ROOT, arguments.dir.resolve())


if __name__ == "__main__":
    sys.exit(run(measure))
