"""Rule table reader and the row template derived from it."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path(__file__).parent / "rules" / "sky130_12t.toml"

LAYERS = ("nwell", "nwell_label", "nwell_pin", "pwell_label", "pwell_pin", "diff", "tap",
          "poly", "licon1", "npc", "li1", "li1_label", "li1_pin", "mcon", "met1",
          "met1_label", "met1_pin", "nsdm", "psdm", "lvtn", "areaid_sc", "prboundary")

RULES = ("difftap.1", "difftap.3", "difftap.8", "difftap.9", "difftap.10", "difftap.11",
         "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8", "licon.1", "licon.2",
         "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a", "licon.9", "licon.11",
         "licon.14", "npc.1", "npc.2", "npc.enclosure", "nsdm.1", "nsdm.2", "nsdm.5a",
         "psdm.5a", "psd.10b", "lvtn.1a", "lvtn.3a", "lvtn.4b", "li.1", "li.3", "li.5",
         "li.6", "ct.1", "ct.2", "ct.4", "m1.1", "m1.2", "m1.4", "m1.5", "m1.6", "m1.7", "nwell.1",
         "lu.tap_distance")

BLOCK_TRACKS = ("met2", "met3", "met4", "met5")

TEMPLATE = ("site", "site_width", "height", "tracks", "track_pitch", "track_offset",
            "line_pitch", "met1_rail", "li1_rail", "rail_mcon_pitch", "n_strip", "p_strip",
            "nwell_edge", "nwell_overhang", "stack_contacts", "max_solve_sites")


class RuleError(Exception):
    pass


def _number(table, key, where):
    if key not in table:
        raise RuleError(f"rule table: missing key {where}.{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"rule table: {where}.{key} is not a number: {value!r}")
    return float(value)


def _text(table, key, where):
    if key not in table:
        raise RuleError(f"rule table: missing key {where}.{key}")
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise RuleError(f"rule table: {where}.{key} is not a name: {value!r}")
    return value


def _pair(table, key, where):
    if key not in table:
        raise RuleError(f"rule table: missing key {where}.{key}")
    value = table[key]
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise RuleError(f"rule table: {where}.{key} is not a pair of numbers: {value!r}")
    return tuple(value)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


@dataclass(frozen=True)
class Rules:
    path: str
    kit: dict
    layers: dict
    devices: dict
    rule: dict
    site: str
    site_width: float
    height: float
    tracks: int
    track_pitch: float
    track_offset: float
    line_pitch: float
    met1_rail: float
    li1_rail: float
    rail_mcon_pitch: float
    n_strip: tuple
    p_strip: tuple
    nwell_edge: float
    nwell_overhang: float
    stack_contacts: int
    max_solve_sites: int
    block: dict

    # derived gate channel: each row of gate contacts is centred on a met1 track, the
    # lower on the lowest track that keeps licon.14 from the n strip, the upper on the
    # highest that keeps licon.9 from drawn psdm; the tracks between them are free
    @property
    def lower_track(self):
        half = self.rule["licon.1"] / 2
        floor = self.n_strip[1] + self.rule["licon.14"]
        return next(k for k, y in enumerate(self.track_ys) if y - half >= floor - 1e-9)

    @property
    def upper_track(self):
        half = self.rule["licon.1"] / 2
        ceiling = self.psdm_edge - self.rule["licon.9"]
        return max(k for k, y in enumerate(self.track_ys) if y + half <= ceiling + 1e-9)

    @property
    def channel_tracks(self):
        return list(range(self.lower_track + 1, self.upper_track))

    def _contact_on(self, track):
        y, half = self.track_ys[track], self.rule["licon.1"] / 2
        return (snap(y - half), snap(y + half))

    @property
    def lower_contact(self):
        return self._contact_on(self.lower_track)

    @property
    def psdm_edge(self):
        return snap(self.p_strip[0] - self.rule["psdm.5a"])

    @property
    def upper_contact(self):
        return self._contact_on(self.upper_track)

    @property
    def nsdm_edge(self):
        return self.nwell_edge

    @property
    def lvtn_band(self):
        return (0.0, self.nwell_edge)

    # tap cell implants keep the implant spacing to the logic cells' edges
    @property
    def tap_psdm_top(self):
        return snap(self.psdm_edge - self.rule["nsdm.1"])

    @property
    def tap_nsdm_bottom(self):
        return snap(self.nsdm_edge + self.rule["nsdm.1"])

    @property
    def track_ys(self):
        return [snap(self.track_offset + k * self.track_pitch) for k in range(self.tracks)]

    @property
    def usable_tracks(self):
        """Track indices whose met1 clears both rails."""
        half = self.met1_rail / 2
        out = []
        for k, y in enumerate(self.track_ys):
            low = y - self.rule["m1.1"] / 2
            high = y + self.rule["m1.1"] / 2
            if low >= half - 1e-9 and high <= self.height - half + 1e-9:
                out.append(k)
        return out

    def gds(self, name):
        return tuple(self.layers[name])


def load(path=None):
    path = Path(path or DEFAULT)
    if not path.is_file():
        raise RuleError(f"rule table: no file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise RuleError(f"rule table: {path} cannot be parsed: {err}") from None
    for section in ("kit", "layers", "devices", "rules", "template", "block"):
        if not isinstance(data.get(section), dict):
            raise RuleError(f"rule table: missing section [{section}]")
    unknown = sorted(set(data) - {"kit", "layers", "devices", "rules", "template", "block"})
    if unknown:
        raise RuleError(f"rule table: unknown section [{unknown[0]}]")

    layers = {}
    for name in LAYERS:
        layer = _pair(data["layers"], name, "layers")
        if not all(isinstance(v, int) and v >= 0 for v in layer):
            raise RuleError(f"rule table: layers.{name} must be two whole numbers: {layer!r}")
        layers[name] = layer
    rule = {name: _number(data["rules"], name, "rules") for name in RULES}

    template = data["template"]
    values = {}
    for key in TEMPLATE:
        if key in ("n_strip", "p_strip"):
            values[key] = _pair(template, key, "template")
        elif key == "site":
            values[key] = _text(template, key, "template")
        elif key in ("tracks", "max_solve_sites", "stack_contacts"):
            number = _number(template, key, "template")
            if number != int(number) or number < 1:
                raise RuleError(f"rule table: template.{key} is not a whole number above zero: {number!r}")
            values[key] = int(number)
        else:
            values[key] = _number(template, key, "template")
    kit = {key: _text(data["kit"], key, "kit") for key in ("name", "models", "tech_lef")}
    kit["grid"] = _number(data["kit"], "grid", "kit")
    devices = {key: _text(data["devices"], key, "devices") for key in ("nfet", "pfet")}
    for key in ("min_width", "length"):
        devices[key] = _number(data["devices"], key, "devices")
        if devices[key] <= 0:
            raise RuleError(f"rule table: devices.{key} must be above zero")

    block = {}
    for layer in BLOCK_TRACKS:
        value = data["block"].get(layer)
        if (not isinstance(value, list) or len(value) != 4
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v >= 0 for v in value)):
            raise RuleError(f"rule table: block.{layer} must be four numbers")
        block[layer] = tuple(value)
    for key in ("strap_width", "strap_pitch"):
        block[key] = _number(data["block"], key, "block")
        if block[key] <= 0:
            raise RuleError(f"rule table: block.{key} must be above zero")
    if data["block"].get("strap_layer") not in BLOCK_TRACKS:
        raise RuleError("rule table: block.strap_layer must name a layer above met1")
    block["strap_layer"] = data["block"]["strap_layer"]

    known = {"kit": ("name", "models", "tech_lef", "grid"), "devices": ("nfet", "pfet", "min_width", "length"),
             "layers": LAYERS, "rules": RULES, "template": TEMPLATE,
             "block": BLOCK_TRACKS + ("strap_layer", "strap_width", "strap_pitch")}
    for section, keys in known.items():
        unknown = sorted(set(data[section]) - set(keys))
        if unknown:
            raise RuleError(f"rule table: unknown key {section}.{unknown[0]}")

    rules = Rules(path=str(path), kit=kit, layers=layers, devices=devices, rule=rule, block=block, **values)
    check(rules)
    return rules


def check(r):
    """Template facts that every generated cell relies on."""
    rule = r.rule

    def need(ok, what):
        if not ok:
            raise RuleError(f"rule table: template breaks {what}")

    need(math.isclose(r.tracks * r.track_pitch, r.height), "tracks x pitch = height")
    need(math.isclose(2 * r.line_pitch, r.site_width), "two li1 lines per site")
    need(any(r.track_ys[k] - rule["licon.1"] / 2 >= r.n_strip[1] + rule["licon.14"] - 1e-9
             for k in range(r.tracks)), "licon.14 from the n strip for any gate contact row")
    need(any(r.track_ys[k] + rule["licon.1"] / 2 <= r.psdm_edge - rule["licon.9"] + 1e-9
             for k in range(r.tracks)), "licon.9 from psdm for any gate contact row")
    need(r.channel_tracks, "a free track between the gate contact rows")
    low, high = r.lower_contact, r.upper_contact
    # the taller of the pad forms reaches licon.8a along the gate
    reach = max(rule["licon.8"], rule["licon.8a"])
    need(high[0] - reach - (low[1] + reach) >= rule["poly.2"] - 1e-9, "poly.2 in a cut column")
    half = rule["li.1"] / 2
    need(all(r.track_ys[k] - half - low[1] >= rule["li.3"] - 1e-9 and high[0] - r.track_ys[k] - half
             >= rule["li.3"] - 1e-9 for k in r.channel_tracks), "li.3 between a gate pad and the free track")
    need(r.p_strip[0] - high[1] >= rule["licon.9"] + rule["psdm.5a"] - 1e-9, "licon.9 with psdm.5a")
    need(r.psdm_edge - high[1] >= rule["licon.9"] - 1e-9, "licon.9 to drawn psdm")
    need(r.nwell_edge - r.n_strip[1] >= rule["difftap.9"] - 1e-9, "difftap.9")
    need(r.p_strip[0] - r.nwell_edge >= rule["difftap.8"] - 1e-9, "difftap.8")
    need(r.nsdm_edge - r.n_strip[1] >= rule["nsdm.5a"] - 1e-9, "nsdm.5a")
    need(r.lvtn_band[1] - r.n_strip[1] >= rule["lvtn.4b"] - 1e-9, "lvtn.4b")
    need(r.n_strip[0] - r.lvtn_band[0] >= rule["lvtn.4b"] - 1e-9, "lvtn.4b at the rail")
    need(r.p_strip[0] - r.lvtn_band[1] >= rule["lvtn.3a"] - 1e-9, "lvtn.3a")
    pad_half = rule["licon.1"] / 2 + rule["licon.8a"]
    need(r.site_width - 2 * pad_half - rule["poly.2"] < 0, "gate pads must stagger")
    need(r.site_width - pad_half - rule["poly.1a"] / 2 >= rule["poly.2"] - 1e-9,
         "poly.2 from a gate pad to the next gate")
    tall_half = rule["licon.1"] / 2 + rule["licon.8"]
    offset = max(0.0, rule["poly.2"] - (r.site_width - 2 * tall_half))
    need(r.site_width - tall_half - offset - rule["poly.1a"] / 2 >= rule["poly.2"] - 1e-9,
         "poly.2 from a moved tall gate pad to the next gate")
    need(len(r.usable_tracks) == r.tracks - 2, "two rail tracks")
