"""Tests of the logic bench's verdict on the reset test."""
from pathlib import Path

import pytest

import logic
from logic import ResetTestError

# Outputs of make test-logic-reset. The failing ones come from a scratch copy
# with a change planted in the logic (ratio 31 clamped to 27 in reset, band
# taken from the registers before the first edge) or in the test (stopped
# before its figures).
CASES = Path(__file__).parent / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


def failure(status, output):
    with pytest.raises(ResetTestError) as caught:
        logic.reset_result(status, output)
    return caught.value


def test_a_clean_reset_test_passes():
    assert logic.reset_result(0, text("reset_pass.log")) == 0


def test_a_wrong_output_fails_though_nothing_is_unknown():
    error = failure(0, text("reset_wrong.log"))
    assert "reset_wrong = 75" in str(error) and "reset_unknowns" not in str(error)
    assert any("in reset, expected" in line for line in error.messages)


def test_the_exit_status_of_a_fatal_stop_fails_alone():
    output = text("reset_wrong.log").replace("reset_wrong = 75", "reset_wrong = 0")
    assert str(failure(2, output)) == "exit status 2"


def test_unknown_outputs_fail_and_their_lines_are_kept():
    error = failure(2, text("reset_unknown.log"))
    assert "reset_unknowns = 410" in str(error) and "reset_wrong = 82" in str(error)
    assert "5 unknown" in error.messages[0]
    assert len(error.messages) == logic.RESET_MESSAGES + 1
    assert error.messages[-1].endswith("more lines")


def test_unknowns_fail_without_wrong_outputs():
    output = text("reset_pass.log").replace("reset_unknowns = 0", "reset_unknowns = 3")
    assert str(failure(0, output)) == "reset_unknowns = 3"


def test_a_test_stopped_before_its_figures_fails():
    error = failure(0, text("reset_stopped.log"))
    assert str(error) == "no reset_wrong line, no reset_unknowns line"
    assert error.messages == []


def test_a_crash_with_no_output_fails():
    assert "no reset_unknowns line" in str(failure(139, ""))


@pytest.mark.parametrize("line", ["reset_unknowns = x", "reset_unknowns = -1", "reset_unknowns = 0.0",
                                  "reset_unknowns = ²", "reset_unknowns = 1 2"])
def test_a_garbled_count_fails(line):
    output = text("reset_pass.log").replace("reset_unknowns = 0", line)
    assert "not a count" in str(failure(0, output))


def test_a_count_printed_twice_fails():
    output = text("reset_pass.log") + "reset_wrong = 0\n"
    assert "reset_wrong printed twice" in str(failure(0, output))


def test_a_compile_error_is_shown():
    output = "tb/reset_test.sv:12: syntax error\nmake: *** [rtl/logic.mk:49: test-logic-reset] Error 2\n"
    error = failure(2, output)
    assert error.messages[0] == "tb/reset_test.sv:12: syntax error"


def test_a_count_left_empty_fails():
    output = text("reset_pass.log").replace("reset_unknowns = 0", "reset_unknowns = ")
    assert "no reset_unknowns line" in str(failure(0, output))
