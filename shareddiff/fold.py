# ==============================================================================
# fold.py   splitting of wide devices into fingers
# ==============================================================================

import dataclasses
import re

from .netlist import NetlistError


@dataclasses.dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    gate: str
    drain: str
    source: str
    width: int
    length: int

    @property
    def label(self):
        return f"{self.device}.{self.index}"


def largest_finger(kind, rules):
    return rules.nm(rules.PFINGER_MAX if kind == "p" else rules.NFINGER_MAX)


def finger_count(device, rules):
    """The smallest count of equal fingers that fit the row."""
    largest, smallest = largest_finger(device.kind, rules), rules.nm(rules.DEVICE_MIN_WIDTH)
    for count in range(1, device.width // smallest + 1):
        if fits(device, count, rules):
            return count
    raise NetlistError(f"{device.name}: W={device.width / 1000:g} um has no fold into fingers of "
                       f"{smallest / 1000:g} to {largest / 1000:g} um")


def fits(device, count, rules):
    """Whether a fold into count fingers gives fingers from the narrowest device to the largest finger."""
    largest, smallest = largest_finger(device.kind, rules), rules.nm(rules.DEVICE_MIN_WIDTH)
    if count > device.width // smallest:
        return False
    widths = split(device.width, count, rules.nm(rules.GRID_UM))
    return bool(widths) and max(widths) <= largest and min(widths) >= smallest


def split(width, count, grid):
    """Finger widths on the grid that differ by one grid step at most and add up to width."""
    if count < 1 or width % grid:
        return None
    steps, extra = divmod(width // grid, count)
    return [(steps + (index < extra)) * grid for index in range(count)]


# ------------------------------------------------------------------------------
# Hinted counts
# ------------------------------------------------------------------------------
#
# A netlist may fix the finger count of a device with a line such as
#
#   *.hint fingers XP1 2

def hinted_counts(netlist, rules):
    """The finger count of each device that a *.hint fingers line names, each line checked."""
    fail = lambda number, text: NetlistError(f"{netlist.path}:{number}: {text}")
    devices = {device.name: device for device in netlist.devices}
    counts = {}
    for kind, values, number in netlist.hints:
        if kind != "fingers":
            continue
        if len(values) != 2:
            raise fail(number, "*.hint fingers needs a device name and a finger count")
        name, text = values
        if name not in devices:
            raise fail(number, f"{name} is no device of the netlist")
        if name in counts:
            raise fail(number, f"a second *.hint fingers line for {name}")
        # Python's int() also reads other scripts' digits and underscores, which a netlist does not.
        if not re.fullmatch(r"[-+]?[0-9]+", text):
            raise fail(number, f"*.hint fingers gives {name} the unreadable count {text}")
        count = int(text)
        if count < 1:
            raise fail(number, f"*.hint fingers gives {name} {count} fingers; a device takes 1 or more")
        if not fits(devices[name], count, rules):
            largest, smallest = largest_finger(devices[name].kind, rules), rules.nm(rules.DEVICE_MIN_WIDTH)
            raise fail(number, f"a fold of {name} into {count} fingers gives fingers outside "
                               f"{smallest / 1000:g} to {largest / 1000:g} um")
        counts[name] = count
    return counts


# ------------------------------------------------------------------------------
# Fold
# ------------------------------------------------------------------------------

def fold(netlist, rules):
    hinted = hinted_counts(netlist, rules)
    fingers = []
    for device in netlist.devices:
        count = hinted.get(device.name) or finger_count(device, rules)
        widths = split(device.width, count, rules.nm(rules.GRID_UM))
        for copy in range(device.multiplier):
            for index, width in enumerate(widths):
                fingers.append(Finger(device.name, copy * count + index, device.kind, device.gate,
                                      device.drain, device.source, width, device.length))
    return fingers
