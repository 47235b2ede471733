"""One MSB unit against 32 LSBs, and the clock-to-charge delay, into a held virtual ground."""

import bench


def wiring(netlist, net):
    """Capacitance of the extracted wiring on one net of cdac_array: its C elements, in F."""
    total, inside = 0.0, False
    for line in open(netlist):
        words = line.split()
        if words[:2] == [".subckt", "cdac_array"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return total
        elif inside and words and words[0][0] in "Cc" and net in words[1:3]:
            total += bench.spice_value(words[3])
    raise bench.BenchError(f"no cdac_array in {netlist}")


def main():
    corner = bench.Corner()
    params = bench.characterise(corner, trim=True)
    lsb = sum(params[f"q_lsb{bit}"] for bit in range(5)) / 31
    trim = sum(params[f"q_trim{bit}"] for bit in range(6)) / 63

    print(f"q_lsb_fc = {lsb * 1e15:.5f}")
    print(f"unit_spread_pct = {100 * params['unit_spread']:.4f}")
    print(f"first_unit_err_pct = {100 * params['first_unit_err']:.4f}")
    print(f"trim_step_lsb = {trim / lsb:.5f}")
    print(f"d_ns = {params['d_ns']:.4f}")
    print(f"d_up_ns = {params['d_up_ns']:.4f}")
    print(f"d_down_ns = {params['d_down_ns']:.4f}")
    print(f"ratio_err_pct = {100 * (params['q_msb0'] / (32 * lsb) - 1):.4f}")
    for side in "PN":
        print(f"lsbn_{side.lower()}_wiring_ff = {1e15 * wiring(corner.netlist, 'LSBN_' + side):.2f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "array")
