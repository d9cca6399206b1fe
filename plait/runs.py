import math
from pathlib import Path

from plait.measure import SPICE_NUMBER, MeasureError, spice_number


def run_settings(name, corners):
    """Corner and settings of a run folder named CORNER_NAME_VALUE_NAME_VALUE..., whose names may hold underscores."""
    corner = max((corner for corner in corners if name == corner or name.startswith(corner + "_")), key=len, default=None)
    if corner is None:
        return None
    settings, words = {}, []
    for token in name[len(corner) + 1 :].split("_") if name != corner else []:
        if words and SPICE_NUMBER.fullmatch(token.lower()):
            settings["_".join(words)] = spice_number(token)
            words = []
        else:
            words.append(token)
    return None if words else (corner, settings)


class Runs:
    """Run folders of one bench under the folder that `signoff sim --out` wrote."""

    def __init__(self, folder, bench, corners, missing=None):
        self.bench = bench
        self.missing = [] if missing is None else missing
        self.found = []
        for path in sorted(Path(folder, "spec", bench).glob("*")):
            parsed = run_settings(path.name, corners)
            # The low-gain rows add runs with gain_level to every sim of their benches, and the records are at full gain.
            if parsed is not None and path.is_dir() and "gain_level" not in parsed[1]:
                self.found.append((*parsed, path))

    def at(self, corner, **settings):
        """The one run at the corner whose settings hold these, or None, noted as missing."""
        wanted = {name: spice_number(str(value)) for name, value in settings.items()}
        matches = [
            path
            for found_corner, found, path in self.found
            if found_corner == corner and all(name in found and math.isclose(found[name], value, rel_tol=1e-9, abs_tol=1e-15) for name, value in wanted.items())
        ]
        if len(matches) > 1:
            raise MeasureError(f"{len(matches)} runs of {self.bench} at {corner} fit {settings or 'the corner'}: {matches[0].name}, {matches[1].name}")
        if not matches:
            self.missing.append(" ".join([self.bench, corner] + [f"{name} {value}" for name, value in settings.items()]))
        return matches[0] if matches else None

    def groups(self, swept):
        """Paths by corner and the settings other than swept, each list in the order of swept."""
        groups = {}
        for corner, settings, path in self.found:
            if swept in settings:
                key = (corner,) + tuple(sorted((name, value) for name, value in settings.items() if name != swept))
                groups.setdefault(key, []).append((settings[swept], path))
        return {key: [path for _, path in sorted(runs)] for key, runs in sorted(groups.items())}


def complete(folder, missing):
    if missing:
        shown = ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else "")
        raise MeasureError(f"{folder}: {len(missing)} runs missing ({shown})")


def corner_list(text):
    corners = tuple(corner for corner in text.split(",") if corner)
    if not corners:
        raise MeasureError("no corner named")
    return corners
