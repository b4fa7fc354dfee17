"""Figures across corners, read from the values.csv that a signoff run writes into its spec folder.

    python3 -m meas.corners build/signoff/trimclock/spec/values.csv
"""

import csv
import sys
from pathlib import Path

SLOW, FAST = "slow_cold", "fast_hot"


class CornerError(Exception):
    pass


def read_values(path):
    """{(row, where): [values]} from signoff's values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CornerError(f"{path}: no row, where and value columns")
            values = {}
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise CornerError(f"{path}: {record['row']} at {record['where']}: {error}") from error
                values.setdefault((record["row"], record["where"]), []).append(value)
    except OSError as error:
        raise CornerError(f"{path}: {error}") from error
    return values


def slow_fast_ratio(values, row):
    """Mean of a row at slow_cold over its mean at fast_hot, and its largest over its smallest there."""
    slow, fast = values.get((row, SLOW)), values.get((row, FAST))
    if not slow or not fast:
        raise CornerError(f"{row} has no values at {SLOW} and {FAST}")
    if min(slow + fast) <= 0:
        raise CornerError(f"{row} has a value that is not positive")
    mean_ratio = (sum(slow) / len(slow)) / (sum(fast) / len(fast))
    return mean_ratio, max(slow) / min(fast)


def main(argv):
    if len(argv) != 2:
        print(f"usage: python3 -m meas.corners VALUES_CSV", file=sys.stderr)
        return 2
    try:
        mean_ratio, worst = slow_fast_ratio(read_values(Path(argv[1])), "coarse_step")
    except CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"coarse_step_slow_fast = {mean_ratio:.4f}")
    print(f"coarse_step_largest_smallest = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
