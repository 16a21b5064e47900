"""LEF abstracts: one MACRO per cell and the SITE of the row."""

from .solve.geometry import Rect

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def um(value):
    return f"{value / 1000:.3f}"


def rect_line(rect):
    return f"        RECT {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)} ;"


def _reduced(rects):
    """Unique rectangles, without those that lie inside another."""
    unique = sorted(set(rects))
    return [r for r in unique if not any(o != r and r.inside(o) for o in unique)]


def site(rules):
    return (HEADER + f"SITE {rules.site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {rules.site_width:.3f} BY {rules.height:.3f} ;\nEND {rules.site}\n\nEND LIBRARY\n")


CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def macro(layout, rules, generator, ports=None, kind="logic"):
    lines = [HEADER.rstrip("\n"), f"# written by {generator}", f"MACRO {layout.name}",
             f"  CLASS {CLASSES.get(kind, 'CORE')} ;", f"  FOREIGN {layout.name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {um(layout.width)} BY {um(layout.height)} ;", "  SYMMETRY X Y ;",
             f"  SITE {rules.site} ;"]
    uses = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
    pin_layers = {"li1_pin": "li1", "met1_pin": "met1", "nwell_pin": "nwell", "pwell_pin": "pwell"}
    pinned = set()
    order = [p for p in (ports or ()) if p in layout.pins] + [p for p in layout.pins if p not in (ports or ())]
    for pin in order:
        direction = layout.pins[pin]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {uses.get(pin, 'SIGNAL')} ;"]
        if pin in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, name in pin_layers.items():
            rects = _reduced(layout.of(layer, pin))
            if rects:
                lines.append(f"      LAYER {name} ;")
                lines += [rect_line(r) for r in rects]
                pinned |= {(name, r) for r in rects}
        lines += ["    END", f"  END {pin}"]
    obstructions = []
    for layer in ("li1", "met1"):
        covered = [r for (name, r) in pinned if name == layer]
        rects = [r for r in _reduced(layout.of(layer))
                 if not any(r.inside(c) for c in covered)]
        if rects:
            obstructions.append(f"    LAYER {layer} ;")
            obstructions += [rect_line(r) for r in rects]
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines += [f"END {layout.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def parse(text, path="LEF"):
    """Macros of a LEF file: name -> {'size': (w, h), 'pins': {pin: {...}}, 'obs': {layer: [Rect]}}."""
    macros = {}
    current = pin = None
    section = None
    layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.replace(";", " ; ").split()
        head = words[0]

        def bad(why):
            raise ValueError(f"{path}:{number}: {why}: {raw.strip()}")

        if head == "MACRO":
            if current is not None:
                bad("MACRO inside MACRO")
            current = {"size": None, "pins": {}, "obs": {}, "site": None, "class": None}
            macros[words[1]] = current
            continue
        if current is None:
            continue
        if head == "END":
            name = words[1] if len(words) > 1 else None
            if pin is not None and name == pin:
                pin = None
                section = None
            elif section in ("port", "obs") and name is None:
                section = "pin" if section == "port" else None
                layer = None
            elif name in macros and macros[name] is current:
                current = None
            elif name is None:
                section = None
            continue
        if head == "SIZE":
            try:
                current["size"] = (float(words[1]), float(words[3]))
            except (IndexError, ValueError):
                bad("cannot read SIZE")
        elif head == "SITE" and pin is None:
            current["site"] = words[1]
        elif head == "CLASS" and pin is None:
            current["class"] = words[1]
        elif head == "PIN":
            pin = words[1]
            current["pins"][pin] = {"direction": None, "use": None, "rects": {}}
            section = "pin"
        elif head == "DIRECTION" and pin is not None:
            current["pins"][pin]["direction"] = words[1]
        elif head == "USE" and pin is not None:
            current["pins"][pin]["use"] = words[1]
        elif head == "PORT":
            section = "port"
        elif head == "OBS":
            section = "obs"
        elif head == "LAYER":
            layer = words[1]
        elif head == "RECT":
            if layer is None or section not in ("port", "obs"):
                bad("RECT outside a PORT or OBS layer")
            try:
                x0, y0, x1, y1 = (float(w) for w in words[1:5])
            except ValueError:
                bad("cannot read RECT")
            if words[5:6] != [";"]:
                bad("RECT without ';'")
            rect = Rect(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
            target = current["pins"][pin]["rects"] if section == "port" else current["obs"]
            target.setdefault(layer, []).append(rect)
        elif head in ("FOREIGN", "ORIGIN", "SYMMETRY", "SHAPE", "PROPERTY", "POLYGON"):
            if head == "POLYGON":
                bad("POLYGON is not read")
        else:
            bad("unknown statement")
    if current is not None:
        raise ValueError(f"{path}: MACRO without END")
    return macros
