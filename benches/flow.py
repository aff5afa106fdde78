#---------------------------------------------------------------
# flow.py               trim register routed and timed
#---------------------------------------------------------------
"""Command bench of the trim register's place and route."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import flowreport  # noqa: E402

DESIGN = "lna122_trim"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
SDC = ROOT / "flow" / DESIGN / "constraint.sdc"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(RuntimeError):
    """A tool is missing or a step of the flow or of the timing failed."""


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ('{home}') does not hold the ORFS Makefile")
    return Path(home)


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {' '.join(missing)}")


def liberty(home, corner):
    """The corner's Liberty files exactly as the flow reads them."""
    name = f"{corner.upper()}_LIB_FILES"
    out = subprocess.run(["make", "-s", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
                          f"print-{name}"], capture_output=True, text=True)
    prefix = f"{name}:"
    lines = [line for line in out.stdout.splitlines() if line.startswith(prefix)]
    if out.returncode or len(lines) != 1:
        raise FlowError(f"cannot read {name} from the flow: {out.stderr.strip()}")
    files = lines[0][len(prefix):].split()
    if not files or not all(Path(f).is_file() for f in files):
        raise FlowError(f"{name} names no readable Liberty file: {files}")
    return files


#---------------------------------------------------------------
# flow
#---------------------------------------------------------------
def run_flow():
    # The script fills the layout and runs the DRC deck on it. It keeps the tools' output in
    # build/flow/flow.log and the step logs, away from the figures.
    done = subprocess.run(["sh", str(ROOT / "flow" / "run_flow.sh")], stdout=subprocess.DEVNULL)
    if done.returncode:
        raise FlowError(f"flow/run_flow.sh failed (exit {done.returncode})")


#---------------------------------------------------------------
# timing, one corner a session
#---------------------------------------------------------------
def time_corner(home, corner, results):
    # Each corner gets a session of its own, so no other corner's delays mix in.
    files = liberty(home, corner)
    if len(files) != 1:
        raise FlowError(f"{corner}: expected one Liberty file, got {files}")
    env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(SDC), FLOW_LIBERTY=files[0], FLOW_CORNER=corner)
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]}: missing from the flow's results")
    log = WORK / f"sta_{corner}.log"
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-threads", "2", "-no_init", "-no_splash", "-exit",
                               str(ROOT / "flow" / "sta.tcl")], env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"timing at {corner} failed (exit {done.returncode}); see {log}")
    return flowreport.timing_figures(log, corner)


def main():
    check_tools()
    home = flow_home()
    run_flow()

    base = Path("ihp-sg13g2") / DESIGN / "base"
    results, reports, logs = (WORK / kind / base for kind in ("results", "reports", "logs"))

    # router markers, antenna check after routing, the final report's slew, fanout and cap counts,
    # and the KLayout deck's markers on the filled layout, density rules included
    drc = flowreport.drc_markers(reports / "6_drc.lyrdb", logs / "6_drc.log")
    broken = ", ".join(f"{rule} {count}" for rule, count in drc.items() if count)
    print(f"# drc: {sum(drc.values())} markers in {len(drc)} rules of the filled layout{': ' + broken if broken else ''}")
    violations = (flowreport.route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
                  + flowreport.antenna_violations(logs / "5_2_route.log")
                  + flowreport.final_violations(reports / "6_finish.rpt")
                  + sum(drc.values()))

    per_corner = {corner: time_corner(home, corner, results) for corner in CORNERS}
    for corner, slacks in per_corner.items():
        print(f"# {corner}: setup {slacks['setup_slack_ns']:.4f} ns, hold {slacks['hold_slack_ns']:.4f} ns")
    worst = flowreport.worst(per_corner)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst['setup_slack_ns'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns'][0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flowreport.FlowReportError, OSError) as exc:
        print(f"flow: {exc}", file=sys.stderr)
        sys.exit(1)
