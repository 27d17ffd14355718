import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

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

# kit rules, in um
GRID = 0.005
CONTACT = 0.17                  # licon.3, ct.1
LICON_PITCH = 0.34              # licon.2
MCON_PITCH = 0.36               # ct.2
POLY_ENDCAP = 0.13              # poly past the diffusion
IMPLANT_ENCLOSURE = 0.125       # nsdm and psdm over diffusion and tap
LVT_ENCLOSURE = 0.18            # lvtn over diffusion
WELL_ENCLOSURE = 0.3            # nwell past the well tap and the pmos diffusion
WELL_SPACING = 1.27             # nwell.2a, closer wells are merged
VIA2_PAD = 0.37
VIA3_PAD = 0.5
METAL3_PAD = 0.5
CAP_BOTTOM_SPACING = 1.2        # capm.2b, bottom plate to other metal 3
CAP_BOTTOM_ENCLOSURE = 0.14     # capm.3
CAP_VIA_INSET = 0.14            # capm.4, top plate over via3
VIA3_ENCLOSURE = 0.065          # m4.3
METAL4_WIDTH = 0.3              # m4.1

# device and channel geometry, in um
SOURCE_DRAIN = 0.29             # diffusion past the gate, one licon column
TAP_HEIGHT = 0.41
WIRE = 0.26
TRACK_PITCH = 0.55
VIA_REACH = 0.16
GATE_CONTACT_ROOM = 0.6         # below the diffusion, for the gate contact
TAP_TO_TRACK = 0.5
SD_TRACK_START = 0.45           # first source and drain track above the diffusion's bottom
BAND_SPACING = 0.6
DEVICE_GAP = 0.35
THRESHOLD_GAP = 1.0             # between lvt and standard devices, for the lvtn edge
POLARITY_GAP = 1.6              # nmos diffusion to pmos diffusion across the well edge
WELL_OVERHANG = 0.9             # well left of the first pmos diffusion
ROW_MARGIN = 1.6                # ring to the first device
SPINE_PITCH = 0.8               # two metal 3 spines with via2 pads
SPINE_WIDTH = 0.3               # m3.1
SPINE_CLEARANCE = 0.85          # spines in one column, end to end
RING_TO_VDD = 0.8
VDD_TO_RING = 1.4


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
    drawing.centred("met2", x, y, VIA2_PAD, VIA2_PAD)
    drawing.centred("met3", x, y, METAL3_PAD, METAL3_PAD)


def via3(drawing, x, y):
    drawing.centred("via3", x, y, 0.2, 0.2)
    drawing.centred("met3", x, y, METAL3_PAD, METAL3_PAD)
    drawing.centred("met4", x, y, VIA3_PAD, VIA3_PAD)


def mos(drawing, x, y, width, length):
    """One finger with its gate contact below the channel; x is the gate's left edge, y the bottom of the diffusion.

    Source and drain each reach 0.29 um past the gate, so as = 0.29 w and ps = 2 (w + 0.29) as in the schematics.
    """
    centre = x + length / 2
    drawing.box("diff", x - SOURCE_DRAIN, y, x + length + SOURCE_DRAIN, y + width)
    drawing.box("poly", x, y - 0.53, x + length, y + width + POLY_ENDCAP)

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
    drawing.box("psdm" if kind == "p" else "nsdm", x0 - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
                x1 + IMPLANT_ENCLOSURE, y + TAP_HEIGHT + IMPLANT_ENCLOSURE)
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
    drawing.box("psdm" if kind == "p" else "nsdm", x - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
                x + TAP_HEIGHT + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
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


MIM_CLUSTER = 0.6               # 2 x 2 via3, 0.2 um cuts at 0.4 um pitch


def mim(drawing, x, y, side, corner):
    """One cap_mim_m3_1 unit: the top plate with a via3 cluster in the given corner, (0, 0) at the bottom left.
    The bottom plate and metal 4 are the block's."""
    drawing.box("capm", x, y, x + side, y + side)
    left = x + CAP_VIA_INSET if corner[0] == 0 else x + side - CAP_VIA_INSET - MIM_CLUSTER
    bottom = y + CAP_VIA_INSET if corner[1] == 0 else y + side - CAP_VIA_INSET - MIM_CLUSTER
    for i in range(2):
        for j in range(2):
            drawing.box("via3", left + i * 0.4, bottom + j * 0.4, left + i * 0.4 + 0.2, bottom + j * 0.4 + 0.2)


# devices, bands and routes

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


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


class Band:
    """A row of devices over its tap strip, with a gate channel below the row and a source and drain channel over it.

    nmos devices come first and pmos devices after them, so the row has at most one well edge.
    """

    def __init__(self, devices, gaps=None, near=(), far=()):
        self.devices = devices
        kinds = [device.polarity for device in devices]
        if kinds != sorted(kinds):
            raise ValueError("nmos devices must come before pmos devices in a band")
        self.gaps = gaps or {}
        self.near = list(near)
        self.far = list(far)

    def channel_nets(self, terminals):
        """Nets of a channel from the row outwards: those named in near first, those named in far last."""
        nets = ordered(device.nets[terminal] for device in self.devices
                       for terminal in (("s", "d") if terminals == "sd" else (terminals,)))
        middle = [net for net in nets if net not in self.near and net not in self.far]
        return [net for net in self.near if net in nets] + middle + [net for net in self.far if net in nets]

    def tallest(self, polarity=None):
        return max((device.width for device in self.devices if polarity in (None, device.polarity)), default=0.0)


class Block:
    """Bands placed from the bottom up inside a substrate ring.

    Each channel joins its net's stubs on one metal 2 track. The cell gives every net that spans more than one
    channel a metal 3 spine at an x of its own choosing, and brings each port out on a track to the ring's edge.
    vss tracks end on the ring's left side, vdd tracks on a metal 1 spine right of the rows that also picks up
    the well taps.
    """

    def __init__(self, drawing, bands):
        self.drawing = drawing
        self.left = 0.0
        self.bottom = 0.0
        self.channels = []
        self.well_taps = []
        self.place(bands)

    def place(self, bands):
        d = self.drawing
        self.row_left = self.left + ROW_MARGIN
        y = self.bottom + 1.2

        # x positions of each row
        placed = []
        right = self.row_left
        for band in bands:
            x = self.row_left + band.gaps.get(0, 0.0)
            positions = []
            previous = None
            for index, device in enumerate(band.devices):
                if previous is not None:
                    if previous.polarity != device.polarity:
                        default = POLARITY_GAP
                    elif previous.low_vt != device.low_vt:
                        default = THRESHOLD_GAP
                    else:
                        default = DEVICE_GAP
                    x += band.gaps.get(index, default)
                positions.append(x + SOURCE_DRAIN)
                x += device.length + 2 * SOURCE_DRAIN
                previous = device
            right = max(right, x)
            placed.append(positions)
        self.row_right = right
        has_vdd = any(device.polarity == "p" for band in bands for device in band.devices)
        self.vdd_x = right + RING_TO_VDD + WIRE / 2 if has_vdd else None
        self.right = self.vdd_x + WIRE / 2 + VDD_TO_RING if has_vdd else right + RING_TO_VDD

        wells = []
        for band, positions in zip(bands, placed):
            strip_y = y
            gate_nets = band.channel_nets("g")
            sd_nets = band.channel_nets("sd")
            first = strip_y + TAP_HEIGHT + TAP_TO_TRACK
            gate_tracks = {net: first + (len(gate_nets) - 1 - k) * TRACK_PITCH for k, net in enumerate(gate_nets)}
            diff_bottom = first + max(len(gate_nets) - 1, 0) * TRACK_PITCH + WIRE / 2 + GATE_CONTACT_ROOM
            tallest = band.tallest()

            # source and drain tracks start over the row, where metal 2 only crosses the contact columns
            first = diff_bottom + SD_TRACK_START
            sd_tracks = {net: first + k * TRACK_PITCH for k, net in enumerate(sd_nets)}
            top = max(first + (len(sd_nets) - 1) * TRACK_PITCH + WIRE / 2, diff_bottom + tallest + POLY_ENDCAP)
            top += BAND_SPACING

            # tap strips: substrate from the ring's left side, well from the first pmos device to the vdd spine
            pmos = [x for device, x in zip(band.devices, positions) if device.polarity == "p"]
            well_left = pmos[0] - SOURCE_DRAIN - WELL_OVERHANG if pmos else None
            if not pmos:
                tap_strip(d, self.left + TAP_HEIGHT, self.right - TAP_HEIGHT, strip_y, "p", li_reach=0.29)
            else:
                if len(pmos) < len(band.devices):
                    tap_strip(d, self.left + TAP_HEIGHT, well_left - 0.5, strip_y, "p", li_reach=0.29)
                tap_strip(d, well_left + WELL_ENCLOSURE, self.vdd_x + WELL_ENCLOSURE, strip_y, "n")
                d.centred("mcon", self.vdd_x, strip_y + 0.205, CONTACT, CONTACT)
                d.box("met1", self.vdd_x - WIRE / 2, strip_y + 0.06, self.vdd_x + WIRE / 2, strip_y + 0.35)
                self.well_taps.append(strip_y + 0.205)

            # devices
            stubs = {}
            for device, x in zip(band.devices, positions):
                terminal = mos(d, x, diff_bottom, device.width, device.length)
                gate_net = device.nets["g"]
                d.box("met1", terminal["g"] - WIRE / 2, gate_tracks[gate_net] - VIA_REACH,
                      terminal["g"] + WIRE / 2, terminal["gate_top"])
                via1(d, terminal["g"], gate_tracks[gate_net])
                stubs.setdefault(("g", gate_net), []).append(terminal["g"])
                for side in ("s", "d"):
                    net = device.nets[side]
                    d.box("met1", terminal[side] - WIRE / 2, terminal["sd_bottom"],
                          terminal[side] + WIRE / 2, sd_tracks[net] + VIA_REACH)
                    via1(d, terminal[side], sd_tracks[net])
                    stubs.setdefault(("sd", net), []).append(terminal[side])

            # implants, each polarity to the height of its own devices
            for polarity, implant in (("n", "nsdm"), ("p", "psdm")):
                members = [(device, x) for device, x in zip(band.devices, positions) if device.polarity == polarity]
                if members:
                    x0 = members[0][1] - SOURCE_DRAIN
                    x1 = members[-1][1] + members[-1][0].length + SOURCE_DRAIN
                    d.box(implant, x0 - IMPLANT_ENCLOSURE, diff_bottom - IMPLANT_ENCLOSURE,
                          x1 + IMPLANT_ENCLOSURE, diff_bottom + band.tallest(polarity) + IMPLANT_ENCLOSURE)
            run = []
            for device, x in zip(band.devices + [None], positions + [None]):
                if device is not None and device.low_vt:
                    run.append((device, x))
                    continue
                if run:
                    x0 = run[0][1] - SOURCE_DRAIN - LVT_ENCLOSURE
                    x1 = run[-1][1] + run[-1][0].length + SOURCE_DRAIN + LVT_ENCLOSURE
                    height = max(member.width for member, _ in run)
                    d.box("lvtn", x0, diff_bottom - LVT_ENCLOSURE, x1, diff_bottom + height + LVT_ENCLOSURE)
                    run = []
            if pmos:
                wells.append((well_left, strip_y - WELL_ENCLOSURE, diff_bottom + band.tallest("p") + WELL_ENCLOSURE))

            self.channels.append((gate_tracks, {net: xs for (kind, net), xs in stubs.items() if kind == "g"}))
            self.channels.append((sd_tracks, {net: xs for (kind, net), xs in stubs.items() if kind == "sd"}))
            y = top

        # wells, each over its own row; two closer than the well spacing are joined over the upper one's width
        for index, (left, low, high) in enumerate(wells):
            d.box("nwell", left, low, self.vdd_x + 0.6, high)
            if index and low - wells[index - 1][2] < WELL_SPACING:
                d.box("nwell", max(left, wells[index - 1][0]), wells[index - 1][2], self.vdd_x + 0.6, low)

        self.top = y + 0.4
        return self

    def channel(self, band, terminals):
        return self.channels[2 * band + (0 if terminals == "g" else 1)]

    def describe(self):
        """Stub positions of each net in each channel, for choosing spines."""
        for index, (tracks, stubs) in enumerate(self.channels):
            print(f"band {index // 2} {'g' if index % 2 == 0 else 'sd'}")
            for net, track in tracks.items():
                print(f"  {net:20s} y {track:7.3f}  x " + " ".join(f"{x:.2f}" for x in sorted(stubs[net])))

    def route(self, spines, pins, reach=None):
        """Draw the tracks, the spines at their given x, and the pins.

        spines maps a net to its spine's x, reach a net to the height its spine must reach above its tracks, and
        pins maps a port to (side, band, channel), the track that is carried to the ring's left or right edge.
        """
        d = self.drawing
        reach = reach or {}
        spans = {}
        for tracks, _ in self.channels:
            for net, track in tracks.items():
                low, high = spans.get(net, (track, track))
                spans[net] = (min(low, track), max(high, track))
        for net, height in reach.items():
            spans[net] = (spans[net][0], max(spans[net][1], height))

        # every net in two channels needs its spine, and no two spines may crowd
        counts = {}
        for tracks, _ in self.channels:
            for net in tracks:
                counts[net] = counts.get(net, 0) + 1
        for net, count in counts.items():
            if count > 1 and net not in ("vss", "vdd") and net not in spines:
                raise ValueError(f"{net} spans {count} channels and has no spine")
        names = sorted(spines)
        for index, net in enumerate(names):
            x = spines[net]
            if not self.row_left - 0.5 <= x <= self.row_right + 0.5:
                raise ValueError(f"spine of {net} at {x} is off the rows")
            low, high = spans[net]
            for other in names[index + 1:]:
                other_low, other_high = spans[other]
                apart = low > other_high + SPINE_CLEARANCE or high < other_low - SPINE_CLEARANCE
                if abs(x - spines[other]) < SPINE_PITCH - GRID / 2 and not apart:
                    raise ValueError(f"spines of {net} and {other} crowd")

        pin_tracks = {}
        for net, (side, band, terminals) in pins.items():
            tracks, _ = self.channel(band, terminals)
            if net not in tracks:
                raise ValueError(f"pin {net} has no track in band {band} {terminals}")
            pin_tracks[(band, terminals, net)] = side

        # tracks
        ring_x = self.left + TAP_HEIGHT / 2
        for index, (tracks, stubs) in enumerate(self.channels):
            band, terminals = index // 2, ("g", "sd")[index % 2]
            for net, track in tracks.items():
                x0, x1 = min(stubs[net]), max(stubs[net])
                if net == "vss":
                    x0 = ring_x
                    via1(d, ring_x, track)
                elif net == "vdd":
                    x1 = self.vdd_x
                    via1(d, self.vdd_x, track)
                elif net in spines:
                    x0, x1 = min(x0, spines[net]), max(x1, spines[net])
                    via2(d, spines[net], track)
                side = pin_tracks.get((band, terminals, net))
                if side == "left":
                    d.box("met2", self.left, track - WIRE / 2, x1 + VIA_REACH, track + WIRE / 2)
                    d.label("met2", net, self.left + WIRE / 2, track)
                    continue
                if side == "right":
                    d.box("met2", x0 - VIA_REACH, track - WIRE / 2, self.right, track + WIRE / 2)
                    d.label("met2", net, self.right - WIRE / 2, track)
                    continue
                d.box("met2", x0 - VIA_REACH, track - WIRE / 2, x1 + VIA_REACH, track + WIRE / 2)

        # spines and the vdd rail
        for net, x in spines.items():
            low, high = spans[net]
            d.box("met3", x - SPINE_WIDTH / 2, low - METAL3_PAD / 2, x + SPINE_WIDTH / 2, high + METAL3_PAD / 2)
        if self.vdd_x is not None:
            low, high = spans["vdd"]
            for tap_y in self.well_taps:
                low, high = min(low, tap_y), max(high, tap_y)
            d.box("met1", self.vdd_x - WIRE / 2, low - VIA_REACH, self.vdd_x + WIRE / 2, high + VIA_REACH)
            d.label("met1", "vdd", self.vdd_x, (low + high) / 2)
        d.label("met1", "vss", self.left + TAP_HEIGHT / 2, self.bottom + TAP_HEIGHT / 2)

    def extend(self, top=None, right=None):
        self.right = max(self.right, right or 0)
        self.top = max(self.top, top or 0)

    def finish(self):
        guard_ring(self.drawing, self.left, self.bottom, self.right, self.top)


def show(block):
    if "--describe" in sys.argv:
        block.describe()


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

    # pmos cascodes beside the tall nmos row, and the rails in a short row of their own
    cascodes = [dummy(p, 4, 1, "vdd")]
    rails = [dummy(p, 2, 4, "vdd")]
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

    # the long rail devices over the tall row, so that both sides of it are near a substrate tap
    bands = [
        Band(tops + cascodes, near=["snk", "src"]),
        Band(bottoms, near=["ref_mid", "sink_mid", "feed_mid", "bias_mid"]),
        Band(rails, near=["source_mid", "pref_mid"]),
    ]
    block = Block(d, bands)
    show(block)
    block.route(
        spines={"sink_mid": 10.0, "ref_mid": 10.8, "itot": 11.6, "feed_mid": 12.4, "bias_mid": 13.2,
                "gate_p": 19.0, "cascode_p": 40.0, "source_mid": 28.0, "pref_mid": 25.0},
        pins={"itot": ("left", 0, "g"), "pd": ("left", 0, "g"), "pdb": ("left", 0, "g"),
              "src": ("right", 0, "sd"), "snk": ("right", 0, "sd")},
    )
    block.finish()
    return d.cell


def tfc_timing(layout):
    d = Drawing(layout, "tfc_timing")
    n, p = "nfet", "pfet"

    # nand and nor latches that drive the steering switches
    latches = [
        Device("discharge_on_na", n, 0.42, 0.15, "discharge_on", "phase", "discharge_on_mid"),
        Device("discharge_on_nb", n, 0.42, 0.15, "discharge_on_mid", "discharge_idle_on", "vss"),
        Device("discharge_idle_on_na", n, 0.42, 0.15, "discharge_idle_on", "phaseb", "discharge_idle_on_mid"),
        Device("discharge_idle_on_nb", n, 0.42, 0.15, "discharge_idle_on_mid", "discharge_on", "vss"),
        Device("charge_on_b_na", n, 0.42, 0.15, "charge_on_b", "phase", "vss"),
        Device("charge_on_b_nb", n, 0.42, 0.15, "charge_on_b", "charge_idle_on_b", "vss"),
        Device("charge_idle_on_b_na", n, 0.42, 0.15, "charge_idle_on_b", "phaseb", "vss"),
        Device("charge_idle_on_b_nb", n, 0.42, 0.15, "charge_idle_on_b", "charge_on_b", "vss"),
        Device("discharge_on_pa", p, 0.42, 0.15, "discharge_on", "phase", "vdd"),
        Device("discharge_on_pb", p, 0.42, 0.15, "discharge_on", "discharge_idle_on", "vdd"),
        Device("discharge_idle_on_pa", p, 0.42, 0.15, "discharge_idle_on", "phaseb", "vdd"),
        Device("discharge_idle_on_pb", p, 0.42, 0.15, "discharge_idle_on", "discharge_on", "vdd"),
        Device("charge_on_b_pa", p, 0.42, 0.15, "charge_on_b_mid", "phase", "vdd"),
        Device("charge_on_b_pb", p, 0.42, 0.15, "charge_on_b", "charge_idle_on_b", "charge_on_b_mid"),
        Device("charge_idle_on_b_pa", p, 0.42, 0.15, "charge_idle_on_b_mid", "phaseb", "vdd"),
        Device("charge_idle_on_b_pb", p, 0.42, 0.15, "charge_idle_on_b", "charge_on_b", "charge_idle_on_b_mid"),
    ]

    # steering switches under the capacitor, the three on vcap side by side across the well edge
    steering = [
        Device("dump_diode", n, 2, 1, "dump", "dump", "vss"),
        Device("clamp_dump", n, 0.42, 0.15, "dump", "pd", "vss"),
        Device("clamp_src", n, 0.42, 0.5, "src", "pd", "vss"),
        Device("discharge_idle", n, 0.42, 0.15, "dump", "discharge_idle_on", "snk"),
        Device("discharge", n, 0.42, 0.15, "vcap", "discharge_on", "snk"),
        Device("clamp_vcap", n, 0.42, 0.5, "vcap", "pd", "vss"),
        Device("charge", "pfet_lvt", 0.42, 0.35, "vcap", "charge_on_b", "src"),
        Device("charge_idle", "pfet_lvt", 0.42, 0.35, "dump", "charge_idle_on_b", "src"),
        Device("dump_supply", "pfet_lvt", 0.42, 2, "dump", "phaseb", "supply_mid"),
        Device("dump_enable", p, 0.42, 0.15, "supply_mid", "pd", "vdd"),
    ]

    bands = [Band(latches, gaps={0: 11.7}, near=["vss", "vdd"]), Band(steering, gaps={0: 8.5}, near=["vss", "vdd"],
                                                                             far=["src", "vcap", "snk"])]
    block = Block(d, bands)
    show(block)

    # timing capacitor, 2 x 2 units on one bottom plate, above the switches
    side = 16.205
    gap_x, gap_y = 2.0, 2.0
    x0 = block.left + 1.2
    y0 = block.top + 2.0
    width, height = 2 * side + gap_x, 2 * side + gap_y
    centre_x, centre_y = x0 + side + gap_x / 2, y0 + side + gap_y / 2
    island = y0 - 0.4 - CAP_BOTTOM_SPACING - METAL3_PAD / 2
    block.extend(top=y0 + height + 1.6, right=x0 + width + 1.2)

    block.route(
        spines={"vcap": centre_x, "dump": 11.2, "discharge_idle_on": 14.6, "discharge_on": 15.6, "charge_on_b": 19.4,
                "charge_idle_on_b": 20.4, "phaseb": 22.0},
        pins={"src": ("left", 1, "sd"), "snk": ("left", 1, "sd"), "pd": ("left", 1, "g"),
              "vcap": ("right", 1, "sd"), "phase": ("right", 0, "g"), "phaseb": ("right", 0, "g")},
        reach={"vcap": island},
    )

    # metal 4 touches the top plates only at the inner corners, because Magic extracts metal 4 over a top plate
    # as capacitance to the bottom plate. The bottom plate is cut away under the vcap wire and its patch.
    for i in range(2):
        for j in range(2):
            mim(d, x0 + i * (side + gap_x), y0 + j * (side + gap_y), side, (1 - i, 1 - j))
    patch_x = gap_x + 2 * (CAP_VIA_INSET + MIM_CLUSTER + VIA3_ENCLOSURE)
    patch_y = gap_y + 2 * (CAP_VIA_INSET + MIM_CLUSTER + VIA3_ENCLOSURE)
    slot_x, slot_y = gap_x / 2 - CAP_BOTTOM_ENCLOSURE, gap_y / 2 - CAP_BOTTOM_ENCLOSURE
    plate = db.Region(db.Box(*(round(value / layout.dbu) for value in (x0 - 0.4, y0 - 0.4, x0 + width + 0.4,
                                                                      y0 + height + 0.4))))
    for hole in ((centre_x - slot_x, y0 - 0.4, centre_x + slot_x, centre_y + patch_y / 2 + CAP_BOTTOM_SPACING),
                 (centre_x - patch_x / 2 - CAP_BOTTOM_SPACING, centre_y - slot_y,
                  centre_x + patch_x / 2 + CAP_BOTTOM_SPACING, centre_y + slot_y)):
        plate -= db.Region(db.Box(*(round(snap(value) / layout.dbu) for value in hole)))
    d.cell.shapes(d.index["met3"]).insert(plate)
    d.centred("met4", centre_x, centre_y, patch_x, patch_y)

    # bottom plate to the ring's left side
    d.box("met3", block.left, y0 - 0.4, x0, y0 + height + 0.4)
    for k in range(8):
        y = y0 + 1.0 + k * 4.0
        via2(d, block.left + TAP_HEIGHT / 2, y)
        via1(d, block.left + TAP_HEIGHT / 2, y)

    # top plate straight down the gap to the vcap spine
    via3(d, centre_x, island)
    d.box("met4", centre_x - METAL4_WIDTH / 2, island - VIA3_PAD / 2, centre_x + METAL4_WIDTH / 2, centre_y)

    block.finish()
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

    # gain stage pull-down, the diode's halves at both ends of its six copies and the decide clamp in the middle
    sink = [Device("mpd_bias", n, 0.42, 0.15, "ibias", "pd", "vss"),
            Device("mpd_sink", n, 0.42, 0.15, "sink_gate", "pd", "vss")]
    for name in ["msink_a", "mout_na", "mout_nb", "mout_nc", "mpd_decide", "mout_nd", "mout_ne", "mout_nf", "msink_b"]:
        if name == "mpd_decide":
            sink.append(Device(name, n, 0.42, 0.15, "decide", "pd", "vss"))
        else:
            drain = "sink_gate" if name.startswith("msink") else "decide"
            sink.append(Device(name, n, 0.5, 2, drain, "sink_gate", "vss"))

    # sense inverter, phase and clock buffers, the sense pair across the well edge
    buffers = [
        Device("mclock_n", n, 2.0, 0.15, "clk_out", "clock_b", "vss"),
        Device("mclock_pre_n", n, 0.84, 0.15, "clock_b", "phaseb", "vss"),
        Device("mphase_n", n, 1.0, 0.15, "phase", "phaseb", "vss"),
        Device("mphaseb_n", n, 0.84, 0.15, "phaseb", "decide_b", "vss"),
        Device("msense_n", n, 0.42, 0.15, "decide_b", "decide", "vss"),
        Device("msense_p", p, 0.84, 0.15, "decide_b", "decide", "vdd"),
        Device("mphaseb_p", p, 1.68, 0.15, "phaseb", "decide_b", "vdd"),
        Device("mphase_p", p, 2.0, 0.15, "phase", "phaseb", "vdd"),
        Device("mclock_pre_p", p, 1.68, 0.15, "clock_b", "phaseb", "vdd"),
        Device("mclock_p", p, 4.0, 0.15, "clk_out", "clock_b", "vdd"),
    ]

    bands = [
        Band(pair + tail, near=["side_cap", "side_th"]),
        Band(loads, near=["decide", "vdd"]),
        Band(sink, gaps={0: 10.0}, near=["decide", "vss"]),
        Band(buffers, gaps={0: 14.0}, near=["decide_b", "decide"]),
    ]
    block = Block(d, bands)
    show(block)
    block.route(
        spines={"side_th": 6.0, "side_cap": 12.0, "ibias": 12.8, "sink_gate": 13.6, "decide": 21.2,
                "decide_b": 22.2, "clock_b": 17.0, "phaseb": 24.4},
        pins={"vcap": ("left", 0, "g"), "vth": ("left", 0, "g"), "ibias": ("left", 0, "g"),
              "pdb": ("left", 1, "g"), "pd": ("left", 2, "g"), "phase": ("left", 3, "sd"),
              "phaseb": ("left", 3, "sd"), "clk_out": ("right", 3, "sd")},
    )
    block.finish()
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
