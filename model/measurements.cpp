#include "measurements.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <limits>
#include <optional>
#include <stdexcept>

#include "analysis.h"
#include "scenario.h"
#include "spectrum.h"

namespace wicta {

namespace {

constexpr double kNone = std::numeric_limits<double>::quiet_NaN();
constexpr double kPi = 3.14159265358979323846;
constexpr double kResetRelease = 10e-9;
constexpr double kLockConfirm = 2e-6;  // lock must stay high this long to count
constexpr double kSettle = 20e-6;      // after lock, before a locked measurement
constexpr int kLossCycles = 200;
constexpr int kResetCycles = 4;  // the register port is held in reset until the second reference edge
constexpr double kLockedModulation = 0.25;  // of the loop's own rms phase error

// JITTER BAND
constexpr double kJitterLow = 10e3;
constexpr double kJitterHigh = 20e6;
constexpr std::size_t kJitterSamples = 1 << 17;  // 655 us at four samples a reference cycle

// COLD LOCK AND SETTLING
bool locked_from_reset(ClosedLoop& run) {
  run.loop.run_until(kResetRelease);
  run.release_reset();
  if (std::isnan(run.run_until_locked(kLockTimeout, kLockConfirm))) return false;
  run.follow_target();
  run.loop.run_cycles(kSettle / run.loop.period());
  return true;
}

void lock_from_reset(ClosedLoop& run, const char* what) {
  if (!locked_from_reset(run)) {
    const auto status = run.status();
    throw std::runtime_error(std::string(what) + ": no lock within 100 us of reset (state " +
                             reg::state_name(status.state) + ", fail " + reg::fail_name(status.fail) + ")");
  }
}

// TRUE PHASE ERROR
std::vector<double> phase_errors(ClosedLoop& run, std::size_t cycles) {
  std::vector<double> errors;
  run.observe = [&](const ReferenceEdge& edge) {
    if (errors.size() < cycles) errors.push_back(edge.phase_error_s);
  };
  while (errors.size() < cycles) run.loop.run_cycles(64);
  run.observe = nullptr;
  return errors;
}

double rms_about_mean(const std::vector<double>& values) {
  double mean = 0, square = 0;
  for (double value : values) mean += value;
  mean /= values.size();
  for (double value : values) square += (value - mean) * (value - mean);
  return std::sqrt(square / values.size());
}

}  // namespace

// START AND RELOCK

double cold_lock_time(const Parameters& parameters, int index) {
  ClosedLoop run(parameters, start_options(parameters, index, true));
  run.loop.run_until(kResetRelease);
  run.release_reset();
  return run.run_until_locked(kLockTimeout, kLockConfirm) - kResetRelease;
}

double relock_time(const Parameters& parameters, int index) {
  ClosedLoop run(parameters, start_options(parameters, index, true));
  // A start that never locks has nothing to relock, so it counts as an unlocked run, as in the cold lock.
  if (!locked_from_reset(run)) return kNone;

  // The reference stops after the edge now due and returns 200 periods later plus a fraction of an
  // oscillator period, so that the 32 runs spread the return phase over a whole period.
  double last_edge = kNone;
  run.observe = [&](const ReferenceEdge& edge) {
    if (std::isnan(last_edge)) {
      last_edge = edge.time_s;
      run.loop.stop_reference();
    }
  };
  run.loop.run_cycles(1);
  run.observe = nullptr;
  const double period = parameters.reference_period();
  const double back = last_edge + (kLossCycles + 1) * period +
                      (index + Gaussian(parameters.seed + 104729 * index).uniform()) / kStartRuns / parameters.target_hz();
  run.loop.run_until(back - 0.25 * period);
  run.forget_lock();
  run.loop.resume_reference(back);
  return run.run_until_locked(kLockTimeout, kLockConfirm) - back;
}

// JITTER

Jitter jitter(const Parameters& parameters) {
  ClosedLoop run(parameters, start_options(parameters, 0, true));
  lock_from_reset(run, "jitter");

  Jitter result;
  std::vector<double> samples;
  samples.reserve(kJitterSamples);
  run.loop.on_sample = [&](double, double error) {
    if (samples.size() < kJitterSamples) samples.push_back(error);
  };
  run.observe = [&](const ReferenceEdge& edge) { result.unlocked_cycles += edge.lock ? 0 : 1; };
  const double start = run.loop.time();
  while (samples.size() < kJitterSamples) run.loop.run_cycles(64);
  result.record_s = run.loop.time() - start;
  result.rms_s = integrated_rms(samples, Loop::kTicksPerCycle / parameters.reference_period(), kJitterLow, kJitterHigh);
  return result;
}

// LIMIT CYCLE

LimitCycle limit_cycle(const Parameters& parameters, bool noise) {
  constexpr std::size_t kCycles = 4096;
  ClosedLoop run(parameters, start_options(parameters, 0, noise));
  lock_from_reset(run, "limit cycle");

  LimitCycle result;
  result.tracking = run.status().gear;
  const std::vector<double> errors = phase_errors(run, kCycles);
  const auto [low, high] = std::minmax_element(errors.begin(), errors.end());
  result.amplitude_s = 0.5 * (*high - *low);
  result.rms_s = rms_about_mean(errors);
  if (result.rms_s > 0) result.period_cycles = dominant_period(errors);
  return result;
}

// SLEW

Slew slew(const Parameters& parameters) {
  // Two identical noiseless runs see a half-code error of opposite sign from the same edge. Half the
  // difference of their phases, fitted with a line and a parabola for the integral, is the slew.
  constexpr int kCycles = 32;
  const LoopOptions options = start_options(parameters, 0, false);
  ClosedLoop late(parameters, options);
  ClosedLoop early(parameters, options);
  lock_from_reset(late, "slew");
  lock_from_reset(early, "slew");
  if (late.loop.cycles() != early.loop.cycles()) throw std::runtime_error("slew: the two runs differ before the probe");

  const int target = late.target();
  late.loop.force_tdc(TdcWord{false, target + 1});
  early.loop.force_tdc(TdcWord{false, target});
  std::vector<double> late_cycles, early_cycles;
  late.observe = [&](const ReferenceEdge&) { late_cycles.push_back(late.loop.cycles()); };
  early.observe = [&](const ReferenceEdge&) { early_cycles.push_back(early.loop.cycles()); };
  while (late_cycles.size() < kCycles + 3) late.loop.run_cycles(1);
  while (early_cycles.size() < kCycles + 3) early.loop.run_cycles(1);

  // The forced word of edge 0 reaches the banks just after edge 2, so edge 2 + m has m periods of it.
  std::vector<double> difference;
  for (int m = 0; m <= kCycles; ++m) difference.push_back(late_cycles.at(m + 2) - early_cycles.at(m + 2));
  const Parabola fit = fit_parabola(difference);

  Slew result;
  // A late oscillator must be sped up, so the late run gains cycles.
  result.slew_s = 0.5 * (fit.linear + fit.square) / parameters.target_hz();
  result.walk_s = OscillatorNoise(parameters.phase_noise_dbc, 0, 1).walk_s(parameters.reference_period(), parameters.target_hz());
  return result;
}

// BANDWIDTH

namespace {

// Each point settles for five modulation periods and reads at least the given window. Lock and gear are
// logged at every edge of the settling and the window, and a point where either left lock in the tracking
// gear gives no value. A loop that dropped lock is given the lock timeout to lock again before the next
// point, and the sweep ends when it does not, because the sequencer's bounds may have stopped it in FAIL.
Bandwidth sweep_locked(ClosedLoop& run, double amplitude_s, double window_s, const char* what,
                       std::vector<SweepPoint>& points) {
  const double period = run.parameters().reference_period();
  return find_bandwidth(50e3, 10e6, [&](double frequency) -> std::optional<double> {
    if (!run.locked() || !run.status().gear) {
      run.loop.modulate_reference(0, frequency);
      if (std::isnan(run.run_until_locked(kLockTimeout, kLockConfirm))) {
        const auto status = run.status();
        const double last_khz = points.empty() ? 0 : points.back().frequency_hz * 1e-3;
        throw std::runtime_error(std::string(what) + ": no lock within 100 us after the refused point at " +
                                 std::to_string(static_cast<int>(std::lround(last_khz))) + " kHz (state " +
                                 reg::state_name(status.state) + ", fail " + reg::fail_name(status.fail) + ")");
      }
    }
    PointLog log;
    run.observe = [&](const ReferenceEdge& edge) { log.add(edge.lock, run.status().gear); };
    run.loop.modulate_reference(amplitude_s, frequency);
    run.loop.run_cycles(std::max(10e-6, 5 / frequency) / period);
    const double window = std::ceil(std::max(window_s, 20 / frequency) * frequency) / frequency;
    LockIn lock_in(frequency);
    run.loop.on_sample = [&](double time, double error) {
      lock_in.add(time, error, amplitude_s * std::sin(2 * kPi * frequency * time));
    };
    run.loop.run_until(run.loop.time() + window);
    run.loop.on_sample = nullptr;
    run.observe = nullptr;
    if (log.edges() == 0) throw std::runtime_error(std::string(what) + ": no reference edge in a point");

    SweepPoint point;
    point.frequency_hz = frequency;
    point.gain = lock_in.gain();
    point.edges = log.edges();
    point.unlocked_edges = log.unlocked();
    point.acquiring_edges = log.acquiring();
    point.refused = log.refused();
    points.push_back(point);
    if (point.refused) return std::nullopt;
    return point.gain;
  });
}

}  // namespace

LockedBandwidth bandwidth_locked(const Parameters& parameters) {
  ClosedLoop run(parameters, start_options(parameters, 0, true));
  lock_from_reset(run, "locked bandwidth");

  LockedBandwidth result;
  result.rms_s = rms_about_mean(phase_errors(run, 4096));
  result.modulation_s = kLockedModulation * result.rms_s;
  // The loop's own dither lies near the bandwidth, so a modulation of a quarter of its rms needs a long
  // window. 800 us keeps the scatter near 0.5 dB a point.
  result.bandwidth = sweep_locked(run, result.modulation_s, 800e-6, "locked bandwidth", result.points);
  return result;
}

LockedBandwidth bandwidth_locked_large(const Parameters& parameters) {
  return bandwidth_locked_at(parameters, parameters.tdc_step_s);
}

LockedBandwidth bandwidth_locked_at(const Parameters& parameters, double modulation_s) {
  ClosedLoop run(parameters, start_options(parameters, 0, true));
  lock_from_reset(run, "large-signal locked bandwidth");

  LockedBandwidth result;
  result.modulation_s = modulation_s;
  result.bandwidth = sweep_locked(run, modulation_s, 200e-6, "large-signal locked bandwidth", result.points);
  return result;
}

Bandwidth bandwidth_acquire(const Parameters& parameters) {
  // The acquisition gear lasts at least acquire_cycles after a start, so each point restarts the loop
  // in preset mode from its own words and reads its window before the gear can shift.
  constexpr int kRepeats = 6;
  constexpr int kAcquireCycles = 255;
  constexpr int kSettleCycles = 60;
  constexpr int kWindowCycles = 180;
  const double amplitude = 2 * parameters.tdc_step_s;
  const double period = parameters.reference_period();
  ClosedLoop run(parameters, start_options(parameters, 0, true));
  lock_from_reset(run, "acquisition bandwidth");
  const std::uint16_t windows = run.read(reg::kWindows);
  run.write(reg::kWindows, static_cast<std::uint16_t>((windows & 0xff00) | kAcquireCycles));
  const int span = run.span();

  return find_bandwidth(300e3, 20e6, [&](double frequency) {
    run.loop.modulate_reference(amplitude, frequency);
    LockIn lock_in(frequency);
    const double window = std::floor(kWindowCycles * period * frequency) / frequency;
    if (window <= 0) throw std::runtime_error("acquisition bandwidth: no whole period in the window");
    for (int repeat = 0; repeat < kRepeats; ++repeat) {
      const std::uint16_t bank = run.read(reg::kBank);
      run.preset_start(reg::bank_coarse(bank), reg::bank_fine(bank), span);
      run.loop.run_cycles(kSettleCycles);
      run.loop.on_sample = [&](double time, double error) {
        lock_in.add(time, error, amplitude * std::sin(2 * kPi * frequency * time));
      };
      run.loop.run_until(run.loop.time() + window);
      run.loop.on_sample = nullptr;
      if (run.status().gear) throw std::runtime_error("acquisition bandwidth: the gear shifted inside the window");
    }
    return lock_in.gain();
  });
}

// DRIFT

Drift drift(const Parameters& parameters, double step_error_lsb) {
  constexpr double kCold = -40, kHot = 125, kRamp = 1e-3;
  ClosedLoop run(parameters, start_options(parameters, 0, true));
  run.loop.set_temperature_profile({{0.0, kCold}});
  lock_from_reset(run, "drift");

  const int hops_before = reg::hop_count(run.read(reg::kHops));
  run.loop.tuning().set_band_step_error(step_error_lsb, reg::bank_coarse(run.read(reg::kBank)));
  const double start = run.loop.time();
  run.loop.set_temperature_profile({{start, kCold}, {start + kRamp, kHot}, {start + 2 * kRamp, kCold}});

  Drift result;
  run.observe = [&](const ReferenceEdge& edge) {
    result.phase_s = std::max(result.phase_s, std::fabs(edge.phase_error_s));
    result.unlocked_cycles += edge.lock ? 0 : 1;
  };
  run.loop.run_until(start + 2 * kRamp + kSettle);
  result.hops = reg::hop_count(run.read(reg::kHops)) - hops_before;
  result.held = result.unlocked_cycles == 0 && result.phase_s <= parameters.tdc_step_s;
  return result;
}

// PHASE STEP

std::vector<StepRow> step_response(const Parameters& parameters, const StepSetup& setup) {
  LoopOptions options = start_options(parameters, 0, setup.noise);
  ClosedLoop run(parameters, options);
  run.loop.run_until(kResetRelease);
  run.release_reset();
  run.loop.run_cycles(kResetCycles);
  if (setup.gains >= 0) run.write(reg::kGains, static_cast<std::uint16_t>(setup.gains));
  if (setup.gain_scale >= 0) run.write(reg::kGainScale, static_cast<std::uint16_t>(setup.gain_scale));
  run.preset_start(setup.band, setup.fine, setup.span);
  run.follow_target();

  // The start write was taken at the edge just past. The next edge's word is the first that the loop
  // uses, so the reference is delayed to put that edge the given number of codes late of the target.
  const double wanted = setup.offset_codes * parameters.tdc_step_s;
  const double due = run.loop.next_reference_s();
  const double period = 1.0 / run.loop.frequency();
  double delay = run.loop.phase_error_at(due) - wanted;
  delay -= period * std::floor(delay / period);
  run.loop.delay_reference(delay);

  std::vector<StepRow> rows;
  run.observe = [&](const ReferenceEdge& edge) {
    StepRow row;
    row.cycle = static_cast<int>(rows.size());
    row.time_s = edge.time_s;
    row.error_s = edge.phase_error_s;
    row.delay_s = edge.rise_delay_s;
    row.pol = edge.word.pol;
    row.code = edge.word.code;
    row.coarse = edge.coarse;
    row.fine = edge.fine;
    const auto status = reg::decode_status(run.loop.read_register(reg::kStatus));
    row.state = static_cast<int>(status.state);
    row.gear = status.gear;
    rows.push_back(row);
  };
  while (static_cast<int>(rows.size()) < setup.cycles) run.loop.run_cycles(1);
  return rows;
}

}  // namespace wicta
