"""Keep at most one ngspice run a core going among the sign-off's runs, the longest benches first.

signoff starts its runs in the order of the rows, so .ci/run lets it start some sixty at once, and this queue
holds all but one a core stopped (SIGSTOP) and resumes them (SIGCONT) as others end. Sixty runs sharing eight
cores cost a quarter more CPU time each than eight would, and the start-up and mod_dc runs must begin first to
end in time. Only ngspice runs of decks under the given build folder are touched. On exit every run it stopped
is resumed.
"""
import os
import signal
import sys
import time

# bench folders in the order they are served; a bench not named here comes after these
FIRST = ("startup", "mod_dc", "mod_overload", "comp_regen", "core_hd3", "v2_step")
POLL_SECONDS = 1.0


def priority(deck):
    """Sort key of a run: faults first (they end the sign-off), then FIRST's order, then the rest."""
    parts = deck.split(os.sep)
    if "faults" in parts:
        return 0
    if "spec" in parts:
        bench = parts[parts.index("spec") + 1]
        if bench in FIRST:
            return 1 + FIRST.index(bench)
    return 1 + len(FIRST)


def runs(root):
    """(start tick, pid, deck, stopped) of every ngspice batch run whose deck lies under root."""
    found = []
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/cmdline", "rb") as handle:
                words = handle.read().split(b"\0")
            with open(f"/proc/{entry}/stat") as handle:
                stat = handle.read()
        except OSError:
            continue
        if len(words) < 3 or os.path.basename(words[0]) != b"ngspice" or words[1] != b"-b":
            continue
        deck = words[2].decode(errors="replace")
        if not deck.startswith(root):
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        found.append((int(fields[19]), int(entry), deck, fields[0] == "T"))
    return found


def plan(found, slots):
    """The pids to run and the pids to hold: the first `slots` runs by priority, then by start."""
    ordered = sorted(found, key=lambda run: (priority(run[2]), run[0], run[1]))
    keep = {run[1] for run in ordered[:slots]}
    return keep, {run[1] for run in ordered[slots:]}


def cores():
    """Cores this process may use: its CPU set, and the cgroup's CPU quota where one is set."""
    count = len(os.sched_getaffinity(0))
    try:
        with open("/sys/fs/cgroup/cpu.max") as handle:
            quota, period = handle.read().split()
        if quota != "max":
            count = min(count, max(1, -(-int(quota) // int(period))))
    except (OSError, ValueError):
        pass
    return count


def send(pid, sig):
    try:
        os.kill(pid, sig)
    except ProcessLookupError:
        pass


def main():
    root = os.path.abspath(sys.argv[1]) + os.sep
    slots = int(sys.argv[2]) if len(sys.argv) > 2 else cores()
    held = set()

    def release(*_):
        for pid in held:
            send(pid, signal.SIGCONT)
        sys.exit(0)

    signal.signal(signal.SIGTERM, release)
    signal.signal(signal.SIGINT, release)
    try:
        while True:
            found = runs(root)
            keep, hold = plan(found, slots)
            stopped = {run[1] for run in found if run[3]}
            for pid in hold - stopped:
                send(pid, signal.SIGSTOP)
            for pid in keep & stopped:
                send(pid, signal.SIGCONT)
            held = hold | (held & {run[1] for run in found})
            time.sleep(POLL_SECONDS)
    finally:
        release()


if __name__ == "__main__":
    main()
