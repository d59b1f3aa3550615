#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
#include <string>

#include "../measurements.h"
#include "fixtures.h"

namespace wicta {
namespace {

// The preset start places the first word that the loop uses 4.5 steps late of the target boundary,
// and the late oscillator is answered by a lower fine word two edges later.
TEST(ClosedLoop, PhaseStepStartsWhereAsked) {
  const Parameters p = test::simple_parameters();
  StepSetup setup;
  setup.band = 16;
  setup.fine = 128;
  setup.span = 20;
  setup.offset_codes = 4.5;
  setup.cycles = 40;
  const auto rows = step_response(p, setup);
  ASSERT_EQ(rows.size(), 40u);
  EXPECT_NEAR(rows[0].error_s, 4.5 * 16e-12, 0.01e-12);
  EXPECT_EQ(rows[0].pol, 0);
  EXPECT_EQ(rows[0].code, 15);  // target 10 of span 20, so code 11 starts at the boundary
  EXPECT_EQ(rows[1].fine, 128);
  EXPECT_LT(rows[2].fine, 128);
  EXPECT_LT(std::fabs(rows.back().error_s), std::fabs(rows[0].error_s) / 2);
}

// Every band lies 300 MHz or more above the target, so calibration stops in FAIL. A start that never
// locks counts as an unlocked run in the relock as in the cold lock, and neither throws.
TEST(ClosedLoop, StartThatNeverLocksIsUnlockedRun) {
  std::ostringstream bands;
  for (int band = 0; band < 32; ++band) bands << (band ? " " : "") << 2.2 - 0.01 * band;
  const Parameters p = test::simple_parameters({{"band_mid_ghz", bands.str()}});
  EXPECT_TRUE(std::isnan(cold_lock_time(p, 0)));
  EXPECT_TRUE(std::isnan(relock_time(p, 0)));
}

// Every band step 3 LSB larger or smaller than the step that calibration measured. The hop spreads
// the change of band, so the error reaches the loop as a frequency ramp and the phase stays within one
// TDC step through the heating and cooling ramp of 1 ms each.
TEST(ClosedLoop, DriftHoldsWithBandStepError) {
  const Parameters p = test::simple_parameters();
  for (double error : {3.0, -3.0}) {
    const Drift result = drift(p, error);
    EXPECT_GE(result.hops, 4) << "step error " << error;
    EXPECT_EQ(result.unlocked_cycles, 0) << "step error " << error;
    EXPECT_LE(result.phase_s, p.tdc_step_s) << "step error " << error;
    EXPECT_TRUE(result.held) << "step error " << error;
  }
}

// One TDC step of modulation keeps lock in the tracking gear at every point. Four steps drop lock, and
// those points are refused or the sweep gives no figure.
TEST(ClosedLoop, LargeModulationRefusesPoints) {
  const Parameters p = test::simple_parameters();
  const LockedBandwidth one = bandwidth_locked_at(p, p.tdc_step_s);
  EXPECT_EQ(one.bandwidth.refused, 0);
  EXPECT_EQ(static_cast<int>(one.points.size()), one.bandwidth.points);
  EXPECT_GT(one.bandwidth.bandwidth_hz, 0);
  EXPECT_DOUBLE_EQ(one.modulation_s, p.tdc_step_s);
  try {
    const LockedBandwidth four = bandwidth_locked_at(p, 4 * p.tdc_step_s);
    EXPECT_GT(four.bandwidth.refused, 0) << four.bandwidth.bandwidth_hz;
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("refused"), std::string::npos) << error.what();
  }
}

// The oscillator noise that the pn bench reads at ff with the tail gate filter bypassed (the planted fault
// tail_precharge_left_on, caught in the sign-off by the row osc_phase_noise): white FM at -107.40 dBc/Hz
// at 1 MHz and a flicker corner of 3598 kHz, against -120.76 dBc/Hz and 152 kHz without it. On the fast
// corner's parameters the random walk then outruns the tracking gear's slew and the jitter row fails, so
// the loop model shows that fault in the jitter row as well. Run from the project's root.
TEST(ClosedLoop, BypassedTailFilterBreaksJitterAtFastCorner) {
  const Parameters nominal = read_parameter_file("tests/cases/fast.txt");
  Parameters fault = nominal;
  fault.phase_noise_dbc = -107.403;
  fault.flicker_corner_hz = 3597.61e3;
  EXPECT_LT(jitter(nominal).rms_s, 1e-12);
  EXPECT_GT(jitter(fault).rms_s, 2.5e-12);  // the jitter row's limit
}

}  // namespace
}  // namespace wicta
