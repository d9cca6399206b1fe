import sys

from plait import cascode, source_sweep
from plait.measure import command


def main(arguments):
    return command("plait.sweetspot", arguments, {"post": source_sweep.post, "cascode": cascode.post})


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
