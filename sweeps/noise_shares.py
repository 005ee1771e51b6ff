"""Shares of the noise factor by device group, from the noise vectors that benches/noise_shares.sp prints.

Each share is a group's output noise power over the band against the source's own, so the
shares add up to F - 1 integrated over the band (share_total).
"""
import fnmatch
import re
import sys
from pathlib import Path

# named groups, matched on the instance path of each device
GROUPS = {
    "q1": "xdut.xcore.xin.xq1*",
    "r1": "xdut.xcore.xin.xr1*",
    "le": "xdut.xle.*",
    "q2": "xdut.xcore.xgain.xq2*",
    "rb2": "xdut.xcore.xgain.xrb2*",
    "re2": "xdut.xcore.xgain.xre2*",
    "r2": "xdut.xcore.xgain.xr2*",
    "q3": "xdut.xcore.xout.xq3*",
    "rfb": "xdut.xcore.xout.xrfb*",
    "rb3": "xdut.xcore.xout.xrb3*",
}
SOURCE = "rsrc"
SMALLEST = 1e-3

LINE = re.compile(r"onoise_total(?:_(?P<name>\S.*?))?\s*=\s*(?P<value>\S+)")
# ngspice prints every value as d.ddde-dd, so anything shorter is a line cut off
NUMBER = re.compile(r"[-+]?\d\.\d+e[-+]\d{2,3}")


class Garbled(Exception):
    pass


def read_totals(text):
    """The onoise_total vectors of the log as (name, value) pairs, the overall total under ''."""
    totals = []
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = LINE.fullmatch(line.strip())
        if not match or not NUMBER.fullmatch(match["value"]):
            raise Garbled(f"cannot read the line '{line.strip()}'")
        totals.append((match["name"] or "", float(match["value"])))
    return totals


def device_powers(totals):
    """Output noise power of each device, by its vector name.

    ngspice's total for an OSDI resistor (r3_cmc, as rppd and rsil) is wrong, so the thermal
    parts of such a device (body and both ends) are summed in its place.
    """
    names = {name for name, _ in totals if name}
    powers, thermal = {}, {}
    for name, value in totals:
        if not name:
            continue
        owner = max((other for other in names if name.startswith(other + "_")), key=len, default=None)
        if owner is None:
            powers[name] = powers.get(name, 0.0) + value ** 2
        elif name.endswith("thermal noise"):
            thermal[owner] = thermal.get(owner, 0.0) + value ** 2
    return powers | thermal


def instance_path(name):
    """n.xdut.xcore.xin.xr1.nr1 is xdut.xcore.xin.xr1.nr1; a device of the bench itself keeps its name."""
    return name.split(".", 1)[1] if "." in name else name


def other_group(path):
    """xdut.xcore.xout.xre3a.nr1 is out_re3, xdut.xl1.rcoil is l1, and the bench's own devices are fixture."""
    parts = path.split(".")
    if parts[0] != "xdut":
        return "fixture"
    levels = [part[1:] for part in parts[1:] if part.startswith("x") and part != "xcore"]
    if not levels:
        return "dut"
    levels[-1] = re.sub(r"(?<=\d)[a-z]$|_\d+$", "", levels[-1])
    return "_".join(levels)


def shares(text):
    totals = read_totals(text)
    overall = [value for name, value in totals if not name]
    if len(overall) != 1:
        raise Garbled(f"expected one onoise_total, found {len(overall)}")
    powers = device_powers(totals)
    if SOURCE not in powers:
        raise Garbled(f"no onoise_total_{SOURCE} for the source")
    source = powers.pop(SOURCE)
    if source <= 0:
        raise Garbled("the source makes no noise")

    named = dict.fromkeys(GROUPS, 0.0)
    found = dict.fromkeys(GROUPS, 0)
    others = {}
    for name, power in powers.items():
        path = instance_path(name)
        group = next((group for group, pattern in GROUPS.items() if fnmatch.fnmatchcase(path, pattern)), None)
        if group:
            named[group] += power / source
            found[group] += 1
        else:
            key = other_group(path)
            others[key] = others.get(key, 0.0) + power / source
    if missing := [group for group, count in found.items() if not count]:
        raise Garbled(f"no device for the group {', '.join(missing)}")

    # the groups must add up to the total of ngspice, so that no device is lost or counted twice
    total = overall[0] ** 2 / source - 1
    counted = sum(named.values()) + sum(others.values())
    if abs(counted - total) > 0.01 * abs(total) + 1e-4:
        raise Garbled(f"the groups add up to {counted:.4g} against a total of {total:.4g}")

    result = dict(named)
    rest = 0.0
    for group, share in sorted(others.items(), key=lambda item: -item[1]):
        if share >= SMALLEST:
            result[group] = share
        else:
            rest += share
    result["rest"] = rest
    result["total"] = total
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: noise_shares.py NOISE_TOTALS", file=sys.stderr)
        return 2
    try:
        found = shares(Path(arguments[0]).read_text())
    except (OSError, Garbled) as error:
        print(f"error: {error}")
        return 1
    for group, share in found.items():
        print(f"share_{group} = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
