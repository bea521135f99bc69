#!/usr/bin/env python3
"""Flow bench: the lane logic through the stock flow, and its slack, violations and power."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sabagc import activity, flowreport                    # noqa: E402
from sabagc import plant as plant_module                   # noqa: E402
from sabagc import training                                # noqa: E402

DESIGN = "sky130hd/sabagc_logic/base"
PERIOD_S = 4e-9

# In service on the typical plant. The dump starts 64 words after ready and takes 4000 words
# (32 us, 50 fine AGC updates).
SERVICE_LINE_MVPPD = 300.0
SKIP_WORDS = 64
SERVICE_WORDS = 4000


def flow(work, target, log, extra_env=None):
    run = subprocess.run([str(ROOT / "flow/run.sh"), str(work), target], cwd=ROOT,
                         env=os.environ | (extra_env or {}),
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / log).write_text(run.stdout)
    if run.returncode != 0:
        print("\n".join(run.stdout.splitlines()[-30:]))
        raise flowreport.FlowReportError(f"the flow's {target} stopped with status {run.returncode} ({log})")


def service_activity(work):
    """The routed netlist in service on the typical plant, its VCD and the dump's figures."""
    params = plant_module.load(training.TYPICAL_PLANT)
    case = training.Case(name="service", line_mvppd=SERVICE_LINE_MVPPD,
                         after_ready_words=SKIP_WORDS + SERVICE_WORDS)
    result, vcd = activity.service_run(work / "results" / DESIGN / "6_final.v", work / "activity", params,
                                       case, SKIP_WORDS)
    if not (result.ready and result.prbs_lock and result.errors == 0):
        raise activity.ActivityError(f"the routed netlist did not reach clean service (ready {result.ready}, "
                                     f"prbs_lock {result.prbs_lock}, {result.errors} errors)")
    dump = activity.read_dump_file(vcd, activity.WATCHED)
    figures = activity.service_figures(dump, PERIOD_S)
    figures["activity_ready_word"] = result.ready_word
    return vcd, figures


def write_sources(path, work, vcd, values):
    reports = Path("flow/reports") / DESIGN
    path.write_text(
        f"power_mw = {values['power_mw']:.4f}\n"
        f"  report_power at typ after read_vcd of {vcd.relative_to(work.parent)}, section vcd of "
        f"{reports / '6_activity.rpt'}.\n"
        f"  The VCD is the routed netlist (6_final.v) in Icarus around the typical plant, from "
        f"{SKIP_WORDS} words after ready (ready at word {values['activity_ready_word']}) for "
        f"{values['activity_window_us']:.2f} us, PRBS7 at {SERVICE_LINE_MVPPD:.0f} mVppd with the AGC tracking.\n"
        f"  {values['power_annotated_pins']} pins annotated, {values['power_unannotated_pins']} left at the "
        f"default activity.\n"
        f"power_default_mw = {values['power_default_mw']:.4f}\n"
        f"  report_power at typ with the flow's default activity, section finish of {reports / '6_finish.rpt'}.\n")


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    work = run_folder / "flow"
    work.mkdir(parents=True, exist_ok=True)
    flow(work, "finish", "flow.log")

    vcd, service = service_activity(work)
    flow(work, "run", "activity.log", {"RUN_SCRIPT": str(ROOT / "flow/activity.tcl"), "ACTIVITY_VCD": str(vcd),
                                       "ACTIVITY_SCOPE": "/".join(activity.SCOPE)})

    values = flowreport.figures(work / "reports" / DESIGN, work / "logs" / DESIGN) | service
    write_sources(run_folder / "power_sources.txt", work, vcd, values)
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (flowreport.FlowReportError, activity.ActivityError, plant_module.PlantError,
            training.TrainingError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
