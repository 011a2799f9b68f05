#!/usr/bin/env python3
"""Compares two signoff runs' spec/values.csv, row by row and place by place (corner, common mode,
sample): for each row, the largest change and where it was, and every place that one run has and
the other has not.

    python3 scripts/compare_values.py BEFORE/values.csv AFTER/values.csv
"""
import csv
import sys


def read(path):
    """{(row, where): value}; a line without a number stops the comparison."""
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                values[line["row"], line["where"]] = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"{path}: unreadable line {line}")
    if not values:
        raise SystemExit(f"{path}: no values")
    return values


def compare(before, after):
    """Per row: (largest absolute change, its place, value before, value after), and the unpaired places."""
    changes = {}
    for key in sorted(set(before) & set(after)):
        row, where = key
        change = abs(after[key] - before[key])
        if row not in changes or change > changes[row][0]:
            changes[row] = (change, where, before[key], after[key])
    only = sorted(set(before) ^ set(after))
    return changes, only


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    before, after = read(argv[1]), read(argv[2])
    changes, only = compare(before, after)
    print("| Row | Largest change | Where | Before | After |")
    print("|---|---|---|---|---|")
    for row, (change, where, old, new) in changes.items():
        print(f"| {row} | {change:.4g} | {where} | {old:.6g} | {new:.6g} |")
    for row, where in only:
        side = "before" if (row, where) in before else "after"
        print(f"only {side}: {row} at {where}")
    return 1 if only else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
