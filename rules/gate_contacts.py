"""Gate contact rule."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "rules"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import klayout.db as kdb  # noqa: E402

from guard_ring import Check, InputError, count, fail, open_cell, rule_parser, write_json  # noqa: E402


class Finger:
    """One gate finger: its channel, the strip of its own gate poly, and the axis along which fingers repeat."""

    def __init__(self, channel, poly, endcaps):
        self.channel = channel
        box = channel.bbox()

        # the gate runs across the channel towards the poly that leaves the active area
        above = kdb.Region(kdb.Box(box.left, box.top, box.right, box.top + 1))
        below = kdb.Region(kdb.Box(box.left, box.bottom - 1, box.right, box.bottom))
        self.vertical = not (above & endcaps).is_empty() or not (below & endcaps).is_empty()

        # the finger's own poly is its channel carried across the whole gate polygon
        own = poly.interacting(kdb.Region(channel))
        extent = own.bbox()
        if self.vertical:
            strip = kdb.Box(box.left, extent.bottom, box.right, extent.top)
        else:
            strip = kdb.Box(extent.left, box.bottom, extent.right, box.top)
        self.strip = own & kdb.Region(strip)
        self.box = strip

    def position(self):
        """Where the finger sits along the axis on which the fingers repeat."""
        return self.box.center().x if self.vertical else self.box.center().y

    def share(self, contact):
        """How much of a contact's length along the finger axis lies over this finger's strip."""
        if self.vertical:
            return max(0, min(contact.right, self.box.right) - max(contact.left, self.box.left))
        return max(0, min(contact.top, self.box.top) - max(contact.bottom, self.box.bottom))


class Device:
    """One MOS: an active area with its gate fingers in order along the device."""

    def __init__(self, cell, active, fingers, kind):
        self.cell, self.active, self.kind = cell, active, kind
        self.fingers = sorted(fingers, key=Finger.position)
        self.owner = cell.owner(active.bbox())
        self.name = ""

    def label(self):
        where = self.cell.where(self.active.bbox().center())
        return f"{self.name} ({self.kind}, {count(len(self.fingers), 'finger')}, in cell {self.owner} at {where})"


def find_devices(cell):
    """Every MOS of the flattened cell, named by kind and position from the lower left."""
    activ = cell.region("Activ").merged()
    poly = cell.region("GatPoly").merged()
    nwell = cell.region("NWell")
    channels = activ & poly
    endcaps = poly - activ

    devices = []
    for active in activ.each():
        own = channels & kdb.Region(active)
        if own.is_empty():
            continue
        kind = "pmos" if not nwell.interacting(kdb.Region(active)).is_empty() else "nmos"
        fingers = [Finger(channel, poly, endcaps) for channel in own.each()]
        devices.append(Device(cell, active, fingers, kind))
    devices.sort(key=lambda device: (device.active.bbox().bottom, device.active.bbox().left))
    for number, device in enumerate(devices, start=1):
        device.name = f"device {number} of {len(devices)}"
    return devices


def gate_contacts(cell, devices):
    """One check a device: every finger's gate poly carries a contact covered by Metal1."""
    poly = cell.region("GatPoly").merged()
    activ = cell.region("Activ")
    metal1 = cell.region("Metal1")
    contacts = cell.region("Cont").inside(poly).not_interacting(activ)
    landed = contacts.inside(metal1)

    checks = []
    for device in devices:
        name = f"gate contacts of {device.label()}"
        strips = kdb.Region()
        for finger in device.fingers:
            strips += finger.strip

        # give each contact on this device's gate poly to the finger it sits over most
        held = [0] * len(device.fingers)
        for contact in landed.interacting(strips).each():
            box = contact.bbox()
            shares = [finger.share(box) for finger in device.fingers]
            best = max(shares)
            if best > 0:
                held[shares.index(best)] += 1

        bare = [number for number, found in enumerate(held, start=1) if found == 0]
        if bare:
            first = device.fingers[bare[0] - 1]
            where = cell.where(first.channel.bbox().center())
            unlanded = contacts.interacting(first.strip).not_inside(metal1)
            extra = f", {count(unlanded.count(), 'contact')} there without Metal1" if not unlanded.is_empty() else ""
            checks.append(fail(name, f"{count(len(bare), 'finger')} of {len(device.fingers)} without a gate contact, "
                                     f"finger {bare[0]} at {where} the first{extra}"))
        else:
            checks.append(Check(name, reason=f"{len(device.fingers)} of {len(device.fingers)} fingers"))
    return checks


def devices_of(cell):
    """Every MOS of a cell, refusing a cell without one."""
    devices = find_devices(cell)
    if not devices:
        raise InputError(f"cell {cell.name} in {cell.path} holds no MOS")
    return devices


def parser():
    return rule_parser("gate_contacts.py", "Check that the gate poly of every MOS finger carries a contact.")


def main(argv=None):
    args = parser().parse_args(argv)
    title = f"gate_contacts {args.cell}" if args.cell else "gate_contacts"
    report = {"rule": "gate_contacts", "layout": args.gds, "cell": args.cell, "checks": [], "verdict": "error"}

    opened = open_cell(args, title, report, devices_of)
    if opened is None:
        return 2
    cell, devices = opened
    title = f"gate_contacts {cell.name}"

    # check every device
    checks = gate_contacts(cell, devices)
    for check in checks:
        print(f"{title}: {check.line()}", flush=True)
    failed = [check for check in checks if check.status == "fail"]
    verdict = "fail" if failed else "pass"
    if failed:
        print(f"{title}: FAIL ({len(failed)} of {len(checks)} devices have a finger without a gate contact)")
    else:
        print(f"{title}: pass ({len(checks)} of {len(checks)} devices)")
    if args.json:
        write_json(args.json, report | {"checks": [check.report() for check in checks], "verdict": verdict})
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
