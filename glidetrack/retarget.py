import dataclasses

from . import cell
from .plan import PlanError


def plan_for(found, target):
    """The recovered plan made ready for the target template: sleep devices grow to their band, logic devices keep their width."""
    devices = []
    for device in found.plan.devices:
        band = target.bands[device.band]
        if device.role == "sleep":
            device = dataclasses.replace(device, width=band.height)
        elif device.width > band.height:
            raise PlanError(f"{found.cell}: {device.name} is {device.width / 1000:g} um wide, "
                            f"more than the {band.height / 1000:g} um {device.band} band of {target.name}")
        devices.append(device)
    return dataclasses.replace(found.plan, devices=devices)


def retarget(found, target, rules):
    return cell.build(plan_for(found, target), target, rules)
