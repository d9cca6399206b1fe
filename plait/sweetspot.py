import sys

from plait import cascode, source_sweep
from plait.measure import MeasureError

HOOKS = {"post": source_sweep.post, "cascode": cascode.post}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in HOOKS:
        print(f"usage: python3 -m plait.sweetspot {{{'|'.join(HOOKS)}}}", file=sys.stderr)
        return 2
    try:
        HOOKS[arguments[0]]()
    except (MeasureError, OSError) as error:
        print(f"plait.sweetspot {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
