"""Decks around the whole macro, written and run by the command benches (cancel, model_match, trim)."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

import launch_delays
import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 50e-9
EDGE = 200e-12
CLOCK_RISE = 25e-9            # first rising edge; codes change at the falling edges
RESET_PERIODS = 2
TONE_BIN = 5
WINDOW = 128
TONE = TONE_BIN / (WINDOW * PERIOD)
REFERENCES = {"vrefp": 1.25, "vcm": 0.9, "vrefn": 0.55}
MACRO_DECK = ROOT / "benches" / "macro.sp"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PROJECT_LEVELS = ["spice/plate_drivers.spice", "spice/logic.spice", "spice/cdac.spice", "spice/tia.spice",
                  "spice/hebsplit.spice"]


class BenchError(RuntimeError):
    pass


# CORNER AND FOLDER

class Corner:
    """What signoff hands a command bench, or a stand-alone corner for the make targets."""

    def __init__(self, folder=None, header=None, netlist=None, vdd=None, seed=None, name=None):
        env = os.environ
        self.folder = pathlib.Path(folder or env.get("SIGNOFF_DIR") or ".").resolve()
        self.header = header or env.get("SIGNOFF_HEADER")
        self.netlist = netlist or env.get("SIGNOFF_NETLIST")
        self.vdd = float(vdd or env.get("SIGNOFF_VDD") or 1.8)
        self.seed = seed if seed is not None else env.get("SIGNOFF_SEED", "")
        self.name = name or env.get("SIGNOFF_CORNER", "tt")
        if not self.header or not pathlib.Path(self.header).is_file():
            raise BenchError(f"no corner header: {self.header}")
        if not self.netlist or not pathlib.Path(self.netlist).is_file():
            raise BenchError(f"no cell netlist: {self.netlist}")
        self.header = str(pathlib.Path(self.header).resolve())
        self.netlist = str(pathlib.Path(self.netlist).resolve())
        self.folder.mkdir(parents=True, exist_ok=True)


DRAWN = {"cdac_array"}


def standalone(corner, seed, folder, mismatch=True):
    """Header and leaf netlists for a run outside signoff (make trim), with mismatch or without."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    section = f"{corner}_mm" if mismatch else corner
    if corner not in ("tt", "ss", "ff"):
        raise BenchError(f"no such corner: {corner}")
    vdd, temp = {"tt": (1.8, 27), "ss": (1.62, -40), "ff": (1.98, 85)}[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(f"* {corner}, mismatch seed {seed}\n"
                      f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {section}\n"
                      f".option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n.option reltol=1e-4\n")
    netlist = folder / "cells.spice"
    leaves = ["ota", "cmfb", "refsw3", "cdac_array", "lsbrst", "fbsw"]
    text = []
    for leaf in leaves:
        # the drawn array is simulated as extracted, as signoff simulates it
        path = ROOT / "build" / ("extracted" if leaf in DRAWN else "netlist") / f"{leaf}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make netlist and make layout")
        text.append(path.read_text())
    netlist.write_text("\n".join(text))
    startup_file(folder)
    return Corner(folder=folder, header=str(header), netlist=str(netlist), vdd=vdd, seed=str(seed), name=corner)


# Without ngbehavior=hsa the SKY130 decks simulate another circuit (the ss loop settled in a false
# state at 35 dB), so a run outside signoff reads the same start-up file as signoff's own runs.
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def startup_file(folder):
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return folder / ".spiceinit"


# STIMULUS

def macro_section(name):
    """The lines of one section of the macro testbench, from its capitalised label to a blank line."""
    lines = MACRO_DECK.read_text().splitlines()
    if f"* {name}" not in lines:
        raise BenchError(f"{MACRO_DECK.name} has no section {name}")
    section = []
    for line in lines[lines.index(f"* {name}") + 1:]:
        if not line.strip():
            break
        if not line.startswith("*"):
            section.append(line + "\n")
    return "".join(section)


def clock_source():
    return macro_section("CLOCK")


def edge_time(period_index):
    """50% point of the bench clock's rising edge that registers code `period_index`."""
    return CLOCK_RISE + period_index * PERIOD + EDGE / 2


def pwl(times_values):
    points = " ".join(f"{time:.6e} {value}" for time, value in times_values)
    return f"pwl({points})"


def bus_sources(name, width, values, vdd, start_period=0):
    """PWL sources for a bus whose value changes at the falling clock edge before each period.

    A bus of width 0 is a single pin named as the bus.
    """
    lines = []
    for bit in range(max(width, 1)):
        level = [(value >> bit) & 1 for value in values]
        points = [(0.0, level[0] * vdd)]
        for index in range(1, len(level)):
            if level[index] != level[index - 1]:
                change = (start_period + index) * PERIOD
                points.append((change, level[index - 1] * vdd))
                points.append((change + EDGE, level[index] * vdd))
        pin = f"{name}{bit}" if width else name
        lines.append(f"v{pin} {pin} 0 {pwl(points)}\n")
    return "".join(lines)


def supplies():
    return macro_section("SUPPLIES") + macro_section("REFERENCES THROUGH 20 OHM")


def mixer_impedance():
    """The mixer's source per side, R and C to VCM, as the macro testbench defines it."""
    found = dict(re.findall(r"^([rc]mixp) inp vcm (\S+)$", macro_section("MIXER"), re.M))
    if set(found) != {"rmixp", "cmixp"}:
        raise BenchError(f"no mixer source in {MACRO_DECK.name}")
    return spice_value(found["rmixp"]), spice_value(found["cmixp"])


def mixer_load():
    return "".join(line + "\n" for line in macro_section("MIXER").splitlines() if line.startswith(("rmix", "cmix")))


def includes(corner, levels=PROJECT_LEVELS, image=None):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {corner.header}\n", f".include {corner.netlist}\n",
             f".include {KIT_CELLS.replace('$PDK_ROOT', pdk)}\n"]
    for level in levels:
        path = ROOT / level
        if "$ROOT" in path.read_text():
            path = cosim_copy(corner, path, image)
        lines.append(f".include {path}\n")
    return "".join(lines)


def cosim_copy(corner, path, image=None):
    """A copy of a level that cosimulates logic, with its .vvp linked into the run folder and the
    corner's launch delays written there.

    ngspice lower-cases the sim_args path, so the link gets a lower-case name of its own.
    image, where given, replaces the logic's own .vvp (a bench shell around the same RTL).
    """
    text = path.read_text()
    for target in set(re.findall(r"\$ROOT/([\w/.-]+\.vvp)", text)):
        built = ROOT / (image or target)
        if not built.is_file():
            raise BenchError(f"{built} is missing: run make cosim")
        link = corner.folder / ("cosim_" + pathlib.Path(target).name.lower())
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(built)
        text = text.replace(f"$ROOT/{target}", link.name)

    # the routed launch delays at this corner, in the run folder
    for target in set(re.findall(r"^\.include \$ROOT/(flow/launch_delays\.txt)$", text, re.M)):
        try:
            delays = launch_delays.corner_file(corner.folder, corner.name, ROOT / target)
        except launch_delays.LaunchError as error:
            raise BenchError(str(error))
        text = text.replace(f"$ROOT/{target}", delays.name)
    copy = corner.folder / path.name
    copy.write_text(text)
    return copy


# RUNNING

def stage(text):
    """A progress line on stderr, which signoff keeps in the bench's log and make follows."""
    print(f"stage: {text}", file=sys.stderr, flush=True)


def run_deck(corner, name, text):
    """Run one ngspice deck in the corner's folder; any error voids the run."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"

    # the simulator's own count of time points, iterations and load time goes into the log
    text = re.sub(r"^quit$", "rusage all\nquit", text, count=1, flags=re.M)
    deck.write_text(text)
    stage(f"{name}: ngspice on {deck}")
    before = cpu_children()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    stage(f"{name}: done in {cpu_children() - before:.0f} CPU s, exit {result.returncode}")
    body = log.read_text(errors="replace")
    fatal = [line for line in body.splitlines()
             if re.search(r"\berror\b|timestep too small|singular matrix|no such vector", line, re.I)
             and "warning" not in line.lower()]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}): "
                         + "; ".join(fatal[:3]))
    return body


# CANCEL CODES

CODE_LOW, CODE_HIGH = 10, 1013   # the tone's codes keep clear of the table's ends


def tone_amplitude(charge_table, low=CODE_LOW, high=CODE_HIGH, margin=0.5):
    """Largest tone current per side whose compensated codes stay within low..high.

    The codes integrate the tone, so their swing is T A / (2 sin(pi f T)) in charge.
    """
    table = np.asarray(charge_table, dtype=float)
    swing = (abs(table[high] - table[low]) / 2) * (1 - margin / (high - low))
    differential = swing * 2 * np.sin(np.pi * TONE * PERIOD) / PERIOD
    return differential / 2


def compensated_codes(charge_table, amplitude, delay, periods, first_period, k_step=0.0,
                      low=CODE_LOW, high=CODE_HIGH):
    """Codes whose charge steps cancel the tone at its bin.

    A step launched at t_n must carry -T i(t_n) (differential), so the delivered charge follows
    the running sum of that, centred in the table. A step of n LSB delivers its charge times
    (1 - k_step n^2), so each code is the one whose step brings the delivered sum nearest to it;
    the rounding of one period is made good in the next. A code outside low..high fails, since
    the search would otherwise clip at the table's ends without a word.
    """
    table = np.asarray(charge_table, dtype=float)
    index = np.arange(periods)
    launch = np.array([edge_time(first_period + n) for n in index]) + delay
    steps = -PERIOD * 2 * amplitude * np.sin(2 * np.pi * TONE * launch)
    running = np.cumsum(steps)
    middle = (table.max() + table.min()) / 2
    target = running - (running.max() + running.min()) / 2 + middle
    lsb = (table[31] - table[0]) / 31
    codes = [int(np.argmin(np.abs(table - target[0])))]
    delivered = table[codes[0]]
    for aim in target[1:]:
        step = table - table[codes[-1]]
        reach = delivered + step * (1 - k_step * (step / lsb) ** 2)
        codes.append(int(np.argmin(np.abs(reach - aim))))
        delivered = reach[codes[-1]]
    codes = np.array(codes, dtype=int)
    if codes.min() < low or codes.max() > high:
        raise BenchError(f"the tone's codes reach {codes.min()} to {codes.max()}, outside {low} to {high}")
    return codes


def full_scale_codes(charge_table, delay, periods, first_period, k_step=0.0, tries=8):
    """The largest tone whose compensated codes stay within CODE_LOW..CODE_HIGH, and its codes.

    Compression and the delay stretch the codes past the swing that tone_amplitude allows for,
    so the amplitude is cut by the overshoot until the codes fit, a fixed number of times at most.
    """
    table = np.asarray(charge_table, dtype=float)
    amplitude = tone_amplitude(table)
    allowed = table[CODE_HIGH] - table[CODE_LOW]
    for _ in range(tries):
        try:
            codes = compensated_codes(table, amplitude, delay, periods, first_period, k_step)
            return amplitude, codes
        except BenchError:
            codes = compensated_codes(table, amplitude, delay, periods, first_period, k_step,
                                      low=0, high=1023)
            used = table[codes.max()] - table[codes.min()]
            amplitude *= min(allowed / used, 1 - 1e-3)
    raise BenchError(f"no tone within codes {CODE_LOW} to {CODE_HIGH} after {tries} cuts")


# MACRO DECKS

MACRO_PINS = ("clk rst_n park trim_mode " + " ".join(f"code{bit}" for bit in range(9, -1, -1)) + " trim_we "
              + " ".join(f"trim_addr{bit}" for bit in range(4, -1, -1)) + " "
              + " ".join(f"trim_data{bit}" for bit in range(5, -1, -1))
              + " inp inn outp outn vrefp vcm vrefn vpwr vss")


def control_sources(corner, periods, codes, trim_writes=(), trim_mode=()):
    """Reset, park, trim mode, code bus and trim port, each through 50 Ohm with 200 ps edges.

    The macro is parked for the first periods; codes[n] and trim_mode[n] are registered at the
    edge of period RESET_PERIODS + n, and trim mode is off where trim_mode ends.
    trim_writes holds (period, address, word) for the write port.
    """
    vdd = corner.vdd
    release = RESET_PERIODS * PERIOD
    text = [f"vrst rst_n 0 {pwl([(0, 0), (release, 0), (release + EDGE, vdd)])}\n", "vpark park 0 0\n"]
    full = [int(codes[0])] * RESET_PERIODS + [int(code) for code in codes]
    full += [full[-1]] * max(0, periods - len(full))
    text.append(bus_sources("code", 10, full, vdd))
    mode = [0] * RESET_PERIODS + [int(bool(value)) for value in trim_mode]
    mode += [0] * max(0, periods - len(mode))
    text.append(bus_sources("trim_mode", 0, mode, vdd))
    enable = [0] * periods
    address = [0] * periods
    data = [0] * periods
    for period, addr, word in trim_writes:
        enable[period] = 1
        address[period] = addr
        data[period] = word
    text.append(bus_sources("trim_we", 0, enable, vdd))
    text.append(bus_sources("trim_addr", 5, address, vdd))
    text.append(bus_sources("trim_data", 6, data, vdd))

    # SOURCE IMPEDANCE
    lines = []
    for line in "".join(text).splitlines():
        name, pin, rest = line.split(" ", 2)
        lines.append(f"{name} {pin}_src {rest}\nr{pin} {pin}_src {pin} 50\n")
    return "".join(lines)


def macro_deck(corner, title, codes, periods, amplitude=0.0, trim_writes=(), control="", image=None,
               trim_mode=()):
    """The macro testbench (benches/macro.sp) with this run's cells, sources and analysis beside it."""
    folder = corner.folder
    (folder / "macro_cells.spice").write_text(includes(corner, image=image))
    (folder / "macro_sources.spice").write_text(
        f"* {title}\n.param tone_amplitude={amplitude:.6e} tone_frequency={TONE:.6e}\n"
        + control_sources(corner, periods, codes, trim_writes, trim_mode))
    control = re.sub(r"^quit$", "rusage all\nquit", control, count=1, flags=re.M)
    (folder / "macro_control.spice").write_text(".control\nset num_threads=1\n" + control + ".endc\n")
    return MACRO_DECK.read_text()


def held_deck(corner, title, codes, periods, control="", trim_writes=()):
    """The logic, drivers and cdac with both top plates held at VCM by the bench."""
    ups = " ".join(f"up{index}" for index in range(42))
    downs = " ".join(f"dn{index}" for index in range(42))
    logic_pins = MACRO_PINS.split(" inp ")[0]
    return (f"Hebsplit charge path into a held virtual ground: {title}\n" + includes(corner)
            + supplies() + clock_source() + control_sources(corner, periods, codes, trim_writes)
            + f"xlogic {logic_pins} {ups} {downs} lsb_rst rf_off cf_rst vpwr vss logic\n"
            + f"xcdac top_p top_n {ups} {downs} lsb_rst vrefp vcm vrefn vpwr vss cdac\n"
            + "vholdp top_p 0 0.9\nvholdn top_n 0 0.9\n"
            + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")


# BLOCK RUN FOR THE MODEL

MEASURED_UNITS = 4


def characterisation_plan(trim=False):
    """Codes (and trim writes) whose steps give the charge of each plate group.

    Returns (codes, writes, steps). steps maps a parameter name to (index of the code whose edge
    makes the step, base parameter or None, sign). Without mismatch every MSB unit is drawn
    alike, so the first MEASURED_UNITS units are stepped up and down, and the rest take their mean.
    """
    # the first two codes fall in the reset synchroniser and the third leaves the park
    codes, writes, steps = [0, 0, 0], [], {}
    for unit in range(MEASURED_UNITS):
        codes.append(32 * (unit + 1))
        steps[f"up{unit}"] = (len(codes) - 1, None, 1)
    for unit in reversed(range(MEASURED_UNITS)):
        codes.append(32 * unit)
        steps[f"down{unit}"] = (len(codes) - 1, None, -1)
    for bit in range(5):
        codes.append(1 << bit)
        steps[f"q_lsb{bit}"] = (len(codes) - 1, None, 1)
        codes.append(0)
    if trim:
        # level 1 with word 1 moved by one trim bit: that bit's charge rides on the first unit
        for bit in range(6):
            word = 32 ^ (1 << bit)
            writes.append((RESET_PERIODS + len(codes) - 1, 1, word))
            codes += [0, 32]
            steps[f"q_trim{bit}"] = (len(codes) - 1, "up0", 1 if word > 32 else -1)
            codes.append(0)
        writes.append((RESET_PERIODS + len(codes) - 1, 1, 32))
    codes += [0]
    return codes, writes, steps


def group_charges(steps, charges):
    """Each group's charge from the steps of the plan: a down step counts negative, and a step
    that rides on another group's (a trim bit on the first unit) has that charge taken off."""
    measured = {name: sign * charges[index] for name, (index, base, sign) in steps.items() if base is None}
    for name, (index, base, sign) in steps.items():
        if base is not None:
            measured[name] = sign * (charges[index] - measured[base])
    return measured


def array_wiring(netlist):
    """The extracted wiring of cdac_array: capacitance in F by its pair of nets (upper case).

    A cdac_array without wiring (the schematic) gives none; a netlist without it is an error.
    """
    wires, inside, found = {}, False, False
    for line in open(netlist):
        words = line.split()
        if words[:2] == [".subckt", "cdac_array"]:
            inside = found = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) >= 4 and words[0][0] in "Cc":
            key = frozenset(word.upper() for word in words[1:3])
            wires[key] = wires.get(key, 0.0) + spice_value(words[3])
    if not found:
        raise BenchError(f"no cdac_array in {netlist}")
    return wires


def net_wiring(wires, net):
    """All of the array's wiring capacitance on one net, in F."""
    return sum(value for key, value in wires.items() if net in key)


def unit_wiring(netlist):
    """Each MSB unit's extracted wiring capacitance into the summing nodes, differential, in F.

    For unit k: its P plate's wiring to TOP_P less that to TOP_N, the same for its N plate, and
    1/32 of the like difference to the LSB-side nodes, which reach the summing node through the
    bridge. The MIM itself is alike in every unit and is not counted. A cdac_array without wiring
    (the schematic) gives zeros; a netlist without cdac_array is an error.
    """
    wires = array_wiring(netlist)

    def wire(a, b):
        return wires.get(frozenset((a, b)), 0.0)

    total = np.zeros(31)
    for unit in range(31):
        for side, other in (("P", "N"), ("N", "P")):
            plate = f"MSB_{side}[{unit}]"
            total[unit] += wire(plate, f"TOP_{side}") - wire(plate, f"TOP_{other}")
            total[unit] += (wire(plate, f"LSBN_{side}") - wire(plate, f"LSBN_{other}")) / 32
    return total


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_value(text):
    """A SPICE number: 3.6e-14, 64f or 1.2p."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)[a-zA-Z]*", text)
    if not match:
        raise BenchError(f"not a number: {text}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2).lower(), 1.0)


def characterise(corner, trim=False):
    """Charges and launch delay of the charge path at this corner, into a held virtual ground."""
    codes, writes, steps = characterisation_plan(trim)
    periods = RESET_PERIODS + len(codes) + 1
    stop = periods * PERIOD
    control = (f"save i(vholdp) i(vholdn)\n{transient(stop)}"
               "wrdata held.txt i(vholdp) i(vholdn)\nquit\n")
    run_deck(corner, "held", held_deck(corner, "block run", codes, periods, control, writes))
    time, columns = measure.read_wrdata(corner.folder / "held.txt", ["p", "n"])
    current = columns["p"] - columns["n"]
    edges = [edge_time(RESET_PERIODS + index) for index in range(len(codes))]
    charges, centroids = measure.step_charges(time, current, edges, PERIOD)
    measured = group_charges(steps, charges)
    up = [measured[f"up{unit}"] for unit in range(MEASURED_UNITS)]
    down = [measured[f"down{unit}"] for unit in range(MEASURED_UNITS)]
    # the units are drawn alike but not wired alike: each takes the measured mean, moved by its
    # extracted wiring to the summing nodes against the mean wiring of the units measured
    mean = float(np.mean(up + down))
    wiring = unit_wiring(corner.netlist)
    swing = REFERENCES["vrefp"] - REFERENCES["vrefn"]
    offset = float(np.mean(wiring[:MEASURED_UNITS]))
    params = {f"q_msb{unit}": mean * (1 + (wiring[unit] - offset) * swing / abs(mean)) for unit in range(31)}
    params.update({f"q_lsb{bit}": measured[f"q_lsb{bit}"] for bit in range(5)})
    for bit in range(6):
        # not stepped: a trim unit is C/8 on the LSB node, so bit b weighs 2^b / 8 of LSB bit 0
        params[f"q_trim{bit}"] = measured.get(f"q_trim{bit}", params["q_lsb0"] * (1 << bit) / 8)
    up_index = [steps[f"up{unit}"][0] for unit in range(MEASURED_UNITS)]
    down_index = [steps[f"down{unit}"][0] for unit in range(MEASURED_UNITS)]
    params["d_ns"] = float(np.mean(centroids[up_index + down_index]) * 1e9)
    params["d_up_ns"] = float(np.mean(centroids[up_index]) * 1e9)
    params["d_down_ns"] = float(np.mean(centroids[down_index]) * 1e9)
    params["unit_spread"] = float((max(up + down) - min(up + down)) / np.mean(up + down))
    # the first unit steps up one period after the park is left, so it shows an unsettled exit
    params["first_unit_err"] = float(up[0] / np.mean(up[1:] + down) - 1)
    return params


# STEP COMPRESSION OF THE TIA

COMPRESSION_CENTRE = 512
COMPRESSION_SIZES = (16, 32, 64, 128)


COMPRESSION_HOLD = 2


def compression_plan():
    """Codes that step up and down by each size around mid-scale, and the index of each step.

    Up from 512 the 16-LSB step is the bank's bit 4, down from it one unit against that bit.
    Each code is held two periods: at ss the loop's tail still holds 0.07% of a step 50 ns after
    its edge, which a one-period window would lose from its area.
    """
    codes = [COMPRESSION_CENTRE] * 3
    for sign in (1, -1):
        for size in COMPRESSION_SIZES:
            codes += [COMPRESSION_CENTRE + sign * size] * COMPRESSION_HOLD
            codes += [COMPRESSION_CENTRE] * COMPRESSION_HOLD
    steps = [index for index in range(3, len(codes)) if codes[index] != codes[index - 1]]
    return codes, steps


def charge_parts(params, codes, word=32):
    """Held-node charge of each code from the MSB units and from the LSB side, all words at `word`."""
    parts = []
    for code in codes:
        level, lsb = divmod(int(code), 32)
        units = sum(params[f"q_msb{unit}"] for unit in range(level))
        bank = sum(params[f"q_lsb{bit}"] for bit in range(5) if lsb >> bit & 1)
        bank += sum(params[f"q_trim{bit}"] for bit in range(6) if word >> bit & 1)
        parts.append((units, bank))
    return np.array(parts)


def compression(corner, params):
    """Steps through the whole macro: each one's output area against its held-node charge.

    Returns k_step and bank_ratio as fitted, and each step's size, its gain with the LSB side's
    ratio taken out, and what the fit leaves of its area.
    """
    codes, steps = compression_plan()
    periods = RESET_PERIODS + len(codes) + 1
    control = (f"save v(outp) v(outn)\n{transient(periods * PERIOD)}"
               "wrdata steps.txt v(outp) v(outn)\nquit\n")
    run_deck(corner, "steps", macro_deck(corner, "step compression", codes, periods, control=control))
    time, columns = measure.read_wrdata(corner.folder / "steps.txt", ["p", "n"])
    edges = [edge_time(RESET_PERIODS + index) for index in steps]
    # Each step away from 512 is paired with the step back, and the half difference of their
    # areas is taken. The offset and the clock's feedthrough are alike in both and drop out; a
    # level read before each edge would carry tens of uV of them into a 100 ns window.
    areas = measure.step_areas(time, columns["p"] - columns["n"], edges, COMPRESSION_HOLD * PERIOD, level=0.0)
    parts = charge_parts(params, codes)
    change = np.array([parts[index] - parts[index - 1] for index in steps])
    areas = (areas[0::2] - areas[1::2]) / 2
    change = (change[0::2] - change[1::2]) / 2
    sizes = np.array([abs(codes[index] - codes[index - 1]) for index in steps[0::2]])
    k_step, bank_ratio, residual = measure.compression_fit(sizes, areas, change[:, 0], change[:, 1])
    gains = areas / (change[:, 0] + bank_ratio * change[:, 1])
    return {"k_step": k_step, "bank_ratio": bank_ratio, "sizes": sizes, "gains": gains, "residual": residual}


def transient(stop):
    """The transient: steps limited by truncation error, not by a fixed maximum.

    KLU and device bypass take a third off a macro transient; they stay out of the .ac decks,
    where they broke the loop measurements. Trap with the trtol of 1 that XSPICE imposes stays,
    because gear moved the block run's LSB charges by 11% and a trtol of 2 by 1.7%.
    """
    return f"option klu bypass=1\ntran 0.5n {stop:.6e} 0 5n\n"


# MODEL

MODEL_KEYS = ([f"q_msb{k}" for k in range(31)] + [f"q_lsb{b}" for b in range(5)]
              + [f"q_trim{b}" for b in range(6)] + ["d_ns"])
TIA_KEYS = ["a0", "wu", "rf", "cf", "csum", "rmix", "cmix"]


def write_params(corner, params, name="model_params.txt"):
    """The model's parameters file. The TIA's go in where the loop run gave them."""
    path = corner.folder / name
    keys = MODEL_KEYS + ["k_step", "bank_ratio"]
    missing = [key for key in keys if key not in params]
    if missing:
        raise BenchError(f"no block run gave {', '.join(missing)}")
    tia = [key for key in TIA_KEYS if key in params]
    if tia and len(tia) != len(TIA_KEYS):
        raise BenchError(f"the loop run gave only {', '.join(tia)}")
    path.write_text("".join(f"{key} = {params[key]:.9e}\n" for key in keys + tia))
    return path


# TIA FOR THE MODEL

def loop_tone(text):
    """The frequency at which the loop deck takes Rf, Cf and the summing node."""
    found = re.findall(r"^\.csparam tone_frequency=(\S+)$", text, re.M)
    if len(found) != 1:
        raise BenchError("the loop deck has no single .csparam tone_frequency line")
    return spice_value(found[0])


LOOP_FIGURES = ("dc_gain_maxload_db", "gbw_dominant_maxload_mhz", "rf_ohm", "cf_pf", "csum_pf")


def tia_params(corner):
    """The amplifier and the summing node at this corner, from the loop run (benches/loop.sp).

    A0 and the dominant pole's gain-bandwidth are the amplifier's into its feedback network with
    the bench's load, as the macro decks load it; Rf, Cf and the node's capacitance are taken at the tone.
    """
    title, body = (ROOT / "benches" / "loop.sp").read_text().split("\n", 1)
    if loop_tone(body) != TONE:
        raise BenchError(f"the loop deck takes the node at {loop_tone(body)} Hz, not at the tone's {TONE} Hz")
    log = run_deck(corner, "loop", f"{title}\n" + includes(corner, levels=[]) + body)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    missing = [name for name in LOOP_FIGURES if name not in printed]
    if missing:
        raise BenchError(f"the loop run printed no {', '.join(missing)}")
    value = {name: float(printed[name]) for name in LOOP_FIGURES}
    rmix, cmix = mixer_impedance()
    return {"a0": 10 ** (value["dc_gain_maxload_db"] / 20), "wu": 2 * np.pi * value["gbw_dominant_maxload_mhz"] * 1e6,
            "rf": value["rf_ohm"], "cf": value["cf_pf"] * 1e-12, "csum": value["csum_pf"] * 1e-12,
            "rmix": rmix, "cmix": cmix}


def model_table(corner, params):
    """Charge of every code, from the real-number model with this corner's block-run parameters."""
    image = ROOT / "build" / "model" / "hebsplit_model.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing: run make model")
    path = write_params(corner, params)
    out = corner.folder / "model_table.txt"
    out.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={path}", "+table", f"+out={out}"],
                            cwd=corner.folder, capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        raise BenchError(f"the model failed: {result.stdout[-300:]} {result.stderr[-300:]}")
    table = {}
    for line in out.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"unexpected model line: {line}")
        table[int(fields[0])] = float(fields[1])
    if sorted(table) != list(range(1024)):
        raise BenchError("the model's table does not hold 1024 codes")
    return np.array([table[code] for code in range(1024)])


# TONE ALONE

def parked_code_sources(code):
    """Static switch inputs for one code, with the logic's decode, for the reference deck."""
    level, lsb = divmod(code, 32)
    up = [index < level for index in range(31)] + [bool(lsb >> bit & 1) for bit in range(5)]
    up += [bool(32 >> bit & 1) for bit in range(6)]
    lines = []
    for index, state in enumerate(up):
        high, low = ("{vdd}", "0") if state else ("0", "{vdd}")
        lines.append(f"vup{index} up{index} 0 {high}\nvdn{index} dn{index} 0 {low}\n")
    return "".join(lines)


def tone_reference(corner, code=512):
    """Output phasor per ampere of differential tone current, from .ac at the tone.

    The replica idles at one code, its switch inputs held by the bench, so the TIA, the array
    and the mixer load are those of the transient.
    """
    ups = " ".join(f"up{index}" for index in range(42))
    downs = " ".join(f"dn{index}" for index in range(42))
    deck = (f"Hebsplit tone alone at the tone frequency\n" + includes(corner, ["spice/cdac.spice", "spice/tia.spice"])
            + supplies() + parked_code_sources(code) + "vlsbrst lsb_rst 0 0\n"
            + f"xcdac inp inn {ups} {downs} lsb_rst vrefp vcm vrefn vpwr vss cdac\n"
            + "xtia inp inn outp outn vcm vss vss vpwr vss tia\n" + macro_section("LOAD")
            + "itonep vcm inp dc 0 ac 0.5 -90\nitonen vcm inn dc 0 ac 0.5 90\n" + mixer_load()
            + ".control\nset num_threads=1\n"
            + f"ac lin 1 {TONE} {TONE}\n"
            + "print vr(outp,outn) vi(outp,outn)\nquit\n.endc\n.end\n")
    log = run_deck(corner, "tone", deck)
    found = dict(re.findall(r"^(vr|vi)\(outp,outn\)\s*=\s*(\S+)", log, re.M))
    if set(found) != {"vr", "vi"}:
        raise BenchError("the tone reference printed no output phasor")
    return complex(float(found["vr"]), float(found["vi"]))


def tone_bin_of_current(amplitude, start):
    """Bin of the differential tone current 2 A sin(w t), in the window's own phase."""
    return 2 * amplitude * np.exp(1j * (2 * np.pi * TONE * start - np.pi / 2))


def output_bin(corner, start, name="out.txt"):
    time, columns = measure.read_wrdata(corner.folder / name, ["p", "n"])
    return measure.tone_bin(time, columns["p"] - columns["n"], start=start, period=PERIOD,
                            periods=WINDOW, bin_index=TONE_BIN)


def model_replica(corner, params, codes, start, name="model"):
    """The replica's output bin at the tone from the model, and the model run's CPU time.

    codes[0] is registered at the edge of period RESET_PERIODS, as in the macro decks.
    """
    image = ROOT / "build" / "model" / "hebsplit_model.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing: run make model")
    path = write_params(corner, params, f"{name}_params.txt")
    code_file = corner.folder / f"{name}_codes.txt"
    code_file.write_text("".join(f"{int(code)}\n" for code in codes))
    steps = corner.folder / f"{name}_steps.txt"
    tone = corner.folder / f"{name}_tone.txt"
    tone.unlink(missing_ok=True)
    before = cpu_children()
    result = subprocess.run(["vvp", "-n", str(image), f"+params={path}", f"+codes={code_file}",
                             f"+period_ns={PERIOD * 1e9}", f"+out={steps}", f"+tone={tone}",
                             f"+first_edge_ns={edge_time(RESET_PERIODS) * 1e9:.6f}",
                             f"+window_start_ns={start * 1e9:.6f}", f"+window_periods={WINDOW}",
                             f"+tone_bin={TONE_BIN}"],
                            cwd=corner.folder, capture_output=True, text=True)
    cpu = cpu_children() - before
    if result.returncode != 0 or not tone.is_file():
        raise BenchError(f"the model failed: {result.stdout[-300:]} {result.stderr[-300:]}")
    found = dict(re.findall(r"^(\w+) = (\S+)$", tone.read_text(), re.M))
    if not {"output_re", "output_im"} <= set(found):
        raise BenchError(f"the model wrote no output at the tone into {tone.name}")
    return complex(float(found["output_re"]), float(found["output_im"])), cpu


def cpu_children():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def print_cpu():
    """CPU time of every simulator and model run this bench started."""
    print(f"cpu_s = {cpu_children():.1f}")


def command(main, name):
    """Run a command bench; a failed simulation or measurement exits non-zero, as signoff needs."""
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
