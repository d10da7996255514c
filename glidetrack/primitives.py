from .geometry import Shape


def contact_stack(rules, low, high):
    """Bottom edges of the licons that fit between low and high at the least pitch, centred."""
    size, space = rules.need("width", "licon"), rules.need("spacing", "licon", "licon")
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = low + (high - low - used) // 2 // 5 * 5
    return [first + n * (size + space) for n in range(count)]


def diffusion_contact(rules, column, band, strip, net, diff, span, reach):
    """A column of diffusion contacts: licons inside span, the li1 strip over them out to reach, and its piece of diffusion.

    diff is (bottom, top) of the diffusion, span (bottom, top) where licons may sit, reach (bottom, top) that the
    strip must cover besides its licons, or None.
    """
    size = rules.need("width", "licon")
    half = size // 2
    bottoms = contact_stack(rules, *span)
    if not bottoms:
        raise ValueError(f"no contact fits the {band} diffusion of {column}")
    end = rules.need("enclosure_end", "li1", "licon")
    low, high = bottoms[0] - end, bottoms[-1] + size + end
    if reach:
        low, high = min(low, reach[0]), max(high, reach[1])
    side = rules.need("enclosure", "diff", "licon")
    shapes = [Shape("licon", -half, bottom, half, bottom + size, net, f"{column}.{band}.licon{n}", ("licon", "difftap_licon"),
                    exempt=frozenset({strip}))
              for n, bottom in enumerate(bottoms)]
    shapes.append(Shape("li1", -half, low, half, high, net, f"{column}.{band}.li1"))
    kind = "pdiff" if band == "p" else "ndiff"
    shapes.append(Shape("diff", -half - side, diff[0], half + side, diff[1], net, strip, ("diff", kind)))
    return shapes


def gate(rules, name, band, strip, net, diff, length, poly_low, poly_high):
    """A gate over diff (bottom, top), its poly running from poly_low to poly_high, and the diffusion it needs either side."""
    half = length // 2
    extension = rules.need("extension", "diff", "poly")
    kind = "pgate" if band == "p" else "gate"
    exempt = frozenset({strip})
    shapes = [Shape("poly", -half, diff[0], length - half, diff[1], net, name, ("poly", "gate", kind), exempt=exempt)]
    shapes += [Shape("poly", -half, low, length - half, high, net, name, exempt=exempt)
               for low, high in ((poly_low, diff[0]), (diff[1], poly_high)) if high > low]
    shapes.append(Shape("diff", -half - extension, diff[0], length - half + extension, diff[1], net, strip,
                        ("diff", "pdiff" if band == "p" else "ndiff")))
    return shapes


def well_tap(rules, column, band, net, tap, reach):
    """A tap of the well under band, tied by an li1 strip that covers reach (bottom, top)."""
    size = rules.need("width", "licon")
    half = size // 2
    end = rules.need("enclosure_end", "tap", "licon")
    bottoms = contact_stack(rules, tap[0] + end, tap[1] - end)
    if not bottoms:
        raise ValueError(f"no contact fits the tap of {column}")
    li_end = rules.need("enclosure_end", "li1", "licon")
    low, high = min(bottoms[0] - li_end, reach[0]), max(bottoms[-1] + size + li_end, reach[1])
    kind = "ptap" if band == "n" else "ntap"
    shapes = [Shape("licon", -half, bottom, half, bottom + size, net, f"{column}.licon{n}", ("licon", "difftap_licon"),
                    exempt=frozenset({f"{column}.tap"}))
              for n, bottom in enumerate(bottoms)]
    shapes.append(Shape("li1", -half, low, half, high, net, f"{column}.li1"))
    shapes.append(Shape("tap", -half, tap[0], half, tap[1], net, f"{column}.tap", ("diff", "tap", kind)))
    return shapes


def poly_contact(rules, name, net, y, li1_height):
    """A poly pad with its licon, npc and li1, centred at (0, y)."""
    size = rules.need("width", "licon")
    half = size // 2
    poly_x = half + rules.need("enclosure_end", "poly", "licon")
    poly_y = half + rules.need("enclosure", "poly", "licon")
    li_x = half + rules.need("enclosure_end", "li1", "licon")
    npc = half + rules.need("enclosure", "npc", "licon")
    return [Shape("poly", -poly_x, y - poly_y, poly_x, y + poly_y, net, f"{name}.poly", joins=True),
            Shape("licon", -half, y - half, half, y + half, net, f"{name}.licon", ("licon", "poly_licon"), joins=True),
            Shape("npc", -npc, y - npc, npc, y + npc, net, f"{name}.npc"),
            Shape("li1", -li_x, y - li1_height // 2, li_x, y + li1_height // 2, net, f"{name}.li1", joins=True)]


def mcon(rules, net, x, y, group):
    """An mcon at (x, y) with its met1 cover, the larger enclosure along x."""
    half = rules.need("width", "mcon") // 2
    side, end = rules.need("enclosure", "met1", "mcon"), rules.need("enclosure_end", "met1", "mcon")
    return [Shape("mcon", x - half, y - half, x + half, y + half, net, f"{group}.mcon"),
            Shape("met1", x - half - end, y - half - side, x + half + end, y + half + side, net, f"{group}.met1")]


def landing(rules, net, x, y, group):
    """A stack from li1 to met2 at (x, y): mcon, a met1 pad, a via and its met2 cover, the larger enclosures along x on met1."""
    mcon_half, via_half = rules.need("width", "mcon") // 2, rules.need("width", "via") // 2
    met1_x = max(mcon_half + rules.need("enclosure_end", "met1", "mcon"), via_half + rules.need("enclosure_end", "met1", "via"))
    met1_y = max(mcon_half + rules.need("enclosure", "met1", "mcon"), via_half + rules.need("enclosure", "met1", "via"))
    met2_x, met2_y = via_half + rules.need("enclosure", "met2", "via"), via_half + rules.need("enclosure_end", "met2", "via")
    return [Shape("mcon", x - mcon_half, y - mcon_half, x + mcon_half, y + mcon_half, net, f"{group}.mcon"),
            Shape("met1", x - met1_x, y - met1_y, x + met1_x, y + met1_y, net, f"{group}.met1"),
            Shape("via", x - via_half, y - via_half, x + via_half, y + via_half, net, f"{group}.via"),
            Shape("met2", x - met2_x, y - met2_y, x + met2_x, y + met2_y, net, f"{group}.met2", joins=True)]
