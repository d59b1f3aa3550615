#pragma once

#include <cstdint>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace wicta {

constexpr int kBands = 32;
constexpr int kCodes = 32;

class ParameterError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Every field is in SI units. The file gives them in the units of the key's name.
struct Parameters {
  // REFERENCE
  double reference_hz = 0;
  double reference_floor_dbc = 0;  // white phase-noise floor, dBc/Hz

  // OSCILLATOR
  std::vector<double> band_mid_hz;  // fine word 128, at band_temperature_c
  double band_temperature_c = 0;
  double fine_gain_hz = 0;          // per LSB, at fine_gain_at_hz
  double fine_gain_at_hz = 0;
  double drift_hz = 0;              // change from -40 to 125 C
  double phase_noise_dbc = 0;       // L(1 MHz), white FM
  double flicker_corner_hz = 0;     // 1/f^3 corner of L(f)
  double bank_delay_s = 0;

  // DIVIDER
  double div8_delay_s = 0;

  // TDC
  double tdc_step_s = 0;                    // line through the codes present
  double tdc_offset_s = 0;                  // added to every interval on that line
  std::vector<double> tdc_boundary_low_s;   // interval where codes 1 to 31 start, oscillator low
  std::vector<double> tdc_boundary_high_s;  // the same with the oscillator high
  double tdc_latency_s = 0;
  double tdc_noise_s = 0;                   // comparator noise referred to the input, rms

  std::uint64_t seed = 0;

  double reference_period() const { return 1.0 / reference_hz; }
  double target_hz() const { return 32.0 * reference_hz; }
};

struct ParameterKey {
  const char* name;
  int count;
  const char* unit;
};

const std::vector<ParameterKey>& parameter_keys();

Parameters read_parameters(std::istream& input, const std::string& source);
Parameters read_parameter_file(const std::string& path);

}  // namespace wicta
