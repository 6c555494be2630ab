"""Prints the figures of one receiver bench as name = value lines."""

import argparse
import os
import sys
from pathlib import Path

from measure import settle, step, tones, waves
from measure.waves import MeasureError

OUTPUTS = ["ip", "in", "qp", "qn"]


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

    # Tones
    gains, port = _gains(columns, options)
    start, stop, _, carriers = _window(options)
    current = tones.fit_carriers(time, columns["iport"], carriers, start, stop)
    figures = {gain_name(offset): gain for offset, gain in zip(offsets, gains)}
    figures["rejection_db"] = figures[gain_name(options.pass_mhz)] - figures[gain_name(options.stop_mhz)]
    figures["channel_peak_db"] = channel_peak(figures, options.pass_mhz, options.edge_mhz)
    s11 = offsets.index(options.s11_mhz)
    figures["s11_db"] = tones.db(abs(tones.reflection(port[s11], current[s11], options.impedance)))

    # Supply and start-up
    figures["idd_ma"] = 1e3 * settle.supply_current(time, columns["idd"], start, stop, lo_frequency)
    bias = waves.read(options.dir / "rx_closed_bias.txt")
    settling = settle.settling_time(bias, 1 / lo_frequency, options.final_ns * 1e-9, options.tolerance_mv * 1e-3)
    figures["settle_ns"] = 1e9 * settling
    return figures


def channel_peak(figures, centre_mhz, edge_mhz):
    """Mean gain of the two edge tones above the gain at the channel centre, in dB.
    A first-order channel reads below zero; a second high-pass in the loop lifts both sides.
    The mean leaves out the tilt that the RF node pole gives the channel."""
    for offset in (centre_mhz, edge_mhz, -edge_mhz):
        if gain_name(offset) not in figures:
            raise MeasureError(f"no tone at {offset:g} MHz for the channel peak")
    sides = [figures[gain_name(edge_mhz)], figures[gain_name(-edge_mhz)]]
    return sum(sides) / 2 - figures[gain_name(centre_mhz)]


def rx_step(options):
    columns = waves.read(options.dir / f"{options.bench}.txt", OUTPUTS)
    if options.bench == "rx_step_cm":
        response = (columns["ip"] + columns["in"] + columns["qp"] + columns["qn"]) / 4
    else:
        response = columns["ip"] - columns["in"]
    percent = step.overshoot(
        columns["time"],
        response,
        options.step_ns * 1e-9,
        1 / (options.lo_ghz * 1e9),
        fit_delay=options.fit_delay_ns * 1e-9,
        min_record=options.record_ns * 1e-9,
    )
    return {"overshoot_pct": percent}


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
    _tone_options(closed, 300, 1300, [1, 2, -2, 20, 50])
    closed.add_argument("--pass-mhz", type=float, default=1, help="in-channel offset of rejection_db (default 1)")
    closed.add_argument("--stop-mhz", type=float, default=50, help="stop-band offset of rejection_db (default 50)")
    closed.add_argument("--edge-mhz", type=float, default=2,
                        help="offset of the tones on both sides read for channel_peak_db (default 2)")
    closed.add_argument("--s11-mhz", type=float, default=20, help="offset of s11_db (default 20)")
    closed.add_argument("--impedance", type=float, default=100, help="differential reference impedance (default 100)")
    closed.add_argument("--final-ns", type=float, default=100, help="span of the final bias values (default 100)")
    closed.add_argument("--tolerance-mv", type=float, default=20, help="settling band of the bias nodes (default 20)")

    # Step benches
    for bench in ["rx_step", "rx_step_cm"]:
        step_bench = benches.add_parser(bench, parents=[common], help=f"overshoot from {bench}.txt")
        step_bench.set_defaults(measure=rx_step)
        step_bench.add_argument("--step-ns", type=float, default=300, help="time of the current step (default 300)")
        step_bench.add_argument("--fit-delay-ns", type=float, default=20,
                                help="start of the creep fit after the step (default 20)")
        step_bench.add_argument("--record-ns", type=float, default=600,
                                help="shortest record after the step (default 600)")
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
