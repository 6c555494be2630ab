"""Model parameters for the design-centre run: the characterised units at one corner,
with the other blocks at their design values moved by the kit's corner spreads."""
import re
import sys

# rppd sheet resistance and MIM capacitance against typical, with rppd's 170 ppm/K
RES_SPREAD = {"typical": 1.0, "slow_cold": 1.1 * (1 - 170e-6 * 67),
              "slow_hot": 1.1 * (1 + 170e-6 * 78), "fast_cold": 0.9 * (1 - 170e-6 * 67)}
CAP_SPREAD = {"typical": 1.0, "slow_cold": 1.1, "slow_hot": 1.1, "fast_cold": 0.9}

# block bench figures (tia_ac.sp, lo_chain.sp) at each corner
A_TIA = {"typical": 16.5, "slow_cold": 14.9, "slow_hot": 13.5, "fast_cold": 19.2}
F_TIA = {"typical": 37.3e6, "slow_cold": 30.8e6, "slow_hot": 30.1e6, "fast_cold": 46.2e6}
R_SW = {"typical": 30.8, "slow_cold": 29.2, "slow_hot": 36.9, "fast_cold": 26.0}

# design values at typical
RF = 3.0e3
F_HPF = 30e6


def read_figures(path):
    figures = {}
    for line in open(path):
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main():
    corner, path = sys.argv[1], sys.argv[2]
    units = read_figures(path)
    for name in ("gm_lna_ms", "gm_fb_ms"):
        if name not in units:
            sys.exit(f"centre_params: {name} missing from {path}")
    res, cap = RES_SPREAD[corner], CAP_SPREAD[corner]
    params = {
        "gm_lna": units["gm_lna_ms"] * 1e-3,
        "gm_fb": units["gm_fb_ms"] * 1e-3,
        "divider": 1.0,
        "rf": RF * res,
        "a_tia": A_TIA[corner],
        "f_tia": F_TIA[corner],
        "r_sw": R_SW[corner],
        "r_o": 2.0e3,
        "c_o": 0.1e-12,
        "share_hpf": 0.85,
        "f_hpf": F_HPF / (res * cap),
        "open_loss": 0.85,
    }
    for name, value in params.items():
        print(f"{name} {value:.6g}")


if __name__ == "__main__":
    main()
