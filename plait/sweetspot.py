import sys

from plait import cascode, source_sweep
from plait.datasheet import command

HOOKS = {"post": source_sweep.post, "cascode": cascode.post}


def main(arguments):
    if arguments and arguments[0] not in HOOKS:
        arguments = []
    return command("plait.sweetspot", "{" + "|".join(HOOKS) + "}", (1,), arguments, lambda hook: HOOKS[hook]())


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
