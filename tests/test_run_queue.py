"""Known answers for the CI run queue: its order, its split into running and held runs, and a live hold."""
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_queue  # noqa: E402

ROOT = "/x/build/signoff/"


def deck(*parts):
    return ROOT + "/".join(parts) + "/run.sp"


def test_order_of_benches():
    assert run_queue.priority(deck("saffron", "faults", "dac1_rail_drive", "dac_charge", "tt")) == 0
    assert run_queue.priority(deck("saffron", "spec", "startup", "tt")) == 1
    assert run_queue.priority(deck("saffron", "spec", "mod_dc", "tt_sample_3")) == 2
    assert run_queue.priority(deck("int1_core", "spec", "core_hd3", "ss_cold")) == 5
    assert run_queue.priority(deck("saffron", "spec", "noise", "tt")) == 1 + len(run_queue.FIRST)


def test_plan_keeps_the_first_by_priority_then_start():
    found = [
        (10, 101, deck("saffron", "spec", "noise", "tt"), False),
        (20, 102, deck("saffron", "spec", "mod_dc", "tt"), False),
        (30, 103, deck("saffron", "spec", "startup", "ss_cold"), True),
        (5, 104, deck("saffron", "spec", "mod_dc", "ff_cold"), False),
    ]
    keep, hold = run_queue.plan(found, 2)
    assert keep == {103, 104}
    assert hold == {101, 102}
    # the same runs listed in the other order give the same split
    assert run_queue.plan(found[::-1], 2) == (keep, hold)


def test_plan_with_spare_slots_holds_nothing():
    found = [(1, 7, deck("saffron", "spec", "noise", "tt"), True)]
    assert run_queue.plan(found, 8) == ({7}, set())


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_live_queue_holds_and_releases(tmp_path):
    """Three slow decks, one slot: two are held while the highest-priority one runs, then all are resumed."""
    root = tmp_path / "build" / "signoff"
    text = "* slow\nR1 a 0 1k\nC1 a 0 1n\nI1 0 a pulse(0 1m 0 1n 1n 1u 2u)\n.control\ntran 1n 5m\n.endc\n.end\n"
    decks = []
    for bench in ("noise", "startup", "mod_dc"):
        path = root / "saffron" / "spec" / bench / "tt" / "run.sp"
        path.parent.mkdir(parents=True)
        path.write_text(text)
        decks.append(path)
    procs = [subprocess.Popen(["ngspice", "-b", str(path)], stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
             for path in decks]
    queue = subprocess.Popen([sys.executable, str(Path(run_queue.__file__)), str(root), "1"])
    try:
        time.sleep(3)
        states = {path.parent.parent.name: state(proc.pid) for path, proc in zip(decks, procs)}
        assert states["startup"] != "T"
        assert states["noise"] == "T" and states["mod_dc"] == "T"
    finally:
        queue.send_signal(signal.SIGTERM)
        queue.wait(timeout=10)
        time.sleep(0.5)
        released = [state(proc.pid) for proc in procs]
        for proc in procs:
            proc.kill()
            proc.wait()
    assert "T" not in released


def state(pid):
    with open(f"/proc/{pid}/stat") as handle:
        stat = handle.read()
    return stat[stat.rindex(")") + 2:].split()[0]
