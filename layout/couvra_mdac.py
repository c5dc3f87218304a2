"""Draws the first-stage MDAC, couvra_mdac with its OTA, from the kit's PCells into build/gds/couvra_mdac.gds.

    $PYTHON_EXE layout/couvra_mdac.py [OUTPUT.gds]
"""

import atexit
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# The kit's PCell library writes and deletes its preprocessed modules under fixed names in the
# temporary folder, so two builds at once (planted faults run side by side) need a folder each.
tempfile.tempdir = tempfile.mkdtemp(prefix="couvra_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "pSD": (14, 0),
}
METAL_NUMBER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}

# cut size and the pad drawn on each side of it, per via
VIAS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.32, 0.40),
    "Via2": ("Metal2", "Metal3", 0.19, 0.40, 0.40),
    "Via3": ("Metal3", "Metal4", 0.19, 0.40, 0.40),
    "Via4": ("Metal4", "Metal5", 0.19, 0.40, 0.40),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.62, 1.90),
    "TopVia2": ("TopMetal1", "TopMetal2", 0.90, 1.90, 2.00),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}

GRID = 0.005
STUB = 0.24             # Metal3 stub width
TRACK = 0.30            # Metal4 track width
SUPPLY_TRACK = 0.60
TRACK_PITCH = 0.60
TRUNK = 0.40            # Metal5 trunk width
SUPPLY_TRUNK = 2.00
SPACE = {"Metal3": 0.22, "Metal5": 2.00}   # trunks further apart than the rule, for less coupling
SUPPLIES = ("vdd", "vss")

# device terminal zone, below the active area in the device's own frame
DRAIN_BUS = (-0.70, -0.40)
SOURCE_BUS = (-1.25, -0.95)
GATE_PAD = 0.33          # above the active area

DEVICE_GAP = 0.60
WELL_GAP = 2.60         # active to active across NWells of different nets
MIXED_GAP = 1.40        # an ntap's nBuLay stays 1 um from N+ active (NBL.e)
TAP_EVERY = 24.0        # latch-up ties at most 20 um from any active area

UNIT = 5.72
UNIT_PITCH = 9.00
UNIT_LINE_PITCH = 0.60


def snap(value):
    return round(value / GRID) * GRID


# netlist

@dataclass
class Device:
    name: str
    model: str
    size: dict


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    found = re.fullmatch(r"([-+.\deE]+)([fpnum]?)", text.strip().lower())
    return float(found[1]) * scale[found[2]]


def subcircuits(paths):
    found, current = {}, None
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1], {"ports": words[2:], "lines": []})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return found


def read_devices():
    """The devices of couvra_mdac and of the OTA in it, by instance name, and the ports of couvra_mdac."""
    circuits = subcircuits([ROOT / "spice/couvra_mdac.sp", ROOT / "spice/couvra_ota.sp"])
    devices = {}

    def add(words):
        if not words[0].lower().startswith("x"):
            return
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in circuits:
            for line in circuits[model]["lines"]:
                add(line)
            return
        size = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        size.update({key: size[key] * 1e6 for key in ("w", "l") if key in size})
        if words[0] in devices:
            raise SystemExit(f"{words[0]} appears twice in the schematic")
        devices[words[0]] = Device(words[0], model, size)

    for words in circuits["couvra_mdac"]["lines"]:
        add(words)
    return devices, circuits["couvra_mdac"]["ports"]


# connections, as drain, gate, source and bulk of each MOS, top and bottom plate of each capacitor
# and the two heads of each resistor, with the OTA's inner nets under their own names
WIRING = {
    "xb1n": "psx1 psb vss vss",
    "xb1p": "psx1 psb vdd vdd",
    "xb2n": "psx2 psx1 vss vss",
    "xb2p": "psx2 psx1 vdd vdd",
    "xb3n": "psl psx2 vss vss",
    "xb3p": "psl psx2 vdd vdd",
    "xb4n": "pbx1 ps vss vss",
    "xb4p": "pbx1 ps vdd vdd",
    "xb5n": "pbx2 pbx1 vss vss",
    "xb5p": "pbx2 pbx1 vdd vdd",
    "xb6n": "psbl pbx2 vss vss",
    "xb6p": "psbl pbx2 vdd vdd",
    "xb7n": "pax1 pab vss vss",
    "xb7p": "pax1 pab vdd vdd",
    "xb8n": "pax2 pax1 vss vss",
    "xb8p": "pax2 pax1 vdd vdd",
    "xb9n": "pal pax2 vss vss",
    "xb9p": "pal pax2 vdd vdd",
    "xb10n": "pbx3 pa vss vss",
    "xb10p": "pbx3 pa vdd vdd",
    "xb11n": "pbx4 pbx3 vss vss",
    "xb11p": "pbx4 pbx3 vdd vdd",
    "xb12n": "pabl pbx4 vss vss",
    "xb12p": "pabl pbx4 vdd vdd",
    "xb13n": "rsx1 rsb vss vss",
    "xb13p": "rsx1 rsb vdd vdd",
    "xb14n": "rsx2 rsx1 vss vss",
    "xb14p": "rsx2 rsx1 vdd vdd",
    "xb15n": "rsl rsx2 vss vss",
    "xb15p": "rsl rsx2 vdd vdd",
    "xb16n": "rbx1 rs vss vss",
    "xb16p": "rbx1 rs vdd vdd",
    "xb17n": "rbx2 rbx1 vss vss",
    "xb17p": "rbx2 rbx1 vdd vdd",
    "xb18n": "rsbl rbx2 vss vss",
    "xb18p": "rsbl rbx2 vdd vdd",
    "xsfpn": "cfp psl vip vss",
    "xsfpp": "cfp psbl vip vdd",
    "xsapn": "cap psl vip vss",
    "xsapp": "cap psbl vip vdd",
    "xsbpn": "cbp psl vip vss",
    "xsbpp": "cbp psbl vip vdd",
    "xsfnn": "cfn psl vin vss",
    "xsfnp": "cfn psbl vin vdd",
    "xsann": "can psl vin vss",
    "xsanp": "can psbl vin vdd",
    "xsbnn": "cbn psl vin vss",
    "xsbnp": "cbn psbl vin vdd",
    "xtd": "sump pse sumn vss",
    "xtp": "sump pse vcmi vss",
    "xtn": "sumn pse vcmi vss",
    "xzs": "sump rsl sumn vss",
    "xzfn": "cfp rsl cfn vss",
    "xzfp": "cfp rsbl cfn vdd",
    "xzan": "cap rsl can vss",
    "xzap": "cap rsbl can vdd",
    "xzbn": "cbp rsl cbn vss",
    "xzbp": "cbp rsbl cbn vdd",
    "xffpn": "cfp pal fbp vss",
    "xffpp": "cfp pabl fbp vdd",
    "xffnn": "cfn pal fbn vss",
    "xffnp": "cfn pabl fbn vdd",
    "xrsn": "outp pabl outn vss",
    "xrsp": "outp pal outn vdd",
    "xih1n": "hib hi vss vss",
    "xih1p": "hib hi vdd vdd",
    "xil1n": "lob lo vss vss",
    "xil1p": "lob lo vdd vdd",
    "xgap1": "gap pal vdd vdd",
    "xgap2": "gap lo vdd vdd",
    "xgap3": "gap pal gapx vss",
    "xgap4": "gapx lo vss vss",
    "xgbp1": "gbp pal vdd vdd",
    "xgbp2": "gbp hi vdd vdd",
    "xgbp3": "gbp pal gbpx vss",
    "xgbp4": "gbpx hi vss vss",
    "xgan1": "gan pal vdd vdd",
    "xgan2": "gan hib vdd vdd",
    "xgan3": "gan pal ganx vss",
    "xgan4": "ganx hib vss vss",
    "xgbn1": "gbn pal vdd vdd",
    "xgbn2": "gbn lob vdd vdd",
    "xgbn3": "gbn pal gbnx vss",
    "xgbn4": "gbnx lob vss vss",
    "xhap1": "hapx pabl vdd vdd",
    "xhap2": "hap lo hapx vdd",
    "xhap3": "hap pabl vss vss",
    "xhap4": "hap lo vss vss",
    "xhbp1": "hbpx pabl vdd vdd",
    "xhbp2": "hbp hi hbpx vdd",
    "xhbp3": "hbp pabl vss vss",
    "xhbp4": "hbp hi vss vss",
    "xhan1": "hanx pabl vdd vdd",
    "xhan2": "han hib hanx vdd",
    "xhan3": "han pabl vss vss",
    "xhan4": "han hib vss vss",
    "xhbn1": "hbnx pabl vdd vdd",
    "xhbn2": "hbn lob hbnx vdd",
    "xhbn3": "hbn pabl vss vss",
    "xhbn4": "hbn lob vss vss",
    "xdapp": "cap gap refp vdd",
    "xdapn": "cap hap refn vss",
    "xdbpp": "cbp gbp refp vdd",
    "xdbpn": "cbp hbp refn vss",
    "xdanp": "can gan refp vdd",
    "xdann": "can han refn vss",
    "xdbnp": "cbn gbn refp vdd",
    "xdbnn": "cbn hbn refn vss",
    "xm0": "ts vbps vdd vdd",
    "xm1": "fn sumn ts ts",
    "xm2": "fp sump ts ts",
    "xm3": "fp cmg vss vss",
    "xm4": "fn cmg vss vss",
    "xm5": "outp gp fp vss",
    "xm6": "outn gn fn vss",
    "xm7": "outp hp tp vdd",
    "xm8": "outn hn tn vdd",
    "xm9": "tp vbpt vdd vdd",
    "xm10": "tn vbpt vdd vdd",
    "xmb0": "ib ib vss vss",
    "xmb1": "vbpt ib vss vss",
    "xmb2": "vbpt vbpt vdd vdd",
    "xmb3": "vbps ib vss vss",
    "xmb4": "vbps vbps vdd vdd",
    "xmb5": "vbpc ib vss vss",
    "xmb6": "vbpc vbpc vdd vdd",
    "xmb7": "gc vbpt vdd vdd",
    "xmb8": "gc gc vss vss",
    "xs1p": "lp fp vss lp",
    "xs2p": "lp vbpt vdd vdd",
    "xs1n": "ln fn vss ln",
    "xs2n": "ln vbpt vdd vdd",
    "xs1r": "lr rfp vss lr",
    "xs2r": "lr vbpt vdd vdd",
    "xa1p": "gp lp bp vss",
    "xa2p": "dp lr bp vss",
    "xa3p": "gp dp vdd vdd",
    "xa4p": "dp dp vdd vdd",
    "xa5p": "bp ib vss vss",
    "xa1n": "gn ln bn vss",
    "xa2n": "dn lr bn vss",
    "xa3n": "gn dn vdd vdd",
    "xa4n": "dn dn vdd vdd",
    "xa5n": "bn ib vss vss",
    "xrt": "rts vbps vdd vdd",
    "xri": "cmr vcmi rts rts",
    "xro": "rtp vbpt vdd vdd",
    "xrc": "cmr vbpc rtp vdd",
    "xrn": "cmr gc rfp vss",
    "xrs": "rfp cmr vss vss",
    "xcs1": "outp cmc",
    "xcs2": "outn cmc",
    "xcr1": "rap rbp",
    "xcr2": "ran rbn",
    "xmr1n": "rap pal outp vss",
    "xmr1p": "rap pabl outp vdd",
    "xmr2n": "ran pal outn vss",
    "xmr2p": "ran pabl outn vdd",
    "xmr3n": "rap psl k3 vss",
    "xmr3p": "rap psbl k3 vdd",
    "xmr4n": "ran psl k3 vss",
    "xmr4p": "ran psbl k3 vdd",
    "xmr5": "rbp pae cmc vss",
    "xmr6": "rbn pae cmc vss",
    "xmr7": "rbp psl cmr vss",
    "xmr8": "rbn psl cmr vss",
    "xq1p": "vdd tp up vss",
    "xq2p": "up ib vss vss",
    "xq1n": "vdd tn un vss",
    "xq2n": "un ib vss vss",
    "xq1r": "vdd rtp ur vss",
    "xq2r": "ur ib vss vss",
    "xc1p": "hp up bqp vdd",
    "xc2p": "dqp ur bqp vdd",
    "xc3p": "hp dqp vss vss",
    "xc4p": "dqp dqp vss vss",
    "xc5p": "bqp vbpt vdd vdd",
    "xc1n": "hn un bqn vdd",
    "xc2n": "dqn ur bqn vdd",
    "xc3n": "hn dqn vss vss",
    "xc4n": "dqn dqn vss vss",
    "xc5n": "bqn vbpt vdd vdd",
}


# drawing

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.occupied = {"Metal3": [], "Metal5": []}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS.get(name, (METAL_NUMBER.get(name), 0))
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        (cell or self.top).shapes(self.layer(layer)).insert(shape)
        return shape

    def square(self, layer, x, y, size, cell=None):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit made no {name} for {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, layer):
        return [polygon.bbox().to_dtype(self.layout.dbu)
                for polygon in db.Region(cell.begin_shapes_rec(self.layer(layer))).merged().each()]

    def via(self, cut, x, y, cell=None, pads=True):
        lower, upper, size, low_pad, high_pad = VIAS[cut]
        self.square(cut, x, y, size, cell)
        if pads:
            self.square(lower, x, y, low_pad, cell)
            self.square(upper, x, y, high_pad, cell)

    def stack(self, x, y, lower, upper, cell=None):
        for metal in STACK[STACK.index(lower):STACK.index(upper)]:
            self.via(CUT_ABOVE[metal], x, y, cell)

    def claim(self, layer, box, net):
        self.occupied[layer].append((box, net))

    def free(self, layer, box, net):
        space = SPACE[layer]
        grown = box.enlarged(space, space)
        # one net's stubs may share a line, but not stand side by side with their vias apart
        return not any(grown.overlaps(taken) for taken, other in self.occupied[layer]
                       if other != net or layer == "Metal3" and abs(taken.center().x - box.center().x) > 0.001)

    def label(self, metal, text, x, y, size=0.4):
        number = METAL_NUMBER[metal]
        self.square(metal, x, y, size)
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# placed parts

@dataclass
class Terminal:
    net: str
    x1: float            # range that a stub may start in, global
    x2: float
    y: float
    metal: str           # where the stub starts: Metal1 gate bar, Metal2 bus or Metal4 pad
    up: bool
    fixed: bool = False  # a stub already drawn down to the channel edge (capacitor array lines)
    owner: str = "array"


@dataclass
class Item:
    """One thing in a row: a MOS part, a tap, a capacitor or a resistor, in its own frame."""
    kind: str
    cell: object
    x1: float
    x2: float
    y1: float
    y2: float
    terminals: list      # (net, x1, x2, y, metal, side) in the item's frame; side "gate" or "bus"
    well: str = None     # NWell net of a pmos part
    active: tuple = None  # (x1, y1, x2, y2) of the active area, for the well
    name: str = ""


class Parts:
    def __init__(self, drawing, devices):
        self.d = drawing
        self.devices = devices
        self.wrappers = {}

    def mos(self, name, part, parts):
        device = self.devices[name]
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[device.model]
        fingers = int(round(device.size.get("ng", 1)))
        mine = fingers // parts + (part < fingers % parts)
        width = device.size["w"] * mine / fingers
        length = device.size["l"]
        key = (kind, round(width, 4), round(length, 4), mine)
        if key not in self.wrappers:
            self.wrappers[key] = self.mos_wrapper(kind, width, length, mine)
        cell, finger_width, strips, gates, x1, x2 = self.wrappers[key]
        drain, gate, source, bulk = WIRING[name].split()
        terminals = [
            (gate, x1 + 0.25, x2 - 0.25, finger_width + GATE_PAD, "Metal1", "gate"),
            (drain, x1 + 0.15, x2 - 0.15, sum(DRAIN_BUS) / 2, "Metal2", "bus"),
            (source, x1 + 0.15, x2 - 0.15, sum(SOURCE_BUS) / 2, "Metal2", "bus"),
        ]
        return Item(kind, cell, x1, x2, SOURCE_BUS[0], finger_width + GATE_PAD + 0.2, terminals,
                    well=bulk if kind == "pmos" else None, active=(strips[0][0] - 0.07, 0, strips[-1][1] + 0.07, finger_width),
                    name=f"{name}.{part}")

    def mos_wrapper(self, kind, width, length, fingers):
        d = self.d
        params = {"w": f"{width:.4f}u", "l": f"{length:.4f}u", "ng": str(fingers)}
        device = d.pcell(kind, params)
        cell = d.layout.create_cell(f"{kind}_w{width:.3f}_l{length:.2f}_ng{fingers}".replace(".", "p"))
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        active = d.shapes_of(device, "Activ")[0]
        finger_width = active.height()
        strips = sorted((box.left, box.right) for box in d.shapes_of(device, "Metal1") if box.height() > 0.5 * finger_width)
        gates = sorted((box.left, box.right) for box in d.shapes_of(device, "GatPoly"))
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise SystemExit(f"{kind} {params}: {len(strips)} contact strips and {len(gates)} gates")

        # gate bar over the fingers' ends
        centres = [(a + b) / 2 for a, b in gates]
        top = finger_width + 0.18
        d.box("GatPoly", centres[0] - 0.15, top, centres[-1] + 0.15, top + 0.30, cell)
        for x in centres:
            d.square("Cont", x, top + 0.15, 0.16, cell)

        # drains (odd strips) to the upper bus, sources (even strips) to the lower one
        for index, (left, right) in enumerate(strips):
            bus = DRAIN_BUS if index % 2 else SOURCE_BUS
            x, y = (left + right) / 2, sum(bus) / 2
            d.box("Metal1", left, y, right, 0.0 + 0.1, cell)
            d.via("Via1", x, y, cell, pads=False)
            d.square("Metal1", x, y, 0.29, cell)
        # the buses are at least 1.3 um long, room for a drain and a source stub
        middle = (strips[0][0] + strips[-1][1]) / 2
        x1 = min(strips[0][0] - 0.07, middle - 0.65)
        x2 = max(strips[-1][1] + 0.07, middle + 0.65)
        for bus in (DRAIN_BUS, SOURCE_BUS):
            d.box("Metal2", x1, bus[0], x2, bus[1], cell)
        d.box("Metal1", x1 + 0.1, top + 0.02, x2 - 0.1, top + 0.28, cell)
        return cell, finger_width, strips, gates, x1, x2

    def tap(self, kind, net, height):
        d = self.d
        height = max(1.0, min(height, 4.0))
        key = ("tap", kind, round(height, 3))
        if key not in self.wrappers:
            device = d.pcell({"nmos": "ptap1", "pmos": "ntap1"}[kind], {"w": "1u", "l": f"{height:.3f}u"})
            cell = d.layout.create_cell(f"{kind}_tap_{height:.2f}".replace(".", "p"))
            cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
            d.via("Via1", 0.5, 0.45, cell)
            d.box("Metal2", -0.15, 0.25, 1.15, 0.65, cell)
            self.wrappers[key] = cell
        cell = self.wrappers[key]
        return Item("tap", cell, -0.15, 1.15, SOURCE_BUS[0], height + 0.3, [(net, 0.05, 0.95, 0.45, "Metal2", "bus")],
                    well=net if kind == "pmos" else None, active=(0.0, 0.0, 1.0, height), name=f"{kind} tap")

    def capacitor(self, name):
        """A MIM capacitor with both plates brought down to Metal4 pads under its bottom edge."""
        d = self.d
        device = self.devices[name]
        top, bottom = WIRING[name].split()
        side = device.size["w"]
        key = ("cmim", round(side, 4), round(device.size["l"], 4))
        if key not in self.wrappers:
            mim = d.pcell("cmim", {"w": f"{side:.4f}u", "l": f"{device.size['l']:.4f}u"})
            cell = d.layout.create_cell(f"cmim_{side:.2f}_{device.size['l']:.2f}".replace(".", "p"))
            cell.insert(db.DCellInstArray(mim.cell_index(), db.DTrans()))
            plate = d.shapes_of(mim, "TopMetal1")[0]
            # bottom plate, by a Via4 in the Metal5 margin and a Metal4 strip along it
            d.via("Via4", -0.30, -0.30, cell)
            d.box("Metal4", -0.50, -0.45, plate.right - 2.2, -0.15, cell)
            # top plate, by a TopMetal1 tab down past the Metal5 plate to a Metal5 island
            tab = plate.right - 0.95
            d.box("TopMetal1", tab - 0.95, -2.10, tab + 0.95, plate.bottom + 1.0, cell)
            d.via("TopVia1", tab, -1.30, cell)
            d.via("Via4", tab, -1.30, cell)
            self.wrappers[key] = (cell, tab)
        cell, tab = self.wrappers[key]
        terminals = [(bottom, -0.30, tab - 1.25, -0.30, "Metal4", "bus"), (top, tab, tab, -1.30, "Metal4", "bus")]
        return Item("cmim", cell, -0.6, side + 0.6, -2.1, side + 0.6, terminals, name=name)

    def resistor(self, name):
        """An rppd lying along the row, with Via1 and Metal2 pads on both heads."""
        d = self.d
        device = self.devices[name]
        ends = WIRING[name].split()[:2]
        key = ("rppd", device.size["w"], device.size["l"])
        if key not in self.wrappers:
            body = d.pcell("rppd", {"w": f"{device.size['w']:.4f}u", "l": f"{device.size['l']:.4f}u", "b": "0"})
            cell = d.layout.create_cell(f"rppd_{device.size['l']:.1f}".replace(".", "p"))
            # lying down: the PCell's y becomes -x
            cell.insert(db.DCellInstArray(body.cell_index(), db.DTrans(db.DTrans.R90)))
            heads = d.shapes_of(body, "Metal1")
            rotated = sorted(((-(h.top + h.bottom) / 2, (h.left + h.right) / 2) for h in heads))
            for x, y in rotated:
                d.via("Via1", x, y, cell)
            self.wrappers[key] = (cell, rotated)
        cell, heads = self.wrappers[key]
        frame = cell.dbbox()
        terminals = [(net, x, x, y, "Metal2", "bus") for net, (x, y) in zip(ends, heads)]
        return Item("rppd", cell, frame.left, frame.right, frame.bottom, frame.top, terminals, name=name)


# rows

def spacing(left, right):
    def side(item):
        if item.kind == "pmos" or (item.kind == "tap" and item.well):
            return "p", item.well
        if item.kind in ("nmos", "tap"):
            return "n", None
        return "x", None

    a, b = side(left), side(right)
    if a[0] == b[0] == "p":
        return DEVICE_GAP if a[1] == b[1] else WELL_GAP
    if a[0] == b[0] == "n":
        return DEVICE_GAP
    return MIXED_GAP


def with_taps(items, parts):
    """The items with a tie at both ends of each run of nmos or of pmos in one well, and one every TAP_EVERY."""
    out, run, since = [], None, 0.0
    height = max((item.active[3] for item in items if item.active), default=1.0)
    for item in items:
        key = {"nmos": "sub", "pmos": item.well}.get(item.kind)
        if key != run:
            if run is not None and since > 2.0:
                out.append(parts.tap("nmos" if run == "sub" else "pmos", "vss" if run == "sub" else run, height))
            run, since = key, 0.0
            if key is not None:
                out.append(parts.tap("nmos" if key == "sub" else "pmos", "vss" if key == "sub" else key, height))
        elif key is not None and since + item.x2 - item.x1 > TAP_EVERY:
            out.append(parts.tap("nmos" if key == "sub" else "pmos", "vss" if key == "sub" else key, height))
            since = 0.0
        out.append(item)
        since += item.x2 - item.x1 + DEVICE_GAP
    if run is not None and since > 2.0:
        out.append(parts.tap("nmos" if run == "sub" else "pmos", "vss" if run == "sub" else run, height))
    return out


class Row:
    def __init__(self, name, items, flipped, parts):
        self.name, self.flipped = name, flipped
        self.items = with_taps(items, parts)
        self.offsets, cursor = [], 0.0
        for index, item in enumerate(self.items):
            if index:
                cursor += spacing(self.items[index - 1], item)
            self.offsets.append(cursor - item.x1)
            cursor += item.x2 - item.x1
        shift = -cursor / 2
        self.offsets = [snap(offset + shift) for offset in self.offsets]
        low = min(item.y1 for item in self.items)
        high = max(item.y2 for item in self.items)
        self.below, self.above = (high, -low) if flipped else (-low, high)
        self.base = None

    def point(self, index, x, y):
        return self.offsets[index] + x, self.base + (-y if self.flipped else y)

    def terminals(self):
        for index, item in enumerate(self.items):
            for net, x1, x2, y, metal, side in item.terminals:
                gx1, gy = self.point(index, x1, y)
                gx2, _ = self.point(index, x2, y)
                up = (side == "gate") != self.flipped
                yield Terminal(net, gx1, gx2, gy, metal, up, owner=item.name)

    def draw(self, d):
        for index, item in enumerate(self.items):
            rotation = db.DTrans.M0 if self.flipped else db.DTrans.R0
            d.top.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(rotation, db.DVector(self.offsets[index], self.base))))
            if item.kind == "cmim":
                frame = item.cell.dbbox()
                x, y = self.point(index, frame.left, frame.bottom)
                x2, y2 = self.point(index, frame.right, frame.top)
                d.claim("Metal5", db.DBox(x, min(y, y2), x2, max(y, y2)), None)

        # pSD across the gap between neighbouring pmos parts, narrower than pSD.b
        for index in range(1, len(self.items)):
            left, right = self.items[index - 1], self.items[index]
            if left.kind == right.kind == "pmos":
                x1, y1 = self.point(index - 1, left.active[2], 0.0)
                x2, y2 = self.point(index, right.active[0], min(left.active[3], right.active[3]))
                d.box("pSD", x1, y1 - 0.3 * (1 - 2 * self.flipped), x2, y2 + 0.3 * (1 - 2 * self.flipped))

        # one NWell over each run of pmos parts and ties of one net
        wells, last = [], None
        for index, item in enumerate(self.items):
            if item.well:
                x1, y1 = self.point(index, item.active[0], item.active[1])
                x2, y2 = self.point(index, item.active[2], item.active[3])
                box = db.DBox(x1 - 0.31, min(y1, y2) - 0.31, x2 + 0.31, max(y1, y2) + 0.31)
                if last == item.well:
                    wells[-1][1] += box
                else:
                    wells.append([item.well, box])
            last = item.well
        for _, box in wells:
            d.box("NWell", box.left, box.bottom, box.right, box.top)


class Channel:
    """Metal4 tracks between two rows, one a net. Metal3 stubs reach them from the devices, and
    Metal5 trunks join the tracks of one net in different channels."""

    def __init__(self):
        self.nets = []
        self.sides = {}
        self.bottom = None
        self.spans = {}

    def add(self, net, side):
        if net not in self.nets:
            self.nets.append(net)
        self.sides.setdefault(net, set()).add(side)

    def order(self):
        """Nets reached from below at the bottom, from above at the top, from both in between, so
        that stubs from the two sides cross only where they serve one net."""
        def zone(net):
            return {frozenset({"below"}): 0, frozenset({"above"}): 2}.get(frozenset(self.sides[net]), 1)
        self.nets.sort(key=lambda net: (zone(net), net not in SUPPLIES, net))

    def height(self):
        return TRACK_PITCH + sum(self.pitch(net) for net in self.nets) + (0.4 if self.nets else 0.4)

    def pitch(self, net):
        return TRACK_PITCH + (SUPPLY_TRACK - TRACK) * (net in SUPPLIES)

    def y(self, net):
        y = self.bottom + TRACK_PITCH
        for other in self.nets:
            if other == net:
                return y + (SUPPLY_TRACK - TRACK) / 2 * (net in SUPPLIES)
            y += self.pitch(other)
        raise KeyError(net)

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw(self, d):
        for net, (low, high) in self.spans.items():
            half = (SUPPLY_TRACK if net in SUPPLIES else TRACK) / 2
            y = self.y(net)
            d.box("Metal4", low - 0.25, y - half, high + 0.25, y + half)


# capacitor array

# signal units with their bottom plates, rows from the top, and the summing node of each row
ARRANGEMENT = [
    [("xcap1", "cap"), ("xcfp1", "cfp"), ("xcfp2", "cfp"), ("xcbp1", "cbp")],
    [("xcbn1", "cbn"), ("xcfn1", "cfn"), ("xcfn2", "cfn"), ("xcan1", "can")],
    [("xcan2", "can"), ("xcfn3", "cfn"), ("xcfn4", "cfn"), ("xcbn2", "cbn")],
    [("xcbp2", "cbp"), ("xcfp3", "cfp"), ("xcfp4", "cfp"), ("xcap2", "cap")],
]
SUMMING = ["sump", "sumn", "sumn", "sump"]


class Array:
    """The signal units in ARRANGEMENT inside a ring of dummy units tied to vss.

    Each signal row shares one summing node, so a TopMetal2 stripe over the row takes the top
    plates, and a TopMetal2 spine over a dummy column joins the stripes of one node. Bottom
    plates go through Metal4 jogs to Metal3 lines in the column gaps and leave at the bottom.
    """

    def __init__(self, d, devices):
        self.d = d
        for row in ARRANGEMENT:
            for name, _ in row:
                size = devices[name].size
                if (round(size["w"], 4), round(size["l"], 4)) != (UNIT, UNIT):
                    raise SystemExit(f"{name} is {size['w']} by {size['l']} um; the array is drawn for {UNIT} um units")
        self.count = len(ARRANGEMENT) + 2
        self.span = (self.count - 1) * UNIT_PITCH + UNIT
        self.margin = 1.85
        self.width = self.span + 2 * self.margin
        self.height = self.width
        self.terminals = []
        self.lines = []

    def origin(self, i, j):
        return self.ax + i * UNIT_PITCH, self.ay + j * UNIT_PITCH

    def draw(self, x, y):
        """Lower left corner at (x, y)."""
        d = self.d
        self.ax, self.ay = x + self.margin, y + self.margin
        self.bottom = y
        n = self.count
        unit = d.pcell("cmim", {"w": f"{UNIT:.4f}u", "l": f"{UNIT:.4f}u"})
        for i in range(n):
            for j in range(n):
                ux, uy = self.origin(i, j)
                d.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(ux, uy))))
        d.claim("Metal5", db.DBox(x, y, x + self.width, y + self.height), "array")

        # dummy ring, each unit shorted by a tab on its outer side and the plates bridged
        ring = [(i, j) for i in range(n) for j in range(n) if i in (0, n - 1) or j in (0, n - 1)]
        for i, j in ring:
            ux, uy = self.origin(i, j)
            cx, cy = ux + UNIT / 2, uy + UNIT / 2
            dx, dy = (-1, 0) if i == 0 else (1, 0) if i == n - 1 else (0, -1) if j == 0 else (0, 1)
            edge = UNIT / 2 + 0.6
            if dx:
                via = cx + dx * (UNIT / 2 + 1.2)
                d.box("Metal5", cx + dx * edge, cy - 1.0, cx + dx * (edge + 1.2), cy + 1.0)
                d.box("TopMetal1", cx + dx * (UNIT / 2 - 0.9), cy - 1.0, via + dx * 0.63, cy + 1.0)
                d.square("TopVia1", via, cy, 0.42)
            else:
                via = cy + dy * (UNIT / 2 + 1.2)
                d.box("Metal5", cx - 1.0, cy + dy * edge, cx + 1.0, cy + dy * (edge + 1.2))
                d.box("TopMetal1", cx - 1.0, cy + dy * (UNIT / 2 - 0.9), cx + 1.0, via + dy * 0.63)
                d.square("TopVia1", cx, via, 0.42)
        for i, j in ring:
            for di, dj in ((1, 0), (0, 1)):
                if (i + di, j + dj) in ring and (i in (0, n - 1) and di == 0 or j in (0, n - 1) and dj == 0):
                    ux, uy = self.origin(i, j)
                    cx, cy = ux + UNIT / 2, uy + UNIT / 2
                    if di:
                        d.box("Metal5", cx, cy - 1.0, cx + UNIT_PITCH, cy + 1.0)
                    else:
                        d.box("Metal5", cx - 1.0, cy, cx + 1.0, cy + UNIT_PITCH)
        for i in (1, n - 2):
            ux, uy = self.origin(i, 0)
            d.via("Via4", ux + UNIT / 2, uy - 0.3)
            self.terminals.append(Terminal("vss", ux + UNIT / 2, ux + UNIT / 2, uy - 0.3, "Metal4", False))

        # bottom plates, through the gap left of the two left columns and right of the two right ones
        rows, columns = len(ARRANGEMENT), len(ARRANGEMENT[0])
        for c in range(columns):
            i = c + 1
            ux, _ = self.origin(i, 0)
            left = c < columns / 2
            centre = ux - (UNIT_PITCH - UNIT) / 2 if left else ux + UNIT + (UNIT_PITCH - UNIT) / 2
            nets = list(dict.fromkeys(ARRANGEMENT[r][c][1] for r in range(rows)))
            spread = {net: centre + (k - (len(nets) - 1) / 2) * UNIT_LINE_PITCH for k, net in enumerate(nets)}
            highest = {}
            for r in range(rows):
                net = ARRANGEMENT[r][c][1]
                _, uy = self.origin(i, rows - r)
                jog_x = ux - 0.3 if left else ux + UNIT + 0.3
                jog_y = uy - 0.3
                d.via("Via4", jog_x, jog_y)
                d.box("Metal4", min(jog_x, spread[net]) - 0.2, jog_y - 0.15, max(jog_x, spread[net]) + 0.2, jog_y + 0.15)
                d.via("Via3", spread[net], jog_y, pads=False)
                highest[net] = max(highest.get(net, jog_y), jog_y)
            for net, line_x in spread.items():
                d.box("Metal3", line_x - STUB / 2, y, line_x + STUB / 2, highest[net] + 0.2)
                self.lines.append((net, line_x, highest[net] + 0.2))
                self.terminals.append(Terminal(net, line_x, line_x, y, "Metal3", False, fixed=True))

        # top plates, a stripe per row and a spine per summing node
        self.spines = {}
        for r in range(rows):
            _, uy = self.origin(0, rows - r)
            cy = uy + UNIT / 2
            net = SUMMING[r]
            side = 0 if net == SUMMING[0] else n - 1
            spine_x = self.origin(side, 0)[0] + UNIT / 2
            xs = [spine_x]
            for c in range(columns):
                ux, _ = self.origin(c + 1, 0)
                d.square("TopVia2", ux + UNIT / 2, cy, 0.9)
                xs.append(ux + UNIT / 2)
            d.box("TopMetal2", min(xs) - 1.0, cy - 1.0, max(xs) + 1.0, cy + 1.0)
            self.spines.setdefault(net, [spine_x, cy])
            self.spines[net][1] = min(self.spines[net][1], cy)
        lowest = min(low for _, low in self.spines.values())
        for net in self.spines:
            self.spines[net][1] = lowest

    def claim_lines(self, channel_y):
        for net, line_x, top in self.lines:
            self.d.claim("Metal3", db.DBox(line_x - STUB / 2, channel_y - 0.2, line_x + STUB / 2, top), net)


# floorplan from the bottom up, rows of parts (NAME or NAME.PART) and the array
# A flipped row faces its gates down, so that it shares the channel below it with the gates or
# the drains of the row underneath.

SPLIT = {"xm0": 2, "xm1": 2, "xm2": 2, "xm3": 2, "xm4": 2}

FLOOR = [
    ("phase buffers and dac select, nmos", False,
     "xb13n xb14n xb15n xb1n xb2n xb3n xb4n xb5n xb6n xih1n xgap3 xgap4 xgbp3 xgbp4 xhap3 xhap4 xhbp3 xhbp4 "
     "xhbn4 xhbn3 xhan4 xhan3 xgbn4 xgbn3 xgan4 xgan3 xil1n xb7n xb8n xb9n xb10n xb11n xb12n xb16n xb17n xb18n"),
    ("phase buffers and dac select, pmos", True,
     "xb13p xb14p xb15p xb1p xb2p xb3p xb4p xb5p xb6p xih1p xgap1 xgap2 xgbp1 xgbp2 xhap1 xhap2 xhbp1 xhbp2 "
     "xhbn2 xhbn1 xhan2 xhan1 xgbn2 xgbn1 xgan2 xgan1 xil1p xb7p xb8p xb9p xb10p xb11p xb12p xb16p xb17p xb18p"),
    ("plate reset, nmos", True, "xzan xzfn xzbn"),
    ("plate reset, pmos", False, "xzap xzfp xzbp"),
    ("switches, nmos", True, "xsfpn xsapn xsbpn xffpn xdapn xdbpn xdbnn xdann xffnn xsbnn xsann xsfnn"),
    ("switches, pmos", True, "xsfpp xsapp xsbpp xffpp xdapp xdbpp xdbnp xdanp xffnp xsbnp xsanp xsfnp"),
    "array",
    ("top-plate switches", True, "xtp xtd xzs xtn"),
    ("input pair and tail", True, "xm0.0 xm1.0 xm2.0 xm2.1 xm1.1 xm0.1"),
    ("folding sinks and nmos cascodes", False, "xm5 xm3.0 xm4.0 xm4.1 xm3.1 xm6"),
    ("level shifts and booster inputs", True, "xq2p xq1p xc4p xc3p xs1p xa5p xa2p xa1p xa1n xa2n xa5n xs1n "
                                              "xc3n xc4n xq1n xq2n xq1r xq2r xs1r"),
    ("pmos cascodes and booster loads", False, "xc5p xc2p xc1p xa4p xa3p xm7 xm8 xa3n xa4n xc1n xc2n xc5n"),
    ("pmos sources, replica and bias", True, "xs2p xmb2 xm9 xm10 xmb7 xs2n xs2r xrt xri xro xrc xmb4 xmb6"),
    ("bias, replica and cmfb switches, nmos", False, "xmb0 xmb1 xmb3 xmr1n xmr3n xmr7 xmr5 xrsn xmr6 xmr8 xmr4n xmr2n "
                                                     "xmb5 xmb8 xrn xrs"),
    ("cmfb, pmos and capacitors", True, "xcs1 xcr1 xmr1p xmr3p xrsp xmr4p xmr2p xcr2 xcs2"),
]

# nets of the two halves, whose trunks are drawn mirrored about the middle
MIRRORED = [pair.split() for pair in (
    "cfp cfn", "cap can", "cbp cbn", "vip vin", "fbp fbn", "outp outn", "fp fn", "gp gn", "tp tn",
    "lp ln", "dp dn", "bp bn", "hp hn", "up un", "bqp bqn", "dqp dqn", "rap ran", "rbp rbn",
    "gap gan", "gbp gbn", "hap han", "hbp hbn")]


def build_items(parts, names):
    items = []
    for word in names.split():
        name, _, part = word.partition(".")
        model = parts.devices[name].model
        if model == "cap_cmim":
            items.append(parts.capacitor(name))
        elif model == "rppd":
            items.append(parts.resistor(name))
        else:
            items.append(parts.mos(name, int(part or 0), SPLIT.get(name, 1)))
    return items


def main(output):
    devices, ports = read_devices()
    placed = {word.partition(".")[0] for entry in FLOOR if entry != "array" for word in entry[2].split()}
    units = {name for row in ARRANGEMENT for name, _ in row}
    if placed | units != set(devices) or set(WIRING) != placed:
        raise SystemExit(f"not drawn: {sorted(set(devices) - placed - units)}; not in the schematic: "
                         f"{sorted((placed | units) - set(devices))}; placed without wiring: {sorted(placed - set(WIRING))}")

    d = Drawing("couvra_mdac")
    parts = Parts(d, devices)
    array = Array(d, devices)
    slots = [array if entry == "array" else Row(entry[0], build_items(parts, entry[2]), entry[1], parts) for entry in FLOOR]
    channels = [Channel() for _ in range(len(slots) + 1)]

    # which channel each terminal reaches
    def reached(index, slot):
        return [(terminal, index + 1 if terminal.up else index) for terminal in slot.terminals()]

    for index, slot in enumerate(slots):
        if slot is not array:
            slot.base = 0.0
            for terminal, channel in reached(index, slot):
                channels[channel].add(terminal.net, "below" if terminal.up else "above")
    at = slots.index(array)
    spine_channel = {net: next(index for index in range(at + 1, len(channels)) if net in channels[index].nets) for net in SUMMING}
    for row in ARRANGEMENT:
        for _, net in row:
            channels[at].add(net, "above")
    channels[at].add("vss", "above")
    for channel in channels:
        channel.order()

    # stack the slots
    y = 0.0
    for index, slot in enumerate(slots):
        channels[index].bottom = y
        y += channels[index].height()
        if slot is array:
            array.draw(-array.width / 2, y)
            y += array.height
        else:
            slot.base = snap(y + slot.below)
            y = slot.base + slot.above
    channels[-1].bottom = y

    for slot in slots:
        if slot is not array:
            slot.draw(d)
    below_array = channels[at]
    array.claim_lines(below_array.y(min(below_array.nets, key=below_array.y)) - 0.3)
    reach = [(terminal, at) for terminal in array.terminals]
    for index, slot in enumerate(slots):
        if slot is not array:
            reach += reached(index, slot)

    # stubs, the least free first
    reach.sort(key=lambda pair: (not pair[0].fixed, pair[0].x2 - pair[0].x1))
    for terminal, index in reach:
        channel = channels[index]
        x = stub(d, terminal, channel.y(terminal.net))
        channel.reach(terminal.net, x)

    # summing-node spines
    for net in dict.fromkeys(SUMMING):
        x, low = array.spines[net]
        channel = channels[spine_channel[net]]
        track = channel.y(net)
        d.box("TopMetal2", x - 1.0, low - 1.0, x + 1.0, track + 1.0)
        d.stack(x, track, "Metal4", "TopMetal2")
        d.claim("Metal5", db.DBox(x - 0.31, track - 0.31, x + 0.31, track + 0.31), net)
        channel.reach(net, x)

    # trunks between the channels of a net
    nets = {}
    for index, channel in enumerate(channels):
        for net in channel.spans:
            nets.setdefault(net, []).append(index)
    partner = {a: b for a, b in MIRRORED} | {b: a for a, b in MIRRORED}

    def span(net):
        ys = [channels[index].y(net) for index in nets[net]]
        xs = [x for index in nets[net] for x in channels[index].spans[net]]
        return sum(xs) / len(xs), min(ys), max(ys)

    done = set()
    for net, used in sorted(nets.items(), key=lambda item: (item[0] not in SUPPLIES, -len(item[1]), item[0])):
        if len(used) < 2 or net in done:
            continue
        other = partner.get(net)
        group = [net] + ([other] if other in nets and len(nets[other]) > 1 else [])
        placed = trunk(d, [(name, *span(name)) for name in group])
        for name, x in zip(group, placed):
            done.add(name)
            for index in nets[name]:
                d.via("Via4", x, channels[index].y(name), pads=False)
                channels[index].reach(name, x)

    for channel in channels:
        channel.draw(d)

    # ports, labelled on a track of their net
    for port in ports:
        index = next((i for i, channel in enumerate(channels) if port in channel.spans), None)
        if index is None:
            raise SystemExit(f"the port {port} reaches no track")
        low, _ = channels[index].spans[port]
        d.label("Metal4", port, low - 0.05, channels[index].y(port))

    output.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(output))
    box = d.top.dbbox()
    print(f"{output}: {box.width():.2f} x {box.height():.2f} um, {len(devices)} devices")


def nearest(centre, reach):
    """Grid points from centre outward, as far as reach on either side."""
    yield snap(centre)
    for step in range(1, int(round(reach / GRID / 10, 3)) + 1):
        yield snap(centre - step * 10 * GRID)
        yield snap(centre + step * 10 * GRID)


def stub(d, terminal, track):
    """A Metal3 stub from the terminal to its track; returns its x."""
    up = track > terminal.y
    low, high = (terminal.y, track) if up else (track, terminal.y)
    if terminal.fixed:
        x = terminal.x1
        d.box("Metal3", x - STUB / 2, low - 0.15, x + STUB / 2, high + 0.15)
        d.via("Via3", x, track, pads=False)
        return x
    for x in nearest((terminal.x1 + terminal.x2) / 2, (terminal.x2 - terminal.x1) / 2):
        box = db.DBox(x - STUB / 2, low - 0.15, x + STUB / 2, high + 0.15)
        if d.free("Metal3", box, terminal.net):
            break
    else:
        raise SystemExit(f"no room for the stub of {terminal.net} from {terminal.owner} ({terminal.x1:.2f}..{terminal.x2:.2f}, "
                         f"{terminal.y:.2f}) to its track at {track:.2f}")
    d.claim("Metal3", box, terminal.net)
    d.box("Metal3", box.left, box.bottom, box.right, box.top)
    if terminal.metal == "Metal1":
        d.via("Via1", x, terminal.y, pads=False)
        d.square("Metal2", x, terminal.y, 0.40)
        d.via("Via2", x, terminal.y, pads=False)
    elif terminal.metal == "Metal2":
        d.via("Via2", x, terminal.y, pads=False)
    elif terminal.metal == "Metal4":
        d.via("Via3", x, terminal.y, pads=False)
    d.via("Via3", x, track, pads=False)
    return x


def trunk(d, group):
    """Metal5 trunks for [(net, centre, low, high)] at the free x nearest the first centre, a
    second net of the group mirrored about x = 0; returns their x."""
    for x in nearest(group[0][1], 200.0):
        boxes = []
        for (net, _, low, high), at in zip(group, (x, -x)):
            width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
            boxes.append((net, db.DBox(at - width / 2, low - 0.3, at + width / 2, high + 0.3)))
        if len(boxes) == 2 and boxes[0][1].overlaps(boxes[1][1].enlarged(SPACE["Metal5"], SPACE["Metal5"])):
            continue
        if all(d.free("Metal5", box, net) for net, box in boxes):
            for net, box in boxes:
                d.claim("Metal5", box, net)
                d.box("Metal5", box.left, box.bottom, box.right, box.top)
            return [box.center().x for _, box in boxes]
    raise SystemExit(f"no room for the trunks of {[net for net, *_ in group]}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/couvra_mdac.gds")
