"""Types out the array's write-and-read patterns at the signed-off size, 8 rows by 8 columns."""

from pathlib import Path

from quire import pattern

if __name__ == "__main__":
    for path in pattern.write_committed(Path(__file__).resolve().parent):
        print(path)
