#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measurements.h"
#include "parameters.h"
#include "registers.h"
#include "scenario.h"

namespace {

using namespace wicta;

constexpr double kReset = 10e-9;
constexpr int kResetCycles = 4;  // the register port leaves reset on the second reference edge

// CHECKS

class Check {
 public:
  void expect(bool ok, const std::string& what) {
    if (!ok) failures.push_back(what);
  }
  std::vector<std::string> failures;
};

std::string text(double value, int digits = 4) {
  std::ostringstream out;
  out.precision(digits);
  out << value;
  return out.str();
}

// RUN HELPERS

// Records the controller's state at every reference edge, with the mean frequency of the last 32 cycles.
class Trace {
 public:
  explicit Trace(ClosedLoop& run) : run_(run) {
    run_.observe = [this](const ReferenceEdge& edge) { record(edge); };
  }

  void record(const ReferenceEdge& edge) {
    const auto status = reg::decode_status(run_.loop.read_register(reg::kStatus));
    states.insert(status.state);
    history_.push_back({edge.time_s, run_.loop.cycles()});
    if (history_.size() > 33) history_.erase(history_.begin());
    if (after) after(edge, status);
  }

  double mean_frequency() const {
    if (history_.size() < 33) return 0;
    return (history_.back().second - history_.front().second) / (history_.back().first - history_.front().first);
  }

  bool visited(reg::State state) const { return states.count(state) > 0; }

  std::set<reg::State> states;
  std::function<void(const ReferenceEdge&, const reg::Status&)> after;

 private:
  ClosedLoop& run_;
  std::vector<std::pair<double, double>> history_;  // (time, cycles)
};

void start_from_reset(ClosedLoop& run) {
  run.loop.run_until(kReset);
  run.release_reset();
  run.loop.run_cycles(kResetCycles);
}

// Time of a lock that holds for 2 us, or NaN.
double lock_within(ClosedLoop& run, double timeout_s) { return run.run_until_locked(timeout_s, 2e-6); }

void lock_from_reset(Check& check, ClosedLoop& run) {
  run.loop.run_until(kReset);
  run.release_reset();
  check.expect(!std::isnan(lock_within(run, 30e-6)), "no lock within 30 us");
}

int nearest_band(const Parameters& parameters, double frequency_hz) {
  const Tuning tuning(parameters);
  const double temperature = parameters.band_temperature_c;
  int best = 0;
  for (int band = 1; band < kBands; ++band)
    if (std::fabs(tuning.frequency(band, 128, temperature) - frequency_hz) <
        std::fabs(tuning.frequency(best, 128, temperature) - frequency_hz))
      best = band;
  return best;
}

int fine_for_target(const Parameters& parameters, int band) {
  const Tuning tuning(parameters);
  int best = 0;
  for (int fine = 1; fine < 256; ++fine)
    if (std::fabs(tuning.frequency(band, fine, parameters.band_temperature_c) - parameters.target_hz()) <
        std::fabs(tuning.frequency(band, best, parameters.band_temperature_c) - parameters.target_hz()))
      best = fine;
  return best;
}

// The cases' TDC is an ideal counter on a line in each polarity, and the high polarity's boundaries sit
// earlier by the polarity offset.
double polarity_offset(const Parameters& parameters) {
  return parameters.tdc_boundary_low_s[0] - parameters.tdc_boundary_high_s[0];
}

Parameters with_line(Parameters parameters, double step_s, double offset_s) {
  const double shift = polarity_offset(parameters);
  parameters.tdc_step_s = step_s;
  parameters.tdc_offset_s = offset_s;
  parameters.tdc_boundary_low_s = line_boundaries(step_s, offset_s);
  parameters.tdc_boundary_high_s = line_boundaries(step_s, offset_s + shift);
  return parameters;
}

// Smallest codes that the span ramp can report. The code at zero fraction covers only the part of a step
// above the offset, so below half a step it may go unseen and the next code read as the smallest.
std::pair<int, int> smallest_range(const Parameters& parameters) {
  const double bottom =
      (parameters.tdc_offset_s + std::min(0.0, polarity_offset(parameters))) / parameters.tdc_step_s;
  const int first = std::max(0, static_cast<int>(std::floor(bottom)));
  return {first, first + 1 - bottom < 0.5 ? first + 1 : first};
}

// Spans that the ramp over the words 96 to 159 can report at a band, from the smallest code seen to the
// largest. The top code covers only the fraction of a step that the half period leaves, so it may go
// unseen and the span read one lower.
std::pair<int, int> span_range(const Parameters& parameters, int band, double pull_hz = 0) {
  const Tuning tuning(parameters);
  const auto top = [&](int fine) {
    const double frequency = tuning.frequency(band, fine, parameters.band_temperature_c) + pull_hz;
    return (0.5 / frequency + parameters.tdc_offset_s + std::max(0.0, polarity_offset(parameters))) /
           parameters.tdc_step_s;
  };
  const auto [first, last] = smallest_range(parameters);
  return {static_cast<int>(std::floor(top(96))) - last, static_cast<int>(std::floor(top(159))) + 1 - first};
}

// Band table around one band, given the offset of that band's mid-scale from the target and the spacing.
Parameters with_bands(Parameters parameters, int band, double offset_hz, double spacing_hz) {
  for (int index = 0; index < kBands; ++index)
    parameters.band_mid_hz[index] = parameters.target_hz() + offset_hz - (index - band) * spacing_hz;
  return parameters;
}

void expect_locked_state(Check& check, ClosedLoop& run, const Parameters& parameters, Trace& trace) {
  const auto status = run.status();
  check.expect(status.state == reg::State::kLocked, "state " + reg::state_name(status.state) + ", not LOCKED");
  check.expect(run.loop.ports().lock, "lock output low");
  check.expect(status.gear, "not in the tracking gear");
  const int count = run.read(reg::kCount) & 0x3ff;
  check.expect(count >= 127 && count <= 129, "count " + std::to_string(count) + ", not 128 +-1");
  const double frequency = trace.mean_frequency();
  check.expect(std::fabs(frequency - parameters.target_hz()) < 50e3,
               "mean frequency " + text(frequency * 1e-9, 7) + " GHz over 32 cycles");
}

// CASES

void cold_lock(Check& check, const Parameters& parameters) {
  ClosedLoop run(parameters, start_options(parameters, 0, true));
  Trace trace(run);
  run.loop.run_until(kReset);
  run.release_reset();
  const double locked = lock_within(run, 30e-6);
  check.expect(!std::isnan(locked), "no lock within 30 us");
  if (std::isnan(locked)) return;
  run.loop.run_cycles(64);
  expect_locked_state(check, run, parameters, trace);
  const auto status = run.status();
  check.expect(status.calibrated, "calibrated flag low");
  check.expect(status.fail == reg::Fail::kNone, "fail reason " + reg::fail_name(status.fail));
  for (auto state : {reg::State::kBias, reg::State::kBand, reg::State::kTdcCal, reg::State::kAcquire, reg::State::kTrack})
    check.expect(trace.visited(state), "state " + reg::state_name(state) + " never seen");
  const int band = reg::bank_coarse(run.read(reg::kBank));
  const int nearest = nearest_band(parameters, parameters.target_hz());
  check.expect(band == nearest, "band " + std::to_string(band) + ", nearest is " + std::to_string(nearest));
  const auto [low, high] = span_range(parameters, band);
  const int span = run.span();
  check.expect(span >= low && span <= high, "span " + std::to_string(span));
  check.expect((run.read(reg::kLocks) & 0xff) == 1 && (run.read(reg::kLocks) >> 8) == 0, "lock and loss counts");
  check.expect(run.read(reg::kFineGain) > 0, "fine gain not measured");
  check.expect(run.read(reg::kStepUp) > 0 && run.read(reg::kStepDown) > 0, "band steps not measured");
}

void band_edge_below(Check& check, const Parameters& typical) {
  // Band 14 sits 11 MHz below the target and reads a count of 127 or 128. The drift walk must end on
  // band 13, 1 MHz below.
  const Parameters parameters = with_bands(typical, 14, -11e6, 10e6);
  ClosedLoop run(parameters, start_options(parameters, 1, true));
  Trace trace(run);
  lock_from_reset(check, run);
  run.loop.run_cycles(64);
  expect_locked_state(check, run, parameters, trace);
  const int band = reg::bank_coarse(run.read(reg::kBank));
  check.expect(band == 13, "band " + std::to_string(band) + ", nearest is 13");
}

void forced_slip(Check& check, const Parameters& parameters) {
  // Preset on the band nearest 31 times the reference, where the phase locks as well. Lock must stay
  // low there, and the slip must send the controller back to a calibration.
  const double slip_hz = 31 * parameters.reference_hz;
  const int band = nearest_band(parameters, slip_hz);
  ClosedLoop run(parameters, start_options(parameters, 2, true));
  Trace trace(run);
  bool false_lock = false, slipped = false;
  trace.after = [&](const ReferenceEdge& edge, const reg::Status& status) {
    const double frequency = trace.mean_frequency();
    if (edge.lock && frequency > 0 && std::fabs(frequency - parameters.target_hz()) > 5e6) false_lock = true;
    slipped = slipped || status.slipped;
  };
  start_from_reset(run);
  run.preset_start(band, 128, 21);
  run.loop.run_cycles(1000);
  check.expect(slipped, "no slip flagged in 20 us at " + text(slip_hz * 1e-9) + " GHz");
  check.expect(!std::isnan(lock_within(run, 60e-6)), "no lock at 32 times the reference after the slip");
  check.expect(!false_lock, "lock high away from 32 times the reference");
}

void calibration_offset(Check& check, const Parameters& parameters, double offset_hz) {
  // The tank is pulled for the span ramp alone, so that it runs offset_hz fast at the middle of the
  // ramp (fine word 127.5), as if the band search had left it there. The span must come out right at
  // every offset, and the rest of the calibration then runs on the true tank.
  ClosedLoop run(parameters, start_options(parameters, 3, true));
  Trace trace(run);
  const Tuning tuning(parameters);
  bool pulled = false, released = false;
  int band = -1;
  trace.after = [&](const ReferenceEdge& edge, const reg::Status& status) {
    if (!pulled && status.state == reg::State::kTdcCal) {
      band = edge.coarse;
      const double middle = tuning.frequency(band, 127.5, parameters.band_temperature_c);
      run.loop.set_pull(parameters.target_hz() + offset_hz - middle);
      pulled = true;
    }
    if (pulled && !released && (status.step != 0 || status.state != reg::State::kTdcCal)) {
      run.loop.set_pull(0);
      released = true;
    }
  };
  start_from_reset(run);
  int cycles = 0;
  while (!released && cycles++ < 2000) run.loop.run_cycles(1);
  check.expect(released, "the span run never ended");
  if (!released) return;
  run.loop.run_cycles(2);  // the span register takes the result one edge after the step ends

  const auto [low, high] = span_range(parameters, band, offset_hz);
  const std::uint16_t span_word = run.read(reg::kSpan);
  const int span = reg::span_value(span_word);
  const int codes = reg::codes_value(span_word);
  check.expect(span >= low && span <= high,
               "span " + std::to_string(span) + ", true span " + std::to_string(low) + " to " + std::to_string(high));
  check.expect(5 * codes >= 4 * span, std::to_string(codes) + " codes seen of " + std::to_string(span));
  const auto status = run.status();
  check.expect(status.fail == reg::Fail::kNone, "calibration failed: " + reg::fail_name(status.fail));
  check.expect(!std::isnan(lock_within(run, 30e-6)), "no lock within 30 us");
}

// The steps put the top code of the half period at least half a step wide, so that the ramp sees it.
void span_case(Check& check, const Parameters& typical, double step_ps, int expected_span, bool accepted) {
  const Parameters parameters = with_line(typical, step_ps * 1e-12, typical.tdc_offset_s);
  ClosedLoop run(parameters, start_options(parameters, 4, true));
  Trace trace(run);
  start_from_reset(run);
  if (accepted) {
    check.expect(!std::isnan(lock_within(run, 40e-6)), "no lock within 40 us");
    check.expect(run.span() == expected_span, "span " + std::to_string(run.span()));
    return;
  }
  run.loop.run_cycles(1500);
  const auto status = run.status();
  check.expect(status.state == reg::State::kFail, "state " + reg::state_name(status.state) + ", not FAIL");
  check.expect(status.fail == reg::Fail::kSpanRange, "fail reason " + reg::fail_name(status.fail));
  check.expect(!run.loop.ports().lock && !trace.visited(reg::State::kLocked), "lock seen with the span out of range");
  check.expect(!status.calibrated, "calibrated flag set");
  run.loop.run_cycles(500);
  check.expect(run.status().state == reg::State::kFail, "left FAIL without a start");
}

// OFFSET AND MISSING CODES

// Codes first to last read as the code below them: their lower boundaries coincide with the next
// code's, and the code below the gap covers it.
Parameters with_missing_codes(Parameters parameters, int first, int last) {
  for (auto* boundaries : {&parameters.tdc_boundary_low_s, &parameters.tdc_boundary_high_s})
    for (int code = first; code <= last; ++code) (*boundaries)[code - 1] = (*boundaries)[last];
  return parameters;
}

// Largest phase error over 64 cycles against the target that the registers give.
double error_at_target(ClosedLoop& run, Trace& trace) {
  run.follow_target();
  double largest = 0;
  trace.after = [&](const ReferenceEdge& edge, const reg::Status&) { largest = std::max(largest, std::fabs(edge.phase_error_s)); };
  run.loop.run_cycles(64);
  trace.after = nullptr;
  return largest;
}

void hidden_codes(Check& check, const Parameters& base, double offset_codes, int index) {
  // The offset puts code offset_codes at zero fraction, so every code below it is hidden. The span must
  // run from the smallest code seen, and the loop must lock on the middle of the half period.
  const Parameters parameters = with_line(base, base.tdc_step_s, offset_codes * base.tdc_step_s);
  ClosedLoop run(parameters, start_options(parameters, index, true));
  Trace trace(run);
  run.loop.run_until(kReset);
  run.release_reset();
  const double locked = lock_within(run, 30e-6);
  const auto status = run.status();
  check.expect(!std::isnan(locked), "no lock within 30 us, state " + reg::state_name(status.state) +
                                        ", fail reason " + reg::fail_name(status.fail));
  if (std::isnan(locked)) return;
  check.expect(status.calibrated && status.fail == reg::Fail::kNone, "not calibrated");

  const std::uint16_t word = run.read(reg::kSpan);
  const int smallest = reg::smallest_value(word), span = reg::span_value(word);
  const int band = reg::bank_coarse(run.read(reg::kBank));
  const auto [first, last] = smallest_range(parameters);
  const auto [low, high] = span_range(parameters, band);
  check.expect(smallest >= first && smallest <= last, "smallest code " + std::to_string(smallest) + ", expected " +
                                                         std::to_string(first) + " to " + std::to_string(last));
  check.expect(span >= low && span <= high, "span " + std::to_string(span) + ", expected " + std::to_string(low) +
                                                " to " + std::to_string(high));

  // The target boundary sits a code or so above the quarter period, as it does with no offset.
  const double quarter = (0.25 / parameters.target_hz() + parameters.tdc_offset_s) / parameters.tdc_step_s;
  const int target = run.target();
  check.expect(std::fabs(target + 1 - quarter) <= 1.5,
               "target boundary at code " + std::to_string(target + 1) + ", quarter period at " + text(quarter, 3));
  const double largest = error_at_target(run, trace);
  check.expect(largest <= parameters.tdc_step_s, "phase " + text(largest * 1e12) + " ps from the target boundary");
  expect_locked_state(check, run, parameters, trace);
}

void missing_below_target(Check& check, const Parameters& typical, int first, int last, bool calibrates) {
  // Codes missing below the target. With 80 % of the span seen the loop must calibrate and lock on its
  // target, and with fewer it must stop in FAIL with the coverage reason.
  const Parameters parameters = with_missing_codes(typical, first, last);
  ClosedLoop run(parameters, start_options(parameters, 27, true));
  Trace trace(run);
  start_from_reset(run);
  if (calibrates) {
    const double locked = lock_within(run, 30e-6);
    const auto status = run.status();
    check.expect(!std::isnan(locked), "no lock within 30 us, state " + reg::state_name(status.state) +
                                          ", fail reason " + reg::fail_name(status.fail));
    if (std::isnan(locked)) return;
    const std::uint16_t word = run.read(reg::kSpan);
    const int span = reg::span_value(word), codes = reg::codes_value(word);
    check.expect(codes <= span - (last - first + 1), std::to_string(codes) + " codes seen of a span of " +
                                                         std::to_string(span) + " with codes missing");
    const double largest = error_at_target(run, trace);
    check.expect(largest <= parameters.tdc_step_s, "phase " + text(largest * 1e12) + " ps from the target boundary");
    expect_locked_state(check, run, parameters, trace);
    return;
  }
  run.loop.run_cycles(1500);
  const auto status = run.status();
  check.expect(status.state == reg::State::kFail, "state " + reg::state_name(status.state) + ", not FAIL");
  check.expect(status.fail == reg::Fail::kSpanCoverage, "fail reason " + reg::fail_name(status.fail));
  check.expect(!trace.visited(reg::State::kLocked) && !status.calibrated, "locked or calibrated with codes missing");
}

void past_timing_count(Check& check, const Parameters& typical) {
  // An offset of 4.3 codes and a 13 ps step put the largest code at 27 or 28, past the 24 that the
  // steady-state timing allows, while the span from the smallest code, 24 or 25, is in range.
  const Parameters parameters = with_line(typical, 13e-12, 4.3 * 13e-12);
  ClosedLoop run(parameters, start_options(parameters, 28, true));
  Trace trace(run);
  start_from_reset(run);
  run.loop.run_cycles(1500);
  const auto status = run.status();
  const int span = run.span();
  check.expect(span >= 16 && span <= 25, "span " + std::to_string(span) + " out of range");
  check.expect(status.state == reg::State::kFail, "state " + reg::state_name(status.state) + ", not FAIL");
  check.expect(status.fail == reg::Fail::kConversionTime, "fail reason " + reg::fail_name(status.fail));
  check.expect(!trace.visited(reg::State::kLocked) && !status.calibrated, "locked or calibrated past the timing count");
  run.loop.run_cycles(500);
  check.expect(run.status().state == reg::State::kFail, "left FAIL without a start");
}

void outside_every_band(Check& check, const Parameters& typical, double offset_hz) {
  // Every band lies offset_hz or more from the target, beyond the fine range.
  const Parameters parameters = with_bands(typical, offset_hz > 0 ? 31 : 0, offset_hz, 5e6);
  ClosedLoop run(parameters, start_options(parameters, 5, true));
  Trace trace(run);
  start_from_reset(run);
  run.loop.run_cycles(1500);
  const auto status = run.status();
  check.expect(status.state == reg::State::kFail, "state " + reg::state_name(status.state) + ", not FAIL");
  check.expect(status.fail == reg::Fail::kBand, "fail reason " + reg::fail_name(status.fail) + ", not band");
  check.expect(!status.calibrated && !run.loop.ports().lock, "calibrated or lock high");
  run.loop.run_cycles(1000);
  check.expect(run.status().state == reg::State::kFail, "left FAIL without a start");
}

void gear_shift(Check& check, const Parameters& parameters) {
  // From a preset four codes late. At the shift the error is at a zero crossing, the mean word does
  // not step, and the phase does not swing past the error it started the gear with.
  const int band = nearest_band(parameters, parameters.target_hz());
  const int fine = fine_for_target(parameters, band);
  ClosedLoop run(parameters, start_options(parameters, 6, true));
  Trace trace(run);
  std::vector<double> errors;
  std::vector<int> words, gears;
  trace.after = [&](const ReferenceEdge& edge, const reg::Status& status) {
    errors.push_back(edge.phase_error_s);
    words.push_back(edge.fine);
    gears.push_back(status.gear);
  };
  start_from_reset(run);
  const auto [low, high] = span_range(parameters, band);
  run.preset_start(band, fine, high);
  run.follow_target();
  run.loop.delay_reference([&] {
    const double period = 1.0 / run.loop.frequency();
    double delay = run.loop.phase_error_at(run.loop.next_reference_s()) - 4 * parameters.tdc_step_s;
    return delay - period * std::floor(delay / period);
  }());
  const std::size_t first = errors.size();
  run.loop.run_cycles(400);

  std::size_t shift = 0;
  for (std::size_t i = first + 1; i < gears.size(); ++i)
    if (gears[i] && !gears[i - 1]) {
      shift = i;
      break;
    }
  check.expect(shift > 0, "no gear shift in 400 cycles");
  if (shift == 0) return;
  check.expect(shift >= first + 8 && shift + 100 <= errors.size(), "gear shift too early or too late to judge");
  if (shift < first + 8 || shift + 100 > errors.size()) return;
  check.expect(std::fabs(errors[shift]) <= parameters.tdc_step_s,
               "error " + text(errors[shift] * 1e12) + " ps at the shift");
  double before = 0, after = 0;
  for (int i = 1; i <= 8; ++i) {
    before += words[shift - i] / 8.0;
    after += words[shift + i - 1] / 8.0;
  }
  check.expect(std::fabs(after - before) <= 1.0, "mean fine word stepped by " + text(after - before) + " LSB");
  double largest = 0;
  for (std::size_t i = shift; i < shift + 100; ++i) largest = std::max(largest, std::fabs(errors[i]));
  check.expect(largest <= 2 * parameters.tdc_step_s, "phase swung to " + text(largest * 1e12) + " ps after the shift");
  check.expect(trace.visited(reg::State::kLocked), "no lock after the shift");
}

// Held fine word (the rounded integral) after a preset start, 48 edges of a word one half code early
// and then a word 15 half codes late, which shifts the gear at its first edge. The reference stops after
// edge `stop` of the late words, and the hold shows the integral on the bank.
int held_after_shift(const Parameters& parameters, int stop, int& shift) {
  const int band = nearest_band(parameters, parameters.target_hz());
  ClosedLoop run(parameters, start_options(parameters, 20, false));
  start_from_reset(run);
  run.preset_start(band, fine_for_target(parameters, band), span_range(parameters, band).second);
  const int target = run.target();
  run.loop.force_tdc(TdcWord{false, target});
  run.loop.run_cycles(48);
  run.loop.force_tdc(TdcWord{false, target + 8});
  shift = -1;
  for (int edge = 0; edge <= stop; ++edge) {
    const double due = run.loop.next_reference_s();
    run.loop.run_until(due + 1e-9);
    if (shift < 0 && run.status().gear) shift = edge;
  }
  run.loop.stop_reference();
  run.loop.run_cycles(15);
  if (!run.status().hold) throw std::runtime_error("no hold after the reference stopped");
  return run.loop.ports().fine;
}

void gear_shift_integral(Check& check, const Parameters& parameters) {
  // A shift that moves the proportional difference into the integrator would step the integral by
  // about 8 LSB here. Without it the integral moves by one tracking step, under 0.1 LSB.
  int shift = -1, unused = -1;
  held_after_shift(parameters, 6, shift);
  check.expect(shift >= 1 && shift <= 4, "gear shift at late edge " + std::to_string(shift));
  if (shift < 1 || shift > 4) return;
  const int before = held_after_shift(parameters, shift - 1, unused);
  const int after = held_after_shift(parameters, shift, unused);
  check.expect(std::abs(after - before) <= 1, "integral stepped from " + std::to_string(before) + " to " +
                                                  std::to_string(after) + " LSB at the gear shift");
}

void reference_loss(Check& check, const Parameters& parameters) {
  ClosedLoop run(parameters, start_options(parameters, 7, true));
  Trace trace(run);
  lock_from_reset(check, run);
  run.loop.run_cycles(200);

  // LOSS
  double last = -1;
  trace.after = [&](const ReferenceEdge& edge, const reg::Status&) {
    if (last < 0) {
      last = edge.time_s;
      run.loop.stop_reference();
    }
  };
  run.loop.run_cycles(1);
  trace.after = nullptr;
  const double period = parameters.reference_period();
  const double missing = last + period;
  double lock_low = -1;
  while (run.loop.time() < missing + 200e-9) {
    run.loop.run_until(run.loop.time() + 0.5e-9);
    if (lock_low < 0 && !run.loop.ports().lock) lock_low = run.loop.time();
  }
  check.expect(lock_low >= 0, "lock still high 200 ns after the first missing edge");
  check.expect(lock_low <= missing + 100e-9, "lock low " + text((lock_low - missing) * 1e9) + " ns after the first missing edge");
  check.expect(run.loop.ports().ref_lost, "ref_lost low 200 ns into the loss");
  // The sequencer's state waits for a reference edge, and the hold flag does not.
  check.expect(run.status().hold, "hold flag low 200 ns into the loss");

  // HOLD
  const int coarse = run.loop.ports().coarse, fine = run.loop.ports().fine;
  bool moved = false;
  const double back = last + 201 * period + 0.3 / parameters.target_hz();
  while (run.loop.time() < back - 1e-9) {
    run.loop.run_until(std::min(run.loop.time() + period, back - 1e-9));
    moved = moved || run.loop.ports().coarse != coarse || run.loop.ports().fine != fine;
  }
  check.expect(!moved, "bank words moved while the reference was lost");

  // RETURN WITH A PHASE JUMP
  int first_coarse = -1, first_fine = -1;
  trace.after = [&](const ReferenceEdge& edge, const reg::Status&) {
    if (first_coarse < 0) {
      first_coarse = edge.coarse;
      first_fine = edge.fine;
    }
  };
  run.forget_lock();
  trace.states.clear();
  run.loop.resume_reference(back);
  const double relocked = lock_within(run, 10e-6);
  check.expect(first_coarse == coarse && first_fine == fine, "words changed at the first returning edge");
  check.expect(!std::isnan(relocked), "no relock within 10 us");
  check.expect(trace.visited(reg::State::kRelock), "RELOCK never seen");
  check.expect(!trace.visited(reg::State::kBand), "a band search after a loss with codes held");
  check.expect(run.status().calibrated, "calibrated flag lost");
  check.expect((run.read(reg::kLocks) & 0xff) == 2, "lock count " + std::to_string(run.read(reg::kLocks) & 0xff));
}

void reference_after_reset(Check& check, const Parameters& parameters) {
  LoopOptions options = start_options(parameters, 8, true);
  options.reference_start_s = 5e-6;
  ClosedLoop run(parameters, options);
  Trace trace(run);
  run.loop.run_until(kReset);
  run.release_reset();
  run.loop.run_until(4e-6);
  check.expect(run.loop.ports().ref_lost, "ref_lost low with no reference");
  check.expect(!run.loop.ports().lock, "lock high with no reference");
  run.loop.run_until(options.reference_start_s);
  check.expect(!std::isnan(lock_within(run, 30e-6)), "no lock within 30 us of the reference");
  check.expect(trace.visited(reg::State::kBand) && trace.visited(reg::State::kTdcCal), "no full calibration");
  check.expect(run.status().calibrated, "calibrated flag low");
}

void loss_during_calibration(Check& check, const Parameters& parameters) {
  ClosedLoop run(parameters, start_options(parameters, 9, true));
  Trace trace(run);
  start_from_reset(run);
  int cycles = 0;
  while (run.status().state != reg::State::kTdcCal && cycles++ < 2000) run.loop.run_cycles(1);
  check.expect(run.status().state == reg::State::kTdcCal, "TDCCAL never reached");
  run.loop.stop_reference();
  run.loop.run_cycles(100);
  trace.states.clear();
  run.forget_lock();
  run.loop.resume_reference(run.loop.time() + 0.37e-9);
  check.expect(!std::isnan(lock_within(run, 30e-6)), "no lock within 30 us of the return");
  check.expect(trace.visited(reg::State::kBias) && trace.visited(reg::State::kBand), "no full calibration");
  check.expect(!trace.visited(reg::State::kRelock), "RELOCK without a calibration");
}

void drift_ramp(Check& check, const Parameters& parameters) {
  const Drift result = drift(parameters, 0.0);
  check.expect(result.unlocked_cycles == 0, std::to_string(result.unlocked_cycles) + " cycles with lock low");
  check.expect(result.phase_s <= parameters.tdc_step_s,
               "phase error reached " + text(result.phase_s * 1e12) + " ps, one TDC step is " +
                   text(parameters.tdc_step_s * 1e12) + " ps");
  check.expect(result.hops >= 2, std::to_string(result.hops) + " hops");
}

// Locks at the band table's temperature, then applies a temperature profile.
struct HopRun {
  std::unique_ptr<ClosedLoop> run;
  std::unique_ptr<Trace> trace;
  int band = 0;
};

HopRun lock_for_hop(Check& check, const Parameters& parameters, int index) {
  HopRun hop;
  hop.run = std::make_unique<ClosedLoop>(parameters, start_options(parameters, index, true));
  hop.trace = std::make_unique<Trace>(*hop.run);
  lock_from_reset(check, *hop.run);
  hop.run->follow_target();
  hop.run->loop.run_cycles(100);
  hop.band = reg::bank_coarse(hop.run->read(reg::kBank));
  return hop;
}

void hop_at_overlap_limit(Check& check, const Parameters& typical) {
  // Steps of 204 LSB leave 20 % of the 255 LSB fine range as overlap. Heating to 125 C takes the
  // integral out of its window once, and the landing must stay inside it.
  const double step_hz = 204 * std::fabs(typical.fine_gain_hz);
  const Parameters parameters = with_bands(typical, 13, typical.band_mid_hz[13] - typical.target_hz(), step_hz);
  HopRun hop = lock_for_hop(check, parameters, 10);
  ClosedLoop& run = *hop.run;
  const int hops = reg::hop_count(run.read(reg::kHops));
  const double start = run.loop.time();
  run.loop.set_temperature_profile({{start, parameters.band_temperature_c}, {start + 0.5e-3, 125.0}});
  long unlocked = 0;
  hop.trace->after = [&](const ReferenceEdge& edge, const reg::Status&) { unlocked += edge.lock ? 0 : 1; };
  run.loop.run_until(start + 0.8e-3);
  const int made = reg::hop_count(run.read(reg::kHops)) - hops;
  const int band = reg::bank_coarse(run.read(reg::kBank));
  check.expect(made == 1, std::to_string(made) + " hops, not one");
  check.expect(band == hop.band - 1, "band " + std::to_string(band) + " after the hop from " + std::to_string(hop.band));
  check.expect(unlocked == 0, std::to_string(unlocked) + " cycles with lock low");
}

void hop_same_edge(Check& check, const Parameters& parameters) {
  // A 70 C step moves the tank 11.5 MHz at once, beyond the window, and forces a hop. Coarse and fine
  // words must change on one edge, the fine word by the band step.
  HopRun hop = lock_for_hop(check, parameters, 11);
  ClosedLoop& run = *hop.run;
  const double step_lsb = (run.read(reg::kStepDown) & 0xfff) / 16.0;
  std::vector<int> coarse, fine;
  std::vector<double> errors;
  hop.trace->after = [&](const ReferenceEdge& edge, const reg::Status&) {
    coarse.push_back(edge.coarse);
    fine.push_back(edge.fine);
    errors.push_back(edge.phase_error_s);
  };
  run.loop.set_temperature_profile({{run.loop.time(), parameters.band_temperature_c + 70}});
  run.loop.run_cycles(600);

  std::size_t edge = 0;
  for (std::size_t i = 1; i < coarse.size(); ++i)
    if (coarse[i] != coarse[i - 1]) {
      edge = i;
      break;
    }
  check.expect(edge > 0 && edge + 20 <= coarse.size(), "no hop in the first 580 of 600 cycles");
  if (edge == 0 || edge + 20 > coarse.size()) return;
  check.expect(coarse[edge] == hop.band - 1, "hop to band " + std::to_string(coarse[edge]));
  // The hop is spread, so the band may step back and forth for a while; every change of band must carry
  // the fine word's step on its own edge.
  for (std::size_t i = edge; i < edge + 20; ++i) {
    const int jump = fine[i] - fine[i - 1];
    const int band_move = coarse[i - 1] - coarse[i];
    if (band_move != 0)
      check.expect(std::fabs(jump - band_move * step_lsb) <= 6, "fine word moved " + std::to_string(jump) + " LSB with the coarse word at edge " + std::to_string(i - edge) + ", step " + text(step_lsb));
    else
      check.expect(std::abs(jump) <= 6, "fine word moved " + std::to_string(jump) + " LSB with the coarse word still, edge " + std::to_string(i - edge));
  }
  double largest = 0;
  for (std::size_t i = edge; i < edge + 20; ++i) largest = std::max(largest, std::fabs(errors[i]));
  check.expect(largest <= 2 * parameters.tdc_step_s, "phase reached " + text(largest * 1e12) + " ps after the hop");
}

void hop_disabled(Check& check, const Parameters& parameters) {
  HopRun hop = lock_for_hop(check, parameters, 12);
  ClosedLoop& run = *hop.run;
  run.write(reg::kControl, run.read(reg::kControl) & ~reg::kHopEnable & ~reg::kStartPulse);
  // A 55 C step moves the integral some 75 LSB, out of the window but inside the fine range.
  run.loop.set_temperature_profile({{run.loop.time(), parameters.band_temperature_c + 55}});
  run.loop.run_cycles(800);
  check.expect(reg::hop_count(run.read(reg::kHops)) == 0, "a hop with hops disabled");
  check.expect(run.loop.ports().lock, "lock lost");
}

// LOOP BOUNDS

// Runs until the sequencer stops in FAIL or the time is up, and says whether lock was ever high.
bool run_to_fail(ClosedLoop& run, double timeout_s) {
  bool lock_seen = false;
  const double deadline = run.loop.time() + timeout_s;
  while (run.loop.time() < deadline && run.status().state != reg::State::kFail) {
    run.loop.run_cycles(1);
    lock_seen = lock_seen || run.loop.ports().lock;
  }
  return lock_seen;
}

void preset_bands_off(Check& check, const Parameters& parameters, int offset) {
  // Two bands off the band that holds the target, the fine word pins at one end. With no calibration
  // to go back to, the loop must stop in FAIL with the range reason 64 cycles after the pin.
  const int band = nearest_band(parameters, parameters.target_hz()) + offset;
  ClosedLoop run(parameters, start_options(parameters, 22, true));
  Trace trace(run);
  start_from_reset(run);
  trace.states.clear();
  run.preset_start(band, 128, span_range(parameters, band).second);
  const double start = run.loop.time();
  const bool lock_seen = run_to_fail(run, 20e-6);
  const auto status = run.status();
  check.expect(status.state == reg::State::kFail,
               "state " + reg::state_name(status.state) + " 20 us after a preset start at band " + std::to_string(band));
  check.expect(status.fail == reg::Fail::kRange, "fail reason " + reg::fail_name(status.fail));
  check.expect(!lock_seen && !trace.visited(reg::State::kLocked), "lock high with the integral at an end");
  check.expect(!trace.visited(reg::State::kBand) && !status.recalibrated, "calibration ran after a preset start");
  check.expect(run.loop.time() - start >= 64 * parameters.reference_period(), "FAIL within 64 cycles");
  run.loop.run_cycles(500);
  check.expect(run.status().state == reg::State::kFail, "left FAIL without a start");
}

// Locks at -40 C, where the fine range left towards a hot tank is smallest.
HopRun lock_cold(Check& check, const Parameters& parameters, int index) {
  HopRun hop;
  hop.run = std::make_unique<ClosedLoop>(parameters, start_options(parameters, index, true));
  hop.trace = std::make_unique<Trace>(*hop.run);
  hop.run->loop.set_temperature_profile({{0.0, -40.0}});
  lock_from_reset(check, *hop.run);
  hop.run->follow_target();
  hop.run->loop.run_cycles(100);
  hop.band = reg::bank_coarse(hop.run->read(reg::kBank));
  return hop;
}

void expect_recalibrated(Check& check, ClosedLoop& run, const Parameters& parameters, Trace& trace, int band) {
  check.expect(!std::isnan(lock_within(run, 60e-6)), "no lock within 60 us of the recalibration");
  run.follow_target();
  run.loop.run_cycles(64);
  expect_locked_state(check, run, parameters, trace);
  const auto status = run.status();
  check.expect(status.recalibrated, "recalibration flag low");
  check.expect(status.calibrated && status.fail == reg::Fail::kNone, "not calibrated, or fail reason " + reg::fail_name(status.fail));
  check.expect(trace.visited(reg::State::kBand) && trace.visited(reg::State::kTdcCal), "no band search");
  const int now = reg::bank_coarse(run.read(reg::kBank));
  check.expect(now < band, "band " + std::to_string(now) + " after heating from band " + std::to_string(band));
}

void drift_past_range(Check& check, const Parameters& parameters) {
  // With hops disabled, heating from -40 to 125 C in 40 us moves the tank 27 MHz, beyond the fine range
  // left. Lock must fall, and the range bound must restart the calibration on a band that holds the
  // target again.
  HopRun hop = lock_cold(check, parameters, 23);
  ClosedLoop& run = *hop.run;
  run.write(reg::kControl, run.read(reg::kControl) & ~reg::kHopEnable & ~reg::kStartPulse);
  hop.trace->states.clear();
  const double start = run.loop.time();
  run.loop.set_temperature_profile({{start, -40.0}, {start + 40e-6, 125.0}});
  int cycles = 0;
  while (!run.status().recalibrated && cycles++ < 4000) run.loop.run_cycles(1);
  check.expect(run.status().recalibrated, "no recalibration within 80 us of the heating");
  check.expect((run.read(reg::kLocks) >> 8) >= 1, "no loss of lock counted");
  run.forget_lock();
  expect_recalibrated(check, run, parameters, *hop.trace, hop.band);
  check.expect(reg::hop_count(run.read(reg::kHops)) == 0, "a hop with hops disabled");
}

void range_exit_from_locked(Check& check, const Parameters& parameters) {
  // With hops disabled, a pull that rises over 0.6 ms asks for fine word 255.4, so the integral settles
  // on its top end while the phase still holds. The gated end count must run in LOCKED, end the lock
  // 64 cycles later with the phase error within the loss rule, and restart the calibration.
  HopRun hop = lock_for_hop(check, parameters, 24);
  ClosedLoop& run = *hop.run;
  run.write(reg::kControl, run.read(reg::kControl) & ~reg::kHopEnable & ~reg::kStartPulse);
  const Tuning tuning(parameters);
  const double top = tuning.frequency(hop.band, 255.4, parameters.band_temperature_c);
  const double pull = parameters.target_hz() - top;

  bool locked_before = false, left_locked = false, lost_by_phase = false;
  long locked_edges = 0;
  double exit_error_s = 0;
  hop.trace->after = [&](const ReferenceEdge& edge, const reg::Status& status) {
    if (status.state == reg::State::kLocked) {
      locked_before = true;
      ++locked_edges;
    } else if (locked_before && !left_locked) {
      left_locked = true;
      exit_error_s = edge.phase_error_s;
    }
    if (status.state == reg::State::kLocked && std::fabs(edge.phase_error_s) > 4 * parameters.tdc_step_s)
      lost_by_phase = true;
  };
  hop.trace->states.clear();
  locked_before = false;
  const long ramp_cycles = 30000;
  for (long cycle = 0; cycle < ramp_cycles && !left_locked; ++cycle) {
    run.loop.set_pull(pull * (cycle + 1) / ramp_cycles);
    run.loop.run_cycles(1);
  }
  for (int cycle = 0; cycle < 2000 && !left_locked; ++cycle) run.loop.run_cycles(1);
  const int fine = reg::bank_fine(run.read(reg::kBank));
  check.expect(left_locked, "still LOCKED 2000 cycles after the pull, fine word " + std::to_string(fine));
  check.expect(locked_edges > 64, "LOCKED for only " + std::to_string(locked_edges) + " edges of the pull");
  check.expect(!lost_by_phase, "phase error beyond 4 codes while LOCKED, a loss and not the range bound");
  check.expect(std::fabs(exit_error_s) <= 4 * parameters.tdc_step_s,
               "phase error " + text(exit_error_s * 1e12, 3) + " ps when LOCKED ended");
  run.loop.run_cycles(4);
  const auto status = run.status();
  check.expect(status.recalibrated, "no recalibration after the range exit, state " + reg::state_name(status.state));
  check.expect((run.read(reg::kLocks) >> 8) >= 1, "no loss of lock counted");
  check.expect(!hop.trace->visited(reg::State::kFail), "FAIL after one range exit");
}

void hold_across_drift(Check& check, const Parameters& parameters) {
  // The reference stops for 100 us while the tank heats from -40 to 125 C, 27 MHz, so the held words are
  // beyond the fine range at the return. RELOCK must end at a bound and restart the calibration.
  HopRun hop = lock_cold(check, parameters, 24);
  ClosedLoop& run = *hop.run;
  run.loop.stop_reference();
  const double start = run.loop.time();
  run.loop.set_temperature_profile({{start, -40.0}, {start + 50e-6, 125.0}});
  run.loop.run_until(start + 100e-6);
  check.expect(run.status().hold, "no hold");
  hop.trace->states.clear();
  run.forget_lock();
  run.loop.resume_reference(run.loop.time() + 0.29e-9);
  int cycles = 0;
  while (!run.status().recalibrated && cycles++ < 6000) run.loop.run_cycles(1);
  check.expect(hop.trace->visited(reg::State::kRelock), "RELOCK never seen");
  check.expect(run.status().recalibrated, "no recalibration within 120 us of the return");
  expect_recalibrated(check, run, parameters, *hop.trace, hop.band);
}

void cold_lock_in_bounds(Check& check, const Parameters& parameters) {
  // Every start phase of the model bench's cold lock must lock without a bound's restart.
  for (int index = 0; index < 32; ++index) {
    ClosedLoop run(parameters, start_options(parameters, index, true));
    Trace trace(run);
    run.loop.run_until(kReset);
    run.release_reset();
    const double locked = lock_within(run, 30e-6);
    const auto status = run.status();
    const std::string start = "start " + std::to_string(index) + ": ";
    check.expect(!std::isnan(locked), start + "no lock within 30 us, state " + reg::state_name(status.state) +
                                          ", fail reason " + reg::fail_name(status.fail));
    check.expect(!status.recalibrated && status.fail == reg::Fail::kNone, start + "a bound restarted the calibration");
  }
}

// LATE REFERENCE EDGE

void late_edge(Check& check, const Parameters& parameters) {
  // One reference edge 3 ns late reads the oscillator about 8 codes late. The tracking gear's limit leaves
  // a kick of about one LSB, so with the dither's own LSB the word stays within 2 LSB of its mean over the
  // 64 edges before, where the whole error moves it by 2.6 to 3.7 LSB at tt.
  ClosedLoop run(parameters, start_options(parameters, 25, true));
  Trace trace(run);
  lock_from_reset(check, run);
  run.follow_target();
  run.loop.run_cycles(200);

  std::vector<int> fine;
  long unlocked = 0;
  trace.after = [&](const ReferenceEdge& edge, const reg::Status&) {
    fine.push_back(edge.fine);
    unlocked += edge.lock ? 0 : 1;
  };
  run.loop.run_cycles(512);
  const std::size_t late = fine.size();
  run.loop.delay_reference(3e-9);
  while (fine.size() == late) run.loop.run_cycles(0.25);
  run.loop.delay_reference(-3e-9);
  run.loop.run_cycles(200);

  // Largest distance of the 8 words from edge k on from the mean of the 64 before edge k.
  const auto move = [&](std::size_t k) {
    double mean = 0;
    for (std::size_t i = k - 64; i < k; ++i) mean += fine[i] / 64.0;
    double largest = 0;
    for (std::size_t i = k; i < k + 8; ++i) largest = std::max(largest, std::fabs(fine[i] - mean));
    return largest;
  };
  double quiet = 0;
  for (std::size_t k = 64; k + 8 <= late; k += 8) quiet = std::max(quiet, move(k));
  const double moved = move(late);
  check.expect(moved < 2, "fine word moved " + text(moved, 3) + " LSB after the late edge, " +
                                                   text(quiet, 3) + " LSB in quiet lock");
  check.expect(unlocked == 0, std::to_string(unlocked) + " cycles with lock low");
}

void preset_into_lock(Check& check, const Parameters& parameters) {
  const int band = nearest_band(parameters, parameters.target_hz());
  const int fine = fine_for_target(parameters, band);
  ClosedLoop run(parameters, start_options(parameters, 13, true));
  Trace trace(run);
  start_from_reset(run);
  trace.states.clear();
  run.preset_start(band, fine, span_range(parameters, band).second);
  check.expect(!std::isnan(lock_within(run, 10e-6)), "no lock within 10 us of a preset start");
  check.expect(!trace.visited(reg::State::kBand) && !trace.visited(reg::State::kTdcCal), "calibration ran in preset mode");
  check.expect(!run.status().calibrated, "calibrated flag set without a calibration");
}

void disable_and_enable(Check& check, const Parameters& parameters) {
  ClosedLoop run(parameters, start_options(parameters, 14, true));
  Trace trace(run);
  lock_from_reset(check, run);
  const std::uint16_t control = run.read(reg::kControl) & ~reg::kStartPulse;
  run.write(reg::kControl, control & ~reg::kEnable);
  run.loop.run_cycles(3);
  check.expect(run.status().state == reg::State::kReset, "state " + reg::state_name(run.status().state) + " when disabled");
  check.expect(!run.loop.ports().lock, "lock high when disabled");
  trace.states.clear();
  run.forget_lock();
  run.write(reg::kControl, control | reg::kEnable);
  check.expect(!std::isnan(lock_within(run, 30e-6)), "no lock within 30 us of the enable");
  check.expect(trace.visited(reg::State::kBand), "no calibration after the enable");
}

void restart_while_locked(Check& check, const Parameters& parameters) {
  ClosedLoop run(parameters, start_options(parameters, 15, true));
  Trace trace(run);
  lock_from_reset(check, run);
  trace.states.clear();
  run.forget_lock();
  const std::uint16_t control = run.read(reg::kControl) & ~reg::kStartPulse;
  run.write(reg::kControl, control | reg::kStartPulse);
  run.loop.run_cycles(2);
  check.expect(!run.status().calibrated, "calibrated flag kept through a start");
  check.expect(!std::isnan(lock_within(run, 30e-6)), "no lock within 30 us of the start");
  check.expect(trace.visited(reg::State::kBand), "no calibration after the start");
  check.expect((run.read(reg::kLocks) & 0xff) == 1, "lock count not cleared by the start");
}

void target_override(Check& check, const Parameters& parameters) {
  ClosedLoop run(parameters, start_options(parameters, 16, true));
  Trace trace(run);
  start_from_reset(run);
  const std::uint16_t control = run.read(reg::kControl) & ~reg::kStartPulse & ~reg::kTargetAuto & ~(0x1f << reg::kTargetShift);
  run.write(reg::kControl, control | (8 << reg::kTargetShift));
  check.expect(!std::isnan(lock_within(run, 30e-6)), "no lock within 30 us");
  run.loop.set_target_code(8);
  double largest = 0;
  trace.after = [&](const ReferenceEdge& edge, const reg::Status&) { largest = std::max(largest, std::fabs(edge.phase_error_s)); };
  run.loop.run_cycles(64);
  check.expect(largest <= parameters.tdc_step_s, "phase " + text(largest * 1e12) + " ps from the 8/9 boundary");
}

void gains_override(Check& check, const Parameters& parameters) {
  ClosedLoop run(parameters, start_options(parameters, 17, true));
  Trace trace(run);
  start_from_reset(run);
  run.write(reg::kGains, 0x286b);  // tracking gear 8 and 2
  check.expect(run.read(reg::kGains) == 0x286b, "gains read back " + std::to_string(run.read(reg::kGains)));
  check.expect(!std::isnan(lock_within(run, 30e-6)), "no lock within 30 us");
}

void registers_after_reset(Check& check, const Parameters& parameters) {
  // Reset values as the register map gives them, read before the sequencer has moved.
  struct Expected {
    int address;
    std::uint16_t value;
    std::uint16_t mask;
  };
  const std::vector<Expected> expected = {
      {reg::kControl, reg::kControlReset, 0xffff}, {reg::kStart, reg::start_word(16, 128), 0xffff},
      {reg::kBank, reg::start_word(16, 128), 0xffff}, {reg::kGains, 0x396b, 0xffff},
      {reg::kWindows, 0x4020, 0xffff},          {reg::kSpan, 20, 0xffff},
      {reg::kGainScale, 64, 0xffff},            {reg::kGainReference, 295, 0xffff},
      {reg::kFineGain, 0, 0xffff},              {reg::kStepUp, 0, 0xffff},
      {reg::kStepDown, 0, 0xffff},              {reg::kHops, 0, 0xffff},
      {reg::kLocks, 0, 0xffff},                 {reg::kOffset, 0, 0xffff},
      {reg::kStatus, 0, 0xff00},
  };
  LoopOptions options = start_options(parameters, 18, true);
  ClosedLoop run(parameters, options);
  run.loop.run_until(kReset);
  run.release_reset();
  run.loop.run_cycles(2.5);
  for (const auto& row : expected) {
    const std::uint16_t value = run.read(row.address) & row.mask;
    check.expect(value == (row.value & row.mask), "register " + std::to_string(row.address) + " reads " +
                                                        std::to_string(value) + " after reset, not " +
                                                        std::to_string(row.value & row.mask));
  }
}

void registers_write_read(Check& check, const Parameters& parameters) {
  // With the controller disabled no calibration writes back, so every field must read as written, and
  // writes to status and result registers must change nothing.
  ClosedLoop run(parameters, start_options(parameters, 19, true));
  start_from_reset(run);
  run.write(reg::kControl, 0);
  run.loop.run_cycles(2);
  struct Field {
    int address;
    std::uint16_t value;
    std::uint16_t mask;
  };
  const std::vector<Field> fields = {
      {reg::kControl, 0x02ac, 0x03fd}, {reg::kStart, 0xa50b, 0xff1f}, {reg::kGains, 0x1234, 0xffff},
      {reg::kWindows, 0x7f81, 0xffff}, {reg::kSpan, 0x0097, 0x03ff}, {reg::kGainScale, 0x00c3, 0x00ff},
      {reg::kGainReference, 0x0355, 0x03ff}, {reg::kStepUp, 0x0abc, 0x0fff}, {reg::kStepDown, 0x0cab, 0x0fff},
  };
  for (const auto& field : fields) {
    run.write(field.address, field.value);
    const std::uint16_t value = run.read(field.address) & field.mask;
    check.expect(value == (field.value & field.mask), "register " + std::to_string(field.address) + " reads " +
                                                         std::to_string(value) + " after writing " +
                                                         std::to_string(field.value & field.mask));
  }
  for (int address : {reg::kStatus, reg::kBank, reg::kFineGain, reg::kHops, reg::kCount, reg::kLocks, reg::kOffset}) {
    const std::uint16_t before = run.read(address);
    run.write(address, static_cast<std::uint16_t>(~before));
    check.expect(run.read(address) == before, "read-only register " + std::to_string(address) + " changed by a write");
  }
}

// LEARNED HOP STEP

// Heats from -40 to 125 C over 1 ms, as in the model's drift rows, which takes two hops down. The first
// hop learns its step in LOCKED, and the second, onto a pair of bands never taken, moves the fine word by
// that learned step.
void hop_learned_step(Check& check, const Parameters& parameters) {
  HopRun hop = lock_cold(check, parameters, 25);
  ClosedLoop& run = *hop.run;
  const int learned_before = run.read(reg::kHops) >> 8;
  const double calibrated_lsb = (run.read(reg::kStepDown) & 0xfff) / 16.0;
  std::vector<int> coarse, fine;
  long unlocked = 0;
  hop.trace->after = [&](const ReferenceEdge& edge, const reg::Status&) {
    coarse.push_back(edge.coarse);
    fine.push_back(edge.fine);
    unlocked += edge.lock ? 0 : 1;
  };
  const auto hops = [&run] { return reg::hop_count(run.read(reg::kHops)); };
  const double start = run.loop.time();
  run.loop.set_temperature_profile({{start, -40.0}, {start + 1e-3, 125.0}});

  // FIRST HOP, LEARNED 128 CYCLES AFTER ITS SPREAD
  while (hops() < 1 && run.loop.time() < start + 1e-3) run.loop.run_cycles(1);
  check.expect(hops() == 1, "no hop while heating");
  run.loop.run_cycles(700);
  const int learned = run.read(reg::kHops) >> 8;
  const std::size_t learned_at = coarse.size();
  check.expect(run.status().state == reg::State::kLocked, "state " + reg::state_name(run.status().state) + " after the first hop");
  check.expect(learned_before == 0 && learned != 0,
               "learned step " + std::to_string(learned_before) + " before the hop and " + std::to_string(learned) + " after");
  check.expect(std::fabs(learned - calibrated_lsb) <= 4,
               "learned " + std::to_string(learned) + " LSB against a calibrated " + text(calibrated_lsb));

  // SECOND HOP ON THE LEARNED STEP
  // The spread's first change of band comes about 25 cycles after the hop is counted.
  while (hops() < 2 && run.loop.time() < start + 1.2e-3) run.loop.run_cycles(1);
  run.loop.run_cycles(60);
  check.expect(hops() == 2, std::to_string(hops()) + " hops, not two");
  std::size_t edge = 0;
  for (std::size_t i = learned_at; i < coarse.size(); ++i)
    if (coarse[i] != coarse[i - 1]) {
      edge = i;
      break;
    }
  check.expect(edge > 0, "no change of band in the second hop");
  if (edge > 0) {
    const int jump = fine[edge] - fine[edge - 1];
    check.expect(coarse[edge] == hop.band - 2, "second hop to band " + std::to_string(coarse[edge]));
    check.expect(std::abs(jump - learned) <= 3,
                 "second hop moved the fine word " + std::to_string(jump) + " LSB, learned " + std::to_string(learned));
  }
  check.expect(unlocked == 0, std::to_string(unlocked) + " cycles with lock low");
}

struct Case {
  const char* name;
  std::function<void(Check&, const Parameters&)> run;
};

}  // namespace

int main(int argc, char** argv) {
  if (argc != 4) {
    std::fprintf(stderr, "usage: wicta_logic_bench TYPICAL_FILE SLOW_FILE FAST_FILE\n");
    return 2;
  }
  Parameters typical, slow, fast;
  try {
    typical = read_parameter_file(argv[1]);
    slow = read_parameter_file(argv[2]);
    fast = read_parameter_file(argv[3]);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "wicta_logic_bench: %s\n", error.what());
    return 1;
  }

  const std::vector<Case> cases = {
      {"cold_lock", cold_lock},
      {"band_edge_11mhz_below_r1", band_edge_below},
      {"forced_slip_31x_r1", forced_slip},
      {"calibration_offset_0mhz_r2", [](Check& c, const Parameters& p) { calibration_offset(c, p, 0.0); }},
      {"calibration_offset_6p25mhz_r2", [](Check& c, const Parameters& p) { calibration_offset(c, p, 6.25e6); }},
      {"calibration_offset_12p5mhz_r2", [](Check& c, const Parameters& p) { calibration_offset(c, p, 12.5e6); }},
      {"calibration_offset_25mhz_r2", [](Check& c, const Parameters& p) { calibration_offset(c, p, 25e6); }},
      {"span_15_codes_fails_r8", [](Check& c, const Parameters& p) { span_case(c, p, 22.0, 15, false); }},
      {"span_26_codes_fails_r8", [](Check& c, const Parameters& p) { span_case(c, p, 12.2, 26, false); }},
      {"span_16_codes_accepted_r8", [](Check& c, const Parameters& p) { span_case(c, p, 20.5, 16, true); }},
      {"span_25_codes_accepted_r8", [](Check& c, const Parameters& p) { span_case(c, p, 12.65, 25, true); }},
      {"lowest_three_codes_hidden_r28", [](Check& c, const Parameters& p) { hidden_codes(c, p, 3.3, 26); }},
      {"lowest_five_codes_hidden_r28", [](Check& c, const Parameters& p) { hidden_codes(c, p, 5.1, 26); }},
      {"offset_4p6_codes_ss_r28", [&slow](Check& c, const Parameters&) { hidden_codes(c, slow, 4.6, 26); }},
      {"codes_6_to_8_missing_calibrates_r27", [](Check& c, const Parameters& p) { missing_below_target(c, p, 6, 8, true); }},
      {"codes_1_to_9_missing_fails_coverage_r27", [](Check& c, const Parameters& p) { missing_below_target(c, p, 1, 9, false); }},
      {"largest_code_past_timing_count_r28", past_timing_count},
      {"target_30mhz_above_every_band", [](Check& c, const Parameters& p) { outside_every_band(c, p, 30e6); }},
      {"target_30mhz_below_every_band", [](Check& c, const Parameters& p) { outside_every_band(c, p, -30e6); }},
      {"target_60mhz_above_every_band", [](Check& c, const Parameters& p) { outside_every_band(c, p, 60e6); }},
      {"target_60mhz_below_every_band", [](Check& c, const Parameters& p) { outside_every_band(c, p, -60e6); }},
      {"gear_shift_at_zero_crossing_r5", gear_shift},
      {"gear_shift_no_integrator_step_r5", gear_shift_integral},
      {"reference_loss_and_return_r7", reference_loss},
      {"reference_after_reset_r12", reference_after_reset},
      {"reference_lost_in_calibration_r12", loss_during_calibration},
      {"drift_ramp_r13", drift_ramp},
      {"hop_at_20pct_overlap_r18", hop_at_overlap_limit},
      {"hop_coarse_and_fine_same_edge_r19", hop_same_edge},
      {"hop_disabled", hop_disabled},
      {"preset_two_bands_up_r21", [](Check& c, const Parameters& p) { preset_bands_off(c, p, 2); }},
      {"preset_two_bands_down_r21", [](Check& c, const Parameters& p) { preset_bands_off(c, p, -2); }},
      {"drift_past_range_hops_disabled_r21", drift_past_range},
      {"hold_across_drift_r21", hold_across_drift},
      {"cold_lock_in_bounds_tt_r21", cold_lock_in_bounds},
      {"cold_lock_in_bounds_ss_r21", [&slow](Check& c, const Parameters&) { cold_lock_in_bounds(c, slow); }},
      {"cold_lock_in_bounds_ff_r21", [&fast](Check& c, const Parameters&) { cold_lock_in_bounds(c, fast); }},
      {"late_reference_edge_r26", late_edge},
      {"preset_into_lock", preset_into_lock},
      {"disable_and_enable", disable_and_enable},
      {"start_while_locked", restart_while_locked},
      {"target_override", target_override},
      {"gains_override", gains_override},
      {"registers_after_reset", registers_after_reset},
      {"registers_write_read", registers_write_read},
      {"hop_learned_step_in_lock", hop_learned_step},
      {"range_exit_from_locked_gated", range_exit_from_locked},
  };

  int failures = 0;
  for (const auto& entry : cases) {
    Check check;
    try {
      entry.run(check, typical);
    } catch (const std::exception& error) {
      check.failures.push_back(std::string("stopped: ") + error.what());
    }
    if (check.failures.empty()) {
      std::printf("PASS %s\n", entry.name);
    } else {
      ++failures;
      std::string reasons;
      for (const auto& reason : check.failures) reasons += (reasons.empty() ? "" : "; ") + reason;
      std::printf("FAIL %s: %s\n", entry.name, reasons.c_str());
    }
    std::fflush(stdout);
  }
  std::printf("cases = %zu\n", cases.size());
  std::printf("failures = %d\n", failures);
  return 0;
}
