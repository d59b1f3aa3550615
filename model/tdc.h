#pragma once

#include <vector>

#include "parameters.h"

namespace wicta {

struct TdcWord {
  bool pol = false;  // oscillator high at the reference edge, so the next edge falls
  int code = 0;
};

// Boundaries of an ideal counter on a line, code k from k x step - offset
std::vector<double> line_boundaries(double step_s, double offset_s);

class Tdc {
 public:
  explicit Tdc(const Parameters& parameters);

  TdcWord convert(bool oscillator_high, double to_next_edge_s, double noise_s) const;
  double boundary_s(int code, bool oscillator_high = false) const;  // interval where code starts

  double step_s() const { return step_s_; }

 private:
  double step_s_;
  std::vector<double> boundary_low_s_;   // code 0 starts at minus infinity
  std::vector<double> boundary_high_s_;
};

}  // namespace wicta
