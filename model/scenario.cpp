#include "scenario.h"

#include <cmath>
#include <limits>

namespace wicta {

namespace {
constexpr double kNone = std::numeric_limits<double>::quiet_NaN();
}

ClosedLoop::ClosedLoop(const Parameters& parameters, const LoopOptions& options)
    : controller(options.seed), loop(parameters, controller, options), parameters_(parameters), lock_rise_s_(kNone) {
  loop.on_reference = [this](const ReferenceEdge& edge) {
    if (edge.lock && !locked_) lock_rise_s_ = edge.time_s;
    locked_ = edge.lock;
    if (observe) observe(edge);
  };
}

void ClosedLoop::write(int address, std::uint16_t value) {
  loop.write_register(address, value);
  while (loop.writes_pending()) loop.run_cycles(0.25);
}

// The TARGET field and the automatic target count from the smallest code seen.
int ClosedLoop::target() {
  const std::uint16_t control = read(reg::kControl);
  const int smallest = reg::smallest_value(read(reg::kSpan));
  const int above = control & reg::kTargetAuto ? span() / 2 : (control >> reg::kTargetShift) & 0x1f;
  return (smallest + above) & 0x1f;
}

void ClosedLoop::release_reset() { loop.set_reset(false); }

// The smallest code stays as calibration or reset left it, so that a preset after a calibration keeps
// its target.
void ClosedLoop::preset_start(int band, int fine, int span) {
  write(reg::kStart, reg::start_word(band, fine));
  write(reg::kSpan, reg::span_word(span, reg::smallest_value(read(reg::kSpan))));
  const std::uint16_t control = read(reg::kControl) & ~reg::kStartPulse;
  write(reg::kControl, control | reg::kEnable | reg::kPreset | reg::kStartPulse);
}

double ClosedLoop::run_until_locked(double timeout_s, double confirm_s) {
  const double deadline = loop.time() + timeout_s;
  while (loop.time() < deadline) {
    loop.run_cycles(1);
    if (locked_ && loop.time() - lock_rise_s_ >= confirm_s) return lock_rise_s_;
  }
  return kNone;
}

LoopOptions start_options(const Parameters& parameters, int index, bool noise) {
  Gaussian draw(parameters.seed * 7919 + static_cast<std::uint64_t>(index));
  LoopOptions options;
  options.noise = noise;
  options.seed = parameters.seed + static_cast<std::uint64_t>(index);
  options.start_cycles = 8.0 * draw.uniform();
  options.reference_start_s = parameters.reference_period() * draw.uniform();
  return options;
}

}  // namespace wicta
