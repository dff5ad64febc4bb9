#!/usr/bin/env python3
# Testbench result check

import argparse
import re
import sys
from pathlib import Path

RESULT = re.compile(r"^(\d+) passed, (\d+) failed$")
FAIL = re.compile(r"^  FAIL (\S+) ")
SHOWN = 20


def load_misses(path):
    misses = {}
    if not path.exists():
        return misses
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise ValueError(f"{path}:{number}: a listed miss needs a reason")
        if fields[0] in misses:
            raise ValueError(f"{path}:{number}: {fields[0]} is listed twice")
        misses[fields[0]] = fields[1]
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", type=Path)
    parser.add_argument("status", type=Path)
    parser.add_argument("misses", type=Path)
    parser.add_argument("--name", default="tb_manchester")
    args = parser.parse_args()
    name = args.name

    # Read the run
    try:
        lines = args.log.read_text().splitlines()
        status = int(args.status.read_text().strip())
        misses = load_misses(args.misses)
    except (OSError, ValueError) as error:
        print(f"{name}: cannot check the run: {error}")
        return 2

    results = [RESULT.match(line) for line in lines]
    results = [match for match in results if match]
    if len(results) != 1:
        print(f"{name}: expected one result line, found {len(results)}")
        return 2
    passed, failed = int(results[0].group(1)), int(results[0].group(2))
    failures = [match.group(1) for match in map(FAIL.match, lines) if match]

    # Check that the run is complete
    if len(failures) != failed or len(set(failures)) != failed:
        print(f"{name}: {failed} failures counted but {len(failures)} case ids printed")
        return 2
    if status != (1 if failed else 0):
        print(f"{name}: simulator exit status {status} with {failed} failures")
        return 2

    # Compare with the listed misses
    unlisted = [case for case in failures if case not in misses]
    listed = [case for case in failures if case in misses]
    fixed = [case for case in misses if case not in failures]
    print(f"{name}: {passed} passed, {failed} failed, {len(listed)} of them listed misses")
    for case in fixed:
        print(f"{name}: note: listed miss {case} now passes")
    for case in unlisted[:SHOWN]:
        print(f"{name}: unlisted failure {case}")
    if len(unlisted) > SHOWN:
        print(f"{name}: {len(unlisted) - SHOWN} more unlisted failures, see {args.log}")
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
