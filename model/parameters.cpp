#include "parameters.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace wicta {

namespace {

struct Entry {
  std::vector<double> values;
  int line = 0;
};

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

bool valid_name(const std::string& name) {
  if (name.empty()) return false;
  for (char c : name)
    if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')) return false;
  return true;
}

bool parse_number(const std::string& token, double& value) {
  errno = 0;
  char* end = nullptr;
  value = std::strtod(token.c_str(), &end);
  return end != token.c_str() && *end == '\0' && errno == 0 && std::isfinite(value);
}

const ParameterKey* find_key(const std::string& name) {
  for (const auto& key : parameter_keys())
    if (name == key.name) return &key;
  return nullptr;
}

class Binder {
 public:
  Binder(const std::map<std::string, Entry>& entries, const std::string& source)
      : entries_(entries), source_(source) {}

  const Entry& entry(const std::string& name) const {
    const auto found = entries_.find(name);
    if (found == entries_.end()) throw ParameterError(source_ + ": parameter '" + name + "' is missing");
    return found->second;
  }

  void fail(const std::string& name, const std::string& what) const {
    throw ParameterError(source_ + ":" + std::to_string(entry(name).line) + ": parameter '" + name + "' " + what);
  }

  double any(const std::string& name, double scale = 1.0) const { return entry(name).values[0] * scale; }

  double positive(const std::string& name, double scale = 1.0) const {
    if (entry(name).values[0] <= 0) fail(name, "must be positive");
    return any(name, scale);
  }

  double not_negative(const std::string& name, double scale = 1.0) const {
    if (entry(name).values[0] < 0) fail(name, "must not be negative");
    return any(name, scale);
  }

  double negative(const std::string& name, const std::string& reason, double scale = 1.0) const {
    if (entry(name).values[0] >= 0) fail(name, "must be negative (" + reason + ")");
    return any(name, scale);
  }

 private:
  const std::map<std::string, Entry>& entries_;
  std::string source_;
};

}  // namespace

const std::vector<ParameterKey>& parameter_keys() {
  static const std::vector<ParameterKey> keys = {
      {"reference_mhz", 1, "MHz"},
      {"reference_floor_dbc", 1, "dBc/Hz"},
      {"band_mid_ghz", kBands, "GHz"},
      {"band_temperature_c", 1, "C"},
      {"fine_gain_khz", 1, "kHz/LSB"},
      {"fine_gain_at_ghz", 1, "GHz"},
      {"drift_mhz", 1, "MHz"},
      {"phase_noise_dbc", 1, "dBc/Hz"},
      {"flicker_corner_khz", 1, "kHz"},
      {"bank_delay_ns", 1, "ns"},
      {"div8_delay_ps", 1, "ps"},
      {"tdc_step_ps", 1, "ps"},
      {"tdc_offset_ps", 1, "ps"},
      {"tdc_boundary_low_ps", kCodes - 1, "ps"},
      {"tdc_boundary_high_ps", kCodes - 1, "ps"},
      {"tdc_latency_ns", 1, "ns"},
      {"tdc_noise_ps", 1, "ps"},
      {"seed", 1, ""},
  };
  return keys;
}

Parameters read_parameters(std::istream& input, const std::string& source) {
  std::map<std::string, Entry> entries;
  std::string text;
  int line = 0;

  // LINES
  while (std::getline(input, text)) {
    ++line;
    const auto where = [&] { return source + ":" + std::to_string(line) + ": "; };
    const auto comment = text.find('#');
    if (comment != std::string::npos) text.erase(comment);
    text = trim(text);
    if (text.empty()) continue;

    const auto equals = text.find('=');
    if (equals == std::string::npos) throw ParameterError(where() + "expected 'key = value', got '" + text + "'");
    const std::string name = trim(text.substr(0, equals));
    if (!valid_name(name)) throw ParameterError(where() + "'" + name + "' is not a parameter name");
    const ParameterKey* key = find_key(name);
    if (!key) throw ParameterError(where() + "unknown parameter '" + name + "'");
    const auto previous = entries.find(name);
    if (previous != entries.end())
      throw ParameterError(where() + "parameter '" + name + "' is given again (first on line " +
                           std::to_string(previous->second.line) + ")");

    Entry entry;
    entry.line = line;
    std::istringstream tokens(text.substr(equals + 1));
    std::string token;
    while (tokens >> token) {
      double value = 0;
      if (!parse_number(token, value))
        throw ParameterError(where() + "parameter '" + name + "': '" + token + "' is not a number");
      entry.values.push_back(value);
    }
    if (static_cast<int>(entry.values.size()) != key->count)
      throw ParameterError(where() + "parameter '" + name + "' needs " + std::to_string(key->count) +
                           (key->count == 1 ? " value" : " values") + ", got " +
                           std::to_string(entry.values.size()));
    entries[name] = entry;
  }
  if (input.bad()) throw ParameterError(source + ": read error");

  // MISSING KEYS, in table order so that the message is stable
  for (const auto& key : parameter_keys())
    if (!entries.count(key.name)) throw ParameterError(source + ": parameter '" + key.name + "' is missing");

  // VALUES
  const Binder bind(entries, source);
  Parameters p;
  p.reference_hz = bind.positive("reference_mhz", 1e6);
  p.reference_floor_dbc = bind.negative("reference_floor_dbc", "a noise level in dBc/Hz");

  for (double value : bind.entry("band_mid_ghz").values) {
    if (value <= 0) bind.fail("band_mid_ghz", "must be positive in every band");
    p.band_mid_hz.push_back(value * 1e9);
  }
  p.band_temperature_c = bind.any("band_temperature_c");
  if (p.band_temperature_c < -40 || p.band_temperature_c > 125) bind.fail("band_temperature_c", "must lie in -40 to 125 C");
  p.fine_gain_hz = bind.negative("fine_gain_khz", "a higher fine word adds capacitance", 1e3);
  p.fine_gain_at_hz = bind.positive("fine_gain_at_ghz", 1e9);
  p.drift_hz = bind.any("drift_mhz", 1e6);
  p.phase_noise_dbc = bind.negative("phase_noise_dbc", "a noise level in dBc/Hz");
  p.flicker_corner_hz = bind.not_negative("flicker_corner_khz", 1e3);
  p.bank_delay_s = bind.not_negative("bank_delay_ns", 1e-9);

  p.div8_delay_s = bind.not_negative("div8_delay_ps", 1e-12);

  p.tdc_step_s = bind.positive("tdc_step_ps", 1e-12);
  p.tdc_offset_s = bind.any("tdc_offset_ps", 1e-12);
  // A missing code has zero width, so a boundary may equal the one before but never fall below it.
  const auto boundaries = [&](const std::string& name) {
    std::vector<double> values;
    for (double value : bind.entry(name).values) {
      if (!values.empty() && value * 1e-12 < values.back())
        bind.fail(name, "makes the boundary of code " + std::to_string(values.size() + 1) + " fall below the one before");
      values.push_back(value * 1e-12);
    }
    return values;
  };
  p.tdc_boundary_low_s = boundaries("tdc_boundary_low_ps");
  p.tdc_boundary_high_s = boundaries("tdc_boundary_high_ps");
  p.tdc_latency_s = bind.positive("tdc_latency_ns", 1e-9);
  if (p.tdc_latency_s >= p.reference_period()) bind.fail("tdc_latency_ns", "must be shorter than the reference period");
  p.tdc_noise_s = bind.not_negative("tdc_noise_ps", 1e-12);

  const double seed = bind.not_negative("seed");
  if (seed != std::floor(seed) || seed > 9007199254740992.0) bind.fail("seed", "must be a whole number");
  p.seed = static_cast<std::uint64_t>(seed);
  return p;
}

Parameters read_parameter_file(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ParameterError(path + ": cannot open the parameter file");
  return read_parameters(file, path);
}

}  // namespace wicta
