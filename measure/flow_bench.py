# ----------------------------------------------------------------------------
# flow_bench.py : slack and route violations of the sequencer's flow
# ----------------------------------------------------------------------------

import hashlib
import os
import re
import sys
from pathlib import Path

from .errors import MeasureError
from .post import parser, run
from .tools import run_tool

ROOT      = Path(__file__).resolve().parents[1]
WORK      = ROOT / "build" / "flow"
STAGE     = Path("ihp-sg13g2") / "edelna_seq" / "base"
LIBRARIES = {"slow": "sg13g2_stdcell_slow_1p35V_125C.lib",
             "fast": "sg13g2_stdcell_fast_1p65V_m40C.lib"}
CHECKS    = {"setup": "max", "hold": "min"}
SOURCES   = ("rtl/edelna_seq.sv", "flow/config.mk", "flow/constraint.sdc",
             "flow/make_tracks.tcl", "flow/fastroute.tcl", "flow/write_cdl.tcl",
             "flow/run.sh")
STAMP     = "sources.sha256"
MARK      = "flow_bench:"
TIMEOUT   = 300                 # s

# The bench times the final database that `make flow` built rather than
# running the flow again in its run folder, so that it judges exactly the
# gate netlist that the sleep bench simulates.

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$")
ROUTE_DONE  = re.compile(r"\[INFO DRT-0198\] Complete detail routing")
NUMBER      = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# ============================================================================
# Sources and timing script
# ============================================================================

def check_stamp(work, root=ROOT, sources=SOURCES):
    """Refuse a flow result built from other sources than the current ones.

    flow/run.sh writes the stamp with sha256sum, a line 'digest  path' for
    each file that the flow reads.
    """
    path = Path(work) / STAMP
    text = read_text(path)
    stamped = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([0-9a-f]{64})  (\S+)", line)
        if not match:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        stamped[match.group(2)] = match.group(1)
    missing = [name for name in sources if name not in stamped]
    if missing:
        raise MeasureError(f"{path}: no digest of {' '.join(missing)}")
    for name, digest in stamped.items():
        try:
            current = hashlib.sha256((Path(root) / name).read_bytes()).hexdigest()
        except OSError as error:
            raise MeasureError(f"{name}: cannot read ({error.strerror})") from None
        if current != digest:
            raise MeasureError(f"{name} changed since the flow ran, run make flow")


def sta_script(results, library_dir):
    """OpenSTA commands that print every check at every corner."""
    lines = [f"define_corners {' '.join(LIBRARIES)}"]
    for corner, name in LIBRARIES.items():
        lines.append(f"read_liberty -corner {corner} {Path(library_dir) / name}")
    lines += [f"read_db {results / '6_final.odb'}",
              f"read_sdc {results / '6_final.sdc'}"]
    for corner in LIBRARIES:
        lines.append(f"read_spef -corner {corner} {results / '6_final.spef'}")
    for check, delay in CHECKS.items():
        for corner in LIBRARIES:
            lines += [f'puts "{MARK} {check} {corner}"',
                      f"report_checks -path_delay {delay} -corner {corner} "
                      "-format summary -digits 4"]
    lines += [f'puts "{MARK} end"', "exit"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Report readers
# ============================================================================

def summary_slack(text, label="report"):
    """Worst slack of a report_checks -format summary table.

    The table holds the worst path of each path group, a row each.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    rules = [index for index, line in enumerate(lines)
             if re.fullmatch(r"-{20,}", line.strip())]
    if len(rules) != 1 or rules[0] == 0 or \
            not lines[rules[0] - 1].split()[-1:] == ["Slack"]:
        raise MeasureError(f"{label}: no summary table")
    rows = lines[rules[0] + 1:]
    if not rows:
        raise MeasureError(f"{label}: the summary table has no path")
    slacks = []
    for row in rows:
        value = row.split()[-1]
        if not NUMBER.match(value):
            raise MeasureError(f"{label}: slack {value!r} is not a number")
        slacks.append(float(value))
    return min(slacks)


def corner_slacks(log):
    """Dict of (check, corner) to slack in ns from the timing script's log."""
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(\[ERROR|Error)", line)]
    if errors:
        raise MeasureError(f"OpenSTA failed ({errors[0]})")
    sections = re.split(rf"^{re.escape(MARK)} (.*)$", log, flags=re.MULTILINE)
    found = dict(zip(sections[1::2], sections[2::2]))
    if "end" not in found:
        raise MeasureError("the timing log ends before its last report")
    slacks = {}
    for check in CHECKS:
        for corner in LIBRARIES:
            key = f"{check} {corner}"
            if key not in found:
                raise MeasureError(f"the timing log has no {key} report")
            slacks[check, corner] = summary_slack(found[key], key)
    return slacks


def route_violations(log, report):
    """Violations left by the detailed router, from its log and report.

    The log gives the count of its last iteration and the report lists each
    violation, so the two must agree.
    """
    counts = []
    for line in log.splitlines():
        match = ROUTE_COUNT.search(line)
        if match:
            if not match.group(1).isdigit():
                raise MeasureError(f"route log: violation count "
                                   f"{match.group(1)!r} is not a number")
            counts.append(int(match.group(1)))
    if not counts:
        raise MeasureError("route log: no violation count")
    if not ROUTE_DONE.search(log):
        raise MeasureError("route log: detailed routing did not complete")
    listed = sum(1 for line in report.splitlines()
                 if line.startswith("violation type:"))
    entries = sum(1 for line in report.splitlines()
                  if line.strip() and not line.startswith("\t"))
    if entries != listed:
        raise MeasureError("route report: a line is neither a violation nor "
                           "its detail")
    if listed != counts[-1]:
        raise MeasureError(f"route report lists {listed} violations, the log "
                           f"{counts[-1]}")
    return counts[-1]


def figures(slacks, violations):
    """Worst setup and hold slack over the corners, each corner's, violations."""
    result = []
    for check in CHECKS:
        values = {corner: slacks[check, corner] for corner in LIBRARIES}
        result.append((f"{check}_slack_ns", min(values.values())))
        result += [(f"{check}_slack_{corner}_ns", value)
                   for corner, value in values.items()]
    result.append(("route_violations", violations))
    return result


# ============================================================================
# Bench
# ============================================================================

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def time_design(folder, results, library_dir, openroad="openroad"):
    """Run the timing script in folder and return its slacks."""
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasureError(f"{results / name}: no such file, run make flow")
    script = folder / "flow_sta.tcl"
    script.write_text(sta_script(results, library_dir))
    log = folder / "flow_sta.log"
    code, text = run_tool([openroad, "-exit", "-no_init", "-threads", "1",
                           script], folder, log, TIMEOUT, name="openroad")
    if code != 0:
        raise MeasureError(f"openroad failed (exit code {code}), see {log}")
    return corner_slacks(text)


def measure(argv=None):
    options = parser("Setup and hold slack at the slow and fast corners and "
                     "route violations of the sequencer's final database.")
    options.add_argument("--work", type=Path, default=WORK,
                         help="the flow's work folder (default build/flow)")
    options.add_argument("--openroad", default="openroad")
    arguments = options.parse_args(argv)
    folder = arguments.dir
    folder.mkdir(parents=True, exist_ok=True)
    work = arguments.work.resolve()

    check_stamp(work)
    results = work / "results" / STAGE
    violations = route_violations(
        read_text(work / "logs" / STAGE / "5_2_route.log"),
        read_text(work / "reports" / STAGE / "5_route_drc.rpt"))
    library_dir = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / \
        "platforms" / "ihp-sg13g2" / "lib"
    slacks = time_design(folder, results, library_dir, arguments.openroad)
    return figures(slacks, violations)


if __name__ == "__main__":
    sys.exit(run(measure))
