# ---------------------------------------------------------------------------
# cpu.py   CPU time of the ngspice run that calls it
# ---------------------------------------------------------------------------
# A bench deck calls this through ngspice's 'shell' at the end of its run,
# because ngspice's own timers ('rusage') read the wall clock. It walks up
# from its parent process to the nearest ngspice and prints that process's
# user and system time from /proc, for 'make costs'. It exits non-zero when
# no ngspice process is found above it.

import os
import sys


def stat_fields(pid: int) -> list:
    # The command name stands in parentheses and may hold spaces.
    text = open(f"/proc/{pid}/stat").read()
    return text.rsplit(")", 1)[1].split()


def ngspice_above(pid: int) -> int:
    while pid > 1:
        if open(f"/proc/{pid}/comm").read().strip() == "ngspice":
            return pid
        pid = int(stat_fields(pid)[1])
    return 0


pid = ngspice_above(os.getppid())
if not pid:
    print("ngspice cpu: no ngspice process above this one")
    sys.exit(1)

fields = stat_fields(pid)
ticks = os.sysconf("SC_CLK_TCK")
print(f"ngspice cpu: user {int(fields[11]) / ticks:.2f} s system {int(fields[12]) / ticks:.2f} s")
