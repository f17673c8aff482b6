"""Tests of the ngspice log reading."""
import pytest

from ingra.deck import FAILURE, SimulationError, figures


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
