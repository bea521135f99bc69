"""Prints the CPU seconds of the ngspice run that calls it (shell python3 $ROOT/sabagc/deck_cpu.py) as deck_cpu_s."""

import os
import sys
from pathlib import Path


class DeckCpuError(RuntimeError):
    pass


def ngspice_cpu(pid, proc=Path("/proc"), ticks=None):
    """User and system CPU seconds of the nearest ngspice process at or above pid.

    ngspice runs the shell command through sh, which may or may not stay between them, so the process
    tree is walked up to ngspice.
    """
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    while pid > 1:
        try:
            stat = (Path(proc) / str(pid) / "stat").read_text()
            name = stat[stat.index("(") + 1:stat.rindex(")")]
            fields = stat[stat.rindex(")") + 2:].split()
            parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
        except (OSError, ValueError, IndexError) as error:
            raise DeckCpuError(f"cannot read the state of process {pid}: {error}") from None
        if name == "ngspice":
            return (user + system) / ticks
        pid = parent
    raise DeckCpuError("no ngspice process above this one")


def main():
    try:
        seconds = ngspice_cpu(os.getppid())
    except DeckCpuError as error:
        print(f"deck_cpu: {error}", file=sys.stderr)
        return 1
    print(f"deck_cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
