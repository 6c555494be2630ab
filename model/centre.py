"""Loop equations at each corner, fed with the figures that signoff sim printed for the block benches."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

BLOCKS = ["units", "tia_ac", "lo_chain", "rf_node", "rotation", "hpf_clocked"]
LOOP_FIGURES = ["t_zero", "loop_turn_deg", "gain_in_channel_db", "gain_open_db", "gain50_db", "rejection_db",
                "edge_low_mhz", "edge_high_mhz", "tilt_db", "limit50_db"]


class CentreError(Exception):
    """A figure or a run that the loop equations need is missing"""


def read_sim(path):
    """figures[corner][bench][name] from the "BENCH CORNER: name=value, ..." lines of signoff sim"""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^([a-z_0-9]+) ([a-z_0-9]+): (.*)$", line)
        if not match or "=" not in match.group(3):
            continue
        bench, corner, pairs = match.groups()
        values = {}
        # A figure printed more than once comes as "first and N more", which no row here reads.
        for pair in pairs.split(", "):
            name, _, value = pair.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                values[name] = None
        figures.setdefault(corner, {})[bench] = values
    if not figures:
        raise CentreError(f"{path} holds no figures of signoff sim")
    return figures


def parameters(blocks, corner):
    """Model parameters of one corner from its block figures"""
    def figure(bench, name):
        value = blocks.get(bench, {}).get(name)
        if value is None:
            raise CentreError(f"no single value of {bench}.{name} at {corner}")
        return value

    phases = [figure("lo_chain", f"ron_{phase}") for phase in (0, 90, 180, 270)]
    # The cross current meets the TIA's own closed-loop transimpedance, rf a/(1 + a)
    gain = figure("tia_ac", "inverter_gain")
    rotation = figure("tia_ac", "rf_ohm") / figure("rotation", "r_cross_ohm") * gain / (1.0 + gain)
    return {
        "gm_lna": figure("units", "gm_lna_ms") * 1e-3,
        "gm_fb": figure("units", "gm_fb_ms") * 1e-3,
        "rf": figure("tia_ac", "rf_ohm"),
        "a_tia": figure("tia_ac", "inverter_gain"),
        "f_tia": figure("tia_ac", "pole_mhz") * 1e6,
        "r_sw": sum(phases) / len(phases),
        "r_o": figure("rf_node", "r_o_ohm"),
        "c_o": figure("rf_node", "c_o_ff") * 1e-15,
        "share_hpf": figure("hpf_clocked", "hpf_share"),
        "f_hpf": figure("hpf_clocked", "hpf_zero_mhz") * 1e6,
        "r_x_off": figure("hpf_clocked", "r_x_off"),
        "c_hpf": figure("hpf_clocked", "c_hpf"),
        "rotation": rotation,
        "lead": figure("lo_chain", "lead_ps") * 1e-12,
    }


def run_model(binary, params_path, corner):
    """Loop figures of the centre testbench for one parameter file"""
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+corner={corner}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CentreError(f"the model stopped at {corner}: {result.stdout}{result.stderr}".strip())
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in LOOP_FIGURES:
            figures[name] = float(value)
    missing = [name for name in LOOP_FIGURES if name not in figures]
    if missing:
        raise CentreError(f"the model printed no {', '.join(missing)} at {corner}")
    return figures


def loop_figures(sim_output, binary, folder):
    """Loop figures of every corner in the sim output, in its order"""
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for corner, blocks in read_sim(sim_output).items():
        params_path = folder / f"{corner}.params"
        params_path.write_text("".join(f"{name} {value:.6g}\n" for name, value in parameters(blocks, corner).items()))
        results[corner] = run_model(binary, params_path, corner)
    return results


def table(results):
    """Markdown table of the loop figures, a corner a row"""
    lines = ["| Corner | To | Turn | Gain in channel | Open gain at +20 MHz | Gain at +50 MHz | Rejection"
             " | Edge below | Edge above | Tilt +2/-2 MHz |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, figures in results.items():
        lines.append(f"| {corner} | {figures['t_zero']:.1f} | {figures['loop_turn_deg']:.1f} deg"
                     f" | {figures['gain_in_channel_db']:.2f} dB | {figures['gain_open_db']:.2f} dB"
                     f" | {figures['gain50_db']:.2f} dB | {figures['rejection_db']:.2f} dB"
                     f" | {figures['edge_low_mhz']:.2f} MHz | {figures['edge_high_mhz']:.2f} MHz"
                     f" | {figures['tilt_db']:.2f} dB |")
    return "\n".join(lines)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("sim_output", help="what signoff sim printed for the block benches")
    arguments.add_argument("folder", type=Path, help="folder for the parameter files")
    arguments.add_argument("--model", type=Path, default=Path("build/model/centre"), help="compiled centre testbench")
    options = arguments.parse_args(argv)
    try:
        print(table(loop_figures(options.sim_output, options.model, options.folder)))
    except (CentreError, OSError) as error:
        print(f"centre: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
