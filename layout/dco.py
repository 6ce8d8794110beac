import argparse
import os

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met1_pin": (68, 16), "met1_label": (68, 5),
}

# Every figure below is in um and on the kit's 5 nm grid.
GATE_PAD_Y = 0.40        # poly contact centre above the top of the diffusion
PAD_BELOW = 0.25         # source and drain pads below the bottom of the diffusion
TRACK0 = 1.10            # first channel track above the top of the diffusion
TRACK_PITCH = 0.40
SD_EXT = 0.29            # diffusion beyond the gate, as the schematic's ad and as


def um(value):
    return int(round(value * 200)) * 5


class Mos:
    def __init__(self, kind, d, g, s, w, l, vt="", body=None):
        self.kind, self.d, self.g, self.s = kind, d, g, s
        self.w, self.l, self.vt, self.body = w, l, vt, body
        self.mirror = False
        self.gate_pin = True
        self.drain_pin = True
        self.bridge = False

    @property
    def half_diff(self):
        return self.l / 2 + SD_EXT

    @property
    def pin_offset(self):
        return max(0.40, self.l / 2 + 0.20)

    @property
    def half_metal(self):
        return self.pin_offset + 0.13


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.half_diff = 0.205
        self.half_metal = 0.13
        self.w = 0.41


class Multi(Mos):
    """A wide device drawn as fingers on one diffusion, sources on even columns."""

    def __init__(self, kind, d, g, s, w, l, fingers, vt="", body=None):
        super().__init__(kind, d, g, s, w, l, vt, body)
        self.fingers = fingers
        self.column_pitch = l + 0.28

    @property
    def half_diff(self):
        return self.fingers * self.column_pitch / 2 + 0.125

    @property
    def half_metal(self):
        return self.half_diff + 0.81


class Res:
    def __init__(self, a, b, w, l):
        self.kind, self.a, self.b, self.w, self.l = "r", a, b, w, l
        self.half_diff = max(w / 2 + 0.3, 0.74)
        self.half_metal = 0.53


def nfet(d, g, s, w, l=0.15, vt=""):
    return Mos("n", d, g, s, w, l, vt, "vss")


def pfet(d, g, s, w, l=0.15, vt="", body="vring"):
    return Mos("p", d, g, s, w, l, vt, body)


# INVERTER
# The pfet is mirrored beside the nfet, so their drains face each other and join on met1
# below the diffusions, and their gates join on li1 above. Only the nfet's pins reach the
# channel.
def inverter(a, y, n_w, p_w, supply="vring", l=0.15):
    return pair(nfet(y, a, "vss", n_w, l), pfet(y, a, supply, p_w, l, body=supply))


def pair(lower, upper):
    assert lower.d == upper.d
    lower.bridge = True
    upper.mirror = True
    upper.drain_pin = False
    if lower.g == upper.g:
        upper.gate_pin = False
    return [lower, upper]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = []           # (net, x, y)
        self.items = []          # (item, x) in placement order
        self.spaced = set()
        self.probes = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size_x, size_y=None):
        size_y = size_x if size_y is None else size_y
        self.box(layer, x - size_x / 2, y - size_y / 2, x + size_x / 2, y + size_y / 2)

    # PIN STACK
    # mcon, via and a met2 pad on one spot; the met1 and met2 pads are 0.26 by 0.32 so that the
    # stubs can sit on a 0.40 pitch.
    def pin_stack(self, net, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.26, 0.32)
        self.square("via", x, y, 0.15)
        self.square("met2", x, y, 0.26, 0.32)
        self.pins.append((net, x, y))

    def mos(self, device, x, top):
        w, l = device.w, device.l
        bottom = top - w
        half = device.half_diff
        self.box("diff", x - half, bottom, x + half, top)
        implant = "nsdm" if device.kind == "n" else "psdm"
        self.implants.append((implant, x - half, x + half, bottom))

        # gate with its contact above the diffusion
        pad_y = top + GATE_PAD_Y
        self.box("poly", x - l / 2, bottom - 0.13, x + l / 2, pad_y)
        self.square("poly", x, pad_y, max(0.33, l), 0.27)
        self.square("licon", x, pad_y, 0.17)
        self.square("npc", x, pad_y, 0.37)
        self.square("li", x, pad_y, 0.33, 0.17)
        if device.gate_pin:
            self.pin_stack(device.g, x, pad_y)

        # source and drain columns, brought below the diffusion
        count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        span = 0.17 + 0.34 * (count - 1)
        first = bottom + (w - span) / 2 + 0.085
        pad_y = bottom - PAD_BELOW
        flip = -1 if device.mirror else 1
        for side, net in ((-flip, device.s), (flip, device.d)):
            column = x + side * (l / 2 + 0.14)
            for index in range(count):
                self.square("licon", column, first + 0.34 * index, 0.17)
            self.box("li", column - 0.085, pad_y - 0.085, column + 0.085,
                     first + 0.34 * (count - 1) + 0.165)
            pin_x = x + side * device.pin_offset
            self.box("li", min(column, pin_x) - 0.085, pad_y - 0.085,
                     max(column, pin_x) + 0.085, pad_y + 0.085)
            if net == device.d and not device.drain_pin:
                self.square("mcon", pin_x, pad_y, 0.17)
                self.square("met1", pin_x, pad_y, 0.26, 0.32)
            else:
                self.pin_stack(net, pin_x, pad_y)

    def bridge(self, lower, x, upper, upper_x):
        if not upper.gate_pin:
            self.box("li", x, GATE_PAD_Y - 0.085, upper_x, GATE_PAD_Y + 0.085)
        drain_x = x + lower.pin_offset
        lower_y = -lower.w - PAD_BELOW
        upper_y = -upper.w - PAD_BELOW
        self.box("met1", drain_x - 0.13, min(lower_y, upper_y) - 0.16, drain_x + 0.13,
                 max(lower_y, upper_y) + 0.16)
        self.box("met1", drain_x - 0.13, upper_y - 0.16, upper_x - upper.pin_offset + 0.13,
                 upper_y + 0.16)

    def multi(self, device, x, top):
        w, l, pitch = device.w, device.l, device.column_pitch
        bottom = top - w
        columns = [x - device.fingers * pitch / 2 + index * pitch
                   for index in range(device.fingers + 1)]
        self.box("diff", columns[0] - 0.125, bottom, columns[-1] + 0.125, top)
        implant = "nsdm" if device.kind == "n" else "psdm"
        self.implants.append((implant, columns[0] - 0.125, columns[-1] + 0.125, bottom))

        # gates joined by a poly bar above the diffusion, contact at the right end
        for column in columns[:-1]:
            gate = column + pitch / 2
            self.box("poly", gate - l / 2, bottom - 0.13, gate + l / 2, top + 0.47)
        gate_x = columns[-1] + 0.40
        gate_y = top + 0.335
        self.box("poly", columns[0] + pitch / 2 - l / 2, top + 0.2, gate_x + 0.165, top + 0.47)
        self.square("licon", gate_x, gate_y, 0.17)
        self.square("npc", gate_x, gate_y, 0.37)
        self.square("li", gate_x, gate_y, 0.33, 0.17)
        self.pin_stack(device.g, gate_x, gate_y)

        # sources and drains on two met1 bars below the diffusion
        count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        span = 0.17 + 0.34 * (count - 1)
        first = bottom + (w - span) / 2 + 0.085
        bar_y = {0: bottom - 0.25, 1: bottom - 0.75}
        for index, column in enumerate(columns):
            pad_y = bar_y[index % 2]
            for contact in range(count):
                self.square("licon", column, first + 0.34 * contact, 0.17)
            self.box("li", column - 0.085, pad_y - 0.085, column + 0.085,
                     first + 0.34 * (count - 1) + 0.165)
            self.square("mcon", column, pad_y, 0.17)
        source_x = columns[0] - 0.40
        drain_x = columns[-1] + 0.80
        self.box("met1", source_x - 0.13, bar_y[0] - 0.16, columns[-1] + 0.115, bar_y[0] + 0.16)
        self.box("met1", columns[1] - 0.115, bar_y[1] - 0.16, drain_x + 0.13, bar_y[1] + 0.16)
        for net, pin_x, pin_y in ((device.s, source_x, bar_y[0]), (device.d, drain_x, bar_y[1])):
            self.square("via", pin_x, pin_y, 0.15)
            self.square("met2", pin_x, pin_y, 0.26, 0.32)
            self.pins.append((net, pin_x, pin_y))

    # RESISTOR
    # res_high_po: the poly resistor mark covers exactly the schematic's length, so that
    # Magic's length (the body plus its two 0.08 um contact overlaps) equals it. Each head
    # holds one 0.19 by 2.0 um contact slot.
    def resistor(self, item, x, top):
        w, l = item.w, item.l
        body_top = top - 2.08
        body_bottom = body_top - l
        end = body_bottom - 2.08
        self.box("poly", x - w / 2, end, x + w / 2, top)
        self.box("polyres", x - w / 2, body_bottom, x + w / 2, body_top)
        self.box("npc", x - w / 2 - 0.095, end - 0.095, x + w / 2 + 0.095, top + 0.095)
        self.implants.append(("psdm", x - w / 2, x + w / 2, end))
        self.resistors.append((x, w, top, end))
        heads = ((item.a, body_top + 1.0, x), (item.b, body_bottom - 1.0, x + 0.40))
        for net, y, pin_x in heads:
            self.square("licon", x, y, 0.19, 2.0)
            self.square("li", x, y, 0.35, 2.16)
            if pin_x == x:
                self.pin_stack(net, x, y)
                continue
            self.square("mcon", x, y, 0.17)
            self.box("met1", x - 0.13, y - 0.16, pin_x + 0.13, y + 0.16)
            self.square("via", pin_x, y, 0.15)
            self.square("met2", pin_x, y, 0.26, 0.32)
            self.pins.append((net, pin_x, y))

    def draw_resistor_marks(self):
        runs = []
        for x, w, top, end in self.resistors:
            half = max(w / 2 + 0.2, 0.635)
            if runs and x - half < runs[-1][1] + 0.84:
                runs[-1][1] = x + half
                runs[-1][2] = max(runs[-1][2], top + 0.2)
                runs[-1][3] = min(runs[-1][3], end - 0.2)
            else:
                runs.append([x - half, x + half, top + 0.2, end - 0.2])
        for x1, x2, y1, y2 in runs:
            self.box("rpm", x1, y1, x2, y2)

    def tap(self, item, x, top):
        y = top - 0.205
        self.box("tap", x - 0.205, y - 0.205, x + 0.205, y + 0.205)
        implant = "psdm" if item.kind == "p" else "nsdm"
        self.implants.append((implant, x - 0.205, x + 0.205, y - 0.205))
        self.square("licon", x, y, 0.17)
        self.square("li", x, y, 0.17, 0.33)
        self.pin_stack(item.net, x, y)

    # PLACEMENT
    # Items sit in one line with the tops of their diffusions at y = 0. The pitch keeps pads
    # 0.14 apart, n diffusion 0.34 outside the n-well, and n-wells of different nets 1.27 apart.
    def place(self, items):
        x = 0.0
        previous = None
        last_well = None
        for item in items:
            if previous is not None:
                pitch = previous.half_metal + item.half_metal + 0.14
                if well_net(previous) != well_net(item):
                    if well_net(previous) and well_net(item):
                        pitch = max(pitch, previous.half_diff + item.half_diff + 0.36 + 1.27)
                    else:
                        pitch = max(pitch, previous.half_diff + item.half_diff + 0.18 + 0.34 + 0.05)
                else:
                    pitch = max(pitch, previous.half_diff + item.half_diff + 0.27)
                x += pitch
            net = well_net(item)
            if net and last_well and (last_well[0] != net or well_net(previous) is None):
                x = max(x, last_well[1] + last_well[2] + item.half_diff + 0.43 + 1.27)
            if net:
                last_well = (net, x, item.half_diff)
            x = snap(x)
            self.items.append((item, x))
            previous = item

    def draw(self, items, tracks, ports):
        self.implants = []
        self.resistors = []
        self.place(items)
        for index, (item, x) in enumerate(self.items):
            if isinstance(item, Multi):
                self.multi(item, x, 0.0)
            elif isinstance(item, Mos):
                self.mos(item, x, 0.0)
                if item.bridge:
                    self.bridge(item, x, *self.items[index + 1])
            elif isinstance(item, Res):
                self.resistor(item, x, -0.2)
            else:
                self.tap(item, x, 0.0)
        self.draw_resistor_marks()
        self.draw_implants()
        self.draw_wells()
        self.draw_thresholds()
        self.draw_channel(tracks, ports)

    # IMPLANTS
    # Neighbours of one implant share a box; boxes of the two kinds meet half way.
    def draw_implants(self):
        runs = []
        for implant, x1, x2, bottom in self.implants:
            if runs and runs[-1][0] == implant:
                runs[-1][2] = x2
                runs[-1][3] = min(runs[-1][3], bottom)
            else:
                runs.append([implant, x1, x2, bottom])
        for index, (implant, x1, x2, bottom) in enumerate(runs):
            left = x1 - 0.125 if index == 0 else snap((runs[index - 1][2] + x1) / 2)
            right = x2 + 0.125 if index + 1 == len(runs) else snap((x2 + runs[index + 1][1]) / 2)
            self.box(implant, left, bottom - 0.125, right, 0.125)

    # WELLS
    # Each p device and n tap has its own n-well box, and a band above the diffusions joins
    # the boxes of one net. The band sits 0.34 above the n devices' diffusion.
    def draw_wells(self):
        runs = []
        for index, (item, x) in enumerate(self.items):
            net = well_net(item)
            if net is None:
                continue
            if runs and runs[-1][0] == net:
                runs[-1][2] = x + item.half_diff
            else:
                runs.append([net, x - item.half_diff, x + item.half_diff])
            margin = 0.18 if isinstance(item, Mos) else 0.215
            self.box("nwell", x - item.half_diff - margin, -item.w - margin,
                     x + item.half_diff + margin, 0.34 + 0.84)
            if index + 1 < len(self.items):
                other, other_x = self.items[index + 1]
                if well_net(other) == net:
                    other_margin = 0.18 if isinstance(other, Mos) else 0.215
                    self.box("nwell", x, max(-item.w - margin, -other.w - other_margin),
                             other_x, 0.34)
        for net, x1, x2 in runs:
            self.box("nwell", x1 - 0.18, 0.34, x2 + 0.18, 0.34 + 0.84)

    def draw_thresholds(self):
        runs = []
        for item, x in self.items:
            vt = getattr(item, "vt", "")
            layer = {"lvt": "lvtn", "hvt": "hvtp"}.get(vt)
            if layer is None:
                runs.append(None)
                continue
            if runs and runs[-1] is not None and runs[-1][0] == layer:
                runs[-1][2] = x + item.half_diff
                runs[-1][3] = min(runs[-1][3], -item.w)
            else:
                runs.append([layer, x - item.half_diff, x + item.half_diff, -item.w])
        for run in runs:
            if run is not None:
                layer, x1, x2, bottom = run
                self.box(layer, x1 - 0.18, bottom - 0.18, x2 + 0.18, 0.18)

    # CHANNEL
    # Every net has a met1 track above the devices and every pin a met2 stub up to it. Nets
    # take the lowest free track in the order given, so the ring's nets, listed first, have
    # the shortest stubs.
    def draw_channel(self, order, ports):
        by_net = {}
        for net, x, y in self.pins:
            by_net.setdefault(net, []).append((x, y))
        missing = set(by_net) - set(order)
        if missing:
            raise SystemExit("nets with no place in the track order: " + " ".join(sorted(missing)))
        taken = []               # per track, list of (x1, x2, spaced)
        self.track_of = {}
        for net in order:
            if net not in by_net:
                raise SystemExit("net %s in the track order has no pin" % net)
            xs = [x for x, _ in by_net[net]]
            x1, x2 = min(xs) - 0.16, max(xs) + 0.16
            if x2 - x1 < 0.5:
                x2 = x1 + 0.5
            spaced = net in self.spaced
            track = 0
            while not self.track_free(taken, track, x1, x2, spaced):
                track += 1
            while len(taken) <= track:
                taken.append([])
            taken[track].append((x1, x2, spaced))
            y = TRACK0 + TRACK_PITCH * track
            self.track_of[net] = (track, x1, x2, y)
            self.box("met1", x1, y - 0.13, x2, y + 0.13)
            for x, pin_y in by_net[net]:
                self.box("met2", x - 0.07, pin_y, x + 0.07, y)
                self.square("via", x, y, 0.15)
                self.square("met2", x, y, 0.26, 0.32)
        for net in ports:
            track, x1, x2, y = self.track_of[net]
            self.box("met1_pin", x1, y - 0.13, x2, y + 0.13)
        for net in list(ports) + self.probes:
            track, x1, x2, y = self.track_of[net]
            self.cell.shapes(self.layer["met1_label"]).insert(
                db.Text(net, db.Trans(db.Point(um((x1 + x2) / 2), um(y)))))
        self.tracks = len(taken)

    # A spaced net keeps the tracks on either side free along its length, which halves the
    # coupling between ring nodes that switch in opposite directions.
    @staticmethod
    def track_free(taken, track, x1, x2, spaced):
        def clash(index, only_spaced):
            if index < 0 or index >= len(taken):
                return False
            return any(x1 < b + 0.3 and a < x2 + 0.3 and (not only_spaced or s)
                       for a, b, s in taken[index])
        if clash(track, False):
            return False
        return not (clash(track - 1, not spaced) or clash(track + 1, not spaced))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


def snap(value):
    return round(value * 200) / 200


def well_net(item):
    if isinstance(item, Mos):
        return item.body if item.kind == "p" else None
    if isinstance(item, Tap):
        return item.net if item.kind == "n" else None
    return None


# RING PARTS
def stage(a, y):
    return inverter(a, y, 1.0, 2.0)


def band_gate(a, b, en, enb):
    return pair(nfet(a, en, b, 1.0, vt="lvt"), pfet(a, enb, b, 3.0, 0.35, vt="lvt"))


# BARE RING
# The three band gates sit left of stage 1, with the 3-stage gate nearest, and stage 1's
# loads beside it, so that the 3-stage loop is the shortest.
def ring(keeper, window):
    items = [Tap("p", "vss"), Tap("n", "vring")]
    items += band_gate("s7", "n1", "en0", "enb0")
    items += band_gate("s5", "n1", "en1", "enb1")
    items += band_gate("s3", "n1", "en2", "enb2")
    items += keeper
    items += stage("n1", "s1")
    items += inverter("s1", "tap", 1.4, 2.8)
    items += window
    for index in range(2, 8):
        items += stage("s%d" % (index - 1), "s%d" % index)
        if index in (3, 7):
            items += [Tap("n", "vring"), Tap("p", "vss")]
    return items


def bare():
    keeper = pair(nfet("n1", "s1", "kn", 0.42), pfet("n1", "s1", "kp", 0.42))
    window = pair(nfet("ck", "s1", "cn", 0.84), pfet("ck", "s1", "vring", 0.84))
    drawing = Drawing("dco_bare")
    drawing.spaced = SPACED
    order = RING_NETS + ["en0", "enb0", "en1", "enb1", "en2", "enb2", "kn", "kp", "ck", "cn",
                         "vss", "vring"]
    drawing.draw(ring(keeper, window), order, order)
    return drawing


RING_NETS = ["n1", "s1", "s2", "s3", "s4", "s5", "s6", "s7", "tap"]
SPACED = set(RING_NETS) - {"tap"}


def taps(well):
    return [Tap("n", well), Tap("p", "vss")]


# SELECT FLOP
def select_flop(name, d, q, drive):
    def net(local):
        return name + "_" + local

    setb, na, setn = net("setb"), net("na"), net("set")
    ckb, ck = net("ckb"), net("ck")
    m1, mb, m2, m3 = net("m1"), net("mb"), net("m2"), net("m3")
    sl1, nc, sl3 = net("sl1"), net("nc"), net("sl3")
    qn = net("qn")

    def p(dn, g, s, w):
        return pfet(dn, g, s, w, body="vdd")

    items = []
    items += pair(nfet(setb, "start", na, 0.42), p(setb, "start", "vdd", 0.42))
    items += [nfet(na, d, "vss", 0.42), p(setb, d, "vdd", 0.42)]
    items += inverter(setb, setn, 0.42, 0.84, "vdd")
    items += inverter("clk_int", ckb, 0.42, 0.84, "vdd")
    items += inverter(ckb, ck, 0.42, 0.84, "vdd")
    items += taps("vdd")
    items += pair(nfet(d, ckb, m1, 0.42), p(d, ck, m1, 0.42))
    items += [p(mb, m1, "vdd", 0.84)]
    items += pair(nfet(m2, m1, "vss", 0.42), p(m2, setn, mb, 0.84))
    items += [nfet(m2, setn, "vss", 0.42)]
    items += inverter(m2, m3, 0.42, 0.42, "vdd")
    items += pair(nfet(m3, ck, m1, 0.42), p(m3, ckb, m1, 0.42))
    items += taps("vdd")
    items += pair(nfet(m2, ck, sl1, 0.42), p(m2, ckb, sl1, 0.42))
    items += pair(nfet(q, sl1, nc, 0.84), p(q, sl1, "vdd", 0.84))
    items += [p(q, setb, "vdd", 0.84), nfet(nc, setb, "vss", 0.84)]
    items += inverter(q, sl3, 0.42, 0.42, "vdd")
    items += pair(nfet(sl3, ckb, sl1, 0.42), p(sl3, ck, sl1, 0.42))
    items += taps("vdd")
    items += inverter(q, qn, 0.42, 0.84, "vdd")
    items += inverter(qn, drive, 1.0, 2.0, "vdd")
    items += taps("vdd")
    return items


# GATE ENABLE
# Each enable is drawn in three parts: the latch with its own qb inverter, the two devices on
# n1 beside the band gates, and after them the hold with its output inverter and the inverter
# that copies en. The latch's two write stacks sit at its right end, nearest the window's NAND,
# each as a pair on one node. The latch node, its output and the hold node take the
# schematic's names (l, a and h with the band's number).
def enable_latch(band, q):
    name = "e" + band
    qb, mirror = name + "_qb", name + "_m"
    latch, a = "l" + band, "a" + band
    set_node, reset_node = name + "_xs", name + "_xr"
    items = inverter(q, qb, 0.42, 0.84)
    items += pair(nfet(a, latch, "vss", 0.84, vt="lvt"), pfet(a, latch, "vring", 0.84))
    items += inverter(mirror, latch, 0.42, 0.42)
    items += inverter(latch, mirror, 0.42, 0.42)
    items += pair(nfet(reset_node, qb, "vss", 0.84), nfet(reset_node, "ck", mirror, 0.84, vt="lvt"))
    items += pair(nfet(set_node, q, "vss", 0.84), nfet(set_node, "ck", latch, 0.84, vt="lvt"))
    return items


def enable_ring_inputs(band):
    return [nfet("hn" + band, "n1", "vss", 0.84), pfet("enb" + band, "n1", "h" + band, 2.0)]


def enable_hold(band, priority):
    en, enb, a, h, hn = "en" + band, "enb" + band, "a" + band, "h" + band, "hn" + band
    items = [pfet(h, a, "vring", 6.0)]
    items += pair(nfet(enb, en, hn, 0.84), pfet(enb, en, h, 2.0))
    items += [turn_on(band) if priority else nfet(enb, a, "vss", 0.42)]
    items += inverter(enb, en, 1.0, 1.0)
    items += inverter(en, enb + "_copy", 0.42, 0.84)
    items += hold_end(band) if priority else enable_copy(band)
    return items


def enable_copy(band):
    return inverter("enb%s_copy" % band, "en%s_copy" % band, 0.42, 0.84)


# BAND PRIORITY
# The band priority sits in places of the row between the keeper and the keeper enables. The
# top device of each turn-on stack stands where a single turn-on device would in its hold, the
# inverted latches of the 3- and 5-stage bands end those holds where their second copy
# inverters would be, and the rest stand where the stop NOR would be. kn and kp float on n1
# while a band runs, and capacitance on them slows the ring more than on any other net outside
# it, so this part of the row keeps its length and the pitches of its devices. The displaced
# devices are placed in the stop and keeper enable block.
PRIORITY_NETS = ["free2", "free1", "o1", "o0a", "o0b"]


def turn_on(band):
    if band == "2":
        return nfet("enb2", "a2", "vss", 0.42)
    if band == "1":
        return nfet("enb1", "a1", "o1", 0.84)
    return nfet("enb0", "a0", "o0a", 1.26)


def hold_end(band):
    if band == "0":
        return enable_copy("0")
    return inverter("a" + band, "free" + band, 0.42, 0.84)


def band_priority():
    items = [nfet("o1", "free2", "vss", 0.84)]
    items += pair(nfet("o0b", "free2", "vss", 1.26), nfet("o0b", "free1", "o0a", 1.26))
    items += pair(pfet("vring", "free2", "h1", 0.84), pfet("vring", "free2", "h0", 0.84))
    items += [pfet("h0", "free1", "vring", 0.84)]
    return items


# HEADER
# The eight resistors sit together under one resistor implant, the slice and floor pfets beside
# them.
def header():
    tops = {"a": "vdd", "b": "hb", "c": "hc", "d": "hd"}
    items = []
    floors = {"a": 0.5, "b": 0.5, "c": 0.35, "d": 0.35}
    for slice_name, top in tops.items():
        items += [Res(top, "hs_" + slice_name, 1.0, 17.0), Res(top, "vring", floors[slice_name], 46.5)]
    items += taps("vdd")
    items += [pfet("vring", "vg", "hs_a", 2.0, body="vdd")]
    items += [Multi("p", "vring", "vg", "hs_b", 2.5, 0.25, 2, vt="hvt", body="vdd")]
    for slice_name in "cd":
        items += [pfet("vring", "vg", "hs_" + slice_name, 2.0, 0.3, vt="hvt", body="vdd")]
    items += [pfet("vring", "vss", "hb", 0.42, 2.0, body="vdd")]
    items += [pfet("vring", "vss", top, 0.42, 4.0, body="vdd") for top in ("hc", "hd")]
    items += [pfet("hb", "onb", "vdd", 4.0, body="vdd"), pfet("hc", "oncd", "vdd", 4.0, body="vdd"),
              pfet("hd", "oncd", "vdd", 4.0, body="vdd")]
    items += taps("vdd")
    return items


# BOOST
# The source resistor, then eighteen 8 um fingers, as sized in the schematic, with the
# follower beside them.
def boost():
    items = [Res("vdd", "bsrc", 4.0, 4.0)]
    items += [Multi("p", "vring", "bgate", "bsrc", 8.0, 0.15, 18, vt="hvt", body="vdd")]
    items += taps("vdd")
    items += [Multi("p", "bgate", "vg", "fs", 4.0, 0.15, 2, body="vdd"),
              pfet("bgate", "oncd", "vdd", 0.42, 0.5, body="vdd"),
              pfet("bgate", "q2_drive", "vdd", 2.0, body="vdd"),
              nfet("fs", "q2_drive", "vss", 0.84)]
    items += taps("vdd")
    return items


# BAND SELECT ON VDD
def band_select():
    items = []
    for band in "21":
        items += pair(nfet("upb" + band, "en%s_copy" % band, "vss", 0.84),
                      pfet("upb" + band, "up" + band, "vdd", 0.42, body="vdd"))
        items += pair(nfet("up" + band, "enb%s_copy" % band, "vss", 0.84),
                      pfet("up" + band, "upb" + band, "vdd", 0.42, body="vdd"))
    items += taps("vdd")
    items += [nfet("onb", gate, "vss", 0.42) for gate in ("q1_drive", "q2_drive", "up1", "up2")]
    items += [pfet("nor_m1", "q1_drive", "vdd", 0.84, body="vdd"),
              pfet("nor_m2", "q2_drive", "nor_m1", 0.84, body="vdd"),
              pfet("nor_m3", "up1", "nor_m2", 0.84, body="vdd"),
              pfet("onb", "up2", "nor_m3", 0.84, body="vdd")]
    items += inverter("q2_drive", "oncd", 0.42, 0.84, "vdd")
    items += taps("vdd")
    return items


# STOP AND KEEPER ENABLE
# With the band priority, the stop NOR's two devices on en0_copy take the run inverter's
# places, which keeps en0_copy short, because the ring starts only once stop has fallen. The
# run inverter, the rest of the NOR and the copy inverters of the 3- and 5-stage bands follow
# the keeper enables and the discharge device.
def stop_nor():
    pull_down = [nfet("stop", "en%s_copy" % band, "vss", 0.42) for band in "012"]
    pull_up = [pfet("stop_a", "en0_copy", "vring", 0.84), pfet("stop_b", "en1_copy", "stop_a", 0.84),
               pfet("stop", "en2_copy", "stop_b", 0.84)]
    return pull_down, pull_up


def control(priority):
    pull_down, pull_up = stop_nor()
    keeper_enables = [nfet("kn", "stop", "vss", 0.42, 0.5), pfet("kp", "run", "vring", 0.42, 0.5)]
    discharge = [nfet("vring", "stop", "vss", 2.0, 0.5)]
    if not priority:
        return (pull_down + pull_up + inverter("stop", "run", 0.42, 0.84) + keeper_enables
                + discharge)
    items = band_priority() + [pull_down[0], pull_up[0]] + keeper_enables + discharge
    items += inverter("stop", "run", 0.42, 0.84)
    items += pull_down[1:] + pull_up[1:]
    items += enable_copy("2") + enable_copy("1")
    return items


# RING AND ITS CONTROL
# Stage 1 sits between the stages that follow it, on its left, and the band gates, on its
# right, so that both n1 and s1 stay short. The latches sit together at the left end of the
# stages, so ck runs from the window's NAND past the stages to their three feet.
def ring_block(priority=True):
    items = taps("vring")
    for band in "210":
        items += enable_latch(band, "q%s_drive" % band)
        items += taps("vring")
    items += [pfet("ck", "run", "vring", 0.84)]
    for index in range(7, 1, -1):
        items += stage("s%d" % (index - 1), "s%d" % index)
        if index == 5:
            items += taps("vring")
    items += [nfet("cn", "run", "vss", 1.68)]
    items += pair(nfet("ck", "s1", "cn", 1.68), pfet("ck", "s1", "vring", 1.68))
    items += stage("n1", "s1")
    items += inverter("s1", "tap", 1.4, 2.8)
    items += pair(nfet("n1", "s1", "kn", 0.42), pfet("n1", "s1", "kp", 0.42))
    items += band_gate("s3", "n1", "en2", "enb2")
    items += band_gate("s5", "n1", "en1", "enb1")
    items += taps("vring")
    items += band_gate("s7", "n1", "en0", "enb0")
    for band in "210":
        items += enable_ring_inputs(band)
    items += taps("vring")
    for band in "210":
        items += enable_hold(band, priority)
        items += taps("vring")
    items += control(priority)
    items += taps("vring")
    return items


# Without the band priority (priority false) this is the row on which the tracks are ranked.
def dco_items(priority=True):
    items = [Tap("p", "vss")]
    for band, sel in (("2", "sel2"), ("1", "sel1"), ("0", "sel0")):
        items += select_flop("f" + band, sel, "q" + band, "q%s_drive" % band)
    items += ring_block(priority)
    items += band_select()
    items += header()
    items += boost()
    return items


def dco():
    drawing = Drawing("dco")
    drawing.spaced = SPACED
    drawing.probes = PROBES
    first = ["n1", "s1", "ck"] + RING_NETS[2:] + WINDOW_NETS[1:]
    order = drawing_order(dco_items(priority=False), first)
    drawing.draw(dco_items(), first + order, PORTS)
    return drawing


# The latch window's net switches every cycle and each latch must flip within one window, so
# ck takes the track next after n1 and s1, before the returns of stages 3 to 7.
WINDOW_NETS = ["ck", "cn"] + [net % band for band in "210" for net in ("l%s", "e%s_m", "e%s_qb")]

PORTS = ["vg", "sel2", "sel1", "sel0", "start", "clk_int", "tap", "vdd", "vss"]

# Inner nets that the benches set or probe carry a text label too, so that they keep their
# names in an extraction that fails LVS.
PROBES = ["q0", "q1", "q2", "en0", "en1", "en2", "l0", "l1", "l2", "n1", "vring"]


# TRACK ORDER
# After the ring's nets, shorter nets take the lower tracks, and the supplies go on top. Nets
# are ranked by their lengths on the row drawn without the band priority, and the band
# priority's own nets, static while a band runs, take their tracks last. The ring's speed
# depends on the wiring of its nets and of kn and kp, and this way the band priority moves
# none of their tracks or neighbours.
def drawing_order(items, first):
    drawing = Drawing("order")
    drawing.implants, drawing.resistors = [], []
    drawing.place(items)
    spans = {}
    for item, x in drawing.items:
        for net in item_nets(item):
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    supplies = ["vss", "vdd", "vring"]
    nets = [net for net in spans if net not in first + PRIORITY_NETS + supplies]
    nets.sort(key=lambda net: (spans[net][1] - spans[net][0], net))
    return nets + PRIORITY_NETS + supplies


def item_nets(item):
    if isinstance(item, Mos):
        return [item.d, item.g, item.s]
    if isinstance(item, Res):
        return [item.a, item.b]
    return [item.net]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir")
    arguments = parser.parse_args()
    bare().write(os.path.join(arguments.outdir, "dco_bare.gds"))
    drawing = dco()
    drawing.write(os.path.join(arguments.outdir, "dco.gds"))
    print("dco: %d devices placed, %d tracks" % (len(drawing.items), drawing.tracks))


if __name__ == "__main__":
    main()
