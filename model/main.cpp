#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.h"
#include "measurements.h"
#include "parameters.h"
#include "worst.h"

namespace {

using namespace wicta;

const char* const kUsage =
    "usage: wicta_model COMMAND PARAMETER_FILE [--seed N] [--runs N]\n"
    "commands: all, cold-lock, relock, jitter, bandwidth, drift, limit-cycle, slew, step\n"
    "step options: --band B --fine F --span S --offset-codes X --cycles N [--noise] [--gains WORD]\n"
    "              [--gain-scale N]\n";

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

struct Options {
  std::string command;
  std::string file;
  std::map<std::string, std::string> values;
  bool noise = false;
};

Options parse(int argc, char** argv) {
  static const std::vector<std::string> valued = {"--seed", "--runs", "--band", "--fine", "--span",
                                                  "--offset-codes", "--cycles", "--gains", "--gain-scale"};
  if (argc < 3) throw std::invalid_argument("too few arguments");
  Options options;
  options.command = argv[1];
  options.file = argv[2];
  for (int i = 3; i < argc; ++i) {
    const std::string name = argv[i];
    if (name == "--noise") {
      options.noise = true;
      continue;
    }
    bool known = false;
    for (const auto& option : valued) known = known || option == name;
    if (!known) throw std::invalid_argument("unknown option " + name);
    if (i + 1 >= argc) throw std::invalid_argument(name + " needs a value");
    if (options.values.count(name)) throw std::invalid_argument(name + " given twice");
    options.values[name] = argv[++i];
  }
  return options;
}

double number(const Options& options, const std::string& name, double fallback) {
  const auto found = options.values.find(name);
  if (found == options.values.end()) return fallback;
  char* end = nullptr;
  const double value = std::strtod(found->second.c_str(), &end);
  if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value))
    throw std::invalid_argument(name + ": '" + found->second + "' is not a number");
  return value;
}

int whole(const Options& options, const std::string& name, int fallback) {
  const double value = number(options, name, fallback);
  if (value != std::floor(value)) throw std::invalid_argument(name + " must be a whole number");
  return static_cast<int>(value);
}

// WORST OF N STARTS
void worst_figure(const std::string& name, const std::vector<double>& times) {
  std::vector<double> bounded;
  int unlocked = 0;
  for (double time : times) {
    unlocked += std::isnan(time) ? 1 : 0;
    bounded.push_back(std::isnan(time) ? kLockTimeout : time);
  }
  const Worst worst = worst_of(bounded);
  figure(name + "_us", worst.value * 1e6);
  figure(name + "_worst_run", static_cast<double>(worst.index));
  figure(name + "_unlocked_runs", unlocked);
}

void cold_lock_figures(const Parameters& parameters, int runs) {
  std::vector<double> times;
  for (int run = 0; run < runs; ++run) times.push_back(cold_lock_time(parameters, run));
  worst_figure("cold_lock", times);
}

void relock_figures(const Parameters& parameters, int runs) {
  std::vector<double> times;
  for (int run = 0; run < runs; ++run) times.push_back(relock_time(parameters, run));
  worst_figure("relock", times);
}

void jitter_figures(const Parameters& parameters) {
  const Jitter result = jitter(parameters);
  figure("jitter_ps", result.rms_s * 1e12);
  figure("jitter_record_us", result.record_s * 1e6);
  figure("jitter_unlocked_cycles", result.unlocked_cycles);
}

// The log of every point goes to stderr, because the bench reads every line of stdout as a figure.
void locked_figures(const std::string& name, const LockedBandwidth& result) {
  std::fprintf(stderr, "# %s: frequency_khz gain_db edges unlocked_edges acquiring_edges refused\n", name.c_str());
  for (const SweepPoint& point : result.points)
    std::fprintf(stderr, "%.2f %.3f %ld %ld %ld %d\n", point.frequency_hz * 1e-3, 20 * std::log10(point.gain),
                 point.edges, point.unlocked_edges, point.acquiring_edges, point.refused ? 1 : 0);
  figure(name + "_khz", result.bandwidth.bandwidth_hz * 1e-3);
  figure(name + "_peak_db", 20 * std::log10(result.bandwidth.peak));
  figure(name + "_modulation_ps", result.modulation_s * 1e12);
  figure(name + "_refused_points", result.bandwidth.refused);
  figure(name + "_points", result.bandwidth.points);
}

void bandwidth_figures(const Parameters& parameters) {
  const Bandwidth acquire = bandwidth_acquire(parameters);
  figure("bw_acquire_mhz", acquire.bandwidth_hz * 1e-6);
  figure("bw_acquire_peak_db", 20 * std::log10(acquire.peak));
  const LockedBandwidth locked = bandwidth_locked(parameters);
  locked_figures("bw_locked", locked);
  figure("bw_locked_rms_ps", locked.rms_s * 1e12);
  locked_figures("bw_locked_large", bandwidth_locked_large(parameters));
}

void drift_figures(const Parameters& parameters) {
  const std::vector<std::pair<std::string, double>> cases = {{"drift", 0.0}, {"drift_plus3", 3.0}, {"drift_minus3", -3.0}};
  for (const auto& [name, error] : cases) {
    const Drift result = drift(parameters, error);
    figure(name + "_phase_ps", result.phase_s * 1e12);
    figure(name + "_hops", result.hops);
    figure(name + "_unlocked_cycles", result.unlocked_cycles);
    figure(name + "_held", result.held ? 1 : 0);
  }
}

void limit_cycle_figures(const Parameters& parameters) {
  for (bool noise : {false, true}) {
    const LimitCycle result = limit_cycle(parameters, noise);
    const std::string name = noise ? "limit_noise" : "limit";
    figure(name + "_amplitude_ps", result.amplitude_s * 1e12);
    figure(name + "_rms_ps", result.rms_s * 1e12);
    figure(name + "_period_cycles", result.period_cycles);
    figure(name + "_tracking", result.tracking ? 1 : 0);
  }
}

void slew_figures(const Parameters& parameters) {
  const Slew result = slew(parameters);
  figure("slew_ps", result.slew_s * 1e12);
  figure("walk_ps", result.walk_s * 1e12);
  figure("slew_ratio", result.slew_s / result.walk_s);
}

void step_table(const Parameters& parameters, const Options& options) {
  StepSetup setup;
  setup.band = whole(options, "--band", setup.band);
  setup.fine = whole(options, "--fine", setup.fine);
  setup.span = whole(options, "--span", setup.span);
  setup.offset_codes = number(options, "--offset-codes", setup.offset_codes);
  setup.cycles = whole(options, "--cycles", setup.cycles);
  setup.gains = whole(options, "--gains", setup.gains);
  setup.gain_scale = whole(options, "--gain-scale", setup.gain_scale);
  setup.noise = options.noise;
  if (setup.band < 0 || setup.band > 31 || setup.fine < 0 || setup.fine > 255 || setup.span < 1 || setup.span > 31 ||
      setup.cycles < 1 || setup.gains > 0xffff || setup.gain_scale > 0xff)
    throw std::invalid_argument("step: a word is out of its register's range");
  std::printf("# cycle time_ns error_ps delay_ps pol code coarse fine state gear\n");
  for (const StepRow& row : step_response(parameters, setup))
    std::printf("%d %.4f %.4f %.4f %d %d %d %d %d %d\n", row.cycle, row.time_s * 1e9, row.error_s * 1e12,
                row.delay_s * 1e12, row.pol, row.code, row.coarse, row.fine, row.state, row.gear);
}

}  // namespace

int main(int argc, char** argv) {
  const std::clock_t started = std::clock();
  try {
    const Options options = parse(argc, argv);
    Parameters parameters = read_parameter_file(options.file);
    if (options.values.count("--seed")) {
      const int seed = whole(options, "--seed", 0);
      if (seed < 0) throw std::invalid_argument("--seed must not be negative");
      parameters.seed = static_cast<std::uint64_t>(seed);
    }
    const int runs = whole(options, "--runs", kStartRuns);
    if (runs < 1) throw std::invalid_argument("--runs must be at least 1");

    const std::string& command = options.command;
    const bool all = command == "all";
    if (all || command == "jitter") jitter_figures(parameters);
    if (all || command == "cold-lock") cold_lock_figures(parameters, runs);
    if (all || command == "relock") relock_figures(parameters, runs);
    if (all || command == "bandwidth") bandwidth_figures(parameters);
    if (all || command == "drift") drift_figures(parameters);
    if (all || command == "limit-cycle") limit_cycle_figures(parameters);
    if (all || command == "slew") slew_figures(parameters);
    if (command == "step") step_table(parameters, options);
    if (!all && command != "jitter" && command != "cold-lock" && command != "relock" && command != "bandwidth" &&
        command != "drift" && command != "limit-cycle" && command != "slew" && command != "step")
      throw std::invalid_argument("unknown command " + command);
  } catch (const std::invalid_argument& error) {
    std::fprintf(stderr, "wicta_model: %s\n%s", error.what(), kUsage);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "wicta_model: %s\n", error.what());
    return 1;
  }

  const double cpu = static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC;
  const bool table = argc > 1 && std::string(argv[1]) == "step";
  std::printf(table ? "# cycles_per_cpu_s = %.6g\n" : "cycles_per_cpu_s = %.6g\n", Loop::simulated_cycles() / cpu);
  std::printf(table ? "# cpu_s = %.6g\n" : "cpu_s = %.6g\n", cpu);
  return 0;
}
