"""Linearity of the model over mismatch draws of the array, every code, before and after the production trim.

python3 benches/model_inl.py                          under signoff (its corner)
python3 benches/model_inl.py --standalone             stand-alone at tt
python3 benches/model_inl.py --standalone --offsets   the same with LSBN and the bridge offset
--curves FILE writes the envelope of DNL and INL over the draws, for benches/plot_model_inl.py.
"""

import argparse
import math
import pathlib
import re
import subprocess

import numpy as np

import bench
import measure

DRAWS = 200
SEED = 1
MIM_MISMATCH = 0.0047   # relative sigma x 1 um / sqrt(W_eff L_eff), the kit's tt_mm figure for cap_mim_m3_1
MIM_EDGE = 0.15         # um added to each drawn side, as the kit's mismatch model does
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SIDES = ("P", "N")
IMAGE = bench.ROOT / "build" / "model" / "hebsplit_model.vvp"
SEQUENCE = measure.TRIM_SEQUENCE

# the review's offsets: (label, LSBN total scale, bridge shift in its own sigmas)
OFFSETS = [("as drawn", 1.0, 0.0), ("LSBN -1%", 0.99, 0.0), ("LSBN -0.5%", 0.995, 0.0),
           ("LSBN +0.5%", 1.005, 0.0), ("LSBN +1%", 1.01, 0.0), ("bridge +3 sigma", 1.0, 3.0),
           ("bridge -3 sigma", 1.0, -3.0)]


# THE DRAWN ARRAY

def mim_sigma(width, length):
    """Relative sigma of one cap_mim_m3_1 of this drawn size, in um."""
    return MIM_MISMATCH / math.sqrt((width + MIM_EDGE) * (length + MIM_EDGE))


class Array:
    """Every MIM of cdac_array by the group it serves, and the wiring on each LSB-side node.

    A MIM with a plate on TOP is an MSB unit or the bridge; one with a plate on LSBN is the
    bridge, an LSB-bank unit, a trim unit or the dummy. MIMs of the dummy ring, on neither node,
    are left out.
    """

    def __init__(self, netlist):
        self.sizes, self.groups = [], []
        wires = bench.array_wiring(netlist)
        inside = False
        for line in open(netlist):
            words = line.split()
            if words[:2] == [".subckt", "cdac_array"]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                inside = False
            elif inside and len(words) >= 4 and words[0][0] in "Xx" and words[3].lower() == MIM_MODEL:
                self._add_mim(words)
        self.sizes = np.array(self.sizes, dtype=float)
        self.sigma = np.array([mim_sigma(width, length) for width, length in self.sizes])

        self.wires = wires
        self.lsbn_wiring = {side: bench.net_wiring(wires, f"LSBN_{side}") for side in SIDES}
        self._index()

    def wire(self, first, second):
        return self.wires.get(frozenset((first, second)), 0.0)

    def _add_mim(self, words):
        sizes = dict(re.findall(r"(\w+)=(\S+)", " ".join(words[4:]).lower()))
        if float(sizes.get("m", 1)) != 1 or float(sizes.get("mult", 1)) != 1:
            raise bench.BenchError(f"{words[0]}: a MIM with a multiplier shares one draw among its copies")
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError) as error:
            raise bench.BenchError(f"{words[0]}: no drawn size") from error
        nets = {net.upper() for net in words[1:3]}
        group = None
        for side in SIDES:
            top, lsbn = f"TOP_{side}", f"LSBN_{side}"
            if nets == {top, lsbn}:
                group = ("bridge", side, 0)
                break
            plate = top if top in nets else lsbn if lsbn in nets else None
            if plate is None:
                continue
            other = "".join(nets - {plate})
            bit = re.fullmatch(r"(MSB|LSB|TRIM)_" + side + r"\[(\d+)\]", other)
            if plate == top and bit and bit.group(1) == "MSB":
                group = ("msb", side, int(bit.group(2)))
            elif plate == lsbn and bit and bit.group(1) != "MSB":
                group = (bit.group(1).lower(), side, int(bit.group(2)))
            elif plate == lsbn and other:
                group = ("dummy", side, 0)
            else:
                raise bench.BenchError(f"{words[0]}: a MIM on {plate} that is no unit, bridge or dummy")
            break
        if group:
            self.groups.append(group)
            self.sizes.append((width, length))

    def _index(self):
        def members(kind, side, index=None):
            return np.array([number for number, (group, at, bit) in enumerate(self.groups)
                             if group == kind and at == side and (index is None or bit == index)], dtype=int)

        self.msb, self.bridge, self.lsb, self.trim, self.lsbn = {}, {}, {}, {}, {}
        for side in SIDES:
            self.msb[side] = np.concatenate([members("msb", side, unit) for unit in range(31)])
            self.bridge[side] = members("bridge", side)
            self.lsb[side] = [members("lsb", side, bit) for bit in range(5)]
            self.trim[side] = [members("trim", side, bit) for bit in range(6)]
            self.lsbn[side] = np.array([number for number, (group, at, _) in enumerate(self.groups)
                                        if at == side and group != "msb"], dtype=int)
            counts = ([len(members("msb", side, unit)) for unit in range(31)] == [1] * 31
                      and len(self.bridge[side]) == 2
                      and [len(units) for units in self.lsb[side]] == [1 << bit for bit in range(5)]
                      and [len(units) for units in self.trim[side]] == [1 << bit for bit in range(6)]
                      and len(members("dummy", side)) > 0)
            if not counts:
                raise bench.BenchError(f"side {side}: expected 31 MSB units, 2 bridge units, 2^b units a bank and "
                                       "trim bit, and a dummy, each unit its own MIM")

    def bridge_sigma(self, capacitance, side):
        """Relative sigma of one side's bridge, its units drawn apart."""
        units = self.bridge[side]
        return math.sqrt(np.sum((capacitance[units] * self.sigma[units]) ** 2)) / np.sum(capacitance[units])

    def weights(self, capacitance, lsbn_scale=1.0):
        """Each MSB unit's capacitance and each LSB and trim bit's through the bridge divider, P and N added.

        A group's plate wiring to its own top node counts with its MIMs. The divider is the bridge
        (its two MIMs and LSBN's wiring to its own TOP) against every capacitance on LSBN.
        """
        msb, lsb, trim = np.zeros(31), np.zeros(5), np.zeros(6)
        for side in SIDES:
            top, lsbn = f"TOP_{side}", f"LSBN_{side}"
            bridge = np.sum(capacitance[self.bridge[side]]) + self.wire(lsbn, top)
            total = (np.sum(capacitance[self.lsbn[side]]) + self.lsbn_wiring[side]) * lsbn_scale
            divider = bridge / total
            msb += capacitance[self.msb[side]] + [self.wire(f"MSB_{side}[{unit}]", top) for unit in range(31)]
            lsb += divider * np.array([np.sum(capacitance[units]) + self.wire(f"LSB_{side}[{bit}]", lsbn)
                                       for bit, units in enumerate(self.lsb[side])])
            trim += divider * np.array([np.sum(capacitance[units]) + self.wire(f"TRIM_{side}[{bit}]", lsbn)
                                        for bit, units in enumerate(self.trim[side])])
        return msb, lsb, trim


def mim_capacitances(corner, sizes):
    """Capacitance of one cap_mim_m3_1 of each drawn size at the corner, from an .ac run of the kit's model."""
    sizes = sorted(set(map(tuple, sizes)))
    lines = [f"MIM capacitance of each drawn size at the corner\n.include {corner.header}\n"]
    control = ["ac lin 1 1meg 1meg\n"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vmim{index} plate{index} 0 dc 0 ac 1\n"
                     f"xmim{index} plate{index} 0 {MIM_MODEL} w={width} l={length}\n")
        control.append(f"let mim_c{index} = -imag(i(vmim{index})) / (2 * pi * 1e6)\nprint mim_c{index}\n")
    deck = "".join(lines) + ".control\nset num_threads=1\n" + "".join(control) + "quit\n.endc\n.end\n"
    log = bench.run_deck(corner, "mim", deck)
    found = {int(index): float(value) for index, value in re.findall(r"^mim_c(\d+)\s*=\s*(\S+)", log, re.M)}
    if sorted(found) != list(range(len(sizes))) or not all(0 < value < 1e-11 for value in found.values()):
        raise bench.BenchError("the MIM run did not print a capacitance for every size")
    return {size: found[index] for index, size in enumerate(sizes)}


def nominal_capacitance(array, by_size):
    return np.array([by_size[tuple(size)] for size in array.sizes])


def drawn_capacitance(array, nominal, draw):
    rng = np.random.default_rng([SEED, draw])
    return nominal * (1 + array.sigma * rng.standard_normal(nominal.size))


def drawn_params(params, array, nominal, drawn, lsbn_scale=1.0):
    """The block run's charges, each moved by its drawn capacitance against the nominal one."""
    before = array.weights(nominal)
    after = array.weights(drawn, lsbn_scale)
    found = dict(params)
    for name, count, old, new in zip(("q_msb", "q_lsb", "q_trim"), (31, 5, 6), before, after):
        for index in range(count):
            found[f"{name}{index}"] = params[f"{name}{index}"] * new[index] / old[index]
    return found


# THE MODEL

def read_model_output(path, steps_expected):
    """Steps of a code file and the charge of every code, as the model wrote them."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise bench.BenchError(f"the model wrote no output: {error}") from error
    steps, table, section = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("# period"):
            section = steps
            continue
        if line.startswith("# code"):
            section = table
            continue
        fields = line.split()
        width = 3 if section is steps else 2
        try:
            if section is None or len(fields) != width:
                raise ValueError
            section.append([float(field) for field in fields])
        except ValueError:
            raise bench.BenchError(f"{path}:{number}: unexpected model line: {line}") from None
    steps, table = np.array(steps), np.array(table)
    if len(steps) != steps_expected or len(table) != 1024:
        raise bench.BenchError(f"{path}: {len(steps)} steps and {len(table)} codes, "
                               f"expected {steps_expected} and 1024")
    if not np.array_equal(table[:, 0], np.arange(1024)) or not np.all(np.isfinite(table)) \
            or not np.all(np.isfinite(steps)):
        raise bench.BenchError(f"{path}: the table is out of order or not finite")
    return steps[:, 2], table[:, 1]


def run_model(folder, params_path, lines, name):
    """One model run on a code file of the given lines, with the table of every code after it."""
    if not IMAGE.is_file():
        raise bench.BenchError(f"{IMAGE} is missing: run make model")
    codes = folder / f"{name}_codes.txt"
    codes.write_text("".join(f"{line}\n" for line in lines))
    out = folder / f"{name}_out.txt"
    out.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(IMAGE), f"+params={params_path}", f"+codes={codes}", "+table",
                             f"+out={out}"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise bench.BenchError(f"the model failed on {params_path.name}: {result.stdout[-300:]} {result.stderr[-300:]}")
    steps_expected = sum(1 for line in lines if not str(line).startswith("trim"))
    return read_model_output(out, steps_expected)


# LINEARITY

def endpoint_linearity(table):
    """DNL of each code step and INL of each code, in LSBs of the line through codes 0 and 1023.

    The rows take this endpoint line, so DNL and INL share one LSB and INL is the running sum of
    DNL. It also reads higher than a best-fit line, which the bench prints beside it as inl_fit_lsb.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 3 or not np.all(np.isfinite(table)):
        raise measure.MeasureError("expected a finite table of three codes at least")
    lsb = (table[-1] - table[0]) / (table.size - 1)
    if lsb == 0:
        raise measure.MeasureError("the table has no span")
    dnl = np.diff(table) / lsb - 1
    inl = (table - table[0]) / lsb - np.arange(table.size)
    return dnl, inl


def best_fit_inl(table):
    """INL against the least-squares line, in LSBs of that line."""
    table = np.asarray(table, dtype=float)
    codes = np.arange(table.size)
    slope, offset = np.polyfit(codes, table, 1)
    if slope == 0:
        raise measure.MeasureError("the table has no span")
    return (table - offset) / slope - codes


class Draw:
    """One draw of the array through the model: words, tables and linearity before and after trim."""

    def __init__(self, corner, params):
        folder = corner.folder
        if not all(math.isfinite(value) for value in params.values()):
            raise bench.BenchError("a drawn parameter is not finite")
        path = bench.write_params(corner, params, "draw_params.txt")
        steps, self.raw = run_model(folder, path, SEQUENCE, "raw")
        errors = measure.transition_errors(steps[1:])
        self.words = measure.trim_words(errors)
        self.mean_error = float(np.mean(errors))
        loads = [f"trim {level} {word}" for level, word in enumerate(self.words, 1)]
        steps, self.trimmed = run_model(folder, path, loads + SEQUENCE, "trimmed")
        self.msb_dnl = measure.transition_dnl(steps[1:])
        self.dnl_raw, self.inl_raw = endpoint_linearity(self.raw)
        self.dnl, self.inl = endpoint_linearity(self.trimmed)
        self.inl_fit = best_fit_inl(self.trimmed)


def sweep(corner, params, array, nominal, lsbn_scale=1.0, bridge_sigmas=0.0, draws=DRAWS):
    results = []
    for draw in range(draws):
        drawn = drawn_capacitance(array, nominal, draw)
        for side in SIDES:
            units = array.bridge[side]
            drawn[units] *= 1 + bridge_sigmas * array.bridge_sigma(nominal, side)
        results.append(Draw(corner, drawn_params(params, array, nominal, drawn, lsbn_scale)))
    return results


def figures(results):
    def largest(name):
        return max(abs(measure.worst(getattr(result, name))) for result in results)

    words = np.array([result.words for result in results])
    return {"dnl_lsb": largest("dnl"), "inl_lsb": largest("inl"), "inl_raw_lsb": largest("inl_raw"),
            "dnl_raw_lsb": largest("dnl_raw"), "inl_fit_lsb": largest("inl_fit"),
            "msb_dnl_lsb": largest("msb_dnl"), "saturated_words": int(np.sum((words == 0) | (words == 63))),
            "words_min": int(words.min()), "words_max": int(words.max()),
            "mean_transition_lsb": float(np.mean([result.mean_error for result in results]))}


def write_curves(path, results, corner):
    """Envelope over the draws of DNL and INL before and after trim, code by code."""
    columns = []
    for name in ("dnl_raw", "dnl", "inl_raw", "inl"):
        values = np.array([getattr(result, name) for result in results])
        if name.startswith("dnl"):
            values = np.column_stack((values, np.full(len(results), np.nan)))
        columns += [values.min(axis=0), values.max(axis=0)]
    header = (f"generated by benches/model_inl.py: the model at {corner.name}, {len(results)} mismatch draws\n"
              "code dnl_raw_min dnl_raw_max dnl_min dnl_max inl_raw_min inl_raw_max inl_min inl_max")
    np.savetxt(path, np.column_stack([np.arange(1024)] + columns), fmt="%.6g", header=header)


# BLOCK RUN

def block_run(corner):
    """The model's parameters at the corner, the array as extracted and its MIMs' capacitances."""
    params = bench.characterise(corner, trim=True)
    params.update({key: value for key, value in bench.compression(corner, params).items()
                   if key in ("k_step", "bank_ratio")})
    array = Array(corner.netlist)
    nominal = nominal_capacitance(array, mim_capacitances(corner, array.sizes))
    return params, array, nominal


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standalone", action="store_true")
    parser.add_argument("--offsets", action="store_true")
    parser.add_argument("--curves")
    args = parser.parse_args()
    if args.standalone:
        folder = bench.ROOT / "build" / ("model_inl_offsets" if args.offsets else "model_inl")
        corner = bench.standalone("tt", 0, folder, mismatch=False)
    else:
        corner = bench.Corner()
    params, array, nominal = block_run(corner)

    if args.offsets:
        print(f"{'case':<18} {'dnl_lsb':>8} {'inl_lsb':>8} {'inl_raw_lsb':>12} {'saturated_words':>16} "
              f"{'words_min':>10} {'words_max':>10} {'mean_transition_lsb':>20}")
        for label, scale, shift in OFFSETS:
            found = figures(sweep(corner, params, array, nominal, scale, shift))
            print(f"{label:<18} {found['dnl_lsb']:8.4f} {found['inl_lsb']:8.4f} {found['inl_raw_lsb']:12.4f} "
                  f"{found['saturated_words']:16d} {found['words_min']:10d} {found['words_max']:10d} "
                  f"{found['mean_transition_lsb']:20.4f}", flush=True)
        bench.print_cpu()
        return

    results = sweep(corner, params, array, nominal)
    if args.curves:
        write_curves(args.curves, results, corner)
    for name, value in figures(results).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"unit_sigma_pct = {100 * mim_sigma(*array.sizes[array.msb['P'][0]]):.4f}")
    print(f"bridge_sigma_pct = {100 * array.bridge_sigma(nominal, 'P'):.4f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "model_inl")
