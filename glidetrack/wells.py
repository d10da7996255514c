def gated_well_faults(drawn):
    """Why the n-well of a gated cell could be held at real VDD, as sentences; empty when it follows VPWR.

    A gated cell's well must follow VPWR, or an off header can't remove the junction leakage of the block's
    PMOS devices (Design review of the architecture, finding 1).
    """
    if drawn.domain != "gated":
        return []
    wells = [shape for shape in drawn.shapes if shape.layer == "nwell"]
    faults = []
    for well in wells:
        for shape in drawn.shapes:
            inside = shape.left < well.right and well.left < shape.right and shape.bottom < well.top and well.bottom < shape.top
            if not inside:
                continue
            if shape.net == "VDD" and shape.layer != "nwell":
                faults.append(f"{drawn.name}: a {shape.layer} shape of VDD lies over the gated n-well")
            if shape.layer == "tap" and shape.net not in ("VPWR", None):
                faults.append(f"{drawn.name}: the n-well is tapped to {shape.net}, not VPWR")
        if well.net not in ("VPB", "VPWR"):
            faults.append(f"{drawn.name}: the gated n-well is on {well.net}")
    if not wells:
        faults.append(f"{drawn.name}: a gated cell has no n-well")
    return faults
