"""Checks of drawn layout that the kit's decks leave out."""


class LayoutCheckError(Exception):
    pass


def psdm_clearance(layout, rules):
    """licon.9: every poly contact stays licon.9 outside drawn psdm.

    Magic's deck checks this rule as a distance to p diffusion (licon.9 plus psdm.5a),
    which passes a psdm edge drawn over a gate contact, so the drawn mask is checked
    here. A distance is measured along one axis where the shapes face each other and
    as the larger axis gap at a corner, which is the stricter reading. Returns the
    number of poly contacts and the least distance in nm.
    """
    limit = round(rules.rule["licon.9"] * 1000)
    poly = layout.of("poly")
    contacts = [c for c in layout.of("licon1") if any(c.inside(p) for p in poly)]
    if not contacts:
        return 0, None
    implant = layout.of("psdm")
    if not implant:
        raise LayoutCheckError(f"{layout.name}: poly contacts but no psdm drawn")
    least = None
    for contact in contacts:
        for shape in implant:
            gx, gy = contact.gap(shape)
            distance = max(gx, gy)
            least = distance if least is None else min(least, distance)
            if distance < limit:
                raise LayoutCheckError(
                    f"{layout.name}: poly contact at ({contact.x0 / 1000:.3f}, {contact.y0 / 1000:.3f}) "
                    f"is {distance / 1000:.3f} um from psdm, licon.9 asks {limit / 1000:.3f} um")
    return len(contacts), least
