from . import always_on, gates, order, router
from .netlist import Finger
from .plan import PlanError

# the devices whose layers the generator draws: hvtp over every P band, thin oxide, no lvt or high-voltage marker
DRAWN_MODELS = {"p": "sky130_fd_pr__pfet_01v8_hvt", "n": "sky130_fd_pr__nfet_01v8"}


def build(plan, template, rules):
    """The cell that a plan draws: a two-row always-on cell, a row of well taps or a one-row gated cell."""
    for device in list(plan.devices) + list(plan.fingers or ()):
        if device.model != DRAWN_MODELS.get("p" if device.band == "merged" else device.band):
            raise PlanError(f"{plan.name}: {device.name} is a {device.model}, which the generator does not draw; "
                            f"it draws {' and '.join(sorted(DRAWN_MODELS.values()))}")
    if plan.domain == "always-on":
        return always_on.build(plan, template, rules)
    if plan.taps:
        return gates.tap_cell(plan, template, rules)
    return _logic(plan, template, rules)


def _logic(plan, template, rules):
    """A one-row gated cell, in the arrangement that the plan carries or else in the one that the order search finds."""
    arrangement = plan.arrangement
    allowed = gates.split_allowed(template, rules)
    if arrangement is None:
        fingers = plan.fingers if plan.fingers is not None else fingers_of(plan.devices)
        arrange = lambda can_split: order.arrange(fingers, can_split, pins=plan.pins, uncontacted=plan.uncontacted, hint=plan.order)  # noqa: E731
        arrangement = arrange(allowed)
        try:
            return gates.build(plan, arrangement, template, rules)
        except router.RouteError as error:
            # split columns whose nets swap with no column of their own between leave a cycle that no dogleg or
            # fork breaks, so the arrangement without split columns is tried once
            if not any(p is not None and n is not None and p.gate != n.gate for p, n in arrangement.columns):
                raise
            first = error
        arrangement = arrange(lambda p, n: False)
        try:
            return gates.build(plan, arrangement, template, rules)
        except router.RouteError:
            raise first from None
    else:
        try:
            order.check(arrangement, [finger for column in arrangement.columns for finger in column if finger is not None], allowed)
        except order.OrderError as error:
            raise PlanError(f"{plan.name}: the arrangement can't be drawn in {template.name}: {error}") from None
    return gates.build(plan, arrangement, template, rules)


def fingers_of(devices):
    """The fingers of a plan's devices, each finger's source and drain alternating as a device's fingers share diffusion."""
    found = []
    for device in devices:
        for k in range(device.fingers):
            ends = (device.source, device.drain) if k % 2 == 0 else (device.drain, device.source)
            name = device.name if device.fingers == 1 else f"{device.name}.{k}"
            found.append(Finger(name, device.name, device.band, device.model, device.gate, ends[0], ends[1], device.body,
                                device.width, device.length))
    return found
