import math
import os
import sys

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
BUILD = "build/layout"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

WIRE = 0.2


def cell_name(kind, w, l, ng):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def device_cells(sizes, path):
    sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    # importing the kit's library registers its SG13_dev PCells with KLayout
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    for kind, w, l, ng in sorted(sizes):
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        layout.create_cell(cell_name(kind, w, l, ng)).copy_tree(pcell)
        layout.delete_cell(pcell.cell_index())
    layout.write(path)
    return {cell.name: cell for cell in gdstk.read_gds(path).cells}


class Mos:
    def __init__(self, kind, w, l, ng, x, y, rotated):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.finger = round(w / ng, 3)
        # a finger under 0.3 um gets 0.3 um contact pads and more room between gate and contact
        self.pitch = (0.38 if self.finger >= 0.3 else 0.44) + l
        self.size = round(0.3 + ng * self.pitch, 3)
        depth = max(self.finger, 0.3)
        self.x, self.y, self.rotated = x, y, rotated
        if rotated:
            self.x1, self.y1 = x + depth, y + self.size
        else:
            self.x1, self.y1 = x + self.size, y + depth

    def strip(self, i):
        return (self.y if self.rotated else self.x) + 0.15 + i * self.pitch

    def gate(self, j):
        return self.strip(j) + self.pitch / 2


class Drawing:
    def __init__(self, name, sizes):
        self.cell = gdstk.Cell(name)
        self.sizes = sizes
        self.devices = []
        self.bottom = 0.0

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def mos(self, kind, w, l, ng, x, y, rotated=True):
        device = Mos(kind, w, l, ng, x, y, rotated)
        self.sizes.add((kind, w, l, ng))
        self.devices.append(device)
        return device

    def place(self, cells):
        for device in self.devices:
            cell = cells[cell_name(device.kind, device.w, device.l, device.ng)]
            if device.rotated:
                self.cell.add(gdstk.Reference(cell, (device.x1, device.y), rotation=math.pi / 2))
            else:
                self.cell.add(gdstk.Reference(cell, (device.x, device.y)))
        # drawn downwards from the top edge at y = 0
        for polygon in self.cell.polygons:
            polygon.translate(0, -self.bottom)
        for item in self.cell.references + self.cell.labels:
            item.origin = (item.origin[0], item.origin[1] - self.bottom)

    # vias and wires

    def via1(self, x, y, half_width=0.145):
        self.square(VIA1, x, y, 0.19)
        self.box(METAL1, x - half_width, y - 0.145, x + half_width, y + 0.145)
        self.box(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)
        self.box(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def track(self, x, *ys, layer=METAL2):
        low, high = min(ys) - 0.145, max(ys) + 0.145
        if high - low < 0.72:
            low, high = (low + high) / 2 - 0.36, (low + high) / 2 + 0.36
        self.box(layer, x - WIRE / 2, low, x + WIRE / 2, high)

    def line(self, y, x0, x1, layer=METAL3):
        self.box(layer, x0, y - WIRE / 2, x1, y + WIRE / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=PIN_TEXT[layer][0], texttype=PIN_TEXT[layer][1]))

    def control(self, net, x, y, width):
        self.via2(x, y)
        self.line(y, 0, width)
        self.label(METAL3, net, 0.2, y)

    # device terminals, rotated devices

    def strip_to(self, device, i, x, half_width=0.145):
        y = device.strip(i)
        self.box(METAL1, min(device.x, x - half_width), y - 0.08, max(device.x1, x + half_width), y + 0.08)
        self.via1(x, y, half_width)
        return y

    def gate_to(self, device, j, x):
        y = device.gate(j)
        half = device.l / 2
        self.box(GATPOLY, device.x1 if x > device.x1 else device.x, y - half, x, y + half)
        self.contact(x, y)
        self.via1(x, y)
        return y

    def contact(self, x, y):
        self.square(GATPOLY, x, y, 0.3)
        self.square(CONT, x, y, 0.16)
        self.square(METAL1, x, y, 0.31)

    # device terminals, upright devices

    def extend(self, device, i, y):
        x = device.strip(i)
        self.box(METAL1, x - 0.08, device.y1 if y > device.y1 else device.y, x + 0.08, y)
        return x

    def gate_at(self, device, j, y, offset=0.0):
        x = device.gate(j)
        self.box(GATPOLY, x - device.l / 2, device.y1 if y > device.y1 else device.y, x + device.l / 2, y)
        self.contact(x + offset, y)
        return x + offset

    def stack(self, x, y, layers, across=()):
        # pads big enough for the minimum area of Metal2 and above
        vias = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3}
        for lower, upper in zip(layers, layers[1:]):
            self.square(vias[lower], x, y, 0.19)
            for layer in (lower, upper):
                if layer == METAL1:
                    self.square(layer, x, y, 0.29)
                elif layer in across:
                    self.box(layer, x - 0.365, y - WIRE / 2, x + 0.365, y + WIRE / 2)
                else:
                    self.box(layer, x - WIRE / 2, y - 0.365, x + WIRE / 2, y + 0.365)

    # taps and wells

    def tap(self, width, y, substrate, left=0.0):
        # the rail runs to both edges so that abutted slices share it
        x0, x1 = left + 0.3, width - 0.3
        self.box(ACTIV, x0, y - 0.15, x1, y + 0.15)
        self.box(METAL1, left, y - 0.15, width, y + 0.15)
        count = int((x1 - x0 - 0.14 + 0.2) / 0.36)
        start = (x0 + x1) / 2 - (count - 1) * 0.18
        for k in range(count):
            self.square(CONT, start + k * 0.36, y, 0.16)
        if substrate:
            self.box(PSD, x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
            self.box(SUBSTRATE, x0, y - 0.15, x1, y + 0.15)


def rise(drawing, x, y, layers):
    # square pads, which face the neighbouring tracks over less length than pads along a track
    vias = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3}
    for lower, upper in zip(layers, layers[1:]):
        drawing.square(vias[lower], x, y, 0.19)
        for layer in (lower, upper):
            drawing.square(layer, x, y, 0.29 if layer == METAL1 else 0.38)


def column_slice(sizes):
    drawing = Drawing("column_slice", sizes)
    width = 7.1
    axis = width / 2
    pitch = 0.51

    def column(k):
        return axis + k * pitch

    # BL0 and BLB0 run on Metal2 either side of the middle shield, BL1 and BLB1 on Metal4 from
    # just under the top edge, so that no Metal2 runs beside the outer pair and no shield is
    # needed between the columns: a Metal2 shield 0.31 um away took about 0.15 fF/um of a bitline
    bitline_x = {"BL1": column(-3), "BL0": column(-1), "BLB0": column(1), "BLB1": column(3)}
    outer = ("BL1", "BLB1")
    bitline_ys = {net: [] for net in bitline_x}

    def bitline_via(net, x, y):
        if net in outer:
            rise(drawing, x, y, (METAL1, METAL2, METAL3, METAL4))
        else:
            drawing.via1(x, y)
        bitline_ys[net].append(y)

    # bitline restore, a two-finger pmos under each half
    vddm_rail = -0.4
    drawing.tap(width, vddm_rail, substrate=False)
    restore_n_row = vddm_rail - 0.5
    restore = [drawing.mos("pmos", 1.8, 0.13, 2, column(k) - 0.15, restore_n_row - 1.25, rotated=False) for k in (-3, 1)]
    for device in restore:
        for j in (0, 1):
            drawing.gate_at(device, j, restore_n_row)
    # RESTORE_N rises to Metal3 at both ends of the bar, so that both of a pair see it alike
    drawing.box(METAL1, column(-4), restore_n_row - 0.08, column(4), restore_n_row + 0.08)
    for k in (-4, 4):
        drawing.stack(column(k), restore_n_row, (METAL1, METAL2, METAL3), across=(METAL3,))
    drawing.line(restore_n_row, 0, width)
    drawing.label(METAL3, "RESTORE_N", 0.2, restore_n_row)
    strip_y = restore[0].y + 0.45
    strip_nets = {-3: "BL1", -2: "VDDM", -1: "BL0", 1: "BLB0", 2: "VDDM", 3: "BLB1"}
    for k, net in strip_nets.items():
        if net == "VDDM":
            drawing.via1(column(k), strip_y)
        else:
            bitline_via(net, column(k), strip_y)

    # bitline precharge and equaliser 0 on one diffusion under the restore strips; equaliser 0
    # spans the middle shield with no contact between its gate and the BL0 and BLB0 strips
    row = restore[0].y - 0.84
    pre_row = row - 0.15
    strips = [column(k) for k in strip_nets]
    gates = [column(k) for k in (-2.5, -1.5, 0, 1.5, 2.5)]
    drawing.box(ACTIV, strips[0] - 0.15, row, strips[-1] + 0.15, row + 0.3)
    for x in strips:
        drawing.square(CONT, x, row + 0.15, 0.16)
        drawing.box(METAL1, x - 0.08, row, x + 0.08, restore[0].y)
    for x in gates:
        drawing.box(GATPOLY, x - 0.065, pre_row, x + 0.065, row + 0.48)

    # the poly bar runs out under the outer bitlines to PRE_N, which drops onto it at both ends
    drawing.box(GATPOLY, column(-4), pre_row - 0.065, column(4), pre_row + 0.065)
    # the line lies 0.25 um above the bar, further from WSEL1
    pre_line = pre_row + 0.25
    for k in (-4, 4):
        drawing.contact(column(k), pre_row)
        drawing.via1(column(k), pre_row)
        drawing.track(column(k), pre_row, pre_line)
        drawing.square(VIA2, column(k), pre_line, 0.19)
    drawing.line(pre_line, 0, width)
    drawing.label(METAL3, "PRE_N", 0.2, pre_line)

    # equaliser 1 below, on the same poly as equaliser 0, its strips taken out to the outer
    # bitlines' precharge strips
    equaliser = drawing.mos("pmos", 0.3, 0.13, 1, axis - 0.405, pre_row - 0.65, rotated=False)
    drawing.box(GATPOLY, axis - 0.065, equaliser.y1, axis + 0.065, pre_row)
    jog = equaliser.y + 0.15
    for k, i in ((-3, 0), (3, 1)):
        x = equaliser.strip(i)
        drawing.box(METAL1, min(x, column(k)) - 0.08, jog - 0.08, max(x, column(k)) + 0.08, jog + 0.08)
        drawing.box(METAL1, column(k) - 0.08, jog - 0.08, column(k) + 0.08, row)
    drawing.box(PSD, strips[0] - 0.33, equaliser.y - 0.3, strips[-1] + 0.33, restore[0].y1 + 0.18)
    drawing.box(NWELL, 0, 0, width, equaliser.y - 0.31)

    def mux(make, top, nets):
        devices = [make(column(k) - 0.15, top) for k in (-3, 1)]
        # outer gates share the far row
        for (net, row), pairs in zip(nets, (((0, 1), (1, 0)), ((0, 0), (1, 1)))):
            for d, j in pairs:
                drawing.gate_at(devices[d], j, row)
            # rises at both ends, so that both of a pair see the bar alike
            drawing.box(METAL1, column(-4), row - 0.08, column(4), row + 0.08)
            for k in (-4, 4):
                drawing.stack(column(k), row, (METAL1, METAL2, METAL3), across=(METAL2, METAL3))
            drawing.line(row, 0, width)
            drawing.label(METAL3, net, 0.2, row)
        return devices

    # write mux
    def write_device(x, top):
        return drawing.mos("nmos", 3.0, 0.13, 2, x, top - 1.5, rotated=False)

    wsel1 = equaliser.y - 0.35
    write = mux(write_device, wsel1 - 0.88, (("WSEL0", wsel1 - 0.48), ("WSEL1", wsel1)))
    middle = write[0].y + 0.75
    for device, nets in zip(write, (("BL1", "BL0"), ("BLB0", "BLB1"))):
        for i, net in zip((0, 2), nets):
            bitline_via(net, device.strip(i), middle)

    # data lines leave on Metal4
    data_row = write[0].y - 0.4
    data_x = {"DL": 0.7, "DLB": width - 0.7}
    for device, x, across in zip(write, data_x.values(), ((METAL3,), (METAL2, METAL3))):
        strip = drawing.extend(device, 1, data_row)
        drawing.box(METAL1, min(strip, x) - 0.145, data_row - 0.08, max(strip, x) + 0.145, data_row + 0.08)
        drawing.stack(x, data_row, (METAL1, METAL2, METAL3, METAL4), across=across)

    # read mux
    def read_device(x, top):
        # drawn here, not taken from the kit: the bitline strips are contacted in the upper half of
        # the finger and the input strip in the lower half, so that their Metal1 face each other
        # over 0.24 um and not the whole finger, which alone coupled 0.10 fF
        device = Mos("pmos", 2.0, 0.13, 2, x, top - 1.0, rotated=False)
        drawing.box(ACTIV, device.x, device.y, device.x1, device.y1)
        drawing.box(PSD, device.x - 0.18, device.y - 0.3, device.x1 + 0.18, device.y1 + 0.3)
        for j in range(2):
            drawing.box(GATPOLY, device.gate(j) - 0.065, device.y - 0.18, device.gate(j) + 0.065, device.y1 + 0.18)
        for i in range(3):
            low = device.y + (0.07 if i == 1 else 0.43)
            for y in (low, low + 0.34):
                drawing.box(CONT, device.strip(i) - 0.08, y, device.strip(i) + 0.08, y + 0.16)
            drawing.box(METAL1, device.strip(i) - 0.08, device.y if i == 1 else low - 0.05, device.strip(i) + 0.08, low + 0.55 if i == 1 else device.y1)
        return device

    # the select rows lie 0.8 um apart, because at 0.48 um they coupled 2.4 fF, and RSEL1_N
    # 0.6 um under the data line row
    rsel1 = data_row - 0.6
    read_top = rsel1 - 1.15
    read = mux(read_device, read_top, (("RSEL0_N", rsel1 - 0.8), ("RSEL1_N", rsel1)))
    landing = read_top - 0.15
    for device, nets in zip(read, (("BL1", "BL0"), ("BLB0", "BLB1"))):
        for i, net in zip((0, 2), nets):
            bitline_via(net, device.strip(i), landing)
    inputs = {}
    for device, net in zip(read, ("SA_BL", "SA_BLB")):
        y = device.y - 0.3
        drawing.extend(device, 1, y)
        drawing.via1(device.strip(1), y)
        inputs[net] = (device.strip(1), [y])

    # amplifier input precharge and equaliser, VDDM strips on the middle shield
    input_pre = drawing.mos("pmos", 0.6, 0.13, 3, axis - 0.15, read[0].y - 0.8 - 2.01)
    vddm = [vddm_rail] + [drawing.strip_to(input_pre, i, axis, half_width=0.16) for i in (0, 3)]
    for i, net in ((1, "SA_BL"), (2, "SA_BLB")):
        x, ys = inputs[net]
        ys.append(drawing.strip_to(input_pre, i, x))

    # the gates are contacted beside the device, the upper two on the left and the lower two on the
    # right, so that PRE_N has the half-turn symmetry of the strips and meets both inputs alike
    centre = input_pre.y + 1.005
    feed = []
    for side, pair in ((-1, (1, 2)), (1, (1, 0))):
        x = axis + side * 0.5
        ys = [input_pre.gate(j) for j in pair]
        edge = input_pre.x if side < 0 else input_pre.x1
        for y in ys:
            drawing.box(GATPOLY, edge, y - 0.065, x + side * 0.065, y + 0.065)
        drawing.box(GATPOLY, x - 0.065, min(ys) - 0.065, x + 0.065, max(ys) + 0.065)
        drawing.contact(x, ys[1])
        rise(drawing, x, ys[1], (METAL1, METAL2, METAL3))
        feed.append((x, ys[1]))
    for x, y in feed:
        drawing.box(METAL3, min(x, axis) - 0.1, y - 0.1, max(x, axis) + 0.1, y + 0.1)
    drawing.box(METAL3, axis - 0.1, feed[1][1], axis + 0.1, feed[0][1])

    # PRE_N reaches the input precharge on Metal4 down the axis
    for y in (pre_line, centre):
        rise(drawing, axis, y, (METAL3, METAL4))
    drawing.track(axis, pre_line, centre, layer=METAL4)

    # well ties beside the input precharge on its VDDM strips, half-turn symmetric as well
    for side, strip in ((-1, 0), (1, 3)):
        y = input_pre.strip(strip)
        x = axis + side * 1.55
        drawing.box(ACTIV, x - 0.15, y - 0.25 - side * 0.05, x + 0.15, y + 0.25 - side * 0.05)
        drawing.square(CONT, x, y, 0.16)
        drawing.box(METAL1, min(x, axis) - 0.145, y - 0.08, max(x, axis) + 0.145, y + 0.08)
        drawing.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    drawing.box(NWELL, 0, write[0].y - 0.35, width, input_pre.y - 0.31)
    amplifier_vss = input_pre.y - 0.81

    # long tracks
    for net, x in bitline_x.items():
        if net in outer:
            top = -0.25
            rise(drawing, x, top, (METAL2, METAL3, METAL4))
            drawing.box(METAL2, x - 0.1, top, x + 0.1, 0)
            drawing.track(x, top, *bitline_ys[net], layer=METAL4)
        else:
            drawing.track(x, -0.145, *bitline_ys[net])
        drawing.label(METAL2, net, x, -0.1)
    # the middle shield runs on between the amplifier inputs to the substrate rail, to screen them
    # from each other down to the tail; the others only bring VDDM to the restore strips
    shield_ys = {0: vddm + [amplifier_vss], 2: [strip_y]}
    for k in (-2, 0, 2):
        drawing.via1(column(k), vddm_rail)
        drawing.track(column(k), -0.145, *shield_ys[abs(k)])
    drawing.label(METAL1, "VDDM", 0.5, vddm_rail)

    amplifier = sense_amplifier(drawing, axis, amplifier_vss, width, inputs)
    vdd_rail = amplifier["vdd"]

    # write driver, pmos beside the nmos on the same gates
    driver_n = drawing.mos("nmos", 12.0, 0.13, 4, 1.87, vdd_rail - 0.7 - 2.34)
    driver_p = drawing.mos("pmos", 2.0, 0.13, 4, 0.75, driver_n.y)
    link = (driver_p.x1 + driver_n.x) / 2
    for pmos, nmos in ((1, 0), (3, 4)):
        low, high = sorted((driver_p.strip(pmos), driver_n.strip(nmos)))
        drawing.box(METAL1, driver_p.x1, driver_p.strip(pmos) - 0.08, link + 0.08, driver_p.strip(pmos) + 0.08)
        drawing.box(METAL1, link - 0.08, driver_n.strip(nmos) - 0.08, driver_n.x, driver_n.strip(nmos) + 0.08)
        drawing.box(METAL1, link - 0.08, low - 0.08, link + 0.08, high + 0.08)
    for j in range(4):
        drawing.box(GATPOLY, driver_p.x1, driver_p.gate(j) - 0.065, driver_n.x, driver_p.gate(j) + 0.065)
    for i in (0, 2, 4):
        drawing.box(METAL1, 0.37, driver_p.strip(i) - 0.08, driver_p.x, driver_p.strip(i) + 0.08)
    drawing.box(METAL1, 0.37, driver_p.strip(0) - 0.08, 0.53, vdd_rail)
    drawing.box(NWELL, 0, driver_n.y - 0.31, driver_p.x1 + 0.31, vdd_rail)

    # data lines to the driver
    turn = driver_n.y1 + 0.3
    dl = (2.3, driver_n.strip(0))
    dlb = (4.4, driver_n.strip(4))
    drawing.stack(*dlb, (METAL1, METAL2, METAL3, METAL4), across=(METAL3,))
    drawing.stack(*dl, (METAL1, METAL2, METAL3, METAL4), across=(METAL3,))
    drawing.box(METAL4, data_x["DL"] - 0.1, dl[1] - 0.1, data_x["DL"] + 0.1, data_row)
    drawing.box(METAL4, data_x["DL"] - 0.1, dl[1] - 0.1, dl[0] + 0.1, dl[1] + 0.1)
    drawing.box(METAL4, data_x["DLB"] - 0.1, turn - 0.1, data_x["DLB"] + 0.1, data_row)
    drawing.box(METAL4, dlb[0] - 0.1, turn - 0.1, data_x["DLB"] + 0.1, turn + 0.1)
    drawing.box(METAL4, dlb[0] - 0.1, dlb[1], dlb[0] + 0.1, turn)

    # driver gates; WEN runs under the driver, because above it the line lay 1.6 um from SAE and took
    # 0.2 fF of it
    wen_row = driver_n.y - 0.4
    wen = [drawing.gate_to(driver_n, j, 5.25) for j in (0, 3)]
    drawing.track(5.25, wen_row, *wen)
    drawing.control("WEN", 5.25, wen_row, width)
    vss_rail = driver_n.y - 0.8
    drawing.tap(width, vss_rail, substrate=True)
    drawing.track(3.0, vss_rail, drawing.strip_to(driver_n, 2, 3.0))
    drawing.via1(3.0, vss_rail)
    drawing.bottom = vss_rail - 0.4
    for j, x, net in ((1, 5.75, "WDATA_N"), (2, 6.25, "WDATA")):
        y = drawing.gate_to(driver_n, j, x)
        drawing.stack(x, y, (METAL2, METAL3, METAL4), across=(METAL3,))
        drawing.box(METAL4, x - WIRE / 2, drawing.bottom, x + WIRE / 2, y)
        drawing.label(METAL4, net, x, drawing.bottom + 0.1)

    # one substrate tie net: the driver's rail reaches the output nmos over Metal2
    drawing.via1(amplifier["vss"][0], vss_rail)
    drawing.track(amplifier["vss"][0], vss_rail, amplifier["vss"][1])
    drawing.label(METAL1, "VSS", 0.5, vss_rail)
    drawing.label(METAL1, "VDD", 0.5, vdd_rail)

    # outputs to the bottom edge
    for net, (x, y), edge in zip(("OUT", "OUT_N"), amplifier["outputs"], (0.25, width - 0.25)):
        drawing.track(x, y, vdd_rail)
        drawing.box(METAL2, min(x, edge) - 0.1, vdd_rail - 0.145, max(x, edge) + 0.1, vdd_rail + 0.145)
        drawing.track(edge, vdd_rail, drawing.bottom + 0.145)
        drawing.label(METAL2, net, edge, drawing.bottom + 0.1)
    return drawing


def sense_amplifier(drawing, axis, vss, width, inputs):
    drawing.tap(width, vss, substrate=True)

    # tail, SAE strap on Metal4
    tail_row = vss - 0.485
    tail = drawing.mos("nmos", 1.0, 0.13, 2, axis - 0.66, tail_row - 0.95, rotated=False)
    for i in (0, 2):
        drawing.extend(tail, i, vss)
    xs = [tail.gate(j) for j in (0, 1)]
    for x in xs:
        drawing.box(GATPOLY, x - 0.065, tail.y1, x + 0.065, tail_row)
    drawing.box(GATPOLY, xs[0] - 0.065, tail_row - 0.15, xs[1] + 0.065, tail_row + 0.15)
    drawing.contact(axis, tail_row)
    drawing.stack(axis, tail_row, (METAL1, METAL2, METAL3, METAL4), across=(METAL2, METAL3))

    # input pair, A B B A on two mirrored diffusions, so that each drain has one end strip in each
    blb_row = tail.y - 0.65
    bl_row = blb_row - 0.5
    top = bl_row - 0.8
    left = drawing.mos("nmos", 3.0, 0.25, 2, axis - 1.665, top - 1.5, rotated=False)
    right = drawing.mos("nmos", 3.0, 0.25, 2, axis + 0.105, left.y, rotated=False)
    dummy_left = drawing.mos("nmos", 1.5, 0.25, 1, left.x - 1.35, left.y, rotated=False)
    dummy_right = drawing.mos("nmos", 1.5, 0.25, 1, right.x1 + 0.42, left.y, rotated=False)
    a_gates = [left.gate(0), right.gate(1)]
    b_gates = [left.gate(1), right.gate(0)]
    bl_x, blb_x = inputs["SA_BL"][0], inputs["SA_BLB"][0]

    # the outer gates are joined on Metal1 low down, the inner ones by a poly bar above it that runs
    # out towards the BL track, so that both inputs carry about as much poly and Metal1
    for x in a_gates:
        drawing.box(GATPOLY, x - 0.065, left.y1, x + 0.065, bl_row)
        drawing.contact(x, bl_row)
    drawing.box(METAL1, a_gates[0], bl_row - 0.08, a_gates[1], bl_row + 0.08)
    drawing.via1(bl_x, bl_row)
    for x in b_gates:
        drawing.box(GATPOLY, x - 0.065, left.y1, x + 0.065, blb_row)
    drawing.box(GATPOLY, 2 * axis - blb_x + 0.17, blb_row - 0.065, blb_x, blb_row + 0.065)
    drawing.contact(blb_x, blb_row)
    drawing.via1(blb_x, blb_row)
    for net, y in (("SA_BL", bl_row), ("SA_BLB", blb_row)):
        x, ys = inputs[net]
        drawing.track(x, y, *ys)

    # TAIL reaches the pair on Metal3, because on Metal2 across the inputs' rows it took 0.08 fF
    # more of the BL input than of the BLB input, against 0.03 fF on Metal3
    drawing.stack(axis, tail.y + 0.25, (METAL1, METAL2, METAL3))
    drawing.stack(axis, left.y1 - 0.3, (METAL2, METAL3))
    drawing.track(axis, tail.y + 0.25, left.y1 - 0.3, layer=METAL3)
    for device in (left, right):
        drawing.via1(device.strip(1), left.y1 - 0.3)
    drawing.box(METAL2, left.strip(1), left.y1 - 0.4, right.strip(1), left.y1 - 0.2)

    # dummies tie gate, source and drain to the rail
    for dummy in (dummy_left, dummy_right):
        drawing.gate_at(dummy, 0, dummy.y1 + 0.35)
        drawing.box(METAL1, dummy.strip(0) - 0.08, dummy.y, dummy.strip(1) + 0.08, vss)

    # latch and output nmos
    drain_row = left.y - 0.35
    latch_top = drain_row - 0.3
    latch_n_bl = drawing.mos("nmos", 1.5, 0.25, 1, axis - 1.29, latch_top - 1.5, rotated=False)
    latch_n_blb = drawing.mos("nmos", 1.5, 0.25, 1, axis + 0.36, latch_n_bl.y, rotated=False)
    out_nmos = drawing.mos("nmos", 1.0, 0.13, 1, axis - 3.21, latch_n_bl.y, rotated=False)
    out_n_nmos = drawing.mos("nmos", 1.0, 0.13, 1, axis + 2.40, latch_n_bl.y, rotated=False)
    knee = latch_n_bl.y - 0.2
    cross_bl = knee - 0.4
    cross_blb = cross_bl - 0.5

    # reset, latch and output pmos, bottoms in line over the VDD rail
    base = cross_blb - 0.35 - 1.0
    # each reset pair's latch-side pad lies on the latch pmos's outer strip, so that the two share
    # one diffusion and one contact there
    out_pmos = drawing.mos("pmos", 0.5, 0.13, 1, axis - 3.21, base, rotated=False)
    latch_p = drawing.mos("pmos", 2.0, 0.13, 2, axis - 0.66, base, rotated=False)
    reset_bl = drawing.mos("pmos", 0.4, 0.13, 2, latch_p.x + 0.3 - 1.44, base, rotated=False)
    reset_blb = drawing.mos("pmos", 0.4, 0.13, 2, latch_p.x1 - 0.3, base, rotated=False)
    out_n_pmos = drawing.mos("pmos", 0.5, 0.13, 1, axis + 2.40, base, rotated=False)
    rail = base - 0.63
    drawing.tap(width, rail, substrate=False)
    for device, i in ((out_pmos, 1), (latch_p, 1), (out_n_pmos, 0)):
        drawing.extend(device, i, rail)
    # the reset cells start their strip Metal1 0.02 um inside the pad, so the rail line runs into it
    for device in (reset_bl, reset_blb):
        x = device.strip(1)
        drawing.box(METAL1, x - 0.08, rail, x + 0.08, device.y + 0.1)
    drawing.box(NWELL, 0, latch_p.y1 + 0.31, width, rail - 0.39)
    for x0, x1 in ((out_pmos.x1, reset_bl.x), (reset_blb.x1, out_n_pmos.x)):
        drawing.box(PSD, x0, base - 0.25, x1, base + 0.55)

    # reset gates, joined by a poly bar over the VDD strip
    sae_row = reset_bl.y1 + 0.35
    for device, stack_x in ((reset_bl, axis - 1.02), (reset_blb, axis + 1.02)):
        xs = [device.gate(j) for j in (0, 1)]
        for x in xs:
            drawing.box(GATPOLY, x - 0.065, device.y1, x + 0.065, sae_row)
        drawing.box(GATPOLY, xs[0] - 0.065, sae_row - 0.15, xs[1] + 0.065, sae_row + 0.15)
        drawing.contact(stack_x, sae_row)
        rise(drawing, stack_x, sae_row, (METAL1, METAL2, METAL3))
    drawing.line(sae_row, 0, width)
    drawing.label(METAL3, "SAE", 0.2, sae_row)
    drawing.stack(axis, sae_row, (METAL3, METAL4), across=(METAL3,))
    drawing.box(METAL4, axis - WIRE / 2, sae_row, axis + WIRE / 2, tail_row)

    # cross coupling: each pmos gate bends over to the nmos gate of its side
    for pmos_gate, nmos, y in ((0, latch_n_bl, cross_blb), (1, latch_n_blb, cross_bl)):
        x = latch_p.gate(pmos_gate)
        xn = nmos.gate(0)
        drawing.box(GATPOLY, x - 0.065, latch_p.y1, x + 0.065, knee + 0.065)
        drawing.box(GATPOLY, min(x, xn) - 0.065, knee - 0.065, max(x, xn) + 0.065, knee + 0.065)
        drawing.box(GATPOLY, xn - 0.125, knee - 0.065, xn + 0.125, nmos.y)
        drawing.contact(x, y)
    for pmos, nmos, y in ((out_pmos, out_nmos, cross_bl), (out_n_pmos, out_n_nmos, cross_blb)):
        x = pmos.gate(0)
        drawing.box(GATPOLY, x - 0.065, pmos.y1, x + 0.065, nmos.y)
        drawing.contact(x, y)
    for y, x0, x1, column in ((cross_bl, out_pmos.gate(0), latch_p.gate(1), latch_p.strip(0)),
                              (cross_blb, latch_p.gate(0), out_n_pmos.gate(0), latch_p.strip(2))):
        drawing.box(METAL1, x0 - 0.155, y - 0.155, x1 + 0.155, y + 0.155)
        drawing.via1(column, y)
        drawing.via1(column, latch_p.y1 - 0.25)
        drawing.via1(column, latch_n_bl.y + 0.25)
        drawing.track(column, latch_p.y1 - 0.25, latch_n_bl.y + 0.25)

    # outputs
    outputs = []
    for pmos, nmos, i in ((out_pmos, out_nmos, 0), (out_n_pmos, out_n_nmos, 1)):
        x = pmos.strip(i)
        drawing.via1(x, pmos.y1 - 0.25)
        drawing.via1(x, nmos.y + 0.25)
        outputs.append((x, nmos.y + 0.25))

    # drains: DRAIN_BL joins the outer strips over the pair on Metal2, DRAIN_BLB the inner ones below it
    drain_bl, drain_blb = reset_bl.strip(0), reset_blb.strip(2)
    for x in (left.strip(0), right.strip(2)):
        drawing.via1(x, left.y + 0.3)
    drawing.box(METAL2, left.strip(0), left.y + 0.2, right.strip(2), left.y + 0.4)
    drawing.box(METAL1, drain_bl - 0.145, drain_row - 0.08, latch_n_bl.strip(0) + 0.08, drain_row + 0.08)
    drawing.box(METAL1, left.strip(2) - 0.08, drain_row - 0.08, drain_blb + 0.145, drain_row + 0.08)
    for device, i in ((left, 0), (latch_n_bl, 0), (left, 2), (right, 0), (latch_n_blb, 1)):
        drawing.extend(device, i, drain_row)
    for x, device in ((drain_bl, reset_bl), (drain_blb, reset_blb)):
        drawing.via1(x, device.y + 0.15, half_width=0.16)
        drawing.via1(x, drain_row)
        drawing.track(x, device.y + 0.15, drain_row)

    # DRAIN_BLB's track runs on up beside the pair, wide, to carry as much wire as DRAIN_BL's bar
    # across the pair
    beside = right.x1 + 0.375
    drawing.box(METAL2, drain_blb - 0.1, drain_row - 0.145, beside + 0.18, drain_row + 0.145)
    drawing.box(METAL2, beside - 0.18, drain_row - 0.145, beside + 0.18, blb_row)

    # output nmos sources reach the dummies
    for nmos, i, dummy in ((out_nmos, 1, dummy_left), (out_n_nmos, 0, dummy_right)):
        x = nmos.strip(i)
        drawing.box(METAL1, x - 0.08, nmos.y1, x + 0.08, dummy.y)
    # the substrate tie's strap is mirrored by a stub down to the VDD rail, so that both drains
    # and both outputs see it alike
    vss_strap = out_nmos.strip(1)
    drawing.via1(vss_strap, out_nmos.y + 0.5)
    drawing.via1(out_n_nmos.strip(0), out_nmos.y + 0.5)
    drawing.track(out_n_nmos.strip(0), out_nmos.y + 0.5, rail)
    return {"vdd": rail, "vss": (vss_strap, out_nmos.y + 0.5), "outputs": outputs}


def flat_via1(drawing, x, y):
    # pads long in x, so that the via stays inside a 0.2 um line. The RSEL_EN bar and the WLEN strap lie
    # too close together for the usual pads
    drawing.square(VIA1, x, y, 0.19)
    drawing.box(METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    drawing.box(METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def delay_line(sizes):
    drawing = Drawing("delay_line", sizes)
    width = 24.9
    vdd_rail = -0.4
    drawing.tap(width, vdd_rail, substrate=False)
    drawing.label(METAL1, "VDD", 0.5, vdd_rail)

    # sense-enable pull-up: both devices on one diffusion, SNP strips shared at the joint
    left = 0.4
    top = vdd_rail - 0.85
    series = drawing.mos("pmos", 16.0, 0.13, 4, left, top - 4.0, rotated=False)
    select = drawing.mos("pmos", 16.0, 0.13, 4, left + 4 * series.pitch, series.y, rotated=False)
    for i in (1, 3):
        drawing.extend(series, i, vdd_rail)
    middle = series.y + 2.0
    snp = [series.strip(i) for i in (0, 2, 4)] + [select.strip(i) for i in (2, 4)]
    for x in snp:
        drawing.via1(x, middle)
    drawing.box(METAL2, snp[0] - 0.1, middle - 0.145, snp[-1] + 0.1, middle + 0.145)

    # gate bars, READ_N above and RSEL_EN below
    read_n_row = top + 0.365
    rsel_row = series.y - 0.365
    for device, row, edge in ((series, read_n_row, series.y1), (select, rsel_row, series.y)):
        for j in range(4):
            x = device.gate(j)
            drawing.box(GATPOLY, x - 0.065, edge, x + 0.065, row)
    drawing.box(GATPOLY, series.gate(0) - 0.065, read_n_row - 0.15, series.gate(3) + 0.065, read_n_row + 0.15)
    drawing.contact(series.strip(2), read_n_row)
    drawing.stack(series.strip(2), read_n_row, (METAL1, METAL2, METAL3), across=(METAL3,))
    rsel_x = select.strip(4)
    drawing.box(GATPOLY, select.gate(0) - 0.065, rsel_row - 0.15, rsel_x + 0.15, rsel_row + 0.15)
    drawing.contact(rsel_x, rsel_row)
    deep_well = select.x1 + 0.31
    drawing.box(NWELL, 0, 0, deep_well, series.y - 0.31)

    # logic row: pmos hang from VDD, nmos stand on the middle VSS rail
    p_top, n_bottom = -1.1, -4.95
    gate_row = -3.525
    sae_row = n_bottom + 0.5
    middle_rail = n_bottom - 0.55
    units_top = middle_rail - 0.45
    rsel_bar = units_top - 0.05
    drawing.tap(width, middle_rail, substrate=True, left=deep_well - 0.02)
    drawing.box(METAL1, rsel_x - 0.155, rsel_bar, rsel_x + 0.155, rsel_row)
    outputs = {}

    def inverter(x, wp, wn):
        pmos = drawing.mos("pmos", wp, 0.13, 1, x, p_top - wp, rotated=False)
        nmos = drawing.mos("nmos", wn, 0.13, 1, x, n_bottom, rotated=False)
        drawing.extend(pmos, 0, vdd_rail)
        drawing.extend(nmos, 0, middle_rail)
        x_gate = nmos.gate(0)
        drawing.box(GATPOLY, x_gate - 0.065, nmos.y1, x_gate + 0.065, pmos.y)
        drawing.contact(x_gate - 0.16, gate_row)
        out = nmos.strip(1)
        drawing.box(METAL1, out - 0.08, nmos.y1, out + 0.08, pmos.y)
        return pmos, x_gate - 0.16, out

    def output_down(x, net):
        y = n_bottom + 0.15
        drawing.stack(x, y, (METAL1, METAL2, METAL3, METAL4))
        outputs[net] = (x, y)

    inputs = {}

    # SAE reset and write hold-down, 1 um fingers on one diffusion
    reset = drawing.mos("nmos", 4.0, 0.13, 4, deep_well + 0.36, n_bottom, rotated=False)
    hold = drawing.mos("nmos", 2.0, 0.13, 2, reset.x + 4 * reset.pitch, n_bottom, rotated=False)
    for device, strips in ((reset, (0, 2, 4)), (hold, (2,))):
        for i in strips:
            drawing.extend(device, i, middle_rail)
    sae = [select.strip(1), select.strip(3), reset.strip(1), reset.strip(3), hold.strip(1)]
    for device, fingers, x in ((reset, 4, reset.strip(2)), (hold, 2, hold.strip(1))):
        xs = [device.gate(j) for j in range(fingers)]
        for x_gate in xs:
            drawing.box(GATPOLY, x_gate - 0.065, device.y1, x_gate + 0.065, gate_row)
        drawing.box(GATPOLY, xs[0] - 0.065, gate_row - 0.15, xs[-1] + 0.065, gate_row + 0.15)
        drawing.contact(x, gate_row)
    pre_start = reset.strip(2)
    drawing.stack(pre_start, gate_row, (METAL1, METAL2, METAL3), across=(METAL3,))
    drawing.via1(hold.strip(1), gate_row)
    drawing.track(hold.strip(1), gate_row, read_n_row)
    drawing.via2(hold.strip(1), read_n_row)

    # SAE holder and its weak feedback
    holder_x = hold.x1 + 0.49
    holder, holder_gate, sae_n = inverter(holder_x, 0.6, 0.3)
    drawing.via1(holder_gate, gate_row)
    drawing.track(holder_gate, gate_row, sae_row)
    _, feedback_gate, feedback_out = inverter(holder_x + 1.3, 0.3, 0.3)
    drawing.box(METAL1, sae_n - 0.08, gate_row - 0.08, feedback_gate, gate_row + 0.08)
    sae.append(feedback_out)
    for x in sae:
        drawing.via1(x, sae_row)
    drawing.line(sae_row, sae[0] - 0.1, feedback_out + 0.1, layer=METAL2)
    drawing.label(METAL2, "SAE", sae[0], sae_row)

    # PRE_N to PRE
    pmos, gate, out = inverter(holder_x + 2.6, 1.0, 0.5)
    inputs["PRE_N"] = gate
    drawing.via1(out, pmos.y + 0.4)
    drawing.track(out, pmos.y + 0.4, gate_row)
    drawing.via2(out, gate_row)
    drawing.line(gate_row, pre_start - 0.365, out + 0.145)

    # TRIM0 and TRIM1 inverters, the TRIM0 output strip right over its one unit's gate contact
    x = next(x for net, _, x, _ in unit_contacts() if net == "TRIMB0") - 0.66
    for bit in (0, 1):
        _, gate, out = inverter(x, 0.6, 0.3)
        inputs[f"TRIM{bit}"] = gate
        output_down(out, f"TRIMB{bit}")
        x += 1.3

    # READ to READ_N, which also reaches the pull-up's series gates and the write hold-down
    pmos, gate, out = inverter(x, 1.0, 0.5)
    inputs["READ"] = gate
    drawing.via1(out, pmos.y + 0.5)
    drawing.track(out, pmos.y + 0.5, read_n_row)
    drawing.via2(out, read_n_row)
    drawing.line(read_n_row, series.strip(2) - 0.365, out + 0.145)

    # node restore as two 2 um fingers, so that it fits the logic row and RSEL_EN takes only the middle strip.
    # The drain's riser lands on the RSEL_EN bar midway between two units, because its via pad stands
    # 0.005 um below the bar and would leave a notch beside a unit's strip.
    middle = UNIT_START + 0.3 + (UNIT_PITCH - 0.3) / 2
    drain = middle + math.ceil((pmos.x1 + 1.2 - middle) / UNIT_PITCH) * UNIT_PITCH
    restore = drawing.mos("pmos", 4.0, 0.13, 2, drain - 0.66, p_top - 2.0, rotated=False)
    for i in (0, 2):
        drawing.extend(restore, i, vdd_rail)
    act_x = restore.x - 0.15
    for j in range(2):
        x = restore.gate(j)
        drawing.box(GATPOLY, x - 0.065, gate_row, x + 0.065, restore.y)
    drawing.box(GATPOLY, act_x - 0.15, gate_row - 0.15, restore.gate(1) + 0.065, gate_row + 0.15)
    drawing.contact(act_x, gate_row)
    inputs["ACT"] = act_x
    drain = restore.strip(1)
    drawing.box(METAL1, drain - 0.08, gate_row, drain + 0.08, restore.y)

    # RSEL_EN to DONE, its gate on the restore drain and one riser to the units
    pmos, gate, out = inverter(restore.x1 + 0.48, 2.0, 0.5)
    drawing.box(METAL1, drain - 0.08, gate_row - 0.08, gate, gate_row + 0.08)
    drawing.via1(drain, gate_row)
    drawing.box(METAL2, drain - WIRE / 2, rsel_bar, drain + WIRE / 2, gate_row)
    flat_via1(drawing, drain, rsel_bar)

    # DONE straight up to the top edge
    drawing.via1(out, p_top - 0.35)
    drawing.track(out, p_top - 0.35, -0.145)
    drawing.label(METAL2, "DONE", out, -0.1)

    # TRIM2 and TRIM3 inverters
    x = pmos.x
    for bit, wp, wn in ((2, 1.0, 0.3), (3, 1.5, 0.5)):
        x += 1.3
        pmos, gate, out = inverter(x, wp, wn)
        inputs[f"TRIM{bit}"] = gate
        output_down(out, f"TRIMB{bit}")

    # VDD down to the fixed units' long gates
    vdd_x = pmos.x1 + 0.7
    drawing.stack(vdd_x, vdd_rail, (METAL1, METAL2, METAL3, METAL4))
    outputs["VDD"] = (vdd_x, vdd_rail)

    # inputs from the top edge
    for net, x in inputs.items():
        drawing.via1(x, gate_row)
        drawing.track(x, gate_row, -0.145)
        drawing.label(METAL2, net, x, -0.1)
    drawing.box(NWELL, 0, 0, width, p_top - 2.0 - 0.31)
    drawing.box(PSD, holder.x - 0.18, p_top + 0.3, pmos.x1 + 0.18, p_top - 2.0 - 0.3)

    starving_units(drawing, width, units_top, outputs)
    drawing.box(METAL1, width - 0.4, units_top - 3.02, width - 0.1, middle_rail)
    return drawing


# mirrored order, F for the fixed units and 0 to 3 for the trim bits. TRIM0 and the seventh fixed unit
# share the middle pair. The bit-3 and bit-2 units come in adjacent pairs with one gate contact between
# them, because each contact stack adds about 0.13 fF to a slow trim line.
UNIT_ORDER = "33F22F33F1" + "0F" + "1F33F22F33"
UNIT_NETS = {"F": "VDD", "0": "TRIMB0", "1": "TRIMB1", "2": "TRIMB2", "3": "TRIMB3"}
UNIT_PITCH = 0.97
UNIT_START = 3.6


def unit_contacts():
    # gate contacts in the gap to the right of a lone unit or between a pair, and the poly's far end
    contacts = []
    k = 0
    while k < len(UNIT_ORDER):
        x = UNIT_START + k * UNIT_PITCH
        net = UNIT_NETS[UNIT_ORDER[k]]
        if UNIT_ORDER[k + 1:k + 2] == UNIT_ORDER[k]:
            contacts.append((net, x, x + 0.3 + (UNIT_PITCH - 0.3) / 2, x + UNIT_PITCH))
            k += 2
        else:
            contacts.append((net, x, x + 0.53, x + 0.53))
            k += 1
    return contacts


def starving_units(drawing, width, top, outputs):
    wlen_row = top - 0.495
    vss_rail = top - 3.02
    # TRIMB3 drives eight long gates and is the last line to settle after a change of code, so its bus
    # keeps 1.1 um from the WLEN strap and 1.3 um from the others. With every bus at minimum space it
    # carried 14.3 fF of wire, and code 7 came out slower than code 8. The fixed units' VDD bus over the
    # VSS rail lies between it and the lower bits. TRIMB0 has no bus, because its riser comes down over
    # its one unit.
    buses = {"TRIMB3": top - 1.65, "VDD": top - 2.95, "TRIMB2": top - 3.55, "TRIMB1": top - 4.25}
    # a lone unit's gate contact sits 0.23 um from its diffusion, so it must stay clear of the Metal1 on
    # the shared and VSS strips, between top - 1.65 and top - 2.05
    lowest_contact = top - 2.05
    # landing of a riser without a bus, between the WLEN strap and the TRIMB3 bus
    landing = top - 1.2

    # one column a unit: RSEL_EN strip on top, access gate, shared strip, long gate, VSS strip
    xs = [UNIT_START + k * UNIT_PITCH for k in range(len(UNIT_ORDER))]
    for x in xs:
        drawing.mos("nmos", 0.15, 0.25, 1, x, top - 0.99)
        source = drawing.mos("nmos", 0.15, 1.2, 1, x, top - 2.63)
        drawing.box(METAL1, x + 0.07, top - 1.3, x + 0.23, top - 0.79)
        drawing.box(METAL1, x + 0.07, vss_rail, x + 0.23, source.strip(0))

    # long gates, contacted on the bus or on a track down to it
    reach = {net: [] for net in buses}
    for net, unit_x, x, poly_end in unit_contacts():
        y = max(buses.get(net, lowest_contact), lowest_contact)
        drawing.box(GATPOLY, unit_x + 0.3, y - 0.15, poly_end, y + 0.15)
        drawing.contact(x, y)
        if net not in buses:
            x_out, y_out = outputs[net]
            drawing.via1(x, y)
            drawing.track(x, y, landing)
            drawing.stack(x, landing, (METAL2, METAL3, METAL4), across=(METAL3,))
            drawing.box(METAL4, min(x, x_out) - WIRE / 2, landing - WIRE / 2, max(x, x_out) + WIRE / 2, landing + WIRE / 2)
            drawing.box(METAL4, x_out - WIRE / 2, landing, x_out + WIRE / 2, y_out)
        elif buses[net] >= lowest_contact:
            drawing.stack(x, y, (METAL1, METAL2, METAL3), across=(METAL3,))
            reach[net].append(x)
        else:
            drawing.via1(x, y)
            drawing.track(x, y, buses[net])
            drawing.via2(x, buses[net])
            reach[net].append(x)

    # RSEL_EN bar over the top strips
    drawing.box(METAL1, xs[0] + 0.02, top - 0.15, xs[-1] + 0.28, top + 0.05)
    drawing.label(METAL1, "RSEL_EN", xs[0] + 0.15, top - 0.05)

    # WLEN bar through the access gates, strapped on Metal2 at every tenth gap. A contact in every gap
    # added 1.5 fF between WLEN and RSEL_EN.
    drawing.box(GATPOLY, xs[0] - 0.105, wlen_row - 0.125, xs[-1] + 0.405, wlen_row + 0.125)
    gaps = [x + 0.3 + (UNIT_PITCH - 0.3) / 2 for x in xs[:-1:10]]
    for x in gaps:
        drawing.contact(x, wlen_row)
        flat_via1(drawing, x, wlen_row)
    drawing.line(wlen_row, 0, gaps[-1] + 0.145, layer=METAL2)
    drawing.label(METAL2, "WLEN", 0.2, wlen_row)

    # unit gate buses, fed over Metal4
    for net, y in buses.items():
        x, y_out = outputs[net]
        ends = reach[net] + [x]
        drawing.line(y, min(ends) - 0.365, max(ends) + 0.365)
        drawing.box(METAL4, x - WIRE / 2, y, x + WIRE / 2, y_out)
        drawing.stack(x, y, (METAL3, METAL4), across=(METAL3, METAL4))

    drawing.tap(width, vss_rail, substrate=True)
    drawing.label(METAL1, "VSS", 0.5, vss_rail)
    drawing.bottom = min(buses.values()) - 0.35


def main():
    os.makedirs(BUILD, exist_ok=True)
    sizes = set()
    drawings = [draw(sizes) for draw in (column_slice, delay_line)]
    cells = device_cells(sizes, os.path.join(BUILD, "devices.gds"))
    for drawing in drawings:
        drawing.place(cells)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(drawing.cell, *drawing.cell.dependencies(True))
        library.write_gds(os.path.join(BUILD, f"{drawing.cell.name}.gds"))


if __name__ == "__main__":
    main()
