import math

import numpy as np
import pytest

import measurements
import model

FREQUENCY = np.geomspace(1e3, 1e11, 81)
LOWEST = 10e3


# CURRENT NOISE OVER A WINDOW

@pytest.mark.parametrize("interval", [312.5e-12, 12.5e-9])
def test_white_current_over_an_interval_gives_half_s_t(interval):
    density = np.full_like(FREQUENCY, 2e-24)
    variance = measurements.window_charge_variance(FREQUENCY, density, interval, LOWEST)
    assert variance == pytest.approx(2e-24 * interval / 2, rel=0.01)


def test_longer_window_holds_more_charge_noise():
    density = np.full_like(FREQUENCY, 2e-24)
    short = measurements.window_charge_variance(FREQUENCY, density, 1e-9, LOWEST)
    long = measurements.window_charge_variance(FREQUENCY, density, 4e-9, LOWEST)
    assert long / short == pytest.approx(4, rel=0.01)


def test_noise_below_the_lowest_frequency_is_left_out():
    quiet = np.full_like(FREQUENCY, 1e-24)
    loud = np.where(FREQUENCY < 5e3, 1e-15, quiet)
    assert measurements.window_charge_variance(FREQUENCY, loud, 1e-9, LOWEST) == pytest.approx(
        measurements.window_charge_variance(FREQUENCY, quiet, 1e-9, LOWEST), rel=1e-6)


def test_flicker_over_a_short_window_follows_the_band():
    # K / f from 10 kHz: the window passes everything up to about 1 / (2 T), so the variance is close to
    # K T^2 ln(1 / (2 T f_low)) and grows with the band.
    interval = 1e-9
    density = 1e-18 / FREQUENCY
    variance = measurements.window_charge_variance(FREQUENCY, density, interval, LOWEST)
    estimate = 1e-18 * interval ** 2 * math.log(1 / (2 * interval * LOWEST))
    assert variance == pytest.approx(estimate, rel=0.1)
    wider = measurements.window_charge_variance(FREQUENCY, density, interval, 1e3)
    assert wider - variance == pytest.approx(1e-18 * interval ** 2 * math.log(10), rel=0.01)


# COMPARATOR

def test_one_pole_comparator_noise_over_its_bandwidth():
    # White output noise S0 through one pole at fp: the integral is S0 pi fp / 2, referred by the gain.
    gain, pole, level = 100.0, 300e6, 1e-12
    output = level / (1 + (FREQUENCY / pole) ** 2)
    response = gain ** 2 / (1 + (FREQUENCY / pole) ** 2)
    variance = measurements.comparator_input_variance(FREQUENCY, output, output / response, LOWEST)
    assert variance == pytest.approx(level * math.pi * pole / 2 / gain ** 2, rel=0.01)


def test_comparator_noise_that_has_not_rolled_off_fails():
    output = np.full_like(FREQUENCY, 1e-12)
    with pytest.raises(ValueError, match="rolled off"):
        measurements.comparator_input_variance(FREQUENCY, output, output / 1e4, LOWEST)


# KTC AND REFERRAL

def test_ktc_of_200_ff_at_27_c():
    variance = measurements.ktc_charge_variance(200e-15, 27)
    assert math.sqrt(variance) / 200e-15 == pytest.approx(143.9e-6, rel=1e-3)
    assert measurements.ktc_charge_variance(200e-15, 127) / variance == pytest.approx(400.15 / 300.15)


def test_a_charge_goes_to_the_input_through_current_and_stretch():
    # 1e-16 C at 5 uA is 20 ps of recovery, 0.5 ps at the input with a stretch of 40.
    assert measurements.input_time(1e-32, 5e-6, 40) == pytest.approx(0.5e-12)


def test_comparator_voltage_goes_to_the_input_through_the_slope():
    # 1 mV on a 25 mV/ns recovery is 40 ps, 1 ps at the input with a stretch of 40.
    capacitance, current = 200e-15, 5e-6
    assert measurements.input_time(capacitance ** 2 * 1e-6, current, 40) == pytest.approx(1e-12)


def test_total_is_the_root_sum_square():
    noise = measurements.TdcNoise(3e-12, 4e-12, 12e-12, 0.0)
    assert noise.total == pytest.approx(13e-12)


def test_estimate_from_known_densities():
    # Stretch 40 from a 15.625 ps step, so the fraction window is 312.5 ps and the recovery 12.5 ns.
    period, step, current, capacitance = 625e-12, 15.625e-12, 5e-6, 200e-15
    pole, gain = 300e6, 100.0
    output = 1e-12 / (1 + (FREQUENCY / pole) ** 2)
    comparator_input = output / (gain ** 2 / (1 + (FREQUENCY / pole) ** 2))
    recharge = np.full_like(FREQUENCY, 1.6e-24)
    discharge = np.full_like(FREQUENCY, 40 * 1.6e-24)
    noise = measurements.tdc_noise(FREQUENCY, output, comparator_input, recharge, discharge, current, capacitance,
                                   step, period, 27, LOWEST)
    scale = current * 40
    assert noise.stretch == pytest.approx(40)
    assert noise.slope == pytest.approx(25e6)
    assert noise.input_voltage == pytest.approx(math.sqrt(1e-12 * math.pi * pole / 2) / gain, rel=0.01)
    assert noise.comparator == pytest.approx(capacitance * noise.input_voltage / scale, rel=1e-6)
    assert noise.recharge == pytest.approx(math.sqrt(1.6e-24 * 12.5e-9 / 2) / scale, rel=0.01)
    assert noise.discharge == pytest.approx(noise.recharge, rel=0.02)
    assert noise.ktc == pytest.approx(math.sqrt(1.380649e-23 * 300.15 * capacitance) / scale, rel=1e-6)


@pytest.mark.parametrize("density", [
    np.full(81, np.nan), np.full(81, -1e-24), np.zeros(81),
])
def test_a_density_that_is_not_a_positive_number_fails(density):
    with pytest.raises(ValueError):
        measurements.window_charge_variance(FREQUENCY, density, 1e-9, LOWEST)


def test_a_sweep_that_misses_the_band_fails():
    density = np.full_like(FREQUENCY, 1e-24)
    with pytest.raises(ValueError, match="misses"):
        measurements.window_charge_variance(FREQUENCY, density, 1e-9, 100.0)


# NOISE RUN OUTPUT

POINTS = """\
noise_point trip_v = 1.13576
noise_point trip_output_v = 0.902579
noise_point recharge_a = 5.7674E-06
noise_point capacitance_f = 2.42675E-13
noise_point fraction_a = 0.000215821
"""


def raw_text(frequency, output, input_noise, devices):
    """ASCII raw file of a noise1 plot: frequency, the two spectra and one total per device."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + [f"onoise_{name}" for name in devices]
    columns = [frequency, np.sqrt(input_noise), np.sqrt(output)] + [np.sqrt(part) for part in devices.values()]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tunknown" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{columns[0][point]:.10e}")
        lines += [f"\t{column[point]:.10e}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


def write_run(folder, comparator=None):
    frequency = FREQUENCY
    output = 1e-12 / (1 + (frequency / 300e6) ** 2)
    spectra = {
        "comparator": (output, output / 1e4),
        "recharge": (np.full_like(frequency, 1.6e-24), np.full_like(frequency, 1e-10)),
        "discharge": (np.full_like(frequency, 6.4e-23), np.full_like(frequency, 1e-10)),
    }
    for name, (out, inp) in spectra.items():
        devices = {"xm1": out * 0.25, "xm2": out * 0.75}
        text = comparator if name == "comparator" and comparator is not None else raw_text(frequency, out, inp,
                                                                                            devices)
        (folder / f"{name}.raw").write_text(text)


def test_a_complete_run_is_read(tmp_path):
    write_run(tmp_path)
    run = model.read_tdc_noise(tmp_path, POINTS, 1.8)
    assert run.recharge_current == pytest.approx(5.7674e-6)
    assert run.capacitance == pytest.approx(242.675e-15)
    assert run.recharge == pytest.approx(np.full_like(FREQUENCY, 1.6e-24), rel=1e-6)
    assert run.comparator_output[0] / run.comparator_input[0] == pytest.approx(1e4, rel=1e-6)


def test_a_missing_noise_output_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "discharge.raw").unlink()
    with pytest.raises(model.SimulationError, match="discharge.raw"):
        model.read_tdc_noise(tmp_path, POINTS, 1.8)


def test_a_garbled_noise_output_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "recharge.raw"
    path.write_text(path.read_text().replace("e-12", "e-1x", 1))
    with pytest.raises(model.SimulationError):
        model.read_tdc_noise(tmp_path, POINTS, 1.8)


def test_a_truncated_noise_output_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "comparator.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(model.SimulationError):
        model.read_tdc_noise(tmp_path, POINTS, 1.8)


def test_device_noise_that_is_not_a_number_fails(tmp_path):
    write_run(tmp_path)
    frequency = FREQUENCY
    output = np.full_like(frequency, 1e-24)
    text = raw_text(frequency, output, output, {"xm1": output, "xm1_thermal": np.full_like(frequency, np.nan)})
    (tmp_path / "recharge.raw").write_text(text.replace("onoise_xm1_thermal", "onoise_xm1.thermal"))
    with pytest.raises(model.SimulationError, match="gave no number"):
        model.read_tdc_noise(tmp_path, POINTS, 1.8)


@pytest.mark.parametrize("line", POINTS.splitlines())
def test_a_missing_working_point_fails(tmp_path, line):
    write_run(tmp_path)
    with pytest.raises(model.SimulationError, match="did not give"):
        model.read_tdc_noise(tmp_path, POINTS.replace(line + "\n", ""), 1.8)


def test_a_working_point_that_is_no_number_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(model.SimulationError, match="not a number"):
        model.read_tdc_noise(tmp_path, POINTS.replace("= 5.7674E-06", "= $&recharge"), 1.8)


def test_a_comparator_away_from_its_trip_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(model.SimulationError, match="not at its trip"):
        model.read_tdc_noise(tmp_path, POINTS.replace("0.902579", "1.79"), 1.8)


def test_a_discharge_that_flows_the_wrong_way_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(model.SimulationError, match="fraction_a"):
        model.read_tdc_noise(tmp_path, POINTS.replace("= 0.000215821", "= -0.000215821"), 1.8)
