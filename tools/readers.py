"""Readers of what a run leaves: printed figures, raw files and sign-off's environment."""

import os
import re
import struct
import subprocess
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ReadError(Exception):
    pass


# printed figures

def figure(text, name, where="output", required=True):
    """The number printed as `name = value`, or None where its measure failed.

    ngspice can print a stale number after a failed measure, so its error wins.
    A figure that is not printed at all is an error unless `required` is False.
    """
    printed = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text,
                         re.MULTILINE | re.IGNORECASE)
    if len(printed) > 1:
        raise ReadError(f"{where}: {name} printed {len(printed)} times")

    failed = re.search(rf"measure\s+{re.escape(name)}\s", text, re.IGNORECASE)
    if failed or (printed and printed[0].lower() == "failed"):
        return None
    if not printed:
        if required:
            raise ReadError(f"{where}: {name} is not printed")
        return None
    if not NUMBER.match(printed[0]):
        raise ReadError(f"{where}: {name} = {printed[0]} is not a number")
    return float(printed[0])


def bench_figures(output, bench, corner):
    """The `name=value` figures of the line that `signoff sim` prints for one bench and
    corner, after any `--at` settings, with None for a figure printed as failed."""
    line = next((line for line in output.splitlines()
                 if re.match(rf"{re.escape(bench)} {re.escape(corner)}( [^ :]+)*: \w+=", line)),
                None)
    if line is None:
        raise ReadError(f"no figures of {bench} at {corner}")
    found = {}
    for name, value in re.findall(r"(\w+)=([^,\s]+)", line.partition(":")[2]):
        if value.lower() == "failed":
            found[name] = None
            continue
        if not NUMBER.match(value):
            raise ReadError(f"{bench} at {corner}: {name}={value} is not a number")
        found[name] = float(value)
    return found


# raw files

def read_raw(path):
    """Time and the voltages of one real transient plot, ascii or binary."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"waveform file not found: {path}")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ReadError(f"{path} ends inside its header")
        text = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = header_int(header, "no. variables", path)
            for number in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise ReadError(f"{path} ends inside its variable list")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(number):
                    raise ReadError(f"{path}: bad variable line {number}")
                names.append(fields[1].lower())
            continue
        if key in ("values", "binary"):
            break
        header[key] = value.strip()

    if not names:
        raise ReadError(f"{path} has no variable list")
    if header.get("flags", "").lower() != "real":
        raise ReadError(f"{path} is not a real-valued plot")
    if names[0] != "time":
        raise ReadError(f"{path} is not a transient: first variable is {names[0]}")
    points = header_int(header, "no. points", path)
    count = len(names)

    if key == "binary":
        size = points * count * 8
        if len(data) - position < size:
            raise ReadError(f"{path} holds fewer than its {points} points")
        table = np.array(struct.unpack(f"<{points * count}d", data[position:position + size]))
        table = table.reshape(points, count)
    else:
        tokens = data[position:].decode("ascii", errors="replace").split()
        if len(tokens) != points * (count + 1):
            raise ReadError(f"{path} holds {len(tokens)} values, {points} points of "
                            f"{count} need {points * (count + 1)}")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise ReadError(f"{path} holds a value that is not a number")
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise ReadError(f"{path} has points out of order")
        table = table[:, 1:]

    if points < 2 or not np.all(np.isfinite(table)):
        raise ReadError(f"{path} holds no usable waveform")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ReadError(f"{path} has time running backwards")
    return time, {name: table[:, column] for column, name in enumerate(names)}


def header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise ReadError(f"{path} lacks its {key}")


# sign-off's environment

def environment_path(value, variable, what):
    """`value`, or the path that sign-off gives in `variable`."""
    value = value or os.environ.get(variable)
    if not value:
        raise ReadError(f"no {what}: give it or set {variable}")
    return Path(value)


def signoff_paths():
    """Header, cell netlist and run folder of a command bench, resolved."""
    return tuple(environment_path(None, variable, what).resolve()
                 for variable, what in (("SIGNOFF_HEADER", "corner header"),
                                        ("SIGNOFF_NETLIST", "cell netlist"),
                                        ("SIGNOFF_DIR", "run folder")))


# the commit that a record names

def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True,
                              cwd=root, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, cwd=root, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise ReadError("the commit can't be read from git")
    return head + (" with uncommitted changes" if dirty.strip() else "")
