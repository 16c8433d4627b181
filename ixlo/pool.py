"""Worker pool."""

import multiprocessing


def run_jobs(function, jobs, workers, cost):
    """function applied to every job, the costliest first, on at most workers processes; results in that order.

    Starting the costliest jobs first keeps a small pool from ending on one long job.
    """
    jobs = sorted(jobs, key=cost, reverse=True)
    workers = max(1, min(workers, len(jobs)))
    if workers == 1:
        return [function(job) for job in jobs]
    with multiprocessing.Pool(workers) as pool:
        return pool.map(function, jobs, chunksize=1)
