import dataclasses

from . import cell
from .plan import PlanError


def plan_for(found, target):
    """The recovered plan made ready for the target template: sleep devices grow to their band, logic devices keep their width."""
    devices = []
    for device in found.plan.devices:
        band = target.merged if device.band == "merged" else target.bands[device.band]
        if device.role == "sleep":
            device = dataclasses.replace(device, width=band.height)
        elif device.band == "merged" and device.width != band.height:
            # the generator draws a merged-band device across the whole band, so only a sleep device may change width
            raise PlanError(f"{found.cell}: {device.name} is {device.width / 1000:g} um wide in the merged band and is no sleep device, "
                            f"so it can't keep its width in the {band.height / 1000:g} um merged band of {target.name}")
        elif device.width > band.height:
            raise PlanError(f"{found.cell}: {device.name} is {device.width / 1000:g} um wide, "
                            f"more than the {band.height / 1000:g} um {device.band} band of {target.name}")
        devices.append(device)
    arrangement = found.plan.arrangement
    if arrangement is not None:
        widths = {device.name: device.width for device in devices}
        grown = {}

        def finger(old):
            if old is None:
                return None
            if old.name not in grown:
                grown[old.name] = dataclasses.replace(old, width=widths.get(old.device, old.width))
            return grown[old.name]

        def strip(entries):
            return [dataclasses.replace(entry, finger=finger(entry.finger)) if hasattr(entry, "finger") else entry for entry in entries]

        arrangement = dataclasses.replace(arrangement, p=[strip(found) for found in arrangement.p], n=[strip(found) for found in arrangement.n],
                                          columns=[(finger(p), finger(n)) for p, n in arrangement.columns])
    return dataclasses.replace(found.plan, devices=devices, arrangement=arrangement)


def retarget(found, target, rules):
    return cell.build(plan_for(found, target), target, rules)
