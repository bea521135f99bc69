"""Figures of the logic's place-and-route run, read from the flow's reports and logs."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_CORNER = "typ"

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^(\w+) (setup|hold) ({NUMBER})$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$")
ANNOTATION_ROW = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)$")

# A VCD of the routed netlist reaches every cell pin, so a lower share means names that did not match.
LEAST_ANNOTATED_SHARE = 0.99
# The activity run reloads the routed design, so its default-activity power must be the flow's.
DEFAULT_AGREEMENT = 0.01


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def corner_slacks(text):
    """Worst setup and hold slack (ns) of each corner, from the flow's 6_corners.rpt."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"corner report line {number} not understood: {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in slacks:
            raise FlowReportError(f"corner report gives {corner} {check} twice")
        slacks[corner, check] = float(value)
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowReportError("corner report has no " + ", ".join(missing))
    return slacks


def route_violations(drc_text, route_log):
    """Detailed-route DRC violations and antenna nets after the route step's last check."""
    counts = DRT_COUNT.findall(route_log)
    if not counts:
        raise FlowReportError("the route log gives no final DRC count (DRT-0199)")
    antennas = ANTENNA_NETS.findall(route_log)
    if not antennas:
        raise FlowReportError("the route log gives no antenna check (ANT-0002)")
    listed = drc_text.count("violation type:")
    if listed != int(counts[-1]):
        raise FlowReportError(f"the DRC report lists {listed} violations and the route log {counts[-1]}")
    return int(counts[-1]) + int(antennas[-1])


def power_mw(text, corner=POWER_CORNER, section="finish"):
    """Total power (mW) of one corner in a report's report_power section, the final report's by default."""
    start = text.find(f"{section} report_power")
    if start < 0:
        raise FlowReportError(f"the report has no {section} report_power section")
    body = text[start:]
    end = body.find("\n=====")
    body = body if end < 0 else body[:end]
    heading = body.find(f"Corner: {corner}\n")
    if heading < 0:
        raise FlowReportError(f"the {section} report_power section has no power at corner {corner}")
    for line in body[heading:].splitlines()[1:]:
        if line.startswith("Corner:") or line.startswith("====="):
            break
        match = POWER_TOTAL.match(line.strip())
        if match:
            internal, switching, leakage, total = (float(value) for value in match.groups())
            if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-9:
                raise FlowReportError(f"power total {total} W is not the sum of its parts")
            return total * 1e3
    raise FlowReportError(f"the power table at corner {corner} has no total line")


def annotation(text):
    """Pins that read_vcd annotated and pins left unannotated, from the activity report."""
    counts, rows = [], {}
    for line in text.splitlines():
        line = line.strip()
        match = ANNOTATED.match(line)
        if match:
            counts.append(int(match.group(1)))
            continue
        match = ANNOTATION_ROW.match(line)
        if match:
            if match.group(1) in rows:
                raise FlowReportError(f"the activity report gives {match.group(1)} twice")
            rows[match.group(1)] = int(match.group(2))
    if len(counts) != 1:
        raise FlowReportError(f"the activity report gives {len(counts)} read_vcd counts, not one")
    if "unannotated" not in rows:
        raise FlowReportError("the activity report has no annotation summary")
    others = sorted(set(rows) - {"vcd", "unannotated"})
    if others:
        raise FlowReportError(f"the activity report has activity from {', '.join(others)} as well")
    # the summary leaves out the vcd row when no pin matched
    annotated = rows.get("vcd", 0)
    if annotated != counts[0]:
        raise FlowReportError(f"read_vcd annotated {counts[0]} pins and the summary counts {annotated}")
    return annotated, rows["unannotated"]


def activity_power(text, default_mw):
    """Power (mW) from the simulation's activity, once enough pins were annotated and the design is the flow's."""
    annotated, unannotated = annotation(text)
    share = annotated / (annotated + unannotated) if annotated else 0.0
    if share < LEAST_ANNOTATED_SHARE:
        raise FlowReportError(f"only {annotated} of {annotated + unannotated} pins took the VCD's activity")
    rerun = power_mw(text, section="default")
    if abs(rerun - default_mw) > DEFAULT_AGREEMENT * default_mw:
        raise FlowReportError(f"the activity run gives {rerun:.3f} mW at the default activity and the flow "
                              f"{default_mw:.3f} mW, so it did not load the routed design")
    return {"power_mw": power_mw(text, section="vcd"), "power_annotated_pins": annotated,
            "power_unannotated_pins": unannotated}


def figures(reports, logs):
    """The flow bench's figures from one run's reports and logs folders."""
    reports, logs = Path(reports), Path(logs)
    slacks = corner_slacks(read_text(reports / "6_corners.rpt"))
    values = {}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slacks[corner, "setup"]
        values[f"hold_slack_{corner}_ns"] = slacks[corner, "hold"]
    values["route_violations"] = route_violations(read_text(reports / "5_route_drc.rpt"),
                                                  read_text(logs / "5_2_route.log"))
    values["power_default_mw"] = power_mw(read_text(reports / "6_finish.rpt"))
    values.update(activity_power(read_text(reports / "6_activity.rpt"), values["power_default_mw"]))
    return values
