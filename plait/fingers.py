import sys
from collections import OrderedDict
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_device(line):
    words = line.split()
    values = {}
    nodes = []
    model = None
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            try:
                values[key] = float(text)
            except ValueError:
                raise MergeError(f"unreadable value {word!r} in: {line}") from None
        elif model is None and word.startswith("sky130_fd_pr__"):
            model = word
        elif model is None:
            nodes.append(word)
        else:
            raise MergeError(f"node after the model in: {line}")
    if model is None:
        raise MergeError(f"no model in: {line}")
    return words[0], nodes, model, values


def _number(value):
    return f"{value:.6g}"


def merge_transistors(lines):
    # Fingers in parallel share gate, bulk, length and the pair of diffusion nets, in either order.
    merged = OrderedDict()
    output = []
    for line in lines:
        if not line.startswith(("X", "x")) or "fet_" not in line:
            output.append(line)
            continue
        name, nodes, model, values = parse_device(line)
        if len(nodes) != 4:
            raise MergeError(f"a transistor needs 4 nodes: {line}")
        if "w" not in values or "l" not in values:
            raise MergeError(f"a transistor needs w and l: {line}")
        drain, gate, source, bulk = nodes
        key = (model, gate, bulk, values["l"], frozenset((drain, source)))
        if key not in merged:
            merged[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "nf": 0, **dict.fromkeys(AREAS, 0.0)}
            output.append(key)
        device = merged[key]
        swapped = drain != device["drain"]
        device["w"] += values["w"]
        device["nf"] += int(values.get("nf", 1))
        for area in AREAS:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area] if swapped else area
            device[side] += values.get(area, 0.0)

    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, length, _ = item
        device = merged[item]
        areas = " ".join(f"{area}={_number(device[area])}" for area in AREAS)
        text.append(
            f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
            f"{areas} w={_number(device['w'])} l={_number(length)} nf={device['nf']}"
        )
    return text


def merge_file(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{source} holds no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise MergeError(f"{source} has continuation lines, which this merge does not read")
    text = merge_transistors(lines)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(
        "* Written by python3 -m plait.fingers from Magic's extraction: parallel fingers merged into one device.\n"
        + "\n".join(text)
        + "\n"
    )
    return sum(1 for line in lines if "fet_" in line), sum(1 for line in text if "fet_" in line)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m plait.fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        before, after = merge_file(*arguments)
    except (MergeError, OSError) as error:
        print(f"plait.fingers: {error}", file=sys.stderr)
        return 1
    print(f"{arguments[1]}: {before} transistor fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
