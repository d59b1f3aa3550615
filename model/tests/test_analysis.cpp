#include <gtest/gtest.h>

#include <cmath>
#include <optional>
#include <string>
#include <vector>

#include "../analysis.h"
#include "../noise.h"

namespace wicta {
namespace {

constexpr double kPi = 3.14159265358979323846;

// LOCK-IN

TEST(LockIn, GainOfAKnownResponse) {
  // Output at half the input, 40 degrees behind, on a 300 ps offset and noise.
  Gaussian noise(3);
  LockIn lock_in(1e6);
  for (int i = 0; i < 20000; ++i) {
    const double time = i * 5e-9 + 0.37e-9;
    const double input = 0.8e-12 * std::sin(2 * kPi * 1e6 * time);
    const double output = 300e-12 + 0.4e-12 * std::sin(2 * kPi * 1e6 * time - 0.7) + 0.2e-12 * noise();
    lock_in.add(time, output, input);
  }
  EXPECT_NEAR(lock_in.gain(), 0.5, 0.01);
}

TEST(LockIn, SwappedInputAndOutput) {
  LockIn lock_in(2e6);
  for (int i = 0; i < 1000; ++i) {
    const double time = i * 5e-9;
    lock_in.add(time, 1.0 * std::sin(2 * kPi * 2e6 * time), 0.5 * std::sin(2 * kPi * 2e6 * time));
  }
  EXPECT_NEAR(lock_in.gain(), 2.0, 0.01);
  EXPECT_THROW(LockIn(1e6).gain(), std::runtime_error);
}

// BANDWIDTH

TEST(Bandwidth, FirstOrder) {
  const auto result = find_bandwidth(50e3, 5e6, [](double f) { return 1.0 / std::sqrt(1 + (f / 500e3) * (f / 500e3)); });
  EXPECT_NEAR(result.bandwidth_hz, 500e3, 10e3);
  EXPECT_NEAR(result.peak, 1.0, 0.01);
}

TEST(Bandwidth, PeakingSecondOrder) {
  // Type II with a zero: |H| rises above 1 before it falls. The crossing is found past the peak.
  const auto response = [](double f) {
    const std::complex<double> s(0, f / 1e6);
    return std::abs((1.4 * s + 1.0) / (s * s + 1.4 * s + 1.0));
  };
  double exact_low = 1e5, exact_high = 1e7;
  for (int i = 0; i < 60; ++i) {
    const double middle = std::sqrt(exact_low * exact_high);
    (response(middle) > std::sqrt(0.5) ? exact_low : exact_high) = middle;
  }
  const auto result = find_bandwidth(100e3, 20e6, response);
  EXPECT_NEAR(result.bandwidth_hz / exact_low, 1.0, 0.03);
  EXPECT_GT(result.peak, 1.1);
}

TEST(Bandwidth, OutsideTheSweep) {
  EXPECT_THROW(find_bandwidth(1e6, 2e6, [](double) { return 0.1; }), std::runtime_error);
  EXPECT_THROW(find_bandwidth(1e6, 2e6, [](double) { return 1.0; }), std::runtime_error);
}

// SWEEP WITH REFUSED POINTS

double first_order(double frequency) { return 1.0 / std::sqrt(1 + (frequency / 500e3) * (frequency / 500e3)); }

// A one-pole filter at 500 kHz sampled four times a 50 MHz period, read through the lock-in as the
// locked sweep reads the loop: five periods of settling, then at least 200 us.
TEST(Bandwidth, LockInOfAFirstOrderFilter) {
  constexpr double kStep = 5e-9, kAmplitude = 0.3e-12;
  const double alpha = 1 - std::exp(-2 * kPi * 500e3 * kStep);
  const auto result = find_bandwidth(50e3, 10e6, [&](double frequency) -> std::optional<double> {
    const long settle = std::lround(std::max(10e-6, 5 / frequency) / kStep);
    const long window = std::lround(std::ceil(std::max(200e-6, 20 / frequency) * frequency) / frequency / kStep);
    LockIn lock_in(frequency);
    double output = 0;
    for (long i = 0; i < settle + window; ++i) {
      const double time = i * kStep;
      const double input = kAmplitude * std::sin(2 * kPi * frequency * time);
      output += alpha * (input - output);
      if (i >= settle) lock_in.add(time, output, input);
    }
    return lock_in.gain();
  });
  EXPECT_NEAR(result.bandwidth_hz, 500e3, 15e3);
  EXPECT_NEAR(result.peak, 1.0, 0.02);
  EXPECT_EQ(result.refused, 0);
}

// The point at 316 kHz loses lock or the tracking gear, and its lock-in reads a tenth. Used, it would end
// the sweep there. Refused, it leaves the corner of the first-order response.
TEST(Bandwidth, PointWithALockOrGearChangeIsRefused) {
  const auto sweep = [](bool drop_lock, bool use_log) {
    return find_bandwidth(100e3, 5e6, [&](double frequency) -> std::optional<double> {
      const bool bad = std::fabs(frequency / 316e3 - 1) < 0.01;
      PointLog log;
      for (int edge = 0; edge < 100; ++edge) log.add(!(bad && drop_lock && edge == 60), !(bad && !drop_lock && edge == 99));
      if (use_log && log.refused()) return std::nullopt;
      return bad ? 0.1 : first_order(frequency);
    });
  };
  for (bool drop_lock : {true, false}) {
    const auto refused = sweep(drop_lock, true);
    EXPECT_NEAR(refused.bandwidth_hz, 500e3, 10e3) << (drop_lock ? "lock" : "gear");
    EXPECT_EQ(refused.refused, 1) << (drop_lock ? "lock" : "gear");
    EXPECT_LT(sweep(drop_lock, false).bandwidth_hz, 320e3) << (drop_lock ? "lock" : "gear");
  }
}

TEST(Bandwidth, PointLogRefusesAnyChange) {
  PointLog steady, lock_first, gear_last, empty;
  for (int edge = 0; edge < 10; ++edge) {
    steady.add(true, true);
    lock_first.add(edge != 0, true);
    gear_last.add(true, edge != 9);
  }
  EXPECT_FALSE(steady.refused());
  EXPECT_TRUE(lock_first.refused());
  EXPECT_TRUE(gear_last.refused());
  EXPECT_TRUE(empty.refused());
  EXPECT_EQ(steady.edges(), 10);
  EXPECT_EQ(lock_first.unlocked(), 1);
  EXPECT_EQ(lock_first.acquiring(), 0);
  EXPECT_EQ(gear_last.unlocked(), 0);
  EXPECT_EQ(gear_last.acquiring(), 1);
}

// A refused point just above the crossing leaves it between points two grid steps apart. Two refused
// points there, or no accepted point at all, give no figure.
TEST(Bandwidth, RefusedPointsAtTheCrossing) {
  const auto refuse = [](std::vector<double> refused) {
    return [refused](double frequency) -> std::optional<double> {
      for (double at : refused)
        if (std::fabs(frequency / at - 1) < 0.01) return std::nullopt;
      return first_order(frequency);
    };
  };
  const auto one = find_bandwidth(100e3, 5e6, refuse({464e3}));
  EXPECT_NEAR(one.bandwidth_hz, 500e3, 15e3);
  EXPECT_EQ(one.refused, 1);
  EXPECT_THROW(find_bandwidth(100e3, 5e6, refuse({383e3, 464e3})), std::runtime_error);
  EXPECT_THROW(find_bandwidth(100e3, 5e6, [](double) -> std::optional<double> { return std::nullopt; }),
               std::runtime_error);
  EXPECT_THROW(find_bandwidth(100e3, 5e6, [](double frequency) -> std::optional<double> {
                 if (frequency < 600e3) return std::nullopt;
                 return first_order(frequency);
               }),
               std::runtime_error);
}

// Points refused from 464 kHz to the end leave the crossing of the 500 kHz response unseen, which is not
// a bandwidth above the sweep. A response above -3 dB throughout still reads as one.
TEST(Bandwidth, SweepEndingInRefusedPoints) {
  const auto refuse_from = [](double from) {
    return [from](double frequency) -> std::optional<double> {
      if (frequency >= from) return std::nullopt;
      return first_order(frequency);
    };
  };
  const auto message = [](auto response) {
    try {
      find_bandwidth(100e3, 5e6, response);
    } catch (const std::runtime_error& error) {
      return std::string(error.what());
    }
    return std::string("no error");
  };
  EXPECT_EQ(message(refuse_from(400e3)), "no accepted point below -3 dB, and the sweep ended in 13 refused points");
  EXPECT_EQ(message([](double frequency) -> std::optional<double> {
              if (frequency >= 4.5e6) return std::nullopt;
              return 1.0;
            }),
            "no accepted point below -3 dB, and the sweep ended in 1 refused point");
  EXPECT_EQ(message([](double) -> std::optional<double> { return 1.0; }),
            "bandwidth above the last frequency of the sweep");
  const auto passed = find_bandwidth(100e3, 5e6, refuse_from(600e3));
  EXPECT_NEAR(passed.bandwidth_hz, 500e3, 15e3);
  EXPECT_EQ(passed.refused, 0);
}

// FITS

TEST(Parabola, KnownCoefficients) {
  std::vector<double> values;
  for (int x = 0; x < 33; ++x) values.push_back(1.5 - 0.25 * x + 0.125 * x * x);
  const Parabola fit = fit_parabola(values);
  EXPECT_NEAR(fit.constant, 1.5, 1e-9);
  EXPECT_NEAR(fit.linear, -0.25, 1e-9);
  EXPECT_NEAR(fit.square, 0.125, 1e-9);
  EXPECT_THROW(fit_parabola({1.0, 2.0}), std::invalid_argument);
}

TEST(Period, KnownPeriods) {
  for (double period : {6.0, 40.0}) {
    std::vector<double> values;
    for (int i = 0; i < 4096; ++i) values.push_back(std::sin(2 * kPi * i / period) + 0.1 * std::sin(2 * kPi * i / 3.0));
    EXPECT_NEAR(dominant_period(values) / period, 1.0, 0.03) << period;
  }
  EXPECT_THROW(dominant_period(std::vector<double>(4096, 1.0)), std::runtime_error);
}

}  // namespace
}  // namespace wicta
