#!/usr/bin/env python3
"""Flow bench: the lane logic through the stock flow, and its slack, violations and power."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sabagc import flowreport  # noqa: E402

DESIGN = "sky130hd/sabagc_logic/base"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    run = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "flow.log").write_text(run.stdout)
    if run.returncode != 0:
        print("\n".join(run.stdout.splitlines()[-30:]))
        raise flowreport.FlowReportError(f"the flow stopped with status {run.returncode} (flow.log)")

    values = flowreport.figures(work / "reports" / DESIGN, work / "logs" / DESIGN)
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except flowreport.FlowReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
