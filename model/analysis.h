#pragma once

#include <algorithm>
#include <cmath>
#include <complex>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace wicta {

// Lock-in of an output against a sinusoidal input at one frequency. The output's mean is taken out,
// so a static phase offset does not leak into a window that is not a whole number of periods.
class LockIn {
 public:
  explicit LockIn(double frequency_hz) : omega_(2 * 3.14159265358979323846 * frequency_hz) {}

  void add(double time_s, double output, double input) {
    const std::complex<double> rotation = std::polar(1.0, -omega_ * time_s);
    output_ += output * rotation;
    input_ += input * rotation;
    output_sum_ += output;
    rotation_ += rotation;
    ++count_;
  }

  double gain() const {
    if (count_ == 0 || std::abs(input_) == 0) throw std::runtime_error("lock-in without input");
    const std::complex<double> output = output_ - output_sum_ / static_cast<double>(count_) * rotation_;
    return std::abs(output / input_);
  }

 private:
  double omega_;
  std::complex<double> output_{0, 0}, input_{0, 0}, rotation_{0, 0};
  double output_sum_ = 0;
  long count_ = 0;
};

struct Bandwidth {
  double bandwidth_hz = 0;
  double peak = 0;  // largest |H| below the bandwidth
  int points = 0;
  int refused = 0;
};

// Lock and gear over one point of a sweep. A point is refused unless lock stayed high and the gear stayed
// in tracking at every reference edge of it.
class PointLog {
 public:
  void add(bool lock, bool tracking) {
    ++edges_;
    unlocked_ += lock ? 0 : 1;
    acquiring_ += tracking ? 0 : 1;
  }
  bool refused() const { return edges_ == 0 || unlocked_ > 0 || acquiring_ > 0; }
  long edges() const { return edges_; }
  long unlocked() const { return unlocked_; }    // edges with lock low
  long acquiring() const { return acquiring_; }  // edges in the acquisition gear

 private:
  long edges_ = 0;
  long unlocked_ = 0;
  long acquiring_ = 0;
};

// First fall below -3 dB on a grid of twelve points a decade, interpolated in dB on log f between the
// accepted points on either side. The response gives no value for a refused point, and at most one
// refused point may lie between the two points of the crossing. A sweep that ends in refused points has
// no figure, since the crossing may lie among them.
template <typename Response>
Bandwidth find_bandwidth(double first_hz, double last_hz, Response response) {
  const double ratio = std::pow(10.0, 1.0 / 12);
  const double corner_db = -10 * std::log10(2.0);
  Bandwidth result;
  double previous_hz = 0, previous_db = 0;
  int gap = 0;  // refused points since the last accepted one
  for (double frequency = first_hz; frequency <= last_hz * 1.0001; frequency *= ratio) {
    const std::optional<double> gain = response(frequency);
    ++result.points;
    if (!gain) {
      ++result.refused;
      ++gap;
      continue;
    }
    const double db = 20 * std::log10(*gain);
    if (db < corner_db) {
      if (previous_hz == 0 && result.refused > 0)
        throw std::runtime_error("no accepted point above -3 dB ahead of the first below it");
      if (previous_hz == 0) throw std::runtime_error("bandwidth below the first frequency of the sweep");
      if (gap > 1) throw std::runtime_error("more than one refused point at the -3 dB crossing");
      const double share = (previous_db - corner_db) / (previous_db - db);
      result.bandwidth_hz = previous_hz * std::pow(frequency / previous_hz, share);
      return result;
    }
    result.peak = std::max(result.peak, *gain);
    previous_hz = frequency;
    previous_db = db;
    gap = 0;
  }
  if (result.refused == result.points) throw std::runtime_error("every point of the sweep was refused");
  if (gap > 0)
    throw std::runtime_error("no accepted point below -3 dB, and the sweep ended in " + std::to_string(gap) +
                             (gap == 1 ? " refused point" : " refused points"));
  throw std::runtime_error("bandwidth above the last frequency of the sweep");
}

struct Parabola {
  double constant = 0;
  double linear = 0;
  double square = 0;
};

// Least-squares fit of y[i] = c + a x + b x^2 with x = i.
Parabola fit_parabola(const std::vector<double>& values);

// Period, in samples, of the highest peak of the spectrum of a sequence.
double dominant_period(const std::vector<double>& values);

}  // namespace wicta
