import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
}

# contact and wire sizes
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
SOURCE_DRAIN = 0.29
TAP_HEIGHT = 0.41
WIRE = 0.26
TRACK_PITCH = 0.55
VIA_REACH = 0.16


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index[metal + "_label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# device primitives

def contact_run(length, pitch, size, margin):
    """Count and first offset of a row of square cuts centred in a run."""
    count = max(1, int((length - 2 * (margin + GRID) + pitch - size) / pitch + 1e-9))
    span = count * pitch - (pitch - size)
    return count, math.floor((length - span) / 2 / GRID + 1e-6) * GRID


def via1(drawing, x, y):
    drawing.centred("via1", x, y, 0.15, 0.15)
    drawing.centred("met1", x, y, WIRE, 0.32)
    drawing.centred("met2", x, y, 0.32, WIRE)


def via2(drawing, x, y):
    drawing.centred("via2", x, y, 0.2, 0.2)
    drawing.centred("met2", x, y, 0.37, 0.37)
    drawing.centred("met3", x, y, 0.5, 0.5)


def via3(drawing, x, y):
    drawing.centred("via3", x, y, 0.2, 0.2)
    drawing.centred("met3", x, y, 0.5, 0.5)
    drawing.centred("met4", x, y, 0.5, 0.5)


def mos(drawing, x, y, width, length):
    """One finger with its gate contact below the channel; x is the gate's left edge, y the bottom of the diffusion.

    Source and drain each reach 0.29 um past the gate, so as = 0.29 w and ps = 2 (w + 0.29) as in the schematics.
    """
    centre = x + length / 2
    drawing.box("diff", x - SOURCE_DRAIN, y, x + length + SOURCE_DRAIN, y + width)
    drawing.box("poly", x, y - 0.53, x + length, y + width + 0.13)

    # gate contact
    pad = max(length, 0.27)
    drawing.box("poly", centre - pad / 2, y - 0.53, centre + pad / 2, y - 0.2)
    drawing.centred("licon", centre, y - 0.365, CONTACT, CONTACT)
    drawing.box("npc", centre - 0.185, y - 0.55, centre + 0.185, y - 0.18)
    drawing.box("li", centre - 0.085, y - 0.535, centre + 0.085, y - 0.195)
    drawing.centred("mcon", centre, y - 0.365, CONTACT, CONTACT)
    drawing.box("met1", centre - WIRE / 2, y - 0.51, centre + WIRE / 2, y - 0.22)

    # source and drain contacts
    licons, licon_start = contact_run(width, LICON_PITCH, CONTACT, 0.06)
    licon_span = licons * LICON_PITCH - (LICON_PITCH - CONTACT)
    mcons, _ = contact_run(licon_span, MCON_PITCH, CONTACT, 0.0)
    mcon_span = mcons * MCON_PITCH - (MCON_PITCH - CONTACT)
    mcon_start = licon_start + snap((licon_span - mcon_span) / 2)
    columns = (x - 0.14, x + length + 0.14)
    for column in columns:
        for k in range(licons):
            bottom = y + licon_start + k * LICON_PITCH
            drawing.box("licon", column - 0.085, bottom, column + 0.085, bottom + CONTACT)
        drawing.box("li", column - 0.085, y + licon_start - 0.085, column + 0.085, y + licon_start + licon_span + 0.085)
        for k in range(mcons):
            bottom = y + mcon_start + k * MCON_PITCH
            drawing.box("mcon", column - 0.085, bottom, column + 0.085, bottom + CONTACT)
        drawing.box("met1", column - WIRE / 2, y + mcon_start - 0.06, column + WIRE / 2, y + mcon_start + mcon_span + 0.06)

    return {
        "s": columns[0],
        "d": columns[1],
        "g": centre,
        "sd_bottom": y + mcon_start - 0.06,
        "gate_top": y - 0.22,
    }


def tap_strip(drawing, x0, x1, y, kind, metal=False, li_reach=0.0):
    """Tap of kind "p" (substrate) or "n" (well) from x0 to x1, contacted to li along its length."""
    drawing.box("tap", x0, y, x1, y + TAP_HEIGHT)
    drawing.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_HEIGHT + 0.125)
    count, start = contact_run(x1 - x0, LICON_PITCH, CONTACT, 0.12)
    for k in range(count):
        left = x0 + start + k * LICON_PITCH
        drawing.box("licon", left, y + 0.12, left + CONTACT, y + 0.29)
    drawing.box("li", x0 - li_reach, y + 0.12, x1 + li_reach, y + 0.29)
    if metal:
        count, start = contact_run(x1 - x0, MCON_PITCH, CONTACT, 0.12)
        for k in range(count):
            left = x0 + start + k * MCON_PITCH
            drawing.box("mcon", left, y + 0.12, left + CONTACT, y + 0.29)
        drawing.box("met1", x0, y, x1, y + TAP_HEIGHT)


def tap_column(drawing, x, y0, y1, kind, metal=False):
    drawing.box("tap", x, y0, x + TAP_HEIGHT, y1)
    drawing.box("psdm" if kind == "p" else "nsdm", x - 0.125, y0 - 0.125, x + TAP_HEIGHT + 0.125, y1 + 0.125)
    count, start = contact_run(y1 - y0, LICON_PITCH, CONTACT, 0.12)
    for k in range(count):
        bottom = y0 + start + k * LICON_PITCH
        drawing.box("licon", x + 0.12, bottom, x + 0.29, bottom + CONTACT)
    drawing.box("li", x + 0.12, y0, x + 0.29, y1)
    if metal:
        count, start = contact_run(y1 - y0, MCON_PITCH, CONTACT, 0.12)
        for k in range(count):
            bottom = y0 + start + k * MCON_PITCH
            drawing.box("mcon", x + 0.12, bottom, x + 0.29, bottom + CONTACT)
        drawing.box("met1", x, y0, x + TAP_HEIGHT, y1)


def guard_ring(drawing, x0, y0, x1, y1):
    """Substrate ring on vss, metal 1 all round; the sides stop short of the corners so no two cuts crowd."""
    tap_strip(drawing, x0, x1, y0, "p", metal=True)
    tap_strip(drawing, x0, x1, y1 - TAP_HEIGHT, "p", metal=True)
    tap_column(drawing, x0, y0 + 0.6, y1 - 0.6, "p", metal=True)
    tap_column(drawing, x1 - TAP_HEIGHT, y0 + 0.6, y1 - 0.6, "p", metal=True)
    drawing.box("tap", x0, y0, x0 + TAP_HEIGHT, y1)
    drawing.box("tap", x1 - TAP_HEIGHT, y0, x1, y1)
    drawing.box("met1", x0, y0, x0 + TAP_HEIGHT, y1)
    drawing.box("met1", x1 - TAP_HEIGHT, y0, x1, y1)


def mim(drawing, x, y, side, corner):
    """One cap_mim_m3_1 unit: the top plate with a via3 cluster in the given corner, (0, 0) at the bottom left.
    The bottom plate and metal 4 are the block's."""
    drawing.box("capm", x, y, x + side, y + side)
    left = x + 0.3 if corner[0] == 0 else x + side - 0.9
    bottom = y + 0.3 if corner[1] == 0 else y + side - 0.9
    for i in range(2):
        for j in range(2):
            drawing.box("via3", left + i * 0.4, bottom + j * 0.4, left + i * 0.4 + 0.2, bottom + j * 0.4 + 0.2)


# placement and channel routing

class Device:
    def __init__(self, name, kind, width, length, drain, gate, source):
        self.name = name
        self.kind = kind
        self.width = width
        self.length = length
        self.nets = {"d": drain, "g": gate, "s": source}

    @property
    def low_vt(self):
        return self.kind.endswith("lvt")

    @property
    def polarity(self):
        return self.kind[0]


def dummy(kind, width, length, rail):
    return Device("dummy", kind, width, length, rail, rail, rail)


class Band:
    """A row of devices with its tap strip, a gate channel below and a source/drain channel above.

    nmos devices come first and pmos devices after them, so the row has at most one well edge.
    """

    def __init__(self, devices, gaps=None, near=()):
        self.devices = devices
        kinds = [device.polarity for device in devices]
        if kinds != sorted(kinds):
            raise ValueError("nmos devices must come before pmos devices in a band")
        self.gaps = gaps or {}
        self.near = list(near)

    def channel_nets(self, terminals):
        """Nets of a channel, those named in near first, so that they take the tracks next to the row."""
        nets = Router.ordered(device.nets[terminal] for device in self.devices
                              for terminal in (("s", "d") if terminals == "sd" else (terminals,)))
        return [net for net in self.near if net in nets] + [net for net in nets if net not in self.near]


class Router:
    """Places bands from the bottom up and joins each net's tracks through a metal 3 spine near its own stubs.

    vss tracks end on the ring's left side, and vdd tracks on a metal 1 spine beside the rows, which also picks
    up the well taps.
    """

    def __init__(self, drawing, left, bottom, ports, spines=()):
        self.drawing = drawing
        self.left = left
        self.bottom = bottom
        self.ports = ports
        self.forced_spines = list(spines)
        self.channels = []
        self.spine_x = {}
        self.spans = {}
        self.well_taps = []

    def place(self, bands):
        d = self.drawing
        row_left = self.left + 1.6
        y = self.bottom + 1.2
        placed = []
        right = row_left

        # rows and their x positions
        for band in bands:
            x = row_left + band.gaps.get(0, 0.0)
            positions = []
            previous = None
            for index, device in enumerate(band.devices):
                if previous is not None:
                    if previous.polarity != device.polarity:
                        default = 1.6
                    elif previous.low_vt != device.low_vt:
                        default = 1.0
                    else:
                        default = 0.35
                    x += band.gaps.get(index, default)
                positions.append(x + SOURCE_DRAIN)
                x += device.length + 2 * SOURCE_DRAIN
                previous = device
            right = max(right, x)
            placed.append(positions)
        self.row_right = right
        has_vdd = any(device.polarity == "p" for band in bands for device in band.devices)
        self.vdd_x = right + 0.8 + WIRE / 2 if has_vdd else None
        self.right = (self.vdd_x + WIRE / 2 + 1.4 if has_vdd else right + 0.8)

        # bands from the bottom up
        wells = []
        for band, positions in zip(bands, placed):
            strip_y = y
            gate_nets = band.channel_nets("g")
            sd_nets = band.channel_nets("sd")
            first = strip_y + TAP_HEIGHT + 0.5
            gate_tracks = {net: first + (len(gate_nets) - 1 - k) * TRACK_PITCH for k, net in enumerate(gate_nets)}
            diff_bottom = first + max(len(gate_nets) - 1, 0) * TRACK_PITCH + 0.13 + 0.6
            tallest = max(device.width for device in band.devices)

            # source and drain tracks start over the row, where metal 2 only crosses the contact columns
            first = diff_bottom + 0.45
            sd_tracks = {net: first + k * TRACK_PITCH for k, net in enumerate(sd_nets)}
            top = max(first + (len(sd_nets) - 1) * TRACK_PITCH + 0.13, diff_bottom + tallest + 0.13) + 0.6

            # tap strips: substrate from the ring's left side, well from the first pmos device to the vdd spine
            pmos = [x for device, x in zip(band.devices, positions) if device.polarity == "p"]
            well_left = pmos[0] - SOURCE_DRAIN - 0.9 if pmos else None
            if not pmos:
                tap_strip(d, self.left + TAP_HEIGHT, self.right - TAP_HEIGHT, strip_y, "p", li_reach=0.29)
            else:
                if len(pmos) < len(band.devices):
                    tap_strip(d, self.left + TAP_HEIGHT, well_left - 0.5, strip_y, "p", li_reach=0.29)
                tap_strip(d, well_left + 0.3, self.vdd_x + 0.3, strip_y, "n")
                d.centred("mcon", self.vdd_x, strip_y + 0.205, CONTACT, CONTACT)
                d.box("met1", self.vdd_x - WIRE / 2, strip_y + 0.06, self.vdd_x + WIRE / 2, strip_y + 0.35)
                self.well_taps.append(strip_y + 0.205)

            # devices
            stubs = {}
            for device, x in zip(band.devices, positions):
                terminal = mos(d, x, diff_bottom, device.width, device.length)
                gate_net = device.nets["g"]
                d.box("met1", terminal["g"] - WIRE / 2, gate_tracks[gate_net] - VIA_REACH, terminal["g"] + WIRE / 2, terminal["gate_top"])
                via1(d, terminal["g"], gate_tracks[gate_net])
                stubs.setdefault(("g", gate_net), []).append(terminal["g"])
                for side in ("s", "d"):
                    net = device.nets[side]
                    d.box("met1", terminal[side] - WIRE / 2, terminal["sd_bottom"], terminal[side] + WIRE / 2, sd_tracks[net] + VIA_REACH)
                    via1(d, terminal[side], sd_tracks[net])
                    stubs.setdefault(("sd", net), []).append(terminal[side])

            # implants and wells of the row
            for polarity, implant in (("n", "nsdm"), ("p", "psdm")):
                members = [(device, x) for device, x in zip(band.devices, positions) if device.polarity == polarity]
                if members:
                    x0 = members[0][1] - SOURCE_DRAIN
                    x1 = members[-1][1] + members[-1][0].length + SOURCE_DRAIN
                    d.box(implant, x0 - 0.125, diff_bottom - 0.125, x1 + 0.125, diff_bottom + tallest + 0.125)
            run = []
            for device, x in zip(band.devices + [None], positions + [None]):
                if device is not None and device.low_vt:
                    run.append((device, x))
                    continue
                if run:
                    x0 = run[0][1] - SOURCE_DRAIN - 0.18
                    x1 = run[-1][1] + run[-1][0].length + SOURCE_DRAIN + 0.18
                    d.box("lvtn", x0, diff_bottom - 0.18, x1, diff_bottom + max(dev.width for dev, _ in run) + 0.18)
                    run = []
            if pmos:
                wells.append((well_left, strip_y - 0.3, diff_bottom + tallest + 0.3))

            self.channels.append((gate_tracks, {net: xs for (kind, net), xs in stubs.items() if kind == "g"}))
            self.channels.append((sd_tracks, {net: xs for (kind, net), xs in stubs.items() if kind == "sd"}))
            y = top

        # wells, bridged where two are closer than the well spacing
        for index, (left, low, high) in enumerate(wells):
            d.box("nwell", left, low, self.vdd_x + 0.6, high)
            if index and low - wells[index - 1][2] < 2.0:
                d.box("nwell", max(left, wells[index - 1][0]), wells[index - 1][2], self.vdd_x + 0.6, low)

        self.top = y + 0.4
        self.assign_spines(row_left)

        # tracks, rails and spines
        ring_x = self.left + TAP_HEIGHT / 2
        for tracks, stubs in self.channels:
            for net, track in tracks.items():
                x0, x1 = min(stubs[net]), max(stubs[net])
                if net == "vss":
                    x0 = ring_x
                    via1(d, ring_x, track)
                elif net == "vdd":
                    x1 = self.vdd_x
                    via1(d, self.vdd_x, track)
                elif net in self.spine_x:
                    x0, x1 = min(x0, self.spine_x[net]), max(x1, self.spine_x[net])
                    via2(d, self.spine_x[net], track)
                d.box("met2", x0 - VIA_REACH, track - WIRE / 2, x1 + VIA_REACH, track + WIRE / 2)
        for tap_y in self.well_taps:
            low, high = self.spans.get("vdd", (tap_y, tap_y))
            self.spans["vdd"] = (min(low, tap_y), max(high, tap_y))
        return self

    def assign_spines(self, row_left):
        """Each net in more than one channel, or a port, gets a metal 3 spine as close to the middle of its stubs
        as the spines already placed allow."""
        stub_x = {}
        spans = {}
        for tracks, stubs in self.channels:
            for net, track in tracks.items():
                stub_x.setdefault(net, []).extend(stubs[net])
                low, high = spans.get(net, (track, track))
                spans[net] = (min(low, track), max(high, track))
        counts = {}
        for tracks, _ in self.channels:
            for net in tracks:
                counts[net] = counts.get(net, 0) + 1
        for net in self.forced_spines:
            spans[net] = (spans[net][0], self.top - 0.45)
        self.spans = spans
        wanted = [net for net in stub_x if net not in ("vss", "vdd")
                  and (counts[net] > 1 or net in self.ports or net in self.forced_spines)]
        wanted.sort(key=lambda net: -len(stub_x[net]))
        placed = []
        for net in wanted:
            xs = sorted(stub_x[net])
            ideal = xs[len(xs) // 2]
            low, high = spans[net]
            for step in range(2000):
                x = snap(ideal + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
                if x < row_left or x > self.row_right:
                    continue
                if all(abs(x - other) >= 0.8 or low > other_high + 0.85 or high < other_low - 0.85
                       for other, other_low, other_high in placed):
                    break
            else:
                raise ValueError(f"no room for the spine of {net}")
            placed.append((x, low, high))
            self.spine_x[net] = x

    def draw_spines(self):
        for net, x in self.spine_x.items():
            low, high = self.spans[net]
            self.drawing.box("met3", x - 0.15, low - 0.25, x + 0.15, high + 0.25)
        if "vdd" in self.spans:
            low, high = self.spans["vdd"]
            self.drawing.box("met1", self.vdd_x - WIRE / 2, low - VIA_REACH, self.vdd_x + WIRE / 2, high + VIA_REACH)

    def label_ports(self):
        for net in self.ports:
            if net == "vss":
                self.drawing.label("met1", "vss", self.left + TAP_HEIGHT / 2, self.bottom + TAP_HEIGHT / 2)
            elif net == "vdd":
                low, high = self.spans["vdd"]
                self.drawing.label("met1", "vdd", self.vdd_x, (low + high) / 2)
            elif net in self.spine_x:
                low, high = self.spans[net]
                self.drawing.label("met3", net, self.spine_x[net], (low + high) / 2)
            else:
                raise ValueError(f"port {net} is not drawn")

    @staticmethod
    def ordered(nets):
        seen = []
        for net in nets:
            if net not in seen:
                seen.append(net)
        return seen


def finish(drawing, router, top=None, right=None):
    router.draw_spines()
    guard_ring(drawing, router.left, router.bottom, max(router.right, right or 0), max(router.top, top or 0))
    router.label_ports()


# cells

def tfc_mirror(layout):
    d = Drawing(layout, "tfc_mirror")
    n, p = "nfet", "pfet_lvt"

    # self-cascode units: sink, reference, feed and bias feed, centred on the reference
    order = ["sink1", "ref1", "sink2", "feed", "bias_feed", "sink3", "ref2", "sink4"]
    middle = {"ref": "ref_mid", "sink": "sink_mid", "feed": "feed_mid", "bias_feed": "bias_mid"}
    upper = {"ref": "itot", "sink": "snk", "feed": "gate_p", "bias_feed": "cascode_p"}
    bottoms = [dummy(n, 1, 4, "vss")]
    tops = [dummy(n, 16, 0.5, "vss")]
    for name in order:
        group = name.rstrip("1234")
        bottoms.append(Device(name + "_bottom", n, 1, 4, middle[group], "itot", "vss"))
        tops.append(Device(name + "_top", n, 16, 0.5, upper[group], "itot", middle[group]))
    bottoms.append(dummy(n, 1, 4, "vss"))
    tops.append(dummy(n, 16, 0.5, "vss"))
    tops.append(Device("decouple_n", n, 4, 4, "vss", "itot", "vss"))
    tops.append(Device("clamp_itot", n, 0.42, 0.15, "itot", "pd", "vss"))

    # pmos rails and cascodes, the reference in the middle of the source units
    rails = [dummy(p, 2, 4, "vdd")]
    cascodes = [dummy(p, 4, 1, "vdd")]
    for name in ["source1", "source2", "pref", "source3", "source4"]:
        if name == "pref":
            rails.append(Device("pref_rail", p, 2, 4, "pref_mid", "gate_p", "vdd"))
            cascodes.append(Device("pref_cascode", p, 4, 1, "gate_p", "cascode_p", "pref_mid"))
        else:
            rails.append(Device(name + "_rail", p, 2, 4, "source_mid", "gate_p", "vdd"))
            cascodes.append(Device(name + "_cascode", p, 4, 1, "src", "cascode_p", "source_mid"))
    rails.append(dummy(p, 2, 4, "vdd"))
    cascodes.append(dummy(p, 4, 1, "vdd"))
    rails.append(Device("decouple_p", p, 4, 4, "vdd", "gate_p", "vdd"))
    rails.append(Device("bias_diode", p, 0.42, 2, "cascode_p", "cascode_p", "vdd"))
    cascodes.append(Device("clamp_gate_p", "pfet", 0.42, 0.15, "gate_p", "pdb", "vdd"))
    cascodes.append(Device("clamp_cascode_p", "pfet", 0.42, 0.15, "cascode_p", "pdb", "vdd"))

    ports = ["itot", "src", "snk", "pd", "pdb", "vdd", "vss"]
    router = Router(d, 0, 0, ports).place([Band(tops + rails), Band(bottoms + cascodes)])
    finish(d, router)
    return d.cell


def tfc_timing(layout):
    d = Drawing(layout, "tfc_timing")
    n, p = "nfet", "pfet"

    # latches, steering switches, dump node and clamps
    drivers_n = [
        Device("discharge_on_na", n, 0.42, 0.15, "discharge_on", "phase", "discharge_on_mid"),
        Device("discharge_on_nb", n, 0.42, 0.15, "discharge_on_mid", "discharge_idle_on", "vss"),
        Device("discharge_idle_on_na", n, 0.42, 0.15, "discharge_idle_on", "phaseb", "discharge_idle_on_mid"),
        Device("discharge_idle_on_nb", n, 0.42, 0.15, "discharge_idle_on_mid", "discharge_on", "vss"),
        Device("charge_on_b_na", n, 0.42, 0.15, "charge_on_b", "phase", "vss"),
        Device("charge_on_b_nb", n, 0.42, 0.15, "charge_on_b", "charge_idle_on_b", "vss"),
        Device("charge_idle_on_b_na", n, 0.42, 0.15, "charge_idle_on_b", "phaseb", "vss"),
        Device("charge_idle_on_b_nb", n, 0.42, 0.15, "charge_idle_on_b", "charge_on_b", "vss"),
    ]
    steering_n = [
        Device("dump_diode", n, 2, 1, "dump", "dump", "vss"),
        Device("clamp_dump", n, 0.42, 0.15, "dump", "pd", "vss"),
        Device("clamp_src", n, 0.42, 0.5, "src", "pd", "vss"),
        Device("discharge_idle", n, 0.42, 0.15, "dump", "discharge_idle_on", "snk"),
        Device("discharge", n, 0.42, 0.15, "vcap", "discharge_on", "snk"),
        Device("clamp_vcap", n, 0.42, 0.5, "vcap", "pd", "vss"),
    ]
    drivers_p = [
        Device("discharge_on_pa", p, 0.42, 0.15, "discharge_on", "phase", "vdd"),
        Device("discharge_on_pb", p, 0.42, 0.15, "discharge_on", "discharge_idle_on", "vdd"),
        Device("discharge_idle_on_pa", p, 0.42, 0.15, "discharge_idle_on", "phaseb", "vdd"),
        Device("discharge_idle_on_pb", p, 0.42, 0.15, "discharge_idle_on", "discharge_on", "vdd"),
        Device("charge_on_b_pa", p, 0.42, 0.15, "charge_on_b_mid", "phase", "vdd"),
        Device("charge_on_b_pb", p, 0.42, 0.15, "charge_on_b", "charge_idle_on_b", "charge_on_b_mid"),
        Device("charge_idle_on_b_pa", p, 0.42, 0.15, "charge_idle_on_b_mid", "phaseb", "vdd"),
        Device("charge_idle_on_b_pb", p, 0.42, 0.15, "charge_idle_on_b", "charge_on_b", "charge_idle_on_b_mid"),
        Device("dump_enable", p, 0.42, 0.15, "supply_mid", "pd", "vdd"),
    ]
    steering_p = [
        Device("dump_supply", "pfet_lvt", 0.42, 2, "dump", "phaseb", "supply_mid"),
        Device("charge_idle", "pfet_lvt", 0.42, 0.35, "dump", "charge_idle_on_b", "src"),
        Device("charge", "pfet_lvt", 0.42, 0.35, "vcap", "charge_on_b", "src"),
    ]

    ports = ["src", "snk", "phase", "phaseb", "vcap", "pd", "vdd", "vss"]
    bands = [Band(drivers_n + steering_n, near=["vss", "vcap"]), Band(drivers_p + steering_p, near=["vdd", "vcap"])]
    router = Router(d, 0, 0, ports, spines=["vcap"]).place(bands)

    # timing capacitor, 2 x 2 units on one bottom plate, above the switches
    side = 16.205
    gap = 2.0
    x0 = router.left + 1.2
    y0 = router.top + 2.0
    block = 2 * side + gap
    centre_x, centre_y = x0 + side + gap / 2, y0 + side + gap / 2

    # metal 4 touches the top plates only at the inner corners, because Magic extracts metal 4 over a top plate
    # as capacitance to the bottom plate. The bottom plate is slotted under the vcap wire to keep the wire off it.
    for i in range(2):
        for j in range(2):
            mim(d, x0 + i * (side + gap), y0 + j * (side + gap), side, (1 - i, 1 - j))
    slot = gap / 2 - 0.14
    d.box("met3", x0 - 0.4, y0 - 0.4, centre_x - slot, y0 + block + 0.4)
    d.box("met3", centre_x + slot, y0 - 0.4, x0 + block + 0.4, y0 + block + 0.4)
    d.box("met3", centre_x - slot, centre_y + gap / 2 + 2.0, centre_x + slot, y0 + block + 0.4)
    d.centred("met4", centre_x, centre_y, gap + 2.1, gap + 2.1)

    # bottom plate to the ring's left side
    d.box("met3", router.left, y0 - 0.4, x0, y0 + block + 0.4)
    for k in range(8):
        y = y0 + 1.0 + k * 4.0
        via2(d, router.left + TAP_HEIGHT / 2, y)
        via1(d, router.left + TAP_HEIGHT / 2, y)

    # top plate down the gap between the units to the vcap spine, through a metal 3 island clear of the bottom plate
    spine = router.spine_x["vcap"]
    island = router.spans["vcap"][1]
    via3(d, spine, island)
    d.box("met4", centre_x - 0.2, island - 0.25, centre_x + 0.2, centre_y)
    d.box("met4", min(spine, centre_x) - 0.25, island - 0.25, max(spine, centre_x) + 0.25, island + 0.25)
    d.label("met4", "vcap", centre_x, centre_y)

    # pdb reaches this cell only as a port
    d.box("met2", router.left + 1.0, router.top - 0.13, router.left + 2.0, router.top + 0.13)
    d.label("met2", "pdb", router.left + 1.5, router.top)

    finish(d, router, top=y0 + block + 1.6, right=x0 + block + 1.2)
    return d.cell


def tfc_comp(layout):
    d = Drawing(layout, "tfc_comp")
    n, p = "nfet", "pfet"

    # input pair ABBA between dummies, beside the tail and its bias
    pair = [
        dummy("nfet_lvt", 4, 0.5, "vss"),
        Device("min_capa", "nfet_lvt", 4, 0.5, "side_cap", "vcap", "tail"),
        Device("min_tha", "nfet_lvt", 4, 0.5, "side_th", "vth", "tail"),
        Device("min_thb", "nfet_lvt", 4, 0.5, "side_th", "vth", "tail"),
        Device("min_capb", "nfet_lvt", 4, 0.5, "side_cap", "vcap", "tail"),
        dummy("nfet_lvt", 4, 0.5, "vss"),
    ]
    tail = [
        Device("mtaila", n, 4, 2, "tail", "ibias", "vss"),
        Device("mtailb", n, 4, 2, "tail", "ibias", "vss"),
        Device("mtailc", n, 4, 2, "tail", "ibias", "vss"),
        Device("mbias", n, 4, 2, "ibias", "ibias", "vss"),
        Device("mtaild", n, 4, 2, "tail", "ibias", "vss"),
        Device("mtaile", n, 4, 2, "tail", "ibias", "vss"),
    ]

    # preamplifier loads and gain stage pull-up, each group about its own centre, the pull-ups together
    unit = ("pfet_lvt", 1.0, 1.5)
    loads = [Device("mpd_th", p, 0.42, 0.15, "side_th", "pdb", "vdd"), dummy(*unit, "vdd")]
    for name in ["mdiode_tha", "mcopya", "mcopyb", "mdiode_thb", "mdiode_capa", "mout_pa", "mout_pb", "mout_pc",
                 "mout_pd", "mout_pe", "mout_pf", "mdiode_capb"]:
        if name.startswith("mout"):
            loads.append(Device(name, *unit, "decide", "side_cap", "vdd"))
        elif name.startswith("mdiode_cap"):
            loads.append(Device(name, *unit, "side_cap", "side_cap", "vdd"))
        elif name.startswith("mdiode_th"):
            loads.append(Device(name, *unit, "side_th", "side_th", "vdd"))
        else:
            loads.append(Device(name, *unit, "sink_gate", "side_th", "vdd"))
    loads += [dummy(*unit, "vdd"), Device("mpd_cap", p, 0.42, 0.15, "side_cap", "pdb", "vdd")]

    # gain stage pull-down and sense inverter in the band above, under the pull-ups
    gain = [
        Device("mpd_bias", n, 0.42, 0.15, "ibias", "pd", "vss"),
        Device("mpd_sink", n, 0.42, 0.15, "sink_gate", "pd", "vss"),
        Device("msink", n, 0.5, 2, "sink_gate", "sink_gate", "vss"),
        Device("mout_na", n, 0.5, 2, "decide", "sink_gate", "vss"),
        Device("mout_nb", n, 0.5, 2, "decide", "sink_gate", "vss"),
        Device("mout_nc", n, 0.5, 2, "decide", "sink_gate", "vss"),
        Device("mpd_decide", n, 0.42, 0.15, "decide", "pd", "vss"),
        Device("mphaseb_n", n, 0.84, 0.15, "phaseb", "decide_b", "vss"),
        Device("msense_n", n, 0.42, 0.15, "decide_b", "decide", "vss"),
        Device("msense_p", p, 0.84, 0.15, "decide_b", "decide", "vdd"),
        Device("mphaseb_p", p, 1.68, 0.15, "phaseb", "decide_b", "vdd"),
    ]

    # phase and clock buffers
    buffers = [
        Device("mclock_n", n, 2.0, 0.15, "clk_out", "clock_b", "vss"),
        Device("mclock_pre_n", n, 0.84, 0.15, "clock_b", "phaseb", "vss"),
        Device("mphase_n", n, 1.0, 0.15, "phase", "phaseb", "vss"),
        Device("mphase_p", p, 2.0, 0.15, "phase", "phaseb", "vdd"),
        Device("mclock_pre_p", p, 1.68, 0.15, "clock_b", "phaseb", "vdd"),
        Device("mclock_p", p, 4.0, 0.15, "clk_out", "clock_b", "vdd"),
    ]

    ports = ["vcap", "vth", "ibias", "phase", "phaseb", "clk_out", "pd", "pdb", "vdd", "vss"]
    bands = [
        Band(tail + pair),
        Band(loads, near=["decide", "vdd"]),
        Band(gain, gaps={0: 8.0}, near=["decide", "decide_b"]),
        Band(buffers, gaps={0: 16.0}),
    ]
    router = Router(d, 0, 0, ports).place(bands)
    finish(d, router)
    return d.cell


# output

def render(layout, cells, path):
    """Cells side by side in one small picture."""
    sheet = layout.create_cell("sheet")
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        sheet.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + 10
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = sheet
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 500)
    layout.delete_cell(sheet.cell_index())


def main():
    gds_dir = os.path.join(ROOT, "build", "gds")
    os.makedirs(gds_dir, exist_ok=True)
    cells = []
    for function in (tfc_mirror, tfc_timing, tfc_comp):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = function(layout)
        layout.write(os.path.join(gds_dir, cell.name + ".gds"))
        cells.append(cell.name)

    sheet = db.Layout()
    sheet.dbu = 0.001
    drawn = []
    for name in cells:
        sheet.read(os.path.join(gds_dir, name + ".gds"))
        drawn.append(sheet.cell(name))
    render(sheet, drawn, os.path.join(ROOT, "doc", "layout.png"))


if __name__ == "__main__":
    sys.exit(main())
