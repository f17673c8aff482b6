"""Tests of the ngspice log reading."""
import subprocess
import sys

import pytest

from ingra.deck import FAILURE, SimulationError, check_pauses, cpu_seconds, figures


def test_figures_reads_echoed_and_measured_lines():
    log = "Circuit: band 4\nfreq_ghz = 7.0125\nt1                  =  1.254475e-10\nNote: done\n"
    assert figures(log) == {"freq_ghz": 7.0125, "t1": 1.254475e-10}


def test_figures_refuses_a_garbled_number():
    with pytest.raises(SimulationError):
        figures("power_mw = 1.2.3\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xpll.xring ring",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "Cannot open shared library logic_cosim.so",
    "Error on line 12 : .include missing.sp",
    "run simulation(s) aborted",
])
def test_failures_in_a_log_are_found(line):
    assert FAILURE.search(f"Circuit: x\n{line}\nNote: done\n")


def test_convergence_warnings_are_not_failures():
    log = "Warning: singular matrix:  check node n.x1.n1#t\nNote: Starting dynamic gmin stepping\n"
    assert not FAILURE.search(log)


# notes of a paused transient
PAUSED = """5 : condition met: stop  when time > 8.05e-09
doAnalyses: pause requested

tran simulation interrupted
6 : condition met: stop  when time > 1.2e-08
doAnalyses: too many iterations without convergence
"""


def test_a_pause_explains_the_convergence_note_after_it():
    check_pauses("cases", PAUSED)
    check_pauses("duty", "Note: no pause here\n")


@pytest.mark.parametrize("log", [
    "doAnalyses: too many iterations without convergence\n",
    "Circuit: x\ndoAnalyses: too many iterations without convergence\n",
    PAUSED + "Note: step\ndoAnalyses: too many iterations without convergence\n",
])
def test_a_convergence_note_without_a_pause_fails(log):
    with pytest.raises(SimulationError):
        check_pauses("cases", log)


def test_cpu_seconds_counts_finished_children():
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert cpu_seconds() > before
