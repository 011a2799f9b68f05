"""The model bench's parameters and figures beside the transistors' at the same corner.

usage: python3 -m flovra.model_report MODEL_JSON VALUES_CSV
"""
import csv
import json
import pathlib
import re
import sys

import numpy as np

# model figure, the row it is held against, words; gain32 is held as a gain
COMPARED = (
    ("gain32", "gain32", "gain in the 32 range"),
    ("nonlin8_pct_fs", "nonlin8", "nonlinearity at gain 8"),
    ("nonlin32_pct_fs", "nonlin32", "nonlinearity at gain 32"),
    ("offset_sigma_mv", "offset32", "offset sigma at gain 32"),
    ("noise_100k_nv", "noise32", "input noise at 100 kHz"),
    ("wake8_us", "wake8", "wake-up at gain 8"),
    ("wake32_us", "wake32", "wake-up at gain 32"),
    ("idd_active_ma", "idd_active", "active current"),
    ("idd_powerdown_ua", "idd_powerdown", "power-down current"),
)

# a model figure further than this share from the transistors' is named in the datasheet
DIFFERENCE_LIMIT = 0.2


# a value's where in values.csv: "tt_3v3_27 vcm=1.4 sample 3" or "tt_3v3_27, sigma of 30 samples"
WHERE = re.compile(r"(?P<corner>\w+)(?P<at>(?: \w+=[-+.\deE]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?")


def parse_where(text):
    """(corner, {key: level}, sample or None, statistic or None) of a where; ValueError if unread."""
    match = WHERE.fullmatch(text)
    if not match:
        raise ValueError(f"values.csv: cannot read where '{text}'")
    at = {}
    for pair in match["at"].split():
        key, value = pair.split("=")
        at[key] = float(value)
    sample = int(match["sample"]) if match["sample"] else None
    statistic = f"{match['statistic']} of {match['count']} samples" if match["statistic"] else None
    return match["corner"], at, sample, statistic


def row_values(path, row, corner, temp):
    """Values of one row at the corner, skipping those run at another temperature."""
    values = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            where, at, _, _ = parse_where(record["where"])
            if where != corner or ("temp" in at and at["temp"] != temp):
                continue
            values.append(float(record["value"]))
    return values


def compare(model, values_csv):
    """(words, model figure, transistor figure or None, share of difference or None) for each figure."""
    lines = []
    for key, row, words in COMPARED:
        ours = model["model"][key]
        theirs = row_values(values_csv, row, model["corner"], model["temp"])
        if key == "gain32":
            theirs = [32.0 * (1.0 + value / 100.0) for value in theirs]
        if not theirs:
            lines.append((words, ours, None, None))
            continue
        mean = float(np.mean(theirs))
        lines.append((words, ours, mean, abs(ours - mean) / abs(mean) if mean else np.inf))
    return lines


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip())
    model = json.loads(pathlib.Path(argv[1]).read_text())
    values_csv = pathlib.Path(argv[2])
    if not values_csv.is_file():
        raise SystemExit(f"{values_csv} is missing: the transistors' figures come from a signoff run")
    print(f"Model at {model['corner']} ({model['vdd']} V, {model['temp']} C, vcm {model['vcm']} V)")
    print("\nParameters")
    for name, parameter in sorted(model["parameters"].items()):
        print(f"  {name:22s} {parameter['value']:12.6g} {parameter['unit']:8s} {parameter['block']}: "
              f"{parameter['about']}")
    print(f"\nGain 32 on the whole amplifier in the same run: {model['transistor']['gain32']:.5g}, "
          f"model {model['model']['gain32']:.5g}, model against transistors {model['gain32_err_pct']:+.3f} %")
    print(f"\nFigures beside the transistors' (mean of the rows' values at this corner in {values_csv})")
    for words, ours, theirs, share in compare(model, values_csv):
        if theirs is None:
            print(f"  {words:28s} model {ours:10.4g}   no transistor figure at this corner")
            continue
        flag = "  differs by more than a fifth" if share > DIFFERENCE_LIMIT else ""
        print(f"  {words:28s} model {ours:10.4g}   transistors {theirs:10.4g}{flag}")
    for key in ("q_enable_nc", "q_powerdown_nc"):
        print(f"  {key:28s} model {model['model'][key]:10.4g}")


if __name__ == "__main__":
    main(sys.argv)
