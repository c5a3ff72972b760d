#!/usr/bin/env python3
"""CPU time of every bench that a configuration's rows run, one nominal run at one corner."""

import argparse
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readers import ReadError, commit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


class TimesError(Exception):
    pass


def load(path):
    """The configuration with what it includes, as one dictionary of lists and tables."""
    path = ROOT / path
    if not path.is_file():
        raise TimesError(f"{path}: missing")
    config = tomllib.loads(path.read_text())
    merged = {"bench": [], "spec": [], "corner": []}
    if "include" in config:
        included = load(config["include"])
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def row_benches(config):
    """Benches that rows read, in the order of their first row, with the most samples any row asks."""
    names = {bench["name"] for bench in config["bench"]}
    found = {}
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in names:
            raise TimesError(f"row {row['name']} reads {bench}, which is not a bench")
        found[bench] = max(found.get(bench, 0), row.get("samples", 0))
    return found


def cpu_seconds(command):
    """User plus system time of the command's processes, and its exit status."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return used, result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/bench_times")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--record", help="write the table to this markdown file")
    arguments = parser.parse_args(argv)
    lines = ["| Configuration | Bench | Corners | Samples a corner | CPU s, one run |",
             "|---|---|---|---|---|"]
    try:
        for path in arguments.configs:
            config = load(path)
            corners = len(config["corner"])
            for bench, samples in row_benches(config).items():
                folder = Path(arguments.out) / Path(path).stem / bench
                command = [arguments.signoff, "sim", path, bench, "--corner", arguments.corner,
                           "--samples", "0", "--out", str(folder), "-j", "1"]
                seconds, result = cpu_seconds(command)
                if f"{bench} {arguments.corner}" not in result.stdout:
                    raise TimesError(f"{path} {bench}: no figures printed\n"
                                     f"{result.stdout}{result.stderr}")
                lines.append(f"| {path} | {bench} | {corners} | {samples or 1} | {seconds:.0f} |")
                print(lines[-1], flush=True)
    except (TimesError, ReadError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if arguments.record:
        try:
            made_by = commit(ROOT)
        except ReadError as error:
            print(f"bench_times: {error}", file=sys.stderr)
            return 1
        command = "python3 tools/bench_times.py " + " ".join(argv if argv is not None
                                                              else sys.argv[1:])
        Path(arguments.record).write_text(
            "# CPU time of the benches\n\n"
            f"Each bench that a row reads was run once, nominal, at {arguments.corner} on one core by "
            f"`{command.strip()}` at commit {made_by}. A configuration runs each "
            "bench at every corner it lists, and a row with samples runs that many more.\n\n"
            + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
