import argparse
import math
import re
import sys

import phase_noise
from phase_noise import REFERENCE_PERIOD, REPORT_OFFSET
from simulation import run_bench


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Oscillator phase noise from the ISF and .noise")
    parser.add_argument("--halving", action="store_true",
                        help="also kick at half the charge and print how far each ISF moves")
    arguments = parser.parse_args()
    setup = phase_noise.Setup.read()
    result = phase_noise.estimate(setup, arguments.halving)
    phase_noise.write_spectrum(result, setup.work / "pn" / "spectrum.txt")
    phase_noise.write_isf(result.isf, setup.work / "pn" / "isf.txt")

    # Every figure below is an estimate from the ISF and .noise on the schematic, because ngspice's
    # devices are silent in a transient.
    figure("l1m_dbc", result.at(REPORT_OFFSET))
    figure("white_l1m_dbc", result.at(REPORT_OFFSET, result.white_dbc))
    for name, values in result.sources_dbc.items():
        figure(f"src_{name}_dbc", result.at(REPORT_OFFSET, values))
    if math.isfinite(result.flicker_corner_hz):
        figure("flicker_corner_khz", result.flicker_corner_hz * 1e-3)
    else:
        print(f"pn: no flicker corner between {result.offsets[0]:g} and {result.offsets[-1]:g} Hz",
              file=sys.stderr)
    figure("white_fm_c_as", result.white_fm_c * 1e18)
    figure("walk_ps_per_reference", math.sqrt(result.white_fm_c * REFERENCE_PERIOD) * 1e12)
    figure("q_max_fc", result.q_max * 1e15)
    figure("amplitude_v", result.amplitude)
    figure("frequency_ghz", result.frequency * 1e-9)
    figure("band", result.band)
    figure("fine_word", result.fine)
    for node in result.isf.coefficients:
        rms, dc = phase_noise.isf_summary(result.isf.coefficients[node])
        figure(f"isf_{node}_rms", rms)
        figure(f"isf_{node}_dc", dc)
    if result.halved is not None:
        for node in result.isf.coefficients:
            full = phase_noise.isf_summary(result.isf.coefficients[node])
            half = phase_noise.isf_summary(result.halved.coefficients[node])
            figure(f"halving_{node}_rms_pct", 100 * (half[0] / full[0] - 1))
            figure(f"halving_{node}_dc_pct", 100 * (half[1] / full[1] - 1))
    figure("noise_model_gaps", len(result.gaps))
    for path in result.gaps:
        print(f"pn: the channel noise of {path} is not a number in the kit's model and is left out",
              file=sys.stderr)
    figure("kicks", sum(len(phases) for phases, _ in result.isf.samples.values()))
    figure("kick_fit_residual_mrad", result.isf.residual * 1e3)
    stages = {}
    for name, seconds in setup.log:
        stage = re.sub(r"\d+$", "", name)
        stages[stage] = stages.get(stage, 0.0) + seconds
    for stage, seconds in stages.items():
        figure(f"cpu_{stage}_s", seconds)
    figure("cpu_s", phase_noise.cpu_seconds())


if __name__ == "__main__":
    run_bench(main, "pn bench")
