"""Searches that run side by side and stop together."""

import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor

STOPPED = "stopped after an error elsewhere"


def side_by_side(search, run, cases, error, jobs=6, **options):
    """search(guarded_run, *case, **options) for every case, with results by case.

    The first `error` raised by any run stops the other searches before their next
    run, and is raised again once every search has ended.
    """
    stop = threading.Event()

    def guarded(*arguments):
        if stop.is_set():
            raise error(STOPPED)
        try:
            return run(*arguments)
        except Exception:
            stop.set()
            raise

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {case: pool.submit(search, guarded, *case, **options) for case in cases}
        results, errors = {}, []
        for case, future in futures.items():
            try:
                results[case] = future.result()
            except error as raised:
                errors.append(raised)
    first = [raised for raised in errors if STOPPED not in str(raised)]
    if errors:
        raise (first or errors)[0]
    return results


def bisect(passes, failing, passing, runs, limit, error, where):
    """The grid index next to `failing` at which `passes` still holds.

    `passes(failing)` is taken as False and `passes(passing)` as True, either way
    round, and the bracket is halved until the two are neighbours. `runs` is the
    caller's list of runs so far, which may hold no more than `limit`.
    """
    while abs(passing - failing) > 1:
        if len(runs) > limit:
            raise error(f"{where}: the search took more than {limit} runs")
        middle = (passing + failing) // 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def signoff_output(command, error, where):
    """What a `signoff sim` command prints, or `error` if it can't run or exits non-zero."""
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise error(f"{command[0]} not found")
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise error(f"{where}: signoff exited with {result.returncode}\n{output}")
    return output
