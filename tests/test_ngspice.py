import os
import subprocess
import threading
import time

import pytest

from coquina import ngspice


def stat(folder, pid, name, state):
    (folder / str(pid)).mkdir()
    (folder / str(pid) / "stat").write_text(f"{pid} ({name}) {state} 1 1 1 0 -1\n")


def test_running_counts_live_simulators(tmp_path):
    stat(tmp_path, 11, "ngspice", "R")
    stat(tmp_path, 12, "ngspice", "Z")
    stat(tmp_path, 13, "magicdnull", "S")
    stat(tmp_path, 14, "python3", "R")
    stat(tmp_path, 15, "a (ngspice) b", "R")
    (tmp_path / "self").mkdir()
    (tmp_path / "16").mkdir()
    assert ngspice.running(proc=tmp_path) == 2


def test_admit_waits_until_a_core_is_free(tmp_path):
    counts = iter([9, 8, 7, 0])
    started = []
    result = ngspice.admit(lambda: started.append(1) or "run", cores=8, count=lambda: next(counts),
                           queue=tmp_path / "queue", poll=0)
    assert result == "run" and started == [1]
    assert next(counts) == 0
    assert [path.name for path in (tmp_path / "queue").iterdir()] == ["lock"]


def test_head_takes_priority_then_arrival_and_drops_ended_waiters(tmp_path):
    ended = subprocess.Popen(["true"])
    ended.wait()
    me = f"{os.getpid()}-{ngspice.started_at(os.getpid())}"
    reused = f"{os.getpid()}-{ngspice.started_at(os.getpid()) - 1}"
    names = (f"1-{5:020d}-{me}-1", f"0-{9:020d}-{me}-2", f"1-{1:020d}-{me}-3", f"0-{2:020d}-{ended.pid}-0-4",
             f"0-{3:020d}-{reused}-5")
    for name in names:
        (tmp_path / name).touch()
    (tmp_path / "lock").touch()
    assert ngspice.head(tmp_path) == f"0-{9:020d}-{me}-2"
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(["lock", *names[:3]])
    (tmp_path / f"0-{9:020d}-{me}-2").unlink()
    assert ngspice.head(tmp_path) == f"1-{1:020d}-{me}-3"


def test_a_run_that_others_wait_on_goes_before_earlier_later_runs(tmp_path):
    me = f"{os.getpid()}-{ngspice.started_at(os.getpid())}"
    later = f"{ngspice.LATER}-{1:020d}-{me}-1"
    gate = f"{ngspice.GATE}-{5:020d}-{me}-2"
    (tmp_path / later).touch()
    (tmp_path / gate).touch()
    assert ngspice.head(tmp_path) == gate
    (tmp_path / gate).unlink()
    assert ngspice.head(tmp_path) == later


def test_started_at_reads_the_start_field(tmp_path):
    (tmp_path / "7").mkdir()
    fields = " ".join(str(number) for number in range(4, 60))
    (tmp_path / "7" / "stat").write_text(f"7 (a) b) c) S {fields}\n")
    assert ngspice.started_at(7, proc=tmp_path) == 22
    assert ngspice.started_at(8, proc=tmp_path) is None


def test_waiter_lets_an_earlier_one_go(tmp_path):
    queue = tmp_path / "queue"
    queue.mkdir()
    blocking = queue / f"0-{0:020d}-{os.getpid()}-{ngspice.started_at(os.getpid())}-1"
    blocking.touch()
    started = []
    waiter = threading.Thread(target=ngspice.admit, args=(lambda: started.append(1),),
                              kwargs={"cores": 8, "count": lambda: 0, "queue": queue, "poll": 0.01})
    waiter.start()
    time.sleep(0.3)
    assert started == []
    blocking.unlink()
    waiter.join(5)
    assert started == [1]


@pytest.fixture
def idle_machine(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "running", lambda: 0)
    monkeypatch.setattr(ngspice, "QUEUE", tmp_path / "queue")


def test_run_reads_figures(tmp_path, idle_machine):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nrun\nlet vb = v(b)\n"
                    "echo \"vb = $&vb\"\n.endc\n.end\n")
    assert ngspice.run(deck, ["vb"]) == {"vb": pytest.approx(0.75)}


def test_run_that_overruns_fails(tmp_path, idle_machine):
    deck = tmp_path / "slow.sp"
    deck.write_text("slow\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.tran 1n 100m\n.meas tran vb max v(b)\n.end\n")
    with pytest.raises(ngspice.SimulationFailed, match="not finished"):
        ngspice.run(deck, ["vb"], minutes=0.02)
