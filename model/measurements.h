#pragma once

#include <vector>

#include "analysis.h"
#include "parameters.h"

namespace wicta {

// Every time is in seconds and every figure in SI units. A run that does not reach its condition
// returns NaN, which the worst-of picker refuses.

constexpr int kStartRuns = 32;
constexpr double kLockTimeout = 100e-6;  // a start or relock that never locks counts as this long

double cold_lock_time(const Parameters& parameters, int run);  // reset release to lock
double relock_time(const Parameters& parameters, int run);     // first returning edge to lock

struct Jitter {
  double rms_s = 0;
  double record_s = 0;
  long unlocked_cycles = 0;
};
Jitter jitter(const Parameters& parameters);

struct LimitCycle {
  double amplitude_s = 0;  // half the peak-to-peak phase error
  double rms_s = 0;
  double period_cycles = 0;
  bool tracking = false;
};
LimitCycle limit_cycle(const Parameters& parameters, bool noise);

struct Slew {
  double slew_s = 0;  // phase moved in one reference period by a half-code error, positive against it
  double walk_s = 0;  // the oscillator's white-FM random walk over one reference period
};
Slew slew(const Parameters& parameters);

struct SweepPoint {
  double frequency_hz = 0;
  double gain = 0;
  long edges = 0;
  long unlocked_edges = 0;
  long acquiring_edges = 0;
  bool refused = false;
};

struct LockedBandwidth {
  Bandwidth bandwidth;
  std::vector<SweepPoint> points;  // every point measured, refused or not
  double modulation_s = 0;  // amplitude of the reference's phase modulation
  double rms_s = 0;         // the loop's own rms phase error in lock, before the in-lock sweep
};
LockedBandwidth bandwidth_locked(const Parameters& parameters);        // modulation well under the rms error
LockedBandwidth bandwidth_locked_large(const Parameters& parameters);  // one TDC step of modulation
LockedBandwidth bandwidth_locked_at(const Parameters& parameters, double modulation_s);
Bandwidth bandwidth_acquire(const Parameters& parameters);

struct Drift {
  double phase_s = 0;       // largest |phase error| during the ramp
  int hops = 0;
  long unlocked_cycles = 0;
  bool held = false;        // lock high and phase within one TDC step throughout
};
Drift drift(const Parameters& parameters, double step_error_lsb);

struct StepSetup {
  int band = 13;
  int fine = 128;
  int span = 20;
  double offset_codes = 4;
  int cycles = 64;
  bool noise = false;
  int gains = -1;        // GAINS register, -1 keeps the reset value
  int gain_scale = -1;   // GAIN_SCALE register, -1 keeps the reset value
};

struct StepRow {
  int cycle = 0;
  double time_s = 0;
  double error_s = 0;    // against the target boundary
  double delay_s = 0;    // reference edge to the next rising oscillator edge
  int pol = 0;
  int code = 0;
  int coarse = 0;
  int fine = 0;
  int state = 0;
  int gear = 0;
};
std::vector<StepRow> step_response(const Parameters& parameters, const StepSetup& setup);

}  // namespace wicta
