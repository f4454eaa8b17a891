#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py  Model bench: block runs, model and transistor THD
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import jabot_model  # noqa: E402
from jabot.measure import loop_margins  # noqa: E402

PEAK_V      = 0.8       # rated output, 10 mW into 32 ohm
LOAD_OHM    = 32.0
LOAD_F      = 1e-9
THD_RANGE   = 1         # +6 dB
NOISE_RANGE = 0         # 0 dB
LOOP_LOAD_F = 20e-9     # the loop held against the transistors: idle, 32 ohm || 20 nF


def main():
    corner = blocks.Corner.from_environment()
    measured = blocks.measure(corner, LOAD_OHM)
    networks = {gain: blocks.feedback(corner, gain) for gain in (0, 1)}
    ranges = {gain: jabot_model.Driver(blocks.model_blocks(measured, networks[gain]),
                                       LOAD_OHM, LOAD_F)
              for gain in (0, 1)}

    # 1 kHz distortion, model against transistors, both driven from the
    # thd bench's source level
    source = blocks.source_peak(THD_RANGE, PEAK_V)
    model_out = ranges[THD_RANGE].harmonics(source)
    model_thd = jabot_model.thd_db(model_out)
    transistor = blocks.transistor_thd(corner, THD_RANGE, source, LOAD_OHM, LOAD_F)
    print(f"thd_source_peak_v = {source:.6f}")
    print(f"thd_out_peak_v = {abs(model_out[0]):.6f}")
    print(f"thd_transistor_out_peak_v = {transistor.fundamental_v:.6f}")
    print(f"thd_db = {model_thd:.3f}")
    print(f"thd_transistor_db = {transistor.db:.3f}")
    print(f"thd_error_db = {abs(model_thd - transistor.db):.3f}")
    amplifier = ranges[THD_RANGE].thd_db(source, feedback_curvature=False)
    print(f"thd_amplifier_db = {amplifier:.3f}")

    # noise and dynamic range, 0 dB range
    freq, density = blocks.output_noise(corner, NOISE_RANGE, LOAD_OHM, LOAD_F)
    flat = jabot_model.integrated_noise(freq, density)
    weighted = jabot_model.integrated_noise(freq, density, weighted=True)
    print(f"noise_uv = {flat * 1e6:.4f}")
    print(f"noise_a_uv = {weighted * 1e6:.4f}")
    print(f"dr_a_db = {jabot_model.dynamic_range_db(PEAK_V / math.sqrt(2), weighted):.3f}")

    # supply rejection, 0 dB range, model against the psrr bench on transistors
    driver = ranges[NOISE_RANGE]
    rejection = {rail: driver.supply_rejection_db([1e3, 20e3], rail) for rail in ("vdd", "vss")}
    print(f"psrr_positive_1k_db = {rejection['vdd'][0]:.3f}")
    print(f"psrr_negative_1k_db = {rejection['vss'][0]:.3f}")
    worse = jabot_model.worse_rejection_db(rejection["vdd"][1], rejection["vss"][1])
    print(f"psrr_20k_db = {worse:.3f}")
    held = blocks.transistor_psrr(corner)
    print(f"psrr_transistor_positive_1k_db = {held['vdd']:.3f}")
    print(f"psrr_transistor_negative_1k_db = {held['vss']:.3f}")
    print(f"psrr_error_db = {max(abs(rejection[rail][0] - held[rail]) for rail in held):.3f}")

    # loop and poles, +6 dB range at idle and with 25 mA sourced
    # (check_loop refuses an unstable loop; its grid is the loop bench's, 40 a decade)
    for label, current in (("idle", 0.0), ("25m", 25e-3)):
        margins = ranges[1].check_loop(current)
        poles = ranges[1].poles(current)
        print(f"pm_{label}_deg = {margins.pm_deg:.2f}")
        print(f"crossover_{label}_hz = {margins.crossover_hz:.5g}")
        print(f"gbw_{label}_hz = {poles['gbw_hz']:.5g}")
        print(f"p2_{label}_hz = {poles['p2_hz']:.5g}")
        print(f"adjustment_{label} = {ranges[1].paper_parameters(current)['a']:.4f}")

    # the idle 20 nF loop in both ranges, model against the loop bench on transistors
    errors = []
    for gain in (0, 1):
        loaded = jabot_model.Driver(blocks.model_blocks(measured, networks[gain]),
                                    LOAD_OHM, LOOP_LOAD_F)
        modelled = loaded.check_loop(0.0)
        freq, loop = blocks.transistor_loop(corner, gain, LOOP_LOAD_F)
        simulated = loop_margins(freq, loop)
        label = f"{6 * gain}db"
        print(f"pm_20n_{label}_deg = {modelled.pm_deg:.2f}")
        print(f"pm_20n_{label}_transistor_deg = {simulated.pm_deg:.2f}")
        errors.append(abs(modelled.pm_deg - simulated.pm_deg))
    print(f"pm_error_deg = {max(errors):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, np.linalg.LinAlgError) as error:
        sys.exit(f"model: {error}")
