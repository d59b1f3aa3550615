#include "tdc.h"

#include <algorithm>
#include <limits>

namespace wicta {

namespace {

std::vector<double> with_code_zero(const std::vector<double>& boundaries) {
  std::vector<double> all{-std::numeric_limits<double>::infinity()};
  all.insert(all.end(), boundaries.begin(), boundaries.end());
  return all;
}

}  // namespace

std::vector<double> line_boundaries(double step_s, double offset_s) {
  std::vector<double> boundaries;
  for (int code = 1; code < kCodes; ++code) boundaries.push_back(code * step_s - offset_s);
  return boundaries;
}

Tdc::Tdc(const Parameters& parameters)
    : step_s_(parameters.tdc_step_s),
      boundary_low_s_(with_code_zero(parameters.tdc_boundary_low_s)),
      boundary_high_s_(with_code_zero(parameters.tdc_boundary_high_s)) {}

TdcWord Tdc::convert(bool oscillator_high, double to_next_edge_s, double noise_s) const {
  const auto& boundaries = oscillator_high ? boundary_high_s_ : boundary_low_s_;
  const double measured = to_next_edge_s + noise_s;

  // SATURATING FLOOR
  // A missing code starts where the next one does, so the search steps over it.
  const auto above = std::upper_bound(boundaries.begin() + 1, boundaries.end(), measured);
  return {oscillator_high, static_cast<int>(above - boundaries.begin()) - 1};
}

double Tdc::boundary_s(int code, bool oscillator_high) const {
  return (oscillator_high ? boundary_high_s_ : boundary_low_s_).at(code);
}

}  // namespace wicta
