#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "../measurements.h"
#include "../scenario.h"
#include "fixtures.h"

namespace wicta {
namespace {

// Boundaries in ps of codes 1 to 31 from a list of where each code starts. A code that never starts
// later than the next one is a missing code of zero width.
std::string boundary_text(const std::vector<double>& starts_ps) {
  std::ostringstream text;
  for (std::size_t code = 1; code < starts_ps.size(); ++code) text << (code > 1 ? " " : "") << starts_ps[code];
  return text.str();
}

// Codes on a step from start_ps at code first, with the listed codes missing. Codes below first start
// at negative intervals, where no conversion reads them.
std::vector<double> transfer(int first, double start_ps, double step_ps, const std::vector<int>& missing) {
  std::vector<double> starts(kCodes, 0.0);
  double next = start_ps;
  for (int code = first; code < kCodes; ++code) {
    bool skipped = false;
    for (int gap : missing) skipped = skipped || gap == code;
    starts[code] = next;
    if (!skipped) next += step_ps;
  }
  for (int code = first - 1; code >= 0; --code) starts[code] = starts[code + 1] - step_ps;
  return starts;
}

struct Calibration {
  reg::Status status;
  int span = 0;
  int smallest = 0;
  int codes = 0;
  int target = 0;
  double lock_s = 0;
};

Calibration calibrate(const std::vector<double>& starts_ps, double step_ps, double offset_ps) {
  const std::string boundaries = boundary_text(starts_ps);
  const Parameters p = test::simple_parameters({{"tdc_boundary_low_ps", boundaries},
                                                {"tdc_boundary_high_ps", boundaries},
                                                {"tdc_step_ps", std::to_string(step_ps)},
                                                {"tdc_offset_ps", std::to_string(offset_ps)}});
  ClosedLoop run(p, start_options(p, 0, true));
  run.loop.run_until(10e-9);
  run.release_reset();
  Calibration result;
  result.lock_s = run.run_until_locked(40e-6, 2e-6);
  result.status = run.status();
  const std::uint16_t span = run.read(reg::kSpan);
  result.span = reg::span_value(span);
  result.smallest = reg::smallest_value(span);
  result.codes = reg::codes_value(span);
  result.target = run.target();
  return result;
}

// An offset hides codes 0 to 3, and codes 7 and 8, below the target, are missing. The span runs from
// code 4 to code 23, 18 of its 20 codes are seen, and the loop locks on the boundary of code 14, the
// middle of that range.
TEST(Calibration, MissingCodesBelowTheTargetStillCalibrate) {
  const auto starts = transfer(4, -6, 18, {7, 8});
  ASSERT_LT(starts[0], 0);
  ASSERT_GT(starts[5], 0);
  ASSERT_LT(starts[23], 312.5);
  ASSERT_GT(starts[24], 312.5);
  const Calibration result = calibrate(starts, 18, 78);
  EXPECT_EQ(result.status.fail, reg::Fail::kNone);
  EXPECT_TRUE(result.status.calibrated);
  EXPECT_EQ(result.smallest, 4);
  EXPECT_EQ(result.span, 20);
  EXPECT_EQ(result.codes, 18);
  EXPECT_EQ(result.target, 14);
  EXPECT_FALSE(std::isnan(result.lock_s));
  EXPECT_LT(result.lock_s, 15e-6);
}

// Codes 1 to 9 missing, as the first TDC read at ss and -40 C: code 0 up to 90 ps, then code 10. The
// span runs from 0 to 23 and only 15 of its 24 codes are seen, below the 80 % that the span needs, so
// calibration stops in FAIL and names span coverage.
TEST(Calibration, MissingCodesAcrossTheSpanNameCoverage) {
  const auto starts = transfer(10, 90, 16, {});
  std::vector<double> cold = starts;
  for (int code = 1; code < 10; ++code) cold[code] = 90;
  ASSERT_LT(cold[23], 312.5);
  ASSERT_GT(cold[24], 312.5);
  const Calibration result = calibrate(cold, 16, 70);
  EXPECT_TRUE(std::isnan(result.lock_s));
  EXPECT_EQ(result.status.state, reg::State::kFail);
  EXPECT_EQ(result.status.fail, reg::Fail::kSpanCoverage);
  EXPECT_EQ(result.smallest, 0);
  EXPECT_EQ(result.codes, 15);
}

}  // namespace
}  // namespace wicta
