#pragma once

#include <map>
#include <sstream>
#include <string>

#include "../parameters.h"

namespace wicta::test {

// Boundaries of an ideal counter, code k from k x step - offset.
inline std::string line_boundaries(double step_ps, double offset_ps) {
  std::ostringstream boundaries;
  for (int code = 1; code < kCodes; ++code) boundaries << (code > 1 ? " " : "") << code * step_ps - offset_ps;
  return boundaries.str();
}

// A parameter file with round numbers: band 16 sits at 1.6 GHz and each band is 10 MHz lower.
inline std::map<std::string, std::string> simple_values() {
  std::ostringstream bands;
  for (int band = 0; band < kBands; ++band) bands << (band ? " " : "") << 1.6 - 0.01 * (band - 16);
  return {
      {"reference_mhz", "50"},         {"reference_floor_dbc", "-150"}, {"band_mid_ghz", bands.str()},
      {"band_temperature_c", "27"},    {"fine_gain_khz", "-120"},       {"fine_gain_at_ghz", "1.6"},
      {"drift_mhz", "-33"},            {"phase_noise_dbc", "-115"},     {"flicker_corner_khz", "0"},
      {"bank_delay_ns", "1"},          {"div8_delay_ps", "400"},        {"tdc_step_ps", "16"},
      {"tdc_offset_ps", "4"},          {"tdc_boundary_low_ps", line_boundaries(16, 4)},
      {"tdc_boundary_high_ps", line_boundaries(16, 6)},
      {"tdc_latency_ns", "16"},        {"tdc_noise_ps", "0.5"},         {"seed", "7"},
  };
}

inline std::string parameter_text(const std::map<std::string, std::string>& values) {
  std::string text = "# test parameters\n";
  for (const auto& [key, value] : values) text += key + " = " + value + "\n";
  return text;
}

inline Parameters parse(const std::string& text) {
  std::istringstream input(text);
  return read_parameters(input, "test.txt");
}

inline Parameters simple_parameters(const std::map<std::string, std::string>& changes = {}) {
  auto values = simple_values();
  for (const auto& [key, value] : changes) values[key] = value;
  return parse(parameter_text(values));
}

}  // namespace wicta::test
