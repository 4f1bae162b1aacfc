#!/usr/bin/env python3
"""Processor time of the ngspice run that calls this through its shell command."""

import os
import resource
import sys
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def stat_fields(pid, proc="/proc"):
    # Fields of /proc/PID/stat after the command name, which may hold spaces
    text = Path(proc, str(pid), "stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def ancestor_seconds(program, pid=None, proc="/proc", ticks=TICKS):
    # Walk up the parents to the first process of that name and take its user and system time
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        name, fields = stat_fields(pid, proc)
        if name == program:
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise LookupError(f"no {program} process above this one")


def children_seconds():
    # Processor time of every finished child of a command bench, and of the bench itself
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def main():
    try:
        seconds = ancestor_seconds("ngspice")
    except (LookupError, OSError, ValueError, IndexError) as error:
        sys.exit(f"cpu_time: {error}")
    print(f"cpu_s = {seconds:.1f}", flush=True)


if __name__ == "__main__":
    main()
