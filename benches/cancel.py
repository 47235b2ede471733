"""Tone-bin cancellation of the whole macro with codes pre-compensated by the model."""


import bench
import measure

# The reset synchroniser and the exit from park fill the first 3 periods. From 4 on, the tone bin
# of a 16-period tt run moved by less than -110 dB of the tone as its window slid a period at a time.
WARMUP = 4


def main():
    corner = bench.Corner()
    params = bench.characterise(corner)
    params.update({key: value for key, value in bench.compression(corner, params).items()
                   if key in ("k_step", "bank_ratio")})
    table = bench.model_table(corner, params)
    periods = WARMUP + bench.WINDOW + 1
    amplitude, codes = bench.full_scale_codes(table, params["d_ns"] * 1e-9, periods,
                                              first_period=bench.RESET_PERIODS, k_step=params["k_step"])
    start = (bench.RESET_PERIODS + WARMUP) * bench.PERIOD
    total = bench.RESET_PERIODS + periods
    control = (f"save v(outp) v(outn)\n{bench.transient(total * bench.PERIOD)}"
               "wrdata out.txt v(outp) v(outn)\nquit\n")
    bench.run_deck(corner, "replica", bench.macro_deck(corner, "tone and replica", codes, total,
                                                      amplitude, control=control))
    together = bench.output_bin(corner, start)
    reference = 1j * bench.tone_reference(corner)
    alone = reference * bench.tone_bin_of_current(amplitude, start)
    # the same window on a grid 2 ns later must give the same depth
    shifted = measure.cancellation_db(reference * bench.tone_bin_of_current(amplitude, start + 2e-9),
                                      bench.output_bin(corner, start + 2e-9))

    # IN-BAND RESIDUAL AND IMAGES
    # every other bin up to 10 MHz, and the replica's images at the clock rate less and plus the tone
    time, columns = measure.read_wrdata(corner.folder / "out.txt", ["p", "n"])
    output = columns["p"] - columns["n"]
    def level(index):
        return measure.tone_bin(time, output, start=start, period=bench.PERIOD, periods=bench.WINDOW,
                                bin_index=index)
    inband = [level(index) for index in range(1, bench.WINDOW // 2) if index != bench.TONE_BIN]
    images = [level(bench.WINDOW - bench.TONE_BIN), level(bench.WINDOW + bench.TONE_BIN)]

    # the datasheet's spectrum reads the window and both tone bins back
    figures = {"window_start_s": start, "window_periods": bench.WINDOW, "tone_bin": bench.TONE_BIN,
               "alone_re": alone.real, "alone_im": alone.imag,
               "together_re": together.real, "together_im": together.imag}
    (corner.folder / "bins.txt").write_text("".join(f"{name} = {float(value):.17g}\n"
                                                    for name, value in figures.items()))

    print(f"tone_ua = {amplitude * 1e6:.4f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")
    print(f"d_ns = {params['d_ns']:.4f}")
    print(f"k_step = {params['k_step']:.4e}")
    print(f"bank_ratio = {params['bank_ratio']:.5f}")
    print(f"cancel_db = {measure.cancellation_db(alone, together):.3f}")
    print(f"cancel_shifted_db = {shifted:.3f}")
    print(f"inband_residual_dbc = {measure.level_dbc(alone, inband):.2f}")
    print(f"inband_worst_dbc = {max(measure.level_dbc(alone, [value]) for value in inband):.2f}")
    print(f"image_low_dbc = {measure.level_dbc(alone, images[:1]):.2f}")
    print(f"image_high_dbc = {measure.level_dbc(alone, images[1:]):.2f}")
    bench.print_cpu()


if __name__ == "__main__":
    bench.command(main, "cancel")
