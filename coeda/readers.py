# ------------------------------------------------------------------
# readers.py   Strict CSV readers for bench records
# ------------------------------------------------------------------
"""Read two-column records that a bench writes, and refuse anything short or garbled."""

import csv
import math
import sys


class RecordError(Exception):
    """The record is missing, short or garbled."""


def read_columns(path, index_name, value_name, count, indexes=None):
    """Return the values ordered by their integer index, which must run 0 to count - 1 exactly once,
    or hold exactly the listed indexes once each."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not rows:
        raise RecordError(f"{path}: empty file")
    header = [word.strip().lower() for word in rows[0]]
    if index_name not in header or value_name not in header:
        raise RecordError(f"{path}: header must name {index_name} and {value_name}, found {','.join(header)}")
    first, second = header.index(index_name), header.index(value_name)

    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            index, value = float(row[first]), float(row[second])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {','.join(row)}") from None
        if not (math.isfinite(index) and math.isfinite(value)) or index != int(index):
            raise RecordError(f"{path}:{number}: bad {index_name} or {value_name}: {','.join(row)}")
        if int(index) in values:
            raise RecordError(f"{path}:{number}: {index_name} {int(index)} appears twice")
        values[int(index)] = value

    if indexes is not None:
        missing = [index for index in indexes if index not in values]
        extra = [index for index in values if index not in set(indexes)]
        if missing or extra:
            raise RecordError(f"{path}: expected {len(indexes)} listed {index_name}s, "
                              f"{len(missing)} missing, {len(extra)} not listed")
        return [values[index] for index in indexes]
    missing = [index for index in range(count) if index not in values]
    extra = [index for index in values if not 0 <= index < count]
    if missing or extra:
        raise RecordError(f"{path}: expected {index_name} 0 to {count - 1}, "
                          f"{len(missing)} missing, {len(extra)} out of range")
    return [values[index] for index in range(count)]


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    sys.exit(2)
