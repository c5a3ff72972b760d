"""Searches that run side by side and stop together."""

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
