import csv
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def columns(name):
    with open(CASES / name, newline="") as handle:
        rows = list(csv.reader(handle))
    header, body = rows[0], rows[1:]
    return [[row[index] for row in body] for index in range(len(header))]
