import sys

from plait import cascode, source_sweep
from plait.measure import command


main = command("plait.sweetspot", {"post": source_sweep.post, "cascode": cascode.post})

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
