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

PITCH = 0.5
WIRE = 0.2
HALF_VIA = 0.095


def cell_name(kind, w, l, ng):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def device_cells(sizes, path):
    sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
    import klayout.db as db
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
        self.pitch = 0.38 + l
        self.size = round(0.3 + ng * self.pitch, 3)
        self.x, self.y, self.rotated = x, y, rotated
        if rotated:
            self.x1, self.y1 = x + self.finger, y + self.size
        else:
            self.x1, self.y1 = x + self.size, y + self.finger

    def strip(self, i):
        return (self.y if self.rotated else self.x) + 0.15 + i * self.pitch

    def gate(self, j):
        return self.strip(j) + self.pitch / 2


class Drawing:
    def __init__(self, name, sizes):
        self.cell = gdstk.Cell(name)
        self.sizes = sizes
        self.devices = []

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

    # device terminals, rotated devices

    def strip_to(self, device, i, x):
        y = device.strip(i)
        self.box(METAL1, min(device.x, x - 0.145), y - 0.08, max(device.x1, x + 0.145), y + 0.08)
        self.via1(x, y)
        return y

    def gate_to(self, device, j, x, dodge=None):
        y = device.gate(j)
        half = device.l / 2
        if dodge:
            x0, x1 = dodge
            self.box(GATPOLY, device.x1, y - half, x0 + half, y + half)
            self.box(GATPOLY, x0 - half, y - 0.1 - half, x1 + half, y - 0.1 + half)
            self.box(GATPOLY, x0 - half, y - 0.1 - half, x0 + half, y + half)
            self.box(GATPOLY, x1 - half, y - 0.1 - half, x1 + half, y + half)
            self.box(GATPOLY, x1 - half, y - half, x, y + half)
        else:
            self.box(GATPOLY, device.x1, y - half, x, y + half)
        self.contact(x, y)
        self.via1(x, y)
        return y

    def contact(self, x, y):
        self.square(GATPOLY, x, y, 0.3)
        self.square(CONT, x, y, 0.16)
        self.square(METAL1, x, y, 0.31)

    # device terminals, upright devices

    def up(self, device, i, y):
        x = device.strip(i)
        self.box(METAL1, x - 0.08, device.y1 if y > device.y1 else device.y, x + 0.08, y)
        return x

    def gate_at(self, device, j, y):
        x = device.gate(j)
        self.box(GATPOLY, x - device.l / 2, device.y1 if y > device.y1 else device.y, x + device.l / 2, y)
        self.contact(x, y)
        return x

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

    def tap(self, x0, x1, y, substrate):
        self.box(ACTIV, x0, y - 0.15, x1, y + 0.15)
        self.box(METAL1, x0, y - 0.15, x1, y + 0.15)
        count = int((x1 - x0 - 0.14 + 0.2) / 0.36)
        start = (x0 + x1) / 2 - (count - 1) * 0.18
        for k in range(count):
            self.square(CONT, start + k * 0.36, y, 0.16)
        if substrate:
            self.box(PSD, x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
            self.box(SUBSTRATE, x0, y - 0.15, x1, y + 0.15)


def column_slice(sizes):
    d = Drawing("column_slice", sizes)
    width = 7.1
    bl0, blb0, bl1, blb1 = 0.45, 0.95, 1.45, 1.95
    sa_bl, sa_blb, dl, dlb, supply = 2.55, 3.05, 3.55, 4.05, 4.55
    gate_a, gate_b, gate_c = 5.05, 5.55, 6.05
    left = 0.3

    # bitline precharge and equaliser, amplifier input precharge
    vddm_rail = -0.4
    d.tap(0.3, width - 0.3, vddm_rail, substrate=False)
    p1 = d.mos("pmos", 7.2, 0.13, 6, left, -1.0 - 3.36)
    p2 = d.mos("pmos", 1.5, 0.13, 3, 2.3, p1.strip(3) - 0.15)
    vddm = [d.strip_to(p1, i, supply) for i in (0, 3, 6)]
    d.via1(supply, vddm_rail)
    d.track(supply, vddm_rail, *vddm)
    # the input precharge shares the upper three gates; the next gate steps down past its diffusion
    pre = [d.gate_to(p1, j, gate_a, dodge=(2.05, 3.05) if j == 2 else None) for j in range(6)]
    d.track(gate_a, *pre)
    columns = {"BL0": [], "BLB0": [], "BL1": [], "BLB1": [], "SA_BL": [], "SA_BLB": [], "DL": [], "DLB": []}
    x_of = {"BL0": bl0, "BLB0": blb0, "BL1": bl1, "BLB1": blb1, "SA_BL": sa_bl, "SA_BLB": sa_blb, "DL": dl, "DLB": dlb}
    for i, net in ((1, "BL0"), (2, "BLB0"), (4, "BL1"), (5, "BLB1")):
        columns[net].append(d.strip_to(p1, i, x_of[net]))
    for i, net in ((1, "SA_BL"), (2, "SA_BLB")):
        columns[net].append(d.strip_to(p2, i, x_of[net]))
    pre_n = pre[3]
    d.via2(gate_a, pre_n)
    d.line(pre_n, 0, width)
    d.label(METAL3, "PRE_N", 0.2, pre_n)

    # read mux
    ra = d.mos("pmos", 2.0, 0.13, 2, left, p1.y - 0.21 - 1.32)
    rb = d.mos("pmos", 2.0, 0.13, 2, left, ra.y - 0.21 - 1.32)
    for device, nets in ((ra, ("BL0", "SA_BL", "BL1")), (rb, ("BLB0", "SA_BLB", "BLB1"))):
        for i, net in enumerate(nets):
            columns[net].append(d.strip_to(device, i, x_of[net]))
    rsel0 = [d.gate_to(ra, 0, gate_a), d.gate_to(rb, 0, gate_a)]
    rsel1 = [d.gate_to(ra, 1, gate_b), d.gate_to(rb, 1, gate_b)]
    d.track(gate_a, *rsel0)
    d.track(gate_b, *rsel1)
    d.via2(gate_a, rsel0[0])
    d.line(rsel0[0], 0, width)
    d.label(METAL3, "RSEL0_N", 0.2, rsel0[0])
    d.via2(gate_b, rsel1[1])
    d.line(rsel1[1], 0, width)
    d.label(METAL3, "RSEL1_N", 0.2, rsel1[1])
    vddm_well = rb.y - 0.31
    d.box(NWELL, 0, 0, width, vddm_well)
    d.box(PSD, 0, p1.y1 + 0.18, p2.x1 + 0.3, rb.y - 0.18)

    # write mux
    wa = d.mos("nmos", 3.0, 0.13, 2, left, vddm_well - 0.31 - 1.32 - 0.1)
    wb = d.mos("nmos", 3.0, 0.13, 2, left, wa.y - 0.21 - 1.32)
    for device, nets in ((wa, ("BL0", "DL", "BL1")), (wb, ("BLB0", "DLB", "BLB1"))):
        for i, net in enumerate(nets):
            columns[net].append(d.strip_to(device, i, x_of[net]))
    wsel0 = [d.gate_to(wa, 0, gate_a), d.gate_to(wb, 0, gate_a)]
    wsel1 = [d.gate_to(wa, 1, gate_b), d.gate_to(wb, 1, gate_b)]
    d.track(gate_a, *wsel0)
    d.track(gate_b, *wsel1)
    d.via2(gate_a, wsel0[0])
    d.line(wsel0[0], 0, width)
    d.label(METAL3, "WSEL0", 0.2, wsel0[0])
    d.via2(gate_b, wsel1[1])
    d.line(wsel1[1], 0, width)
    d.label(METAL3, "WSEL1", 0.2, wsel1[1])

    # write driver, pmos beside the nmos on the same gates
    vss_rail = wb.y - 0.5
    d.tap(0.3, width - 0.3, vss_rail, substrate=True)
    dn = d.mos("nmos", 12.0, 0.13, 4, 1.47, vss_rail - 0.75 - 2.34)
    dp = d.mos("pmos", 2.0, 0.13, 4, 0.35, dn.y)
    for i, net in ((0, "DL"), (4, "DLB")):
        columns[net].append(d.strip_to(dn, i, x_of[net]))
    d.via1(supply, vss_rail)
    d.track(supply, vss_rail, d.strip_to(dn, 2, supply))
    link = (dp.x1 + dn.x) / 2
    for pmos, nmos in ((1, 0), (3, 4)):
        y0, y1 = sorted((dp.strip(pmos), dn.strip(nmos)))
        d.box(METAL1, dp.x1, dp.strip(pmos) - 0.08, link + 0.08, dp.strip(pmos) + 0.08)
        d.box(METAL1, link - 0.08, dn.strip(nmos) - 0.08, dn.x, dn.strip(nmos) + 0.08)
        d.box(METAL1, link - 0.08, y0 - 0.08, link + 0.08, y1 + 0.08)
    for j in range(4):
        d.box(GATPOLY, dp.x1, dp.gate(j) - 0.065, dn.x, dp.gate(j) + 0.065)
    vdd_well = dn.y - 0.31
    vdd_rail = vdd_well - 0.39
    d.tap(0.3, width - 0.3, vdd_rail, substrate=False)
    d.via1(0.6, vdd_rail)
    d.track(0.6, vdd_rail, *[d.strip_to(dp, i, 0.6) for i in (0, 2, 4)])
    d.box(NWELL, 0, dn.y1 + 0.31, dp.x1 + 0.31, vdd_well)
    wen = [d.gate_to(dn, 0, gate_a), d.gate_to(dn, 3, gate_a)]
    d.track(gate_a, *wen)
    d.via2(gate_a, wen[1])
    d.line(wen[1], 0, width)
    d.label(METAL3, "WEN", 0.2, wen[1])
    wdata_n = d.gate_to(dn, 1, gate_b)
    wdata = d.gate_to(dn, 2, gate_c)
    for x, y in ((gate_b, wdata_n), (gate_c, wdata)):
        d.stack(x, y, (METAL2, METAL3, METAL4), across=(METAL3,))

    # amplifier inputs move to the sense amplifier's columns
    xc = width / 2
    jog = dn.y - 0.3
    for net, x in (("SA_BL", xc - 1.5), ("SA_BLB", xc + 1.5)):
        columns[net].append(jog)
        d.via2(x_of[net], jog)
        d.via2(x, jog)
        d.line(jog, x_of[net], x)

    # long columns
    for net, ys in columns.items():
        top = -0.145 if net.startswith("BL") else max(ys)
        d.track(x_of[net], top, *ys)
        if net.startswith("BL"):
            d.label(METAL2, net, x_of[net], -0.1)
    d.label(METAL1, "VDDM", 0.5, vddm_rail)
    d.label(METAL1, "VDD", 0.5, vdd_rail)

    sa = sense_amplifier(d, xc, vdd_rail - 0.63, width, jog)
    d.box(NWELL, 0, vdd_well, width, sa["well"])
    for x, y, net in ((gate_b, wdata_n, "WDATA_N"), (gate_c, wdata, "WDATA")):
        d.box(METAL4, x - WIRE / 2, sa["bottom"], x + WIRE / 2, y)
        d.label(METAL4, net, x, sa["bottom"] + 0.1)

    # one substrate tie net: the driver's rail reaches the amplifier's over Metal4
    for y in (vss_rail, sa["vss"]):
        d.stack(supply, y, (METAL1, METAL2, METAL3, METAL4))
    d.box(METAL4, supply - WIRE / 2, sa["vss"], supply + WIRE / 2, vss_rail)
    d.label(METAL1, "VSS", 0.5, sa["vss"])
    return d, sa["bottom"]


def sense_amplifier(d, xc, top, width, feed):
    # reset, latch and output pmos, tops in line under the VDD rail
    op_a = d.mos("pmos", 1.0, 0.13, 1, xc - 3.21, top - 1.0, rotated=False)
    rst_a = d.mos("pmos", 1.0, 0.13, 2, xc - 2.19, top - 0.5, rotated=False)
    lp = d.mos("pmos", 4.0, 0.13, 2, xc - 0.66, top - 2.0, rotated=False)
    rst_b = d.mos("pmos", 1.0, 0.13, 2, xc + 0.87, top - 0.5, rotated=False)
    op_b = d.mos("pmos", 1.0, 0.13, 1, xc + 2.40, top - 1.0, rotated=False)
    rail = top + 0.63
    for device, i in ((op_a, 1), (rst_a, 1), (lp, 1), (rst_b, 1), (op_b, 0)):
        d.up(device, i, rail)
    for outer, inner in (((rst_a, 2), (lp, 0)), ((rst_b, 0), (lp, 2))):
        x0, x1 = sorted((d.up(*outer, top + 0.25), d.up(*inner, top + 0.25)))
        d.box(METAL1, x0 - 0.08, top + 0.07, x1 + 0.08, top + 0.25)

    # reset gates
    sae = top - 0.85
    for device, stack_x in ((rst_a, xc - 1.02), (rst_b, xc + 1.02)):
        xs = [d.gate_at(device, j, sae) for j in (0, 1)]
        d.box(METAL1, min(xs + [stack_x]) - 0.145, sae - 0.145, max(xs + [stack_x]) + 0.145, sae + 0.145)
        d.stack(stack_x, sae, (METAL1, METAL2, METAL3))
    d.line(sae, 0, width)
    d.label(METAL3, "SAE", 0.2, sae)

    # latch and output nmos
    y1 = lp.y - 0.35
    y2 = y1 - 0.5
    knee = y2 - 0.4
    c_top = knee - 0.2
    on_a = d.mos("nmos", 2.0, 0.13, 1, xc - 3.21, c_top - 2.0, rotated=False)
    ln_a = d.mos("nmos", 2.0, 0.25, 1, xc - 1.29, c_top - 2.0, rotated=False)
    ln_b = d.mos("nmos", 2.0, 0.25, 1, xc + 0.36, c_top - 2.0, rotated=False)
    on_b = d.mos("nmos", 2.0, 0.13, 1, xc + 2.40, c_top - 2.0, rotated=False)

    # cross coupling: each pmos gate bends over to the nmos gate of its side
    for pmos_gate, nmos_gate, y in ((0, ln_a, y1), (1, ln_b, y2)):
        x = lp.gate(pmos_gate)
        xn = nmos_gate.gate(0)
        d.box(GATPOLY, x - 0.065, lp.y, x + 0.065, knee - 0.065)
        d.box(GATPOLY, min(x, xn) - 0.065, knee - 0.065, max(x, xn) + 0.065, knee + 0.065)
        d.box(GATPOLY, xn - 0.125, nmos_gate.y1, xn + 0.125, knee + 0.065)
        d.contact(x, y)
    for pmos, nmos, y in ((op_a, on_a, y2), (op_b, on_b, y1)):
        x = pmos.gate(0)
        d.box(GATPOLY, x - 0.065, nmos.y1, x + 0.065, pmos.y)
        d.contact(x, y)
    for y, x0, x1, column in ((y2, op_a.gate(0), lp.gate(1), lp.strip(0)), (y1, lp.gate(0), op_b.gate(0), lp.strip(2))):
        d.box(METAL1, x0 - 0.155, y - 0.155, x1 + 0.155, y + 0.155)
        d.via1(column, y)
        d.via1(column, lp.y + 0.25)
        d.via1(column, ln_a.y1 - 0.25)
        d.track(column, lp.y + 0.25, ln_a.y1 - 0.25)

    # outputs
    bottom_rows = {}
    for pmos, nmos, i, j, net in ((op_a, on_a, 0, 0, "OUT"), (op_b, on_b, 1, 1, "OUT_N")):
        x = pmos.strip(i)
        d.via1(x, pmos.y + 0.25)
        d.via1(x, nmos.y1 - 0.25)
        bottom_rows[net] = (x, pmos.y + 0.25)

    # drains of the input pair and latch
    c2 = ln_a.y - 0.3
    c1 = c2 - 0.45
    b_top = c1 - 0.35
    pair = d.mos("nmos", 8.0, 0.25, 4, xc - 1.41, b_top - 2.0, rotated=False)
    dummy_a = d.mos("nmos", 2.0, 0.25, 1, xc - 2.76, b_top - 2.0, rotated=False)
    dummy_b = d.mos("nmos", 2.0, 0.25, 1, xc + 1.83, b_top - 2.0, rotated=False)
    drain_bl = rst_a.strip(0)
    d.via1(drain_bl, rst_a.y + 0.25)
    d.via1(drain_bl, c1)
    d.track(drain_bl, rst_a.y + 0.25, c1)
    d.box(METAL1, drain_bl - 0.145, c1 - 0.08, pair.strip(4) + 0.08, c1 + 0.08)
    for device, i in ((ln_a, 0), (pair, 0), (pair, 4)):
        d.box(METAL1, device.strip(i) - 0.08, c1, device.strip(i) + 0.08, device.y if device is ln_a else device.y1)
    drain_blb = rst_b.strip(2)
    d.via1(drain_blb, rst_b.y + 0.25)
    d.via1(drain_blb, c2)
    d.track(drain_blb, rst_b.y + 0.25, c2)
    d.box(METAL1, ln_b.strip(1) - 0.08, c2, ln_b.strip(1) + 0.08, ln_b.y)
    d.box(METAL1, pair.strip(2) - 0.145, c2 - 0.08, drain_blb, c2 + 0.08)
    d.via1(pair.strip(2), c2)
    d.via1(pair.strip(2), pair.y1 - 0.3)
    d.track(pair.strip(2), c2, pair.y1 - 0.3)

    # output nmos sources reach the dummies, which tie gate, source and drain to VSS
    for on, i, dummy in ((on_a, 1, dummy_a), (on_b, 0, dummy_b)):
        x = on.strip(i)
        xs = (dummy.strip(0), dummy.strip(1))
        near = min(xs, key=lambda v: abs(v - x))
        d.box(METAL1, min(x, near) - 0.08, dummy.y1 - 0.1, max(x, near) + 0.08, on.y)
        d.gate_at(dummy, 0, dummy.y - 0.35)
        d.box(METAL1, xs[0] - 0.08, dummy.y + 0.01, xs[1] + 0.08, dummy.y - 0.6)

    # input pair gates, tail
    b1 = pair.y - 0.35
    b2 = b1 - 0.5
    for gates, y, x_feed in (((1, 2), b1, xc + 1.5), ((0, 3), b2, xc - 1.5)):
        xs = [pair.gate(j) for j in gates]
        for x in xs:
            d.box(GATPOLY, x - 0.125, y, x + 0.125, pair.y)
        d.box(GATPOLY, xs[0] - 0.125, y - 0.15, xs[1] + 0.125, y + 0.15)
        d.contact(xc, y)
        d.box(METAL1, min(xc, x_feed) - 0.145, y - 0.145, max(xc, x_feed) + 0.145, y + 0.145)
        d.via1(x_feed, y)
        d.track(x_feed, feed, y)
    tail_gate = b2 - 0.5
    tail = d.mos("nmos", 4.0, 0.13, 4, xc - 1.17, tail_gate - 0.35 - 1.0, rotated=False)
    for i in (1, 3):
        x = pair.strip(i)
        d.via1(x, pair.y + 0.3)
        d.via1(x, tail.y + 0.5, half_width=0.105)
        d.track(x, pair.y + 0.3, tail.y + 0.5)
    d.box(METAL2, pair.strip(1), pair.y + 0.2, pair.strip(3), pair.y + 0.4)
    xs = [d.gate_at(tail, j, tail_gate) for j in range(4)]
    d.box(GATPOLY, xs[0], tail_gate - 0.065, xs[-1], tail_gate + 0.065)
    d.box(METAL1, xs[0] - 0.155, tail_gate - 0.145, xc + 1.5 + 0.145, tail_gate + 0.145)
    d.stack(xc + 1.5, tail_gate, (METAL1, METAL2, METAL3))
    d.line(tail_gate, 0, width)
    d.via2(xc + 2.55, sae)
    d.via2(xc + 2.55, tail_gate)
    d.track(xc + 2.55, sae, tail_gate)

    # VSS rail and well ties
    vss = tail.y - 0.55
    d.tap(0.3, width - 0.3, vss, substrate=True)
    for i in (0, 2, 4):
        d.up(tail, i, vss)
    for dummy in (dummy_a, dummy_b):
        d.box(METAL1, dummy.strip(0) - 0.08, vss, dummy.strip(1) + 0.08, dummy.y - 0.6)
    bottom = vss - 0.4
    for net, (x, y) in bottom_rows.items():
        d.track(x, bottom + 0.145, y)
        d.label(METAL2, net, x, bottom + 0.1)
    return {"well": lp.y - 0.31, "vss": vss, "bottom": bottom}


def main():
    os.makedirs(BUILD, exist_ok=True)
    sizes = set()
    drawing, bottom = column_slice(sizes)
    cells = device_cells(sizes, os.path.join(BUILD, "devices.gds"))
    drawing.place(cells)
    for polygon in drawing.cell.polygons:
        polygon.translate(0, -bottom)
    for reference in drawing.cell.references:
        reference.origin = (reference.origin[0], reference.origin[1] - bottom)
    for label in drawing.cell.labels:
        label.origin = (label.origin[0], label.origin[1] - bottom)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    library.write_gds(os.path.join(BUILD, "column_slice.gds"))


if __name__ == "__main__":
    main()
