import argparse
import os
import re
import sys
from pathlib import Path

# bash's times builtin gives user and system time of the shell, then of its waited children
SHELL_TIME = re.compile(r"(\d+)m(\d+(?:\.\d+)?)s")
# a deck's control section runs ps -ww -o times -o args -C ngspice, which gives whole CPU seconds and the
# command line ending in the deck, because ngspice's own rusage reports wall time only
PROCESS = re.compile(r"\s*(\d+)\s+(?:\S*/)?ngspice\s(?:.*\s)?(\S+)\s*")


class ReadError(Exception):
    pass


def shell_seconds(text):
    fields = text.split()
    if len(fields) != 4:
        raise ReadError(f"{len(fields)} times where the shell gives 4")
    total = 0.0
    for field in fields:
        match = SHELL_TIME.fullmatch(field)
        if not match:
            raise ReadError(f"unreadable time {field!r}")
        total += int(match.group(1)) * 60 + float(match.group(2))
    return total


def deck_seconds(text, folder):
    """CPU seconds of the ngspice run whose deck lies in folder, from the process line it logged.

    ps lists every ngspice on the machine. Only absolute deck paths are compared, because a
    relative one belongs to another process's folder.
    """
    folder = Path(folder).resolve()
    decks = [(int(match.group(1)), Path(match.group(2))) for match in map(PROCESS.fullmatch, text.splitlines()) if match]
    seconds = [time for time, deck in decks if deck.is_absolute() and deck.parent.resolve() == folder]
    if len(seconds) != 1:
        raise ReadError(f"{len(seconds)} process lines for a deck in {folder}, expected 1")
    return float(seconds[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes of a bench run")
    sources = parser.add_subparsers(dest="source", required=True)
    shell = sources.add_parser("shell", help="the output of bash's times, written at the end of a command bench")
    shell.add_argument("times")
    deck = sources.add_parser("deck", help="the run log of a plain deck, after the deck's control section ran ps")
    deck.add_argument("log", nargs="?")
    args = parser.parse_args(argv)

    try:
        if args.source == "shell":
            seconds = shell_seconds(Path(args.times).read_text())
        else:
            if args.log:
                log = Path(args.log)
            elif os.environ.get("SIGNOFF_DIR"):
                log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
            else:
                raise ReadError("no log given and SIGNOFF_DIR is not set")
            seconds = deck_seconds(log.read_text(errors="replace"), log.parent)
    except (OSError, ReadError) as error:
        print(f"cpu_minutes: {error}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {seconds / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
