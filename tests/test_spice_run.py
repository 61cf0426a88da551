"""Tests of benches/spice_run.py's ngspice runs: a failed run raises, and each thread counts the CPU time of
its own runs (the block steps of model_params.measure_set run side by side in threads)."""
import os
import sys
import threading

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import spice_run as sr  # noqa: E402

# A small RC ladder with enough time points to take some CPU time; no kit model is needed.
DECK = ("* spice_run test: RC ladder\nv1 n0 0 pulse(0 1 0 10p 10p 1n 2n)\n" +
        "".join(f"r{k} n{k} n{k + 1} 1k\nc{k} n{k + 1} 0 {10 + k}f\n" for k in range(60)) +
        ".control\ntran 1p {stop}\nprint v(n60)[0]\n.endc\n.end\n")


def test_each_thread_counts_its_own_runs(tmp_path):
    got = {}

    def work(name, stop):
        before = sr.thread_cpu()
        sr.run(str(tmp_path / name), name, DECK.format(stop=stop))
        got[name] = sr.thread_cpu() - before

    main_before = sr.thread_cpu()
    threads = [threading.Thread(target=work, args=("short", "20n")),
               threading.Thread(target=work, args=("long", "200n"))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert sr.thread_cpu() == main_before          # the main thread ran nothing itself
    assert got["short"] > 0 and got["long"] > 0
    assert got["long"] > 3 * got["short"]          # ten times the time points: the CPU follows the run


def test_a_failed_run_raises(tmp_path):
    with pytest.raises(sr.SimError):
        sr.run(str(tmp_path / "bad"), "bad", "* spice_run test: a line ngspice cannot read\nq1 a b\n"
               ".control\ntran 1p 1n\n.endc\n.end\n")
