# ============================================================================
# cpu_time.py   Wall and CPU minutes of a command
# ============================================================================

import argparse
import resource
import subprocess
import sys
import time


def children_cpu_seconds():
    """User and system time of every finished child, and of their finished children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(command):
    """Run a command; return its exit status, wall minutes and CPU minutes."""
    cpu_before, start = children_cpu_seconds(), time.monotonic()
    try:
        code = subprocess.run(command).returncode
    except OSError as error:
        raise RuntimeError(f"cannot run {command[0]}: {error.strerror}") from None
    return code, (time.monotonic() - start) / 60, (children_cpu_seconds() - cpu_before) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a command and print its wall and CPU minutes")
    parser.add_argument("--label", required=True)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")
    try:
        code, wall, cpu = timed(command)
    except RuntimeError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 127
    print(f"{args.label}: {wall:.1f} minutes of wall time, {cpu:.1f} CPU-minutes, exit {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
