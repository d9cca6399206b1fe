import re
import sys
from pathlib import Path

from plait.measure import MeasureError, command, finite_number

TOTAL = re.compile(r"^inoise_total = (\S+)$")
ENTRY = re.compile(r"^inoise_total[._](\S+) = (\S+)$")
# Parts of one device that ngspice lists beside the device's own total.
MOS_PART = re.compile(r"\.msky130_fd_pr__\w+\.\w+$")
RESISTOR_PART = re.compile(r"_(thermal|1overf)$")


def device_shares(text):
    total = None
    devices = {}
    for line in text.splitlines():
        line = line.strip()
        match = TOTAL.match(line)
        if match:
            total = finite_number(match.group(1), line)
            continue
        match = ENTRY.match(line)
        if not match:
            continue
        name, value = match.group(1), finite_number(match.group(2), line)
        if MOS_PART.search(name) or RESISTOR_PART.search(name):
            continue
        name = re.sub(r"\.msky130_fd_pr__\w+$", "", name)
        devices[name] = devices.get(name, 0.0) + value**2
    if total is None:
        raise MeasureError("no line 'inoise_total = value'")
    if not devices:
        raise MeasureError("no device contributions listed")
    if not total > 0:
        raise MeasureError(f"total input noise is {total}")
    listed = sum(devices.values())
    if abs(listed - total**2) > 0.01 * total**2:
        raise MeasureError(f"device contributions add to {listed:.4g} V^2, the total is {total**2:.4g} V^2")
    return {name: power / total**2 for name, power in devices.items()}


def report(run_log, noise_figure_db, count="12"):
    shares = device_shares(Path(run_log).read_text())
    noise_factor = 10 ** (float(noise_figure_db) / 10)
    print("| Device | Share of added noise | Share of F |")
    print("|---|---|---|")
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[: int(count)]:
        print(f"| {name} | {share:.3f} | {share * (noise_factor - 1) / noise_factor:.3f} |")


main = command("plait.contributors", report)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
