"""ngspice runs for every bench and the model: one batch child per call.

Decks run side by side in threads, so each call reads the CPU time of its own
child from that child's wait, not from the process's summed children.
"""

import os
import resource
import subprocess


def run(folder, deck, stdout, stderr=subprocess.STDOUT):
    """ngspice -b deck in folder, its output to the open files given.

    Returns the exit code and the child's own CPU seconds, user and system.
    """
    child = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stdout, stderr=stderr)
    _, status, usage = os.wait4(child.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def children_cpu():
    """CPU seconds, user and system, of every child this process has waited for."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime
