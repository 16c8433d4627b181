"""Worker pool."""

import pytest

from ixlo.pool import run_jobs


def square(value):
    return value * value


@pytest.mark.parametrize("jobs", [[1, 3, 2], [3, 2, 1], [2, 1, 3]])
@pytest.mark.parametrize("workers", [1, 2, 8])
def test_costliest_first_in_any_order(jobs, workers):
    print(f"jobs {jobs} on {workers} workers: results come back costliest first")
    assert run_jobs(square, jobs, workers, cost=lambda job: job) == [9, 4, 1]


def test_no_job_and_no_worker():
    assert run_jobs(square, [], 4, cost=lambda job: job) == []
    assert run_jobs(square, [2], 0, cost=lambda job: job) == [4]
