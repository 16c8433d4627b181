"""Progress line tests."""

import time

from ixlo import progress


def test_silent_job_gets_a_line_naming_it_and_its_last_step():
    print("a job that prints nothing for longer than the period gets a line with its label and last step")
    lines = []
    with progress.Heartbeat("inv_2 ss_100C_1v60", lines.append, period=0.2):
        progress.note("inv_2 ss_100C_1v60 A->Y: refinement round 2")
        time.sleep(0.7)
    assert lines and all(line.startswith("inv_2 ss_100C_1v60: still at \"inv_2 ss_100C_1v60 A->Y: refinement round 2\"")
                         for line in lines)
    assert progress.current is None


def test_busy_job_gets_no_extra_line():
    print("a job that prints more often than the period gets no line from its heartbeat")
    lines = []
    with progress.Heartbeat("buf_8 ss_n40C_1v60", lines.append, period=0.5):
        for step in range(8):
            progress.note(f"step {step}")
            time.sleep(0.1)
    assert lines == []


def test_note_outside_a_job_does_nothing():
    progress.note("no job runs")
    assert progress.current is None
