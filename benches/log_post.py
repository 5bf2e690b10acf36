#!/usr/bin/env python3
"""Fails a deck's run whose log shows gmin or source stepping, a transient operating point or an error."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from novarail import benchio, spiceio  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402


def main():
    log = benchio.run_folder() / "run.log"
    if not log.is_file():
        raise MeasureError(f"no log at {log}")
    spiceio.check_log(log.read_text(errors="replace"))


if __name__ == "__main__":
    benchio.main_guard(main)
