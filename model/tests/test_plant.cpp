#include <gtest/gtest.h>

#include <cmath>

#include "../loop.h"
#include "fixtures.h"

namespace wicta {
namespace {

// TUNING

TEST(Tuning, MidScaleIsTheBandTable) {
  const Tuning tuning(test::simple_parameters());
  EXPECT_DOUBLE_EQ(tuning.frequency(16, 128, 27), 1.6e9);
  EXPECT_DOUBLE_EQ(tuning.frequency(20, 128, 27), 1.56e9);
}

TEST(Tuning, FineGainSignAndSize) {
  const Tuning tuning(test::simple_parameters());
  // A higher word is a lower frequency, by the measured gain at the measured frequency.
  EXPECT_NEAR(tuning.frequency(16, 129, 27) - tuning.frequency(16, 128, 27), -120e3, 0.5e3);
  EXPECT_NEAR(tuning.fine_gain(16, 128, 27), -120e3, 1.0);
}

TEST(Tuning, FineGainGoesAsFrequencyCubed) {
  const Tuning tuning(test::simple_parameters());
  // Band 0 is 1.76 GHz: (1.76 / 1.6)^3 = 1.331.
  EXPECT_NEAR(tuning.fine_gain(0, 128, 27) / tuning.fine_gain(16, 128, 27), 1.331, 0.001);
  // Over the whole fine range 1/f^2 is linear, so the end points follow the closed form.
  const double slope = 2.0 * 120e3 / std::pow(1.6e9, 3);
  EXPECT_NEAR(tuning.frequency(16, 0, 27), 1.0 / std::sqrt(1.0 / (1.6e9 * 1.6e9) - 128 * slope), 1.0);
  EXPECT_NEAR(tuning.frequency(16, 255, 27), 1.0 / std::sqrt(1.0 / (1.6e9 * 1.6e9) + 127 * slope), 1.0);
}

TEST(Tuning, TemperatureDrift) {
  const Tuning tuning(test::simple_parameters());
  // -33 MHz over 165 C is -0.2 MHz a degree, from the band table's 27 C.
  EXPECT_NEAR(tuning.frequency(16, 128, 125) - 1.6e9, -19.6e6, 1.0);
  EXPECT_NEAR(tuning.frequency(16, 128, -40) - 1.6e9, 13.4e6, 1.0);
}

TEST(Tuning, BandStepError) {
  Tuning tuning(test::simple_parameters());
  const double step = tuning.band_step_lsb(16, 27);
  const double step_below = tuning.band_step_lsb(15, 27);
  EXPECT_NEAR(step, 10e6 / 120e3, 0.1);
  tuning.set_band_step_error(3.0, 16);
  EXPECT_NEAR(tuning.band_step_lsb(16, 27), step + 3.0, 0.1);
  EXPECT_NEAR(tuning.band_step_lsb(15, 27), step_below + 3.0, 0.1);
  EXPECT_DOUBLE_EQ(tuning.frequency(16, 128, 27), 1.6e9);
  EXPECT_NEAR(tuning.frequency(17, 128, 27), 1.59e9 - 360e3, 1.0);
}

// PHASE

TEST(Phase, EdgesAndPolarity) {
  Phase phase;
  phase.set(0, 0.999);
  EXPECT_FALSE(phase.high());  // just before a rising edge
  EXPECT_NEAR(phase.to_next_edge(), 0.001, 1e-12);
  phase.advance(0.002);
  EXPECT_TRUE(phase.high());  // just after it, the next edge falls half a cycle later
  EXPECT_EQ(phase.whole(), 1);
  EXPECT_NEAR(phase.to_next_edge(), 0.499, 1e-12);
  EXPECT_NEAR(phase.to_next_multiple(4), 2.999, 1e-12);
  phase.snap_to_next_multiple(4);
  EXPECT_EQ(phase.whole(), 4);
  EXPECT_EQ(phase.fraction(), 0.0);
}

// TDC

TEST(Tdc, CodeBoundary) {
  const Tdc tdc(test::simple_parameters());
  // Low half: code k from (16 k - 4) ps, so 7 starts at 108 ps.
  EXPECT_EQ(tdc.convert(false, 107.9e-12, 0).code, 6);
  EXPECT_EQ(tdc.convert(false, 108.1e-12, 0).code, 7);
  EXPECT_NEAR(tdc.boundary_s(7), 108e-12, 1e-18);
  // High half: the polarity offset of 2 ps moves it to 106 ps.
  EXPECT_EQ(tdc.convert(true, 105.9e-12, 0).code, 6);
  EXPECT_EQ(tdc.convert(true, 106.1e-12, 0).code, 7);
  EXPECT_TRUE(tdc.convert(true, 106.1e-12, 0).pol);
  // Noise adds to the interval.
  EXPECT_EQ(tdc.convert(false, 107.0e-12, 2e-12).code, 7);
  EXPECT_EQ(tdc.convert(false, 109.0e-12, -2e-12).code, 6);
}

TEST(Tdc, PolarityBoundary) {
  // Either side of an oscillator edge at 1.6 GHz: the polarity flips and the code jumps from 0 to the
  // top of the half period, (311.9 + 4) / 16 = 19.7 low and (311.9 + 6) / 16 = 19.9 high.
  const Tdc tdc(test::simple_parameters());
  const auto word = [&](double fraction) {
    Phase phase;
    phase.set(0, fraction);
    return tdc.convert(phase.high(), phase.to_next_edge() / 1.6e9, 0);
  };
  for (double fraction : {0.999, 0.001, 0.499, 0.501}) {
    const TdcWord result = word(fraction);
    const bool before_edge = fraction == 0.999 || fraction == 0.499;
    EXPECT_EQ(result.pol, fraction < 0.5) << fraction;
    EXPECT_EQ(result.code, before_edge ? 0 : 19) << fraction;
  }
}

TEST(Tdc, MeasuredBoundariesAndEnds) {
  // Code 12 starts 0.3 LSB late, at 12.3 x 16 - 4 = 192.8 ps.
  std::string boundaries;
  for (int code = 1; code < kCodes; ++code)
    boundaries += (code > 1 ? " " : "") + std::to_string((code == 12 ? 12.3 : code) * 16 - 4);
  const Tdc tdc(test::simple_parameters({{"tdc_boundary_low_ps", boundaries}}));
  EXPECT_EQ(tdc.convert(false, 192.7e-12, 0).code, 11);
  EXPECT_EQ(tdc.convert(false, 192.9e-12, 0).code, 12);
  EXPECT_EQ(tdc.convert(true, 192.7e-12, 0).code, 12);
  EXPECT_EQ(tdc.convert(false, 600e-12, 0).code, 31);
  EXPECT_EQ(tdc.convert(false, -10e-12, 0).code, 0);
}

TEST(Tdc, MissingCodesHaveZeroWidth) {
  // Codes 1 to 9 missing: code 0 up to 90 ps, then 10.
  std::string boundaries;
  for (int code = 1; code < kCodes; ++code)
    boundaries += (code > 1 ? " " : "") + std::to_string(code < 10 ? 90.0 : 90.0 + (code - 10) * 13);
  const Tdc tdc(test::simple_parameters({{"tdc_boundary_high_ps", boundaries}}));
  EXPECT_EQ(tdc.convert(true, 89e-12, 0).code, 0);
  EXPECT_EQ(tdc.convert(true, 91e-12, 0).code, 10);
  EXPECT_EQ(tdc.convert(true, 104e-12, 0).code, 11);
  for (double interval = 0; interval < 312.5e-12; interval += 0.5e-12) {
    const int code = tdc.convert(true, interval, 0).code;
    EXPECT_TRUE(code == 0 || code >= 10) << interval;
  }
  EXPECT_EQ(tdc.boundary_s(5, true), 90e-12);
  EXPECT_EQ(tdc.boundary_s(5, false), 5 * 16e-12 - 4e-12);
}

// FREE-RUNNING LOOP

class Recorder : public Controller {
 public:
  Recorder() {
    ports.coarse = 16;
    ports.fine = 128;
  }
  void eval() override {
    if (ports.div8_clk && !div8_last_) ++div8_rises;
    if (ports.ref_clk && !ref_last_) {
      ++ref_rises;
      words.push_back({ports.tdc_pol, ports.tdc_code});
    }
    div8_last_ = ports.div8_clk;
    ref_last_ = ports.ref_clk;
  }

  int div8_rises = 0;
  int ref_rises = 0;
  std::vector<TdcWord> words;  // as the controller sees them at each rising reference edge

 private:
  bool div8_last_ = false;
  bool ref_last_ = false;
};

TEST(FreeRunning, PhaseAfterReferencePeriods) {
  const Parameters p = test::simple_parameters({{"band_mid_ghz", [] {
    std::string bands;
    for (int band = 0; band < kBands; ++band) bands += band == 16 ? " 1.601" : " 1.6";
    return bands;
  }()}});
  Recorder recorder;
  LoopOptions options;
  options.noise = false;
  options.start_cycles = 0.25;
  options.reference_start_s = 1e-9;
  Loop loop(p, recorder, options);

  std::vector<ReferenceEdge> edges;
  loop.on_reference = [&](const ReferenceEdge& edge) { edges.push_back(edge); };
  loop.run_until(1000 * 20e-9 + 0.5e-9);

  // 1.601 GHz for 20.0005 us.
  const double expected = 0.25 + 1.601e9 * (1000 * 20e-9 + 0.5e-9);
  EXPECT_NEAR(loop.cycles(), expected, 1e-6);
  EXPECT_EQ(recorder.ref_rises, 1000);
  // div8 rises at phase 4, 12, 20 ..., each 400 ps late.
  EXPECT_EQ(recorder.div8_rises, static_cast<int>((expected - 0.4e-9 * 1.601e9 + 4.0) / 8.0));

  // Edge k at 1 + 20 k ns sees the oscillator 1 MHz fast, 0.02 cycles a period, or 12.5 ps early.
  ASSERT_EQ(edges.size(), 1000u);
  for (int k : {0, 1, 7, 30, 999}) {
    const double phase = 0.25 + 1.601e9 * (1e-9 + 20e-9 * k);
    const double fraction = phase - std::floor(phase);
    const bool high = fraction < 0.5;
    const double to_edge = ((high ? 0.5 : 1.0) - fraction) / 1.601e9;
    const double measured = to_edge + 4e-12 + (high ? 2e-12 : 0.0);
    EXPECT_EQ(edges[k].word.pol, high) << k;
    EXPECT_EQ(edges[k].word.code, static_cast<int>(std::floor(measured / 16e-12))) << k;
  }
  // The controller registers the word of edge k at edge k + 1.
  for (int k : {0, 1, 7, 30, 998}) {
    EXPECT_EQ(recorder.words[k + 1].code, edges[k].word.code) << k;
    EXPECT_EQ(recorder.words[k + 1].pol, edges[k].word.pol) << k;
  }
  const double walk = edges[1].phase_error_s - edges[0].phase_error_s;
  EXPECT_NEAR(walk, -0.02 / 1.601e9, 1e-15);
}

TEST(FreeRunning, WordAfterLatency) {
  // A word reaches the controller 16 ns after its edge and stays until the next one arrives.
  const Parameters p = test::simple_parameters();
  Recorder recorder;
  LoopOptions options;
  options.noise = false;
  options.start_cycles = 0.25;
  options.reference_start_s = 1e-9;
  Loop loop(p, recorder, options);
  std::vector<TdcWord> words;
  loop.on_reference = [&](const ReferenceEdge& edge) { words.push_back(edge.word); };
  loop.run_until(1e-9 + 15.9e-9);
  ASSERT_EQ(words.size(), 1u);
  ASSERT_NE(words[0].code, 0);
  EXPECT_EQ(loop.ports().tdc_code, 0);
  loop.run_until(1e-9 + 16.1e-9);
  EXPECT_EQ(loop.ports().tdc_code, words[0].code);
  loop.run_until(1e-9 + 35.9e-9);
  ASSERT_EQ(words.size(), 2u);
  EXPECT_EQ(loop.ports().tdc_code, words[0].code);
  loop.run_until(1e-9 + 36.1e-9);
  EXPECT_EQ(loop.ports().tdc_code, words[1].code);
}

TEST(FreeRunning, NoiseIsSeeded) {
  const Parameters p = test::simple_parameters();
  auto run = [&](std::uint64_t seed) {
    FixedWords words(16, 128);
    LoopOptions options;
    options.seed = seed;
    Loop loop(p, words, options);
    loop.run_cycles(500);
    return loop.cycles();
  };
  EXPECT_EQ(run(3), run(3));
  EXPECT_NE(run(3), run(4));
}

}  // namespace
}  // namespace wicta
