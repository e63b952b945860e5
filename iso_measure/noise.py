import math
import re
from collections import defaultdict

from .wrdata import MeasureError, resolve

GROUPS = ("rd", "pair", "ref", "vcm", "output", "source", "other")
DUT = "xdut"
SOURCE = "rcsa"  # the bench's 20 kOhm, the CSA's own resistance
TOLERANCE = 0.01  # shares' root sum of squares against onoise_total

# BLOCKS
# Schematic devices carry their instance path; extracted ones carry only the nets
# that the layout labels, which Magic names after the leaf's instance path.
PATHS = (
    (("xdiff", "xrd"), "rd"),
    (("xfwd", "xpair"), "pair"),
    (("xfwd", "xout"), "output"),
    (("xblr", "xrep"), "vcm"),
    (("xblr",), "ref"),
)
PREFIXES = tuple(("_".join(path) + "_", group) for path, group in PATHS)
TOP_NETS = (("ref", "ref"), ("lpf", "ref"), ("pdif", "pair"), ("pref", "pair"), ("out", "output"), ("vcm", "vcm"))
HIERARCHY = ("xsupply", "xbias", "xdiff", "xfwd", "xblr", "xcap")

_ENTRY = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)$")


def read_entries(name):
    path = resolve(name)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        match = _ENTRY.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: cannot read '{line}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {match.group(1)} is {value}")
        entries[match.group(1).lower()] = value
    if "onoise_total" not in entries:
        raise MeasureError(f"{path}: no onoise_total")
    return entries


def leaves(entries):
    """Each device's own integrated noise, without the parts that ngspice lists beneath it."""
    names = [name for name in entries if name != "onoise_total"]
    kept = {}
    for name in names:
        parent = any(name != other and (name.startswith(other + ".") or name.startswith(other + "_")) for other in names)
        if not parent:
            kept[name] = entries[name]
    return kept


def device_path(name):
    rest = name[len("onoise_total") :]
    if rest.startswith("_") and "." not in rest:
        return rest[1:]
    parts = rest.lstrip("_.").split(".")
    if len(parts) < 3:
        raise MeasureError(f"cannot find the device in {name}")
    return ".".join(parts[1:-1])


def read_netlist(name):
    path = resolve(name)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xrcm":
            continue
        nets = [field.lower() for field in fields[1:] if "=" not in field and not field.lower().startswith("sky130")]
        models = [field.lower() for field in fields[1:] if field.lower().startswith("sky130")]
        devices[fields[0].lower()] = (nets, models[0] if models else "")
    return devices


def resistor_chains(devices):
    """Unlabelled nets joined to a labelled one through resistor segments."""
    links = defaultdict(set)
    for nets, model in devices.values():
        if "res_" in model and len(nets) >= 2:
            links[nets[0]].add(nets[1])
            links[nets[1]].add(nets[0])
    names = {}
    for start in list(links):
        if not start.startswith("net_"):
            continue
        seen, frontier = {start}, [start]
        while frontier and start not in names:
            following = []
            for net in frontier:
                for other in links[net] - seen:
                    if other in ("vss", "vdd", "vddq"):
                        continue
                    if not other.startswith("net_"):
                        names[start] = other
                        break
                    seen.add(other)
                    following.append(other)
            frontier = following
    return names


def group_of_nets(nets, model, chains):
    if "cap_mim" in model:
        return "other"
    nets = [chains.get(net, net) for net in nets]
    if "dif" in nets and "vcm" in nets:
        return "rd"
    for net in nets:
        for prefix, group in PREFIXES:
            if net.startswith(prefix):
                return group
    for net in nets:
        if any(net.startswith(name + "_") for name in HIERARCHY):
            return "other"
    for net, group in TOP_NETS:
        if net in nets:
            return group
    return "other"


def group_of(path, devices, chains):
    parts = path.split(".")
    if parts[0] != DUT:
        return "source" if parts[0] == SOURCE else "other"
    if len(parts) < 2:
        raise MeasureError(f"{path} names no device inside the shaper")
    if parts[1] in HIERARCHY:
        for prefix, group in PATHS:
            if tuple(parts[1 : 1 + len(prefix)]) == prefix:
                return group
        return "other"
    device = parts[1]
    if device not in devices:
        raise MeasureError(f"{device} is not in the netlist")
    nets, model = devices[device]
    return group_of_nets(nets, model, chains)


def measure(entries, devices):
    total = entries["onoise_total"]
    if total <= 0:
        raise MeasureError("onoise_total is zero")
    chains = resistor_chains(devices)
    power = dict.fromkeys(GROUPS, 0.0)
    for name, value in leaves(entries).items():
        power[group_of(device_path(name), devices, chains)] += value**2
    shares = math.sqrt(sum(power.values()))
    if abs(shares - total) > TOLERANCE * total:
        raise MeasureError(f"the shares add up to {1e3 * shares:.4g} mV against onoise_total {1e3 * total:.4g} mV")
    return {f"noise_{group}_mv": 1e3 * math.sqrt(power[group]) for group in GROUPS}


def from_files(shares, netlist):
    return measure(read_entries(shares), read_netlist(netlist))
