"""Command line: python -m gmid tables|sheet ..."""

import sys

from . import sheet, sweep

COMMANDS = {"tables": sweep.main, "sheet": sheet.main}


def main(argv):
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python -m gmid {{{'|'.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
