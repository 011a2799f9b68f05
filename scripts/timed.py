"""Runs a command and prints its wall time and the user and system time of it and all that it
waited for (signoff and its ngspice runs), so that a run's CPU cost can be read beside its result.

    python3 scripts/timed.py LABEL -- COMMAND ...
"""
import resource
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 4 or sys.argv[2] != "--":
        raise SystemExit("usage: timed.py LABEL -- COMMAND ...")
    label, command = sys.argv[1], sys.argv[3:]
    start = time.monotonic()
    code = subprocess.call(command)
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{label}: wall {wall:.0f} s, user {used.ru_utime:.0f} s, system {used.ru_stime:.0f} s, "
          f"CPU {used.ru_utime + used.ru_stime:.0f} s ({(used.ru_utime + used.ru_stime) / 3600:.2f} h), "
          f"exit {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
