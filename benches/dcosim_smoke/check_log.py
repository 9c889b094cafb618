#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# check_log.py   figures from a converter_seq log
# ------------------------------------------------------------------------------
"""Reads a converter_seq log and prints its figures as 'name = number'.

Exits non-zero on a missing file, an unparsed line or a log without cal_done.
"""

import sys

FIELDS = {
    "mode":     ["name", "cal_cycles"],
    "trim":     ["t_ns", "cycle", "os", "ml", "hm"],
    "cal_done": ["t_ns", "cycle", "os", "ml", "hm", "ml1", "ml2", "hm1", "hm2", "error"],
    "sample":   ["t_ns", "cycle", "conv", "hold", "os", "ml", "hm"],
    "hold":     ["t_ns", "cycle", "conv", "code"],
    "dout":     ["t_ns", "cycle", "conv", "code"],
}


class LogError(Exception):
    pass


def parse(text):
    events = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind not in FIELDS:
            raise LogError(f"line {number}: unknown event {kind!r}")
        values = {}
        for word in words[1:]:
            key, sep, value = word.partition("=")
            if not sep or key not in FIELDS[kind] or key in values:
                raise LogError(f"line {number}: bad field {word!r}")
            if key != "name":
                try:
                    value = float(value) if key == "t_ns" else int(value)
                except ValueError:
                    raise LogError(f"line {number}: bad number {word!r}") from None
            values[key] = value
        if set(values) != set(FIELDS[kind]):
            raise LogError(f"line {number}: fields missing in {kind}")
        events.append((kind, values))
    return events


def figures(events):
    done = [values for kind, values in events if kind == "cal_done"]
    if len(done) != 1:
        raise LogError(f"{len(done)} cal_done lines")
    done = done[0]
    result = {
        "cal_cycle": done["cycle"],
        "cal_error": done["error"],
        "code_os":   done["os"],
        "code_ml":   done["ml"],
        "code_hm":   done["hm"],
        "run_ml1":   done["ml1"],
        "run_ml2":   done["ml2"],
        "run_hm1":   done["hm1"],
        "run_hm2":   done["hm2"],
    }

    douts = [values for kind, values in events if kind == "dout"]
    result["dout_count"] = len(douts)
    if douts:
        result["dout_first"] = douts[0]["code"]
        result["dout_first_cycle"] = douts[0]["cycle"]

    # the steps of the first hold conversion and their spacing in cycles
    holds = [values for kind, values in events if kind == "hold"]
    if holds:
        first = [values for values in holds if values["conv"] == holds[0]["conv"]]
        result["hold_steps"] = len(first)
        spacing = {b["cycle"] - a["cycle"] for a, b in zip(first, first[1:])}
        if len(spacing) == 1:
            result["hold_spacing"] = spacing.pop()
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: check_log.py LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="ascii") as handle:
            text = handle.read()
        result = figures(parse(text))
    except (OSError, UnicodeDecodeError, LogError) as error:
        print(f"check_log: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
