"""Block simulations of the read-fail model at one corner, the fit, and one read of the critical path."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

from model import readfail
from peripherytrim import offset, readback, stimulus, trim
from peripherytrim.stimulus import IDLE, Access

ROOT = stimulus.ROOT
SAMPLES = 5
DELAY_CODES = (15, 13, 10, 5, 4, 0)
PATH_CODES = (13, 4)
DELAY_PERIOD_NS = 2.8
NOISE_BANDWIDTH_HZ = 5e9
READ_PERIOD_NS = 3.0


class BenchError(Exception):
    pass


def run(folder, name, text):
    """One ngspice run in the run folder; returns the log's text and the waves if it wrote any."""
    (folder / f"{name}.sp").write_text(text)
    (folder / "waves.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.DEVNULL)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log) or "timestep too small" in log:
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    waves = folder / "waves.txt"
    if waves.exists():
        kept = folder / f"{name}.txt"
        waves.replace(kept)
        return log, readback.load_waves(kept)
    return log, None


def echoed(log, name):
    match = re.search(rf"(?m)^{name} = (\S+)\s*$", log)
    if not match:
        raise BenchError(f"the run printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise BenchError(f"{name} = {match.group(1)} does not parse") from error
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def crossing(waves, name, level, start, stop):
    edge = readback.crossing_after(waves, name, level, start, stop)
    if edge is None:
        raise BenchError(f"{name} does not cross {level:.3f} V between {start:.3e} and {stop:.3e} s")
    return edge


def waves_lines(saved, stop_ns, cap_ps, method="gear", reltol="1e-4"):
    return ["", f".option method={method} reltol={reltol}", ".control", "save " + " ".join(saved),
            f"tran 2p {stop_ns:.2f}n 0 {cap_ps}p uic", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7", "wrdata waves.txt " + " ".join(saved), ".endc", ".end"]


def mismatch_header(text, seed):
    """The corner's header with the MOS models' mismatch sections and a seed of the model's own."""
    mos = re.compile(r"(?im)^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w+?)(_mismatch)?\s*$")
    if len(mos.findall(text)) != 2:
        raise BenchError("the header must hold the two MOS model sections")
    text = mos.sub(lambda match: f"{match.group(1)}_mismatch", text)
    seed_line = re.compile(r"(?im)^\.option\s+seed\s*=\s*\d+\s*$")
    if len(seed_line.findall(text)) != 1:
        raise BenchError("the header must hold exactly one seed")
    return seed_line.sub(f".option seed={seed}", text)


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}", ""]


# delay line

def delay_deck(header, netlist, vdd):
    body = (ROOT / "benches" / "delay.sp").read_text().split(".control")[0].splitlines()
    kept = [line for line in body[1:] if not line.startswith((".include", ".option", "vwlen", "vtrim"))]
    codes = (DELAY_CODES[0],) + DELAY_CODES
    lines = ["model delay line at codes " + " ".join(map(str, DELAY_CODES))] + includes(header, netlist)
    lines.append(f"vwlen wlen_in 0 pulse(0 {{vdd}} 0.2n 50p 50p 1.55n {DELAY_PERIOD_NS}n)")
    for bit in range(4):
        # the driver inverts, and the code changes in the low phase before each pulse
        points = [(0.0, 1 - (codes[0] >> bit & 1))]
        for pulse in range(1, len(codes)):
            change = 0.2 + pulse * DELAY_PERIOD_NS - 0.6
            points += [(change, points[-1][1]), (change + 0.05, 1 - (codes[pulse] >> bit & 1))]
        text = " ".join(f"{time:.2f}n {{vdd*{level}}}" for time, level in points)
        lines.append(f"vtrim{bit} trim{bit}_b 0 pwl({text})")
    lines += kept
    # the bench carries the run along the slices only; the extracted slices add their own wire
    lines.append(f"XCsae_slices sae 0 cparasitic c={8 * slice_wire(netlist)['SAE'] * 1e15:.2f}f")
    stop = 0.2 + len(codes) * DELAY_PERIOD_NS
    lines += waves_lines(["v(wlen)", "v(sae)", "v(rsel_en)"], stop, cap_ps=20)
    return "\n".join(lines) + "\n"


def delays(waves, vdd):
    """WLEN to SAE at each code, rising edges of pulses 2 on."""
    result = {}
    for index, code in enumerate(DELAY_CODES, start=1):
        start = (0.2 + index * DELAY_PERIOD_NS - 0.1) * 1e-9
        stop = start + 1.7e-9
        enable = crossing(waves, "v(wlen)", vdd / 2, start, stop)
        result[code] = crossing(waves, "v(sae)", vdd / 2, enable, stop) - enable
    return result


# cell current

def icell_deck(header, netlist, vdd):
    lines = ["model cell read current"] + includes(header, netlist)
    lines += [f"vvddm vddm 0 {vdd}", f"vbl bl 0 {vdd}", f"vblb blb 0 {vdd}", f"vwl wl 0 {vdd}",
              "xcell bl blb wl vddm 0 bitcell", f".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
              ".control", "op", "let icell = -i(vbl)", "echo \"icell = $&icell\"",
              "let high = v(xcell.qb)", "echo \"cell_high = $&high\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# reduced read path: control, decoder, delay line and one real column

FRONT = """\
.subckt model_front CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TRIM0 TRIM1 TRIM2 TRIM3 VDD VDDM VSS
Xcontrol CLK CE WE A0 A1 A2 A3 A4 RA0 RA1 RA2 RA3 WLEN READ ACT DWL DONE RSEL_EN PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WEN WCLK VDD VSS control
Xdecoder RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VDD VSS row_decoder
Xdelay WLEN ACT PRE_N READ TRIM0 TRIM1 TRIM2 TRIM3 DONE SAE RSEL_EN VDD VSS delay_line
Xslice0 BL0 BLB0 BL1 BLB1 PRE_N RESTORE_N RSEL0_N RSEL1_N WSEL0 WSEL1 WDATA0 WDATA_N0 WEN SAE OUT0 OUT_N0 VDD VDDM VSS column_slice
Xio0 D0 WDATA0 WDATA_N0 OUT0 OUT_N0 Q0 WCLK VDD VSS data_io
Xcell_a BL0 BLB0 WL15 VDDM VSS bitcell
Xcell_b BL1 BLB1 WL15 VDDM VSS bitcell
XMsae_n VSS SAE VSS VSS sg13_lv_nmos w=7u l=0.13u ng=7 $ seven amplifier tails
XMsae_p VDD SAE VDD VDD sg13_lv_pmos w=5.6u l=0.13u ng=28 $ seven slices' latch and drain resets
XMpre VDD PRE_N VDD VDD sg13_lv_pmos w=12.6u l=0.13u ng=42 $ seven slices' bitline precharge and equalisers
XMpre_sa VDD PRE_N VDD VDD sg13_lv_pmos w=4.2u l=0.13u ng=21 $ seven slices' input precharge and equaliser
XMrestore VDD RESTORE_N VDD VDD sg13_lv_pmos w=25.2u l=0.13u ng=28 $ seven slices' bitline restore
XMrsel0 VDDM RSEL0_N VDDM VDDM sg13_lv_pmos w=14u l=0.13u ng=7 $ seven slices' column 0 mux
XMrsel1 VDDM RSEL1_N VDDM VDDM sg13_lv_pmos w=14u l=0.13u ng=7 $ seven slices' column 1 mux
XMwsel0 VSS WSEL0 VSS VSS sg13_lv_nmos w=21u l=0.13u ng=7 $ seven slices' column 0 write mux
XMwsel1 VSS WSEL1 VSS VSS sg13_lv_nmos w=21u l=0.13u ng=7 $ seven slices' column 1 write mux
XMwen_n VSS WEN VSS VSS sg13_lv_nmos w=42u l=0.13u ng=14 $ seven write drivers
XMwen_p VDD WEN VDD VDD sg13_lv_pmos w=7u l=0.13u ng=7 $ seven write drivers' idle pull-ups
XMdrain_bl1 BL1 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XMdrain_blb1 BLB1 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.25u $ 15 access drains
XCbl0 BL0 VSS cparasitic c=5.12f
XCblb0 BLB0 VSS cparasitic c=5.12f
XCbl1 BL1 VSS cparasitic c=5.12f
XCblb1 BLB1 VSS cparasitic c=5.12f
""" + "".join(f"Xcell{row} BL0 BLB0 WL{row} VDDM VSS bitcell\n"
              f"XMwl{row} VSS WL{row} VSS VSS sg13_lv_nmos w=4.5u l=0.25u $ 30 access gates\n"
              f"XCwl{row} WL{row} VSS cparasitic c=7.68f\n" for row in range(15)) + (
    "XMwl15 VSS WL15 VSS VSS sg13_lv_nmos w=4.2u l=0.25u $ 28 access gates\n"
    "XCwl15 WL15 VSS cparasitic c=7.68f\n")
for bit in range(1, 8):
    FRONT += (f"XMclk_n{bit} clk_b{bit} WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ data register clock\n"
              f"XMclk_p{bit} clk_b{bit} WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ data register clock\n"
              f"XMclk_bn{bit} clk_c{bit} clk_b{bit} VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ its second inverter\n"
              f"XMclk_bp{bit} clk_c{bit} clk_b{bit} VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ its second inverter\n")
CONTROL_LINES = ("PRE_N", "RESTORE_N", "RSEL0_N", "RSEL1_N", "WSEL0", "WSEL1", "WEN", "SAE")


def slice_wire(netlist):
    """Capacitance on each control line inside one column slice, read from the netlist.

    The extracted slice carries its wire as capacitors; a schematic slice has none, and the
    control lines then carry only the 7.7 fF run along the eight slices."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+column_slice\b.*?^\.ends", text)
    if not match:
        raise BenchError("the netlist holds no column_slice")
    total = dict.fromkeys(CONTROL_LINES, 0.0)
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C"):
            try:
                value = float(fields[3])
            except ValueError as error:
                raise BenchError(f"capacitor line {line!r} does not parse") from error
            for net in fields[1:3]:
                if net.upper() in total:
                    total[net.upper()] += value
    return total


def front_subckt(netlist):
    wire = slice_wire(netlist)
    lines = [FRONT]
    for net in CONTROL_LINES:
        capacitance = 7.7e-15 + 7 * wire[net]
        lines.append(f"XC{net.lower()} {net} VSS cparasitic c={capacitance * 1e15:.2f}f")
    return "".join(line if line.endswith("\n") else line + "\n" for line in lines) + ".ends model_front\n"


def path_deck(header, netlist, vdd):
    """An idle cycle and a read of a 1 and of a 0 at two codes, cells and Q set at the start.

    The supplies start at full voltage with every other node at 0 V, so that the two cells and
    the output latch keep the state set for them and no write cycle is needed."""
    first, second = PATH_CODES
    sequence = [IDLE, Access(True, False, trim.ADDRESS, 0, first), Access(True, False, trim.NEIGHBOUR, 0, second)]
    period, stimulus.PERIOD_NS = stimulus.PERIOD_NS, READ_PERIOD_NS
    try:
        lines = ["model read path at two codes"] + includes(header, netlist)
        lines += [stimulus.DRIVER, front_subckt(netlist)]
        lines += stimulus.stimulus_lines(sequence, first, subckt="model_front", ramp=False)
        stop = stimulus.edge_ns(2) + READ_PERIOD_NS - 0.4
    finally:
        stimulus.PERIOD_NS = period
    lines.append(f".ic v(xdut.xcell_a.q)={vdd} v(xdut.xcell_a.qb)=0 v(xdut.xcell_b.q)=0 "
                 f"v(xdut.xcell_b.qb)={vdd} v(xdut.xio0.qb)={vdd} v(xdut.xio0.qi)=0")
    saved = ["v(clk)", "v(q0)", "v(xdut.wlen)", f"v(xdut.wl{trim.ADDRESS >> 1})", "v(xdut.sae)",
             "v(xdut.xslice0.sa_bl)", "v(xdut.xslice0.sa_blb)"]
    lines += waves_lines(saved, stop, cap_ps=20, reltol=trim.RELTOL)
    return "\n".join(lines) + "\n"


def path_fit(waves, vdd, delay):
    """CLK to WLEN, WLEN to the wordline, and the split's slope and lost time from the two reads."""
    reads = []
    for cycle, code, expected in ((1, PATH_CODES[0], 1), (2, PATH_CODES[1], 0)):
        edge = stimulus.edge_ns(cycle) * 1e-9
        stop = edge + (READ_PERIOD_NS - 0.3) * 1e-9
        clock = crossing(waves, "v(clk)", vdd / 2, edge - 0.2e-9, stop)
        enable = crossing(waves, "v(xdut.wlen)", vdd / 2, clock, stop)
        wordline = crossing(waves, f"v(xdut.wl{trim.ADDRESS >> 1})", vdd / 2, enable, stop)
        sense = readback.rising_after(waves, "v(xdut.sae)", vdd / 2, enable, stop)
        if sense is None:
            raise BenchError(f"SAE does not rise in the read at code {code}")
        output = crossing(waves, "v(q0)", vdd / 2, sense, stop)
        split = (readback.value_at(waves, "v(xdut.xslice0.sa_bl)", sense)
                 - readback.value_at(waves, "v(xdut.xslice0.sa_blb)", sense))
        split = split if expected else -split
        if split <= 0:
            raise BenchError(f"the read of a {expected} at code {code} has no split")
        reads.append((enable - clock, wordline - enable, delay[code], split, output - sense))
    clock = sum(read[0] for read in reads) / 2
    wordline = sum(read[1] for read in reads) / 2
    (_, _, slow, high, _), (_, _, fast, low, _) = reads
    slope = (high - low) / (slow - fast)
    lost = sum(read[2] - read[1] - read[3] / slope for read in reads) / 2
    return clock, wordline, slope, lost, [(read[3], read[4]) for read in reads]


# sense amplifier offset and noise

def offset_deck(header, netlist):
    text = (ROOT / "benches" / "offset.sp").read_text()
    lines = text.splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include")]
    return "\n".join([lines[0]] + includes(header, netlist) + body) + "\n"


def offset_of(log):
    try:
        return offset.find_offset(offset.parse_steps(log))
    except offset.OffsetError as error:
        raise BenchError(f"offset search: {error}") from error


def noise_deck(header, netlist, vdd):
    """Input pair of the amplifier with its tail on, drains on the kit's resistors."""
    pair = [line for line in (ROOT / "circuits" / "column_slice.sp").read_text().splitlines()
            if line.startswith(("XMin_", "XMtail"))]
    if len(pair) != 5:
        raise BenchError("the column slice must hold four input devices and a tail")
    lines = ["model input-referred noise of the sense amplifier's input pair"] + includes(header, netlist)
    lines += [f"vvdd vdd 0 {vdd}", f"vcm cm 0 {vdd}", "vin sa_bl cm dc 0 ac 1", "vsae sae 0 {vdd}",
              "vref sa_blb cm 0"]
    lines += [line.replace("VSS", "0").replace("VDD", "vdd").split("$")[0] for line in pair]
    lines += ["XRbl vdd drain_bl 0 rppd w=1u l=2u", "XRblb vdd drain_blb 0 rppd w=1u l=2u",
              ".control", f"noise v(drain_bl, drain_blb) vin dec 20 1meg {NOISE_BANDWIDTH_HZ:g}",
              "setplot noise2", "let sigma = inoise_total", "echo \"noise = $&sigma\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# critical path read

def transistor_read(folder, header, netlist, vdd, code):
    """A read of a 1 and of a 0 at one code on the critical path, cells and Q set at the start.

    The supplies start at full voltage with every other node at 0 V, so that the two cells and
    the output latch keep the state set for them; returns the worse access and the smaller split."""
    sequence = [IDLE, Access(True, False, trim.ADDRESS, 0, code), Access(True, False, trim.NEIGHBOUR, 0)]
    period, stimulus.PERIOD_NS = stimulus.PERIOD_NS, READ_PERIOD_NS
    try:
        stop = stimulus.edge_ns(2) + READ_PERIOD_NS - 0.1
        lines = ["model read of the critical path"] + includes(header, netlist)
        lines += [f".include {ROOT / 'circuits' / 'critical_path.sp'}", "", stimulus.DRIVER]
        lines += stimulus.stimulus_lines(sequence, code, subckt="critical_path", ramp=False)
    finally:
        stimulus.PERIOD_NS = period
    lines.append(f".ic v(xdut.xrow_0.q)={vdd} v(xdut.xrow_0.qb)=0 v(xdut.xrow_1.q)=0 "
                 f"v(xdut.xrow_1.qb)={vdd} v(xdut.xio0.qb)={vdd} v(xdut.xio0.qi)=0")
    lines += waves_lines(trim.SAVED, stop, cap_ps=trim.STEP_CAP_PS, reltol=trim.RELTOL)
    _, waves = run(folder, "read", "\n".join(lines) + "\n")
    accesses, splits = [], []
    for cycle, expected in ((1, 1), (2, 0)):
        edge = stimulus.edge_ns(cycle) * 1e-9
        stop = edge + (READ_PERIOD_NS - 0.2) * 1e-9
        clock = crossing(waves, "v(clk)", vdd / 2, edge - 0.2e-9, stop)
        final = readback.value_at(waves, "v(q0)", stop)
        if (final > 0.8 * vdd) != bool(expected) or 0.2 * vdd < final < 0.8 * vdd:
            raise BenchError(f"the read of a {expected} at code {code} failed")
        accesses.append(crossing(waves, "v(q0)", vdd / 2, clock, stop) - clock)
        sense = readback.rising_after(waves, "v(xdut.sae)", vdd / 2, clock, stop)
        if sense is None:
            raise BenchError(f"SAE does not rise in the read of a {expected} at code {code}")
        splits.append(trim.signed_split(waves, sense, expected))
    return max(accesses), min(splits)


# one condition's block parameters

def condition(folder, tag, header, netlist, vdd, samples):
    def simulate(name, text):
        return run(folder, f"{tag}_{name}", text)

    _, waves_delay = simulate("delay", delay_deck(header, netlist, vdd))
    fixed, starved = readfail.fit_delay(delays(waves_delay, vdd))
    log, _ = simulate("icell", icell_deck(header, netlist, vdd))
    if echoed(log, "cell_high") < 0.8 * vdd:
        raise BenchError("the cell did not hold its 0 in the current run")
    icell = echoed(log, "icell")
    measured = delays(waves_delay, vdd)
    _, waves = simulate("path", path_deck(header, netlist, vdd))
    clock, wordline_delay, slope, lost, sense_points = path_fit(waves, vdd, measured)
    log, _ = simulate("offset", offset_deck(header, netlist))
    systematic = offset_of(log)
    measured = []
    for seed in range(1, samples + 1):
        path = folder / f"{tag}_header_seed{seed}.spice"
        path.write_text(mismatch_header(Path(header).read_text(), seed))
        log, _ = simulate(f"offset_seed{seed}", offset_deck(path, netlist))
        measured.append(offset_of(log))
    noise = None
    if samples:
        log, _ = simulate("noise", noise_deck(header, netlist, vdd))
        noise = echoed(log, "noise")
    return readfail.Condition(
        icell=icell, cbit=icell / slope, lost=lost, fixed=fixed, starved=starved, clock=clock,
        wordline=wordline_delay, sense=readfail.fit_sense(sense_points),
        offset=systematic, offset_samples=tuple(measured), noise=noise)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(trim.environment("SIGNOFF_DIR"))
        header = Path(trim.environment("SIGNOFF_HEADER"))
        netlist = Path(trim.environment("SIGNOFF_NETLIST"))
        vdd = float(trim.environment("SIGNOFF_VDD"))
        temperature = float(trim.environment("SIGNOFF_TEMP"))
        guard = stimulus.guard()
        trim.write_spiceinit(folder)

        corner = condition(folder, "corner", header, netlist, vdd, SAMPLES)
        if vdd == trim.SEARCH_VDD and temperature == trim.SEARCH_TEMP:
            search = corner
        else:
            search_path = folder / "search_header.spice"
            search_path.write_text(trim.search_header(header.read_text()))
            search = condition(folder, "search", search_path, netlist, trim.SEARCH_VDD, 0)
        prediction = readfail.predict(corner, search, guard)
        for name, value in prediction.figures():
            print(f"{name} = {value}")

        access, split = transistor_read(folder, header, netlist, vdd, prediction.production)
        print(f"transistor_access_ns = {access * 1e9:.4f}")
        print(f"transistor_split_mv = {split * 1e3:.2f}")
        print(f"access_error_pct = {readfail.error_pct(prediction.access[prediction.production], access):.3f}")
    except (BenchError, readfail.ModelError, trim.TrimError, readback.WaveformError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
