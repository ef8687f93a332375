"""Access sequences of the macro benches and the ngspice decks that drive them."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD_NS = 3.0
EDGE_NS = 0.05
STROBE_BEFORE_EDGE_NS = 0.2
WORDS = 32
BITS = 8
Q_LOAD_FF = 10
POWER_UP_NS = 0.5
FASTEST_CODE = 0

ROOT = Path(__file__).resolve().parent.parent
GUARD_SOURCE = ROOT / "rtl" / "trim_search_pkg.sv"


@dataclass(frozen=True)
class Access:
    enable: bool
    write: bool
    address: int
    data: int
    code: int | None = None

    @property
    def row(self):
        return self.address >> 1

    @property
    def reads(self):
        return self.enable and not self.write


IDLE = Access(False, False, 0, 0)


def guard():
    text = GUARD_SOURCE.read_text()
    match = re.search(r"localparam\s+int\s+unsigned\s+GUARD\s*=\s*(\d+)\s*;", text)
    if not match:
        raise ValueError(f"no GUARD in {GUARD_SOURCE}")
    return int(match.group(1))


def lowest_production_code():
    """Code 0 plus the guard: the fastest code a part can ship at."""
    code = guard()
    if not 0 <= code <= 15:
        raise ValueError(f"guard {code} leaves no production code")
    return code


def checkerboard_word(address, inverse=False):
    # A0 picks the column inside each pair, so a physical checkerboard is 0x00 or 0xFF a word
    row, column = address >> 1, address & 1
    value = 0xFF if (row + column) % 2 else 0x00
    return value ^ 0xFF if inverse else value


def unique_word(address):
    # odd multiplier mod 256 keeps the even words distinct; the odd word of a pair is the
    # complement, so reading a pair back to back gives every amplifier opposite data
    base = (address >> 1) * 75 + 0x2D
    value = base & 0xFF
    return value ^ 0xFF if address & 1 else value


def macro_sequence():
    """Checkerboard and its inverse written and read on all 32 words."""
    sequence = [IDLE]
    for inverse in (False, True):
        sequence += [Access(True, True, a, checkerboard_word(a, inverse)) for a in range(WORDS)]
        sequence += [Access(True, False, a, 0) for a in range(WORDS)]
    return sequence


def address_sequence(words=WORDS):
    """Data unique to each of the first words, all written before any is read, then read in order.

    An even number of words reads each pair of columns back to back, so every amplifier sees
    opposite data on consecutive reads; the demo runs it on fewer words than the bench."""
    if words < 2 or words > WORDS or words % 2:
        raise ValueError(f"the sequence takes an even number of words from 2 to {WORDS}, not {words}")
    order = [(7 * a + 3) % words for a in range(words)] if words % 7 else list(range(words))
    sequence = [IDLE]
    sequence += [Access(True, True, a, unique_word(a)) for a in order]
    sequence += [Access(True, False, a, 0) for a in range(words)]
    return sequence


def expected_reads(sequence):
    """(cycle, address, expected word) for every read, from the writes before it."""
    memory = {}
    reads = []
    for cycle, access in enumerate(sequence):
        if not access.enable:
            continue
        if access.write:
            memory[access.address] = access.data
        else:
            if access.address not in memory:
                raise ValueError(f"cycle {cycle} reads address {access.address} before any write")
            reads.append((cycle, access.address, memory[access.address]))
    return reads


def edge_ns(cycle):
    """Rising clock edge of a cycle; inputs change half a period earlier."""
    return (cycle + 1) * PERIOD_NS


def pwl(levels, vdd="vdd", lead_ns=PERIOD_NS / 2):
    """PWL points for one input, a level per cycle, changing lead_ns before each edge."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = edge_ns(cycle) - lead_ns
            points.append((start, levels[cycle - 1]))
            points.append((start + EDGE_NS, levels[cycle]))
    text = " ".join(f"{t:.3f}n {{{vdd}*{int(v)}}}" for t, v in points)
    return text


def clock_pwl(cycles):
    points = ["0n 0"]
    for cycle in range(cycles):
        rise = edge_ns(cycle)
        fall = rise + PERIOD_NS / 2
        points.append(f"{rise:.3f}n 0 {rise + EDGE_NS:.3f}n {{vdd}}")
        points.append(f"{fall:.3f}n {{vdd}} {fall + EDGE_NS:.3f}n 0")
    return " ".join(points)


def input_levels(sequence):
    levels = {"CE": [], "WE": []}
    for bit in range(5):
        levels[f"A{bit}"] = []
    for bit in range(BITS):
        levels[f"D{bit}"] = []
    previous = IDLE
    for access in sequence:
        current = access if access.enable else previous
        levels["CE"].append(access.enable)
        levels["WE"].append(access.enable and access.write)
        for bit in range(5):
            levels[f"A{bit}"].append((current.address >> bit) & 1)
        for bit in range(BITS):
            levels[f"D{bit}"].append((current.data >> bit) & 1 if current.write else 0)
        previous = current
    return levels


DRIVER = """\
.subckt bench_driver IN OUT VDD VSS
XMn1 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp1 mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn2 OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u
XMp2 OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends bench_driver
"""


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def trim_levels(sequence, code):
    """Trim pin levels a cycle; an access with a code of its own sets it from its clock edge on."""
    levels = {f"TRIM{bit}": [] for bit in range(4)}
    current = code
    for access in sequence:
        if access.code is not None:
            current = access.code
        for bit, value in enumerate(trim_bits(current)):
            levels[f"TRIM{bit}"].append(value)
    return levels


def stimulus_lines(sequence, code, instance="xdut", subckt="peripherytrim", ramp=True):
    """Sources, bench drivers and the instance of the macro or critical path."""
    sources = {name: pwl(values) for name, values in input_levels(sequence + [IDLE]).items()}
    # the trim register is updated by the clock edge that starts the access, which the
    # previous access has long finished by, so a search step needs no idle cycle
    for name, values in trim_levels(sequence + [IDLE], code).items():
        sources[name] = pwl(values, lead_ns=0)
    return driven_lines(sources, len(sequence) + 1, instance, subckt, ramp)


def driven_lines(sources, cycles, instance="xdut", subckt="peripherytrim", ramp=True):
    """Supplies, the clock, a bench driver on every input from its PWL points, and the instance."""
    # supplies ramp up from zero with every node, because the operating point of 256 cells
    # and the latches does not converge; the state then comes from a real power-up
    ramp = f"pwl(0 0 {POWER_UP_NS}n {{vdd}})" if ramp else "{vdd}"
    lines = [f"vvdd vdd 0 {ramp}", f"vvddm vddm 0 {ramp}", f"vvdrv vdrv 0 {ramp}", ""]
    lines.append(f"vsclk sclk 0 pwl({clock_pwl(cycles)})")
    lines.append("xdclk sclk clk vdrv 0 bench_driver")
    for name, points in sources.items():
        lines.append(f"vs{name.lower()} s{name.lower()} 0 pwl({points})")
        lines.append(f"xd{name.lower()} s{name.lower()} {name.lower()} vdrv 0 bench_driver")
    lines.append("")
    pins = ["clk", "ce", "we"] + [f"a{b}" for b in range(5)] + [f"d{b}" for b in range(BITS)]
    pins += [f"q{b}" for b in range(BITS)] + [f"trim{b}" for b in range(4)] + ["vdd", "vddm", "0"]
    lines.append(f"{instance} " + " ".join(pins) + f" {subckt}")
    for bit in range(BITS):
        lines.append(f"cq{bit} q{bit} 0 {Q_LOAD_FF}f")
    return lines


def transient_lines(saved, stop_ns, reltol, cap_ps, digits, method="gear"):
    """Transient from a power-up, with the saved vectors written for the post script."""
    return [
        "",
        f".option method={method} reltol={reltol}",
        ".control",
        "save " + " ".join(saved),
        f"tran 5p {stop_ns:.1f}n 0 {cap_ps}p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option numdgt={digits}",
        "wrdata waves.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]


CP_ADDRESS = 30
CP_NEIGHBOUR = 31


def cp_sequence():
    """Opposite data read back to back through one amplifier, on row 15 and bit 0."""
    return [
        IDLE,
        Access(True, True, CP_ADDRESS, 0xFF),
        Access(True, True, CP_NEIGHBOUR, 0x00),
        Access(True, False, CP_NEIGHBOUR, 0),
        Access(True, False, CP_ADDRESS, 0),
        Access(True, False, CP_NEIGHBOUR, 0),
    ]


def cp_deck(code):
    """Full macro and critical path side by side on the same drivers."""
    sequence = cp_sequence()
    cycles = len(sequence) + 1
    stop_ns = edge_ns(cycles) + 0.5
    lines = ["peripherytrim critical path against the full array",
             ".include ../circuits/peripherytrim.sp", ".include ../circuits/array.sp",
             ".include ../circuits/critical_path.sp", "", DRIVER]
    lines += stimulus_lines(sequence, code)
    pins = ["clk", "ce", "we"] + [f"a{b}" for b in range(5)] + [f"d{b}" for b in range(BITS)]
    pins += [f"qc{b}" for b in range(BITS)] + [f"trim{b}" for b in range(4)] + ["vdd", "vddm", "0"]
    lines.append("xcp " + " ".join(pins) + " critical_path")
    for bit in range(BITS):
        lines.append(f"cqc{bit} qc{bit} 0 {Q_LOAD_FF}f")
    saved = ["v(clk)", "v(q0)", "v(qc0)", "v(xdut.sae)", "v(xcp.sae)", "v(xdut.wlen)",
             f"v(xdut.wl{CP_ADDRESS >> 1})", "v(xdut.rsel0_n)", "v(xdut.rsel1_n)",
             "v(xdut.bl0)", "v(xdut.blb0)", "v(xdut.bl1)", "v(xdut.blb1)"]
    for instance in ("xdut", "xcp"):
        saved += [f"v({instance}.xslice0.sa_bl)", f"v({instance}.xslice0.sa_blb)"]
    # 3e-4, as in the trim decks, because both netlists share the solver's error
    lines += transient_lines(saved, stop_ns, reltol="3e-4", cap_ps=50, digits=7)
    return "\n".join(lines) + "\n"


def writes_sequence():
    """Two writes and a read with CE held high, on column 0 of bit 0 of the critical path."""
    return [
        IDLE,
        Access(True, True, 0, 0xFF),
        Access(True, True, 2, 0x00),
        Access(True, False, 0, 0),
    ]


def writes_deck(code):
    sequence = writes_sequence()
    stop_ns = edge_ns(len(sequence) + 1) + 0.5
    lines = ["peripherytrim back-to-back writes on the critical path",
             ".include ../circuits/critical_path.sp", "", DRIVER]
    lines += stimulus_lines(sequence, code, subckt="critical_path")
    lines += transient_lines(["v(clk)", "v(q0)", "v(xdut.wlen)"], stop_ns, reltol="3e-4", cap_ps=50, digits=7)
    return "\n".join(lines) + "\n"


def macro_deck(title, sequence, code, cap_ps=100, method="trap"):
    cycles = len(sequence) + 1
    stop_ns = edge_ns(cycles) + 0.5
    wordlines = [f"v(xdut.wl{r})" for r in range(16)]
    outputs = ["v(clk)"] + [f"v(q{b})" for b in range(BITS)]
    saved = outputs + wordlines + ["i(vvdd)", "i(vvddm)"]
    lines = [title, ".include ../circuits/peripherytrim.sp", ".include ../circuits/array.sp", ""]
    lines.append(DRIVER)
    lines += stimulus_lines(sequence, code)
    # reltol 1e-3 halves the run against 1e-4 and moved the access of a short run by 2 %,
    # which the function and energy rows do not hinge on. Reltol 2e-3, a 300 ps step cap or
    # trtol 20 stopped on a timestep too small in the clock driver at some corners, and so did
    # gear with a 100 ps cap at sf during the power-up; the trapezoidal rule at 100 ps ran the
    # whole deck there. Over the whole tt deck it read the same 512 bits as gear and moved the
    # read energy from 2.614 to 2.658 pJ; it is kept out of the trim decks, where it moved the
    # split at some codes by over 10 %
    lines += transient_lines(saved, stop_ns, reltol="1e-3", cap_ps=cap_ps, digits=6, method=method)
    return "\n".join(lines) + "\n"


SUPPLIES = {
    "control": "control",
    "row_decoder": "decoder",
    "delay_line": "delay_line",
    "array": "array",
    "column_slice": "slices",
    "data_io": "data_io",
}


def split_supplies(netlist):
    """The macro's subcircuit with each block on supplies of its own, VDD_NAME and VDDM_NAME."""
    names = sorted(set(SUPPLIES.values()))
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "peripherytrim"]:
            pins = [word for word in words[2:] if word not in ("VDD", "VDDM", "VSS")]
            supplies = [f"VDD_{name}" for name in names if name != "array"] + ["VDDM_array", "VDDM_slices"]
            line = " ".join([".subckt", "peripherytrim_supplies"] + pins + supplies + ["VSS"])
        elif words and words[0].upper().startswith("X") and words[-1] in SUPPLIES:
            group = SUPPLIES[words[-1]]
            words = [f"{word}_{group}" if word in ("VDD", "VDDM") else word for word in words]
            line = " ".join(words)
        elif words[:1] == [".ends"]:
            line = ".ends peripherytrim_supplies"
        lines.append(line)
    return "\n".join(lines) + "\n"


def energy_sequence():
    """Two words written, the complement of the power-up Q read first, then both read back to back.

    The power-up leaves Q high, so the 0x00 word is read first; the measured reads then raise and
    lower every Q.
    """
    return [
        IDLE,
        Access(True, True, CP_ADDRESS, 0xFF),
        Access(True, True, CP_NEIGHBOUR, 0x00),
        Access(True, False, CP_NEIGHBOUR, 0),
        Access(True, False, CP_ADDRESS, 0),
        Access(True, False, CP_NEIGHBOUR, 0),
    ]


def energy_deck(code):
    sequence = energy_sequence()
    stop_ns = edge_ns(len(sequence) + 1) + 0.5
    netlist = split_supplies((ROOT / "circuits" / "peripherytrim.sp").read_text())
    lines = ["peripherytrim read energy by block", ".include ../circuits/array.sp", "", netlist, DRIVER]
    body = stimulus_lines(sequence, code)
    instance = body.index(next(line for line in body if line.startswith("xdut ")))
    names = sorted(set(SUPPLIES.values()))
    supplies = [f"vdd_{name}" for name in names if name != "array"] + ["vddm_array", "vddm_slices"]
    pins = body[instance].split()[1:-4]
    body[instance] = "xdut " + " ".join(pins + supplies + ["0"]) + " peripherytrim_supplies"
    ramp = f"pwl(0 0 {POWER_UP_NS}n {{vdd}})"
    body[instance:instance] = [f"v{supply} {supply} 0 {ramp}" for supply in supplies]
    lines += body
    saved = ["v(clk)"] + [f"v(q{bit})" for bit in range(BITS)] + [f"i(v{supply})" for supply in supplies]
    lines += transient_lines(saved, stop_ns, reltol="1e-3", cap_ps=100, digits=6)
    return "\n".join(lines) + "\n"


LEAKAGE_FROM_NS = 14.0
LEAKAGE_TO_NS = 20.0


def leakage_deck(code):
    """Whole macro idle with a checkerboard set in the cells, supplies on from the start."""
    lines = ["peripherytrim leakage bench, array standby current into VDDM",
             ".include ../circuits/peripherytrim.sp", ".include ../circuits/array.sp", "", DRIVER]
    lines += stimulus_lines([IDLE] * 6, code, ramp=False)
    lines.append("")
    lines.append("* checkerboard set in every cell")
    for row in range(16):
        for column in range(16):
            value = (row + column) % 2
            cell = f"xdut.xarray.xcell_{row}_{column}"
            lines.append(f".ic v({cell}.q)={{vdd*{value}}} v({cell}.qb)={{vdd*{1 - value}}}")
    lines += [
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "save i(vvddm)",
        f"tran 10p {LEAKAGE_TO_NS}n 0 100p uic",
        f"meas tran ivddm avg i(vvddm) from={LEAKAGE_FROM_NS}n to={LEAKAGE_TO_NS}n",
        "let array_ua = -ivddm * 1e6",
        "echo \"array_ua = $&array_ua\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# the address deck with the predecoder fault stopped 0.7 ns into the power-up at a 100 ps cap with a
# timestep too small in the clock driver; at 50 ps it ran. With the read ended at the sense point the
# trapezoidal rule rang on the clock driver and stopped at 99 ns at tt, at a 50 ps and at a 20 ps cap;
# gear at 50 ps read all 256 bits there
DECKS = {
    "macro": ("macro bench, checkerboard and inverse on all 32 words", macro_sequence, 100, "trap"),
    "address": ("address bench, data unique to each address", address_sequence, 50, "gear"),
}


def write_decks(folder=ROOT / "benches"):
    code = lowest_production_code()
    for name, (title, sequence, cap_ps, method) in DECKS.items():
        header = f"* generated by python3 -m peripherytrim.stimulus at the lowest production code {code}, do not edit"
        deck = macro_deck(f"peripherytrim {title}", sequence(), code, cap_ps, method)
        first, rest = deck.split("\n", 1)
        (Path(folder) / f"{name}.sp").write_text(first + "\n" + header + "\n" + rest)
    first, rest = cp_deck(code).split("\n", 1)
    (Path(folder) / "cp.sp").write_text(first + "\n" + header.replace("at the lowest", "with the trim at the lowest") + "\n" + rest)
    first, rest = writes_deck(FASTEST_CODE).split("\n", 1)
    note = f"* generated by python3 -m peripherytrim.stimulus with the trim at the fastest code {FASTEST_CODE}, do not edit"
    (Path(folder) / "writes.sp").write_text(first + "\n" + note + "\n" + rest)
    first, rest = energy_deck(code).split("\n", 1)
    (Path(folder) / "energy.sp").write_text(first + "\n" + header.replace("at the lowest", "with the trim at the lowest") + "\n" + rest)
    first, rest = leakage_deck(code).split("\n", 1)
    (Path(folder) / "leakage.sp").write_text(first + "\n" + header.replace("at the lowest", "with the trim at the lowest") + "\n" + rest)


def write_demo(words, path):
    """The demo deck at the lowest production code, with includes from its own folder."""
    code = lowest_production_code()
    deck = macro_deck(f"peripherytrim demo, {words} words written and read", address_sequence(words), code, 50, "gear")
    circuits = Path(os.path.relpath(ROOT / "circuits", Path(path).resolve().parent))
    deck = deck.replace(".include ../circuits/", f".include {circuits.as_posix()}/")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(deck)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--demo", type=int, metavar="WORDS", help="write only the demo deck, for this many words")
    parser.add_argument("--out", default=str(ROOT / "build" / "demo" / "demo.sp"), help="the demo deck's path")
    arguments = parser.parse_args(argv)
    if arguments.demo is None:
        write_decks()
        return 0
    try:
        write_demo(arguments.demo, arguments.out)
    except ValueError as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
