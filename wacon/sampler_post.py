import math
import os
import sys
from pathlib import Path

from wacon.spectrum import sfdr_db

HELD_FILE = "held.txt"
RECORD_LENGTH = 64
SIGNAL_BIN = 31


class RecordError(Exception):
    pass


def read_record(path, length):
    """Held values written by the sampler deck: one 'frame value' pair a line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")

    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected a frame and a value")
        try:
            frame, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not (math.isfinite(frame) and math.isfinite(value)):
            raise RecordError(f"{path}:{number}: not a finite number")
        if frame != len(values):
            raise RecordError(f"{path}:{number}: frame {fields[0]} out of order")
        values.append(value)

    if len(values) != length:
        raise RecordError(f"{path}: {len(values)} held values, expected {length}")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sampler_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        record = read_record(Path(folder) / HELD_FILE, RECORD_LENGTH)
        sfdr = sfdr_db(record, SIGNAL_BIN)
    except (RecordError, ValueError) as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {sfdr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
