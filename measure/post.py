"""Prints the figures of one receiver bench as name = value lines."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import channel, highpass, loop, settle, step, stress, tones, units, waves
from measure.waves import MeasureError

OUTPUTS = ["ip", "in", "qp", "qn"]
# fits of the channel, each with the transient rate of the one before
TRANSIENT_FITS = 20


def gain_name(offset_mhz):
    """Figure name of the gain at an offset, such as gain20_db or gainm2_db for -2 MHz"""
    sign = "m" if offset_mhz < 0 else ""
    return f"gain{sign}{abs(offset_mhz):g}_db".replace(".", "p")


def rx_open(options):
    columns = waves.read(options.dir / "rx_open.txt", ["vp", "vn", *OUTPUTS])
    gains, _ = _gains(columns, options)
    figures = {"gain_db": gains[0]}
    figures.update({gain_name(offset): gain for offset, gain in zip(options.offsets_mhz[1:], gains[1:])})
    return figures


def rx_closed(options):
    offsets = options.offsets_mhz
    for name, offset in [("pass", options.pass_mhz), ("stop", options.stop_mhz), ("s11", options.s11_mhz)]:
        if offset not in offsets:
            raise MeasureError(f"the {name} offset of {offset:g} MHz is not among the tone offsets")
    columns = waves.read(options.dir / "rx_closed.txt", ["vp", "vn", "iport", *OUTPUTS, "idd"])
    time = columns["time"]
    lo_frequency = options.lo_ghz * 1e9
    start, stop, hertz, carriers = _window(options)
    _whole_periods(offsets, start, stop)

    # Tones
    # The in-channel tones are read with their products up to products_mhz, which the window's
    # whole periods keep apart, and with the channel's own transient from start-up, whose rate
    # comes from the fit of the channel to these same gains.
    port = tones.fit_carriers(time, columns["vp"] - columns["vn"], carriers, start, stop)
    signal = tones.baseband(columns)
    products = [k * 1e6 for k in range(-options.products_mhz, options.products_mhz + 1) if k and k not in offsets]
    channel_offsets = [offset for offset in offsets if abs(offset) <= options.fit_mhz]
    zero = options.hpf_zero_mhz * 1e6
    decays = []
    for _ in range(TRANSIENT_FITS):
        output = tones.fit_offsets(time, signal, hertz, start, stop, others=products, decays=decays)
        figures = {gain_name(offset): tones.gain_db(amplitude, phasor)
                   for offset, amplitude, phasor in zip(offsets, output, port)}
        result = channel.fit([offset * 1e6 for offset in channel_offsets],
                             [figures[gain_name(offset)] for offset in channel_offsets], zero, np.inf)
        rate = channel.pole(result, zero)
        if decays and abs(rate - decays[0]) <= 1e-4 * abs(rate):
            break
        decays = [rate]
    else:
        raise MeasureError(f"the rate of the channel's transient does not settle in {TRANSIENT_FITS} fits")
    if not result.rms_db <= options.max_fit_rms_db:
        raise MeasureError(f"the channel fit leaves {result.rms_db:.3f} dB rms, above the {options.max_fit_rms_db:g} dB allowed")

    figures["rejection_db"] = figures[gain_name(options.pass_mhz)] - figures[gain_name(options.stop_mhz)]
    figures["channel_peak_db"] = channel_peak(figures, options.pass_mhz, options.edge_mhz)
    figures["channel_tilt_db"] = channel_tilt(figures, options.tilt_mhz)
    low, high = channel.edges(result, zero, zero / 2)
    figures["edge_low_mhz"] = low / 1e6
    figures["edge_high_mhz"] = high / 1e6
    figures["loop_turn_deg"] = result.turn_deg
    figures["fit_rms_db"] = result.rms_db
    current = tones.fit_carriers(time, columns["iport"], carriers, start, stop)
    s11 = offsets.index(options.s11_mhz)
    figures["s11_db"] = tones.db(abs(tones.reflection(port[s11], current[s11], options.impedance)))

    # Supply and start-up
    figures["idd_ma"] = 1e3 * settle.supply_current(time, columns["idd"], start, stop, lo_frequency)
    bias = waves.read(options.dir / "rx_closed_bias.txt")
    settling = settle.settling_time(bias, 1 / lo_frequency, options.final_ns * 1e-9, options.tolerance_mv * 1e-3)
    figures["settle_ns"] = 1e9 * settling
    return figures


def _whole_periods(offsets_mhz, start, stop):
    """The window must hold whole periods of the grid on which the tones lie"""
    grid_khz = np.gcd.reduce([round(abs(offset) * 1000) for offset in offsets_mhz])
    if grid_khz == 0 or not np.allclose([offset * 1000 for offset in offsets_mhz],
                                        np.round(np.array(offsets_mhz) * 1000), atol=1e-6):
        raise MeasureError("the tone offsets do not lie on a grid of whole kHz")
    periods = (stop - start) * grid_khz * 1e3
    if periods < 0.5 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"the window of {(stop - start) * 1e9:g} ns holds {periods:.3f} periods of the"
                           f" {grid_khz / 1000:g} MHz tone grid, not a whole number")


def channel_peak(figures, centre_mhz, edge_mhz):
    """Mean gain of the two edge tones above the gain at the channel centre, in dB.
    A first-order channel reads below zero; a second high-pass in the loop lifts both sides.
    The mean leaves out the tilt that the RF node pole gives the channel."""
    for offset in (centre_mhz, edge_mhz, -edge_mhz):
        if gain_name(offset) not in figures:
            raise MeasureError(f"no tone at {offset:g} MHz for the channel peak")
    sides = [figures[gain_name(edge_mhz)], figures[gain_name(-edge_mhz)]]
    return sum(sides) / 2 - figures[gain_name(centre_mhz)]


def channel_tilt(figures, edge_mhz):
    """Magnitude of the gain difference between the tones at +edge and -edge, in dB"""
    for offset in (edge_mhz, -edge_mhz):
        if gain_name(offset) not in figures:
            raise MeasureError(f"no tone at {offset:g} MHz for the channel tilt")
    return abs(figures[gain_name(edge_mhz)] - figures[gain_name(-edge_mhz)])


def rx_step(options):
    columns = waves.read(options.dir / "rx_step.txt", OUTPUTS)
    time = columns["time"]
    settings = {
        "step_time": options.step_ns * 1e-9,
        "lo_period": 1 / (options.lo_ghz * 1e9),
        "fit_delay": options.fit_delay_ns * 1e-9,
        "min_record": options.record_ns * 1e-9,
    }
    # With the differential and the common-mode step in one run, the differential outputs
    # carry the first and the output common mode the second, by symmetry.
    differential_i = columns["ip"] - columns["in"]
    differential_q = columns["qp"] - columns["qn"]
    common = (columns["ip"] + columns["in"] + columns["qp"] + columns["qn"]) / 4
    angle = step.settled_angle(time, differential_i, differential_q, **settings)
    return {
        "overshoot_pct": step.overshoot(time, differential_i, **settings),
        "overshoot_cm_pct": step.overshoot(time, common, **settings),
        "qi_angle_deg": angle,
        "qi_angle_magnitude_deg": abs(angle),
    }


def loop_gain(options):
    columns = waves.read(options.dir / options.file, ["tv_re", "tv_im", "ti_re", "ti_im"], scale="frequency")
    frequency = columns["frequency"]
    gain = loop.middlebrook(columns["tv_re"] + 1j * columns["tv_im"], columns["ti_re"] + 1j * columns["ti_im"])
    crossing = loop.worst_crossover(frequency, gain)
    figures = {
        "loop_gain_dc": float(abs(gain[0])),
        "fc_mhz": crossing.frequency / 1e6,
        "phase_margin_deg": crossing.margin,
    }
    if options.poles:
        dominant, following = loop.poles(frequency, gain)
        figures["fdom_mhz"] = dominant / 1e6
        figures["fnext_mhz"] = following / 1e6
        figures["fc_over_fnext"] = crossing.frequency / following
    margin = loop.gain_margin_db(frequency, gain)
    if margin is not None:
        figures["gain_margin_db"] = margin
    return figures


def gate_stress(options):
    columns = waves.read(options.dir / options.file)
    time = columns["time"]
    steady = time[-1] - options.steady_periods / (options.lo_ghz * 1e9)
    return {
        "gate_stress_v": stress.worst(columns, time[0], time[-1])[0],
        "gate_stress_steady_v": stress.worst(columns, steady, time[-1])[0],
    }


def unit_ratios(options):
    lna = _unit(options.dir / "units_lna.txt", "lna", options.lna_tone_mhz * 1e6, options.lna_periods)
    fb = _unit(options.dir / "units_fb.txt", "fb", options.fb_tone_mhz * 1e6, options.fb_periods)
    return {
        "g1_lna_ms": abs(lna.g1) * 1e3,
        "g1_fb_ms": abs(fb.g1) * 1e3,
        "g3_lna_ma_v3": lna.g3 * 1e3,
        "g3_fb_ma_v3": fb.g3 * 1e3,
        "m": units.ratio(fb.g1, lna.g1, "g1"),
        "gm3_ratio": units.ratio(fb.g3, lna.g3, "g3"),
    }


def clocked_highpass(options):
    columns = waves.read(options.dir / "hpf_clocked.txt", ["irf"])
    offsets = [offset * 1e6 for offset in options.offsets_mhz]
    responses = highpass.response(columns["time"], columns["irf"], offsets, options.test_ua * 1e-6,
                                  options.lo_ghz * 1e9, options.start_ns * 1e-9, options.stop_ns * 1e-9)
    share, zero = highpass.first_order(offsets, responses)
    return {"hpf_share": share, "hpf_zero_mhz": zero / 1e6}


def _unit(path, name, frequency, periods):
    columns = waves.read(path, ["vin", name])
    time = columns["time"]
    return units.coefficients(time, columns["vin"], columns[name], frequency, time[-1] - periods / frequency, time[-1])


def _window(options):
    """Window in s, offsets and carriers in Hz"""
    offsets = [offset * 1e6 for offset in options.offsets_mhz]
    carriers = [options.lo_ghz * 1e9 + offset for offset in offsets]
    return options.start_ns * 1e-9, options.stop_ns * 1e-9, offsets, carriers


def _gains(columns, options):
    """Gains in dB at the offsets, and the port voltage phasors"""
    time = columns["time"]
    start, stop, offsets, carriers = _window(options)
    output = tones.fit_offsets(time, tones.baseband(columns), offsets, start, stop)
    port = tones.fit_carriers(time, columns["vp"] - columns["vn"], carriers, start, stop)
    return [tones.gain_db(amplitude, phasor) for amplitude, phasor in zip(output, port)], port


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the waveform files (default $SIGNOFF_DIR)")
    common.add_argument("--lo-ghz", type=float, default=2.4, help="LO frequency (default 2.4)")

    top = argparse.ArgumentParser(prog="python3 -m measure.post", description=__doc__)
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    # Tone benches
    open_bench = benches.add_parser(
        "rx_open", parents=[common], help="gains from rx_open.txt",
        description="The first offset is printed as gain_db, the others as gainN_db.",
    )
    open_bench.set_defaults(measure=rx_open)
    _tone_options(open_bench, 100, 200, [20, 50])
    closed = benches.add_parser(
        "rx_closed", parents=[common], help="gains, S11, supply current and start-up",
        description="Tones and supply current are read from rx_closed.txt over one window,"
        " and start-up from rx_closed_bias.txt.",
    )
    closed.set_defaults(measure=rx_closed)
    _tone_options(closed, 150, 1150, [1, -1, 2, -2, 3, -3, 4, -4, 20, 50])
    closed.add_argument("--pass-mhz", type=float, default=1, help="in-channel offset of rejection_db (default 1)")
    closed.add_argument("--stop-mhz", type=float, default=50, help="stop-band offset of rejection_db (default 50)")
    closed.add_argument("--edge-mhz", type=float, default=2,
                        help="offset of the tones on both sides read for channel_peak_db (default 2)")
    closed.add_argument("--tilt-mhz", type=float, default=2,
                        help="offset of the tones on both sides read for channel_tilt_db (default 2)")
    closed.add_argument("--fit-mhz", type=float, default=4,
                        help="the channel fit takes the tones within this offset (default 4)")
    # A zero off by half its value moves the fitted turn by under a degree and the edges by 2%.
    closed.add_argument("--hpf-zero-mhz", type=float, default=30,
                        help="zero of the loop's high-pass in the channel fit, the design value (default 30)")
    closed.add_argument("--max-fit-rms-db", type=float, default=0.1,
                        help="largest rms error of the channel fit that gives figures (default 0.1)")
    closed.add_argument("--products-mhz", type=int, default=12,
                        help="whole-MHz offsets up to this one are fitted too, for the products of the"
                        " in-channel tones (default 12)")
    closed.add_argument("--s11-mhz", type=float, default=20, help="offset of s11_db (default 20)")
    closed.add_argument("--impedance", type=float, default=100, help="differential reference impedance (default 100)")
    closed.add_argument("--final-ns", type=float, default=100, help="span of the final bias values (default 100)")
    closed.add_argument("--tolerance-mv", type=float, default=20, help="settling band of the bias nodes (default 20)")

    # Step bench
    step_bench = benches.add_parser(
        "rx_step", parents=[common], help="overshoots and the settled Q/I angle from rx_step.txt",
        description="The differential and the common-mode step are read from one run.",
    )
    step_bench.set_defaults(measure=rx_step)
    step_bench.add_argument("--step-ns", type=float, default=150, help="time of the current steps (default 150)")
    step_bench.add_argument("--fit-delay-ns", type=float, default=20,
                            help="start of the creep fit after the step (default 20)")
    step_bench.add_argument("--record-ns", type=float, default=600,
                            help="shortest record after the step (default 600)")

    # Block benches
    loop_bench = benches.add_parser(
        "loop", parents=[common], help="crossover and phase margin of a loop broken by Middlebrook's method",
        description="FILE holds frequency and the real and imaginary parts of both return ratios"
        " (tv_re tv_im ti_re ti_im).",
    )
    loop_bench.set_defaults(measure=loop_gain)
    loop_bench.add_argument("file", help="ngspice wrdata file in the waveform folder")
    loop_bench.add_argument("--poles", action="store_true", help="also the dominant and the next pole")
    stress_bench = benches.add_parser(
        "gate_stress", parents=[common], help="worst gate voltage against a switch terminal",
        description="Every column of FILE but time is one gate against one terminal.",
    )
    stress_bench.set_defaults(measure=gate_stress)
    stress_bench.add_argument("file", help="ngspice wrdata file in the waveform folder")
    stress_bench.add_argument("--steady-periods", type=int, default=4,
                              help="LO periods at the end of the record read as steady state (default 4)")
    units_bench = benches.add_parser(
        "units", parents=[common], help="m = Gfb/Glna and the ratio of the third-order coefficients",
        description="Each unit is driven by the tone vin of its file, units_lna.txt with the current lna"
        " and units_fb.txt with the current fb; the last periods of each are read.",
    )
    units_bench.set_defaults(measure=unit_ratios)
    units_bench.add_argument("--lna-tone-mhz", type=float, default=2400, help="tone of the LNA unit (default 2400)")
    units_bench.add_argument("--lna-periods", type=int, default=4, help="periods read of it (default 4)")
    units_bench.add_argument("--fb-tone-mhz", type=float, default=100, help="tone of the feedback unit (default 100)")
    units_bench.add_argument("--fb-periods", type=int, default=3, help="periods read of it (default 3)")
    highpass_bench = benches.add_parser(
        "hpf_clocked", parents=[common], help="share and zero of the clocked feedback high-pass",
        description="hpf_clocked.txt holds irf, the up quad's current into rf_p less that into rf_n,"
        " for a differential test current on the I pair at two offsets.",
    )
    highpass_bench.set_defaults(measure=clocked_highpass)
    highpass_bench.add_argument("--offsets-mhz", type=float, nargs=2, default=[10, 60],
                                help="offsets of the test current (default 10 60)")
    highpass_bench.add_argument("--test-ua", type=float, default=5, help="test current on each side (default 5)")
    highpass_bench.add_argument("--start-ns", type=float, default=150, help="window start (default 150)")
    highpass_bench.add_argument("--stop-ns", type=float, default=250, help="window stop (default 250)")
    return top


def _tone_options(bench, start, stop, offsets):
    bench.add_argument("--start-ns", type=float, default=start, help=f"window start (default {start})")
    bench.add_argument("--stop-ns", type=float, default=stop, help=f"window stop (default {stop})")
    bench.add_argument("--offsets-mhz", type=float, nargs="+", default=offsets,
                       help=f"signed tone offsets from the LO (default {' '.join(map(str, offsets))})")


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        if options.dir is None:
            raise MeasureError("no waveform folder, set SIGNOFF_DIR or give --dir")
        figures = options.measure(options)
    except MeasureError as error:
        print(f"measure.post {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
