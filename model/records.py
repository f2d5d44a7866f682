import csv
import os

import numpy as np


def read(path, columns, text=()):
    """Columns of a model record as arrays, text columns as lists. A missing file, column or value fails."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: no record")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    missing = [name for name in list(columns) + list(text) if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    record = {name: [row[name] for row in rows] for name in text}
    for name in columns:
        try:
            values = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: unreadable value in column {name}") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: non-finite value in column {name}")
        record[name] = values
    return record


def select(record, column, value):
    """Rows of a record whose text column equals value."""
    keep = np.array([entry == value for entry in record[column]])
    if not keep.any():
        raise ValueError(f"record has no rows of {column} {value}")
    return {name: (np.asarray(values)[keep] if not isinstance(values, list) else [v for v, k in zip(values, keep) if k]) for name, values in record.items()}
